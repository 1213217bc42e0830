# Comparator follows the previous input at ff_hot (open)

With an input of 1 mV that alternates in sign every cycle, the comparator bench at ff_hot decided all four checked cycles the wrong way, while tt and ss_cold decided all of them right. The decision itself is fast (0.78 ns from the fall of p1), so the error is a memory of the previous cycle rather than a slow latch.

Cause. Not found yet. The likely paths are charge left on the strong-arm's internal nodes after the shorter reset at ff_hot, and kickback that the 10 kOhm bench source does not clear before the next strobe.

Fix. None yet. The bench prints wrong_decisions so that the effect stays visible. In the loop it acts as hysteresis of about 1 mV at the comparator input, which the second integrator's gain of the loop shapes out of the band, and the density rows at ff_hot show whether it matters.
