# The planned model fault did not fail the SNDR row (fixed)

A planted fault must make the sndr row fail through the parameters that the model takes. The example under Planted faults in the architecture, FIA1's inverters at minimum length, did not. Every run below is the model bench on a patched copy, with the first integrator extracted from the patched layout unless it says otherwise, and each figure is the SNDR at ff_hot unless it says otherwise. The fault must fail at one corner, and ff_hot is the weakest.

| Slip | SNDR at ff_hot (dB) | Run |
|---|---|---|
| FIA1's NMOS and PMOS at minimum length | 75.9 | fault1d |
| FIA1's PMOS at minimum length | 75.4 | fault_pmos |
| FIA1's NMOS at minimum length | 79.2 | fault_nmos |
| FIA2's reservoir at one 12.9 um unit | 77.6 | fault_res2 |
| FIA2's inverters at minimum length | not measured, the characterisation stopped on a decay that grew (77.9 at tt) | fault_fia2 |
| FIA1's reservoir halves at 31.6 um, schematic | 73.5 | fault_cres31.6 |
| FIA1's reservoir halves at 25.8 um, schematic | 70.1 | fault_cres25.8 |
| FIA1's reservoir halves at 25.8 um, drawn | 71.9, and 59.0 at ss_cold | fault_cresdrawn |

Cause. The loop tolerates a low but steady FIA gain. In a model run by hand with the tt parameters of run model1, a flat FIA1 gain of 15 dB cost about 2 dB, while a gain that moves with the output folds the shaped quantization noise into the band. Short inverters lower the gain almost evenly over the swing, and a small reservoir makes it droop with the swing.

Fix. The planted fault draws FIA1's reservoir halves at FIA2's 25.8 um, in the schematic and in the layout script, which checks the schematic's capacitors against its drawing. The existing fault with FIA1's NMOS at minimum length stays with the fia_gain row that catches it.
