# Comparator bench input drifts at ss_cold (open)

While the characterisation's comparator ramp was developed, a version that fed the second integrator's DAC from the SR latch, as the comparator bench does, with both references at 0.6 V, drifted about 0.12 mV a cycle at ss_cold toward the last decision and never came back down its ramp. That run was not kept. The comparator bench's own ss_cold log from that work showed a level of -0.025 mV where its input steps intend -0.05 mV. The comparator bench was not rerun for this note.

Cause. At ss_cold the NMOS DAC driver of the second integrator has about 0.48 V of gate drive with its source at 0.6 V, so its DAC node sits about 1.3 mV off the reference and each decision moves charge onto the output.

Fix. The characterisation's ramp holds D and D_B low and loads the latch with the DAC gates' 5 fF a side instead, and its trip points are clean at every corner (run model3). The comparator bench is unchanged, and its hysteresis figure at ss_cold may carry this drift. No row uses that bench.
