# Comparator held its last decision

The comparator decided the same way for +1 mV and -1 mV in the comparator bench at tt.

Cause. The NAND latch's input capacitance depends on its state, so the two strong-arm outputs carried unequal loads, and that difference outweighed a 1 mV input.

Fix. Each strong-arm output drives an equal two-inverter buffer inside the comparator, so the latch nodes see the same load in every state.
