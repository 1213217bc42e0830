# Noise of the integrating phase referred wrongly

The first noise bench gave 105 uV rms in band at tt and 85 C.

Cause. It took the FIA1 output noise and divided it by a1. Most of that output noise is not held, because what stays on Cint1 is the charge that Cs1 leaves behind when its top plate opens, and the output noise is sampled by the second integrator, whose noise is shaped in band.

Fix. The bench senses the voltage across Cs1 in both phases, which is input-referred as it stands, and gives 13.9 uV rms.
