# First integrator's common mode settles 75 mV low (open)

In the whole-modulator run at ss_cold (schematic, Gear, reltol 1e-4), cm_drift_mv was 101 mV against the specification's 60 mV. The first integrator's output common mode left RESET near 0.67 V and settled near 0.525 V over about 250 cycles. The second integrator's settled near 0.575 V, 54 mV from its value at release. Density and settling were unaffected (density error 0 % FS, settle_cycles 0).

Cause. The reservoir plates' substrate capacitance moves charge through the outputs every cycle, as the design review's R1 expected. The second integrator has Ccm2 to pull it back, but the first is pulled back only through Cs2, whose top plate goes to the FIA2 input on p1 rather than to VCM. Cs2 therefore carries the common-mode charge back and forth, and the restoring path is Cs2 in series with Cd2. design/budget.py predicted an equilibrium of -90 mV at ss_cold from a hand model before this run. The release value above VCM shows that the reset switches do not hold the outputs at VCM against the FIA either.

Fix. Not built yet. design/budget.py shows that Ccm1 of 100 fF on each output of integrator1, switched like Ccm2, brings the worst equilibrium to 44 mV. That changes the architecture, so it needs the same review as the plan before it is built. The reset switches need sizing against the FIA at the same time.
