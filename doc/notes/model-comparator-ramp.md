# Comparator ramp stopped turning on the drawn blocks (fixed)

The model's characterisation stopped at every corner with "the ramp does not turn inside the run" once every block was drawn (CI run on a clean clone of 26 December 2026), so the model, agreement and sndr rows gave no value.

Cause. The ramp deck walks the second integrator's output through levels 0.06 mV apart, and 0.02 mV apart near zero, up to 0.28 mV and back, with the DAC held, and reads the comparator's decision at each level. The drawn second integrator adds 0.1 to 0.2 mV a strobe of its own at tt and ff_hot and 0.06 mV at ss_cold, and its output sat 0.74 mV above zero at the first strobe after RESET, so the levels only climbed (tt, from 0.74 to 4.9 mV over the run). A trim that ran the deck again with each strobe's excess taken out of the input showed a second effect: when the decision flipped, the output jumped about 0.85 mV the same way, so a trim that follows the levels also takes out the comparator's own kick, and the ramp then never crossed the trip point. The drawn comparator trips about 0.5 to 1 mV below zero.

Fix. The characterisation now writes the ramp's input sources itself from one list of levels (benches/characterise.py), and the ramp climbs from -4 mV to +4 mV in steps of 0.5 mV and falls in steps of 1 mV, so that every step outruns the drift and the kick reinforces the crossing. On the CI run's extracted netlists the comparator trips at -0.47 and -0.69 mV at tt, -0.71 and -0.57 mV at ss_cold, and -1.32 and -0.66 mV at ff_hot, each to within 0.74 to 0.84 mV, against 0.019 mV with the schematic blocks. The model's comparator offset is therefore known to less than a millivolt, about 1e-3 FS, which the loop shapes with the quantization noise.
