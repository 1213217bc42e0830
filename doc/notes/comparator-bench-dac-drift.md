# Comparator bench input drifts at ss_cold (open)

While the characterisation's comparator ramp was developed, a version that fed the second integrator's DAC from the SR latch, as the comparator bench does, with both references at 0.6 V, drifted about 0.12 mV a cycle at ss_cold toward the last decision and never came back down its ramp. That run was not kept. The comparator bench's own ss_cold log from that work showed a level of -0.025 mV where its input steps intend -0.05 mV. The comparator bench was not rerun for this note.

Cause. At ss_cold the NMOS DAC driver of the second integrator has about 0.48 V of gate drive with its source at 0.6 V, so its DAC node sits about 1.3 mV off the reference and each decision moves charge onto the output.

Fix. The characterisation's ramp holds D and D_B low and loads the latch with the DAC gates' 5 fF a side instead, and its trip points are clean at every corner (run model3). The comparator bench is unchanged, and its hysteresis figure at ss_cold may carry this drift. No row uses that bench.

Update. With every block drawn and extracted, the comparator bench no longer gives figures (runs blk_comparator_tt, blk_comparator_ss_cold and blk_comparator_ff_hot of 26 December 2026). The drawn second integrator drifts 0.1 to 0.2 mV a cycle of its own, and its output leaves RESET about 1 mV from zero, so the bench's inputs, meant to alternate about zero by 1 mV, sit between 0.25 and 2.6 mV at tt. Every decision there is 1, which is right for those inputs, so the bench's timing finds no crossing of D at tt and ff_hot and reports nonsense at ss_cold. The model's ramp now outruns the drift (see the note on the comparator ramp), and the whole modulator decides right at every corner and DC input, but the comparator bench still needs a stimulus that outruns or trims the drift. No row uses that bench, and CI does not run it.
