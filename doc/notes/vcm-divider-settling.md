# Outputs leave RESET away from VCM at ss_cold

In the first whole-modulator run of revision B (modulator_dc, schematic, 25 December 2026), both integrators' outputs left RESET about 48 mV above VCM at ss_cold and 31 mV above at tt. Their equilibrium lay within 12 mV of VCM, so cm_drift_mv, which is measured from the value at release, read 67.9 mV at ss_cold against the specification's 60 mV.

Cause. The deck starts from the operating point with the supply at zero, where the floating integrator nodes sit near 0.79 V. When the supply comes up, the reset and top-plate switches pour that charge into VCM, and the divider returns it only through its Thevenin resistance of 50 kOhm. With about 6 pF on VCM during RESET the time constant is near 300 ns, so after the two cycles of RESET VCM and every node reset to it were still 48 mV high. The outputs followed VCM down after release, which the drift measurement counted.

Fix. Each string of the divider is now 25 kOhm (12.5 kOhm Thevenin), so VCM settles within RESET. The extra 9 uA flows from the bench references, which the power limit excludes. At ss_cold the outputs left RESET within 11 mV of VCM and cm_drift_mv fell to 11.9 mV (run vcm_dc).
