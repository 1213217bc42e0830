# First integrator's common mode settles 75 mV low (fixed)

In the whole-modulator run at ss_cold (schematic, Gear, reltol 1e-4), cm_drift_mv was 101 mV against the specification's 60 mV. The first integrator's output common mode left RESET near 0.67 V and settled near 0.525 V over about 250 cycles. The second integrator's settled near 0.575 V, 54 mV from its value at release. Density and settling were unaffected (density error 0 % FS, settle_cycles 0).

Cause. The reservoir plates' substrate capacitance moves charge through the outputs every cycle, as the design review's R1 expected. The second integrator has Ccm2 to pull it back, but the first is pulled back only through Cs2, whose top plate goes to the FIA2 input on p1 rather than to VCM. Cs2 therefore carries the common-mode charge back and forth, and the restoring path is Cs2 in series with Cd2. The release value above VCM shows that the reset switches do not hold the outputs at VCM against the FIA either.

Fix. Revision B of the plan adds Ccm1, one 250 fF unit on each output of integrator1, on the output during p2d and reset to VCM on p1. Ccm2 grows to 400 fF, and both FIAs are disabled while RESET is high. The first revision B run still missed at ss_cold (cm_drift_mv 67.9 mV, run revb_dc below), and the cause was the release value rather than the equilibrium, as the note on the VCM divider explains.

| Run | Corner | cm_drift1_mv | cm_drift2_mv | cm1_release_v | cm2_release_v |
|---|---|---|---|---|---|
| revb_dc, 100 kOhm divider | tt | 37.5 | 21.4 | 0.632 | 0.630 |
| revb_dc, 100 kOhm divider | ss_cold | 67.9 | 54.3 | 0.648 | 0.650 |
| revb_dc, 100 kOhm divider | ff_hot | 25.6 | 28.9 | 0.599 | 0.595 |
| vcm_dc, 25 kOhm divider | ss_cold | 7.5 | 11.9 | 0.589 | 0.591 |
