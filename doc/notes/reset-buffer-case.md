# Reset buffer joined to its own input (fixed)

The first LVS of the drawn top failed. The layout's net that carries the buffered reset to both integrators, with the output of the second reset inverter, matched no net of the schematic.

Cause. The top's schematic named the buffered reset `reset` and the pin `RESET`. SPICE node names ignore case, so ngspice and netgen both took the two as one net. Every whole-modulator run since the first cut had therefore driven both integrators' reset switches straight from the pin, with the second inverter's output tied back onto its own input, and the reset buffer did nothing. The drawn top keeps the two nets apart, as intended, and so differed from the schematic.

Fix. The buffered nets are now `local_reset` and `local_reset_b`, in ip/modulator.spice and in the bench copy. The integrators' reset switches now see the buffer's edges instead of the bench's 1 kOhm source. A short script run over every file in ip/ found no other pair of nets in one subcircuit whose names differ only in case.
