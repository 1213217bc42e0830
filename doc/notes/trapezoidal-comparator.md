# Trapezoidal steps flipped the comparator

In a 30-cycle run of the whole modulator at tt, the comparator decided against the sign of the second integrator's output in 5 to 9 of 25 decisions with trapezoidal integration, with and without a relaxed truncation error. A step of 1.4 ns crossed the whole strobe in one of them.

Cause. Trapezoidal integration does not damp the fast regenerative nodes of the strong-arm latch, and a long step through the strobe resolves the latch numerically rather than physically.

Fix. The whole-modulator and offset benches use Gear integration, which decided all 22 checked decisions of the same run correctly. This costs about 2.7 s a cycle against 1.5 s.
