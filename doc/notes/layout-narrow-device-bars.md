# Source and drain bars shorted on a 0.5 um device

The first drawing of integrator2 failed LVS with VDD shorted to VSS, and DRC found five Metal2 space errors (M2.b and M2.e) in the amplifier band.

Cause. The band helper puts a transistor's source and drain bars on Metal2 at a quarter and three quarters of its finger width, 0.26 um wide each. On the 0.5 um enable devices of integrator2 the two bars lie 0.25 um apart, so they overlap and short source to drain. The chain of enable devices then joins VDD to VSS.

Fix. The enable devices of integrator2 now use 1 um gates, and XENABLEP 2 um, the sizes of integrator1's enable gate. DRC and LVS then passed. If you need a device narrower than 1 um in a band, draw it with the clock generator's helper for short fingers, which raises the drain bar clear of the source bar.
