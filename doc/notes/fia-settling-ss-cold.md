# FIA settling at ss_cold (open)

FIA1 settles only about 8 time constants within p2 at ss_cold, and FIA2 about 7, against the 9 of the design target. The time constants come from a fit of the virtual-ground decay in the fia_gain bench.

Cause. Not found yet. Wider devices and larger switches changed nothing, and 9 pF of reservoir added only 0.7 time constants, so the reservoir current at 1.08 V and -20 C is the likely limit.

Fix. None yet. The density row at ss_cold shows whether the loop suffers.
