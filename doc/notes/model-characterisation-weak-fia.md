# Characterisation stopped on a weak FIA (fixed)

The model bench stopped instead of measuring when a planted fault weakened FIA1. With FIA1's inverters at minimum length it stopped at ff_hot first because a packet moved the output by only 78 mV (run fault1), then because the virtual ground crossed its final value between the two decay samples (run fault1b), and then because settle1 read 0.18 (run fault1c). Each run used the extracted first integrator of the patched copy.

Cause. The characterisation's sanity limits were set around the working design. A packet step of at least 0.12 V, a level within 0.06 V of its target, a gain of at least 15 dB, an untransferred share of at most 0.05 and a decay that keeps its sign all hold for the design at every corner, but not for a weak amplifier, which the model must still receive as a low gain.

Fix. benches/characterise.py accepts steps down to 0.03 V (FIA1) and 0.02 V (FIA2), levels within 0.15 V of their targets, gains from 0 to 80 dB and an untransferred share up to 0.5, and takes a ringing decay by its envelope. It still stops on a packet whose virtual ground does not move, a gain that is not positive, levels that do not rise, a decay that grows and any value that is not finite. With these limits the same fault characterises at ff_hot and the model reads 75.9 dB (run fault1d). The design's own parameters did not change (runs model2 and model3).
