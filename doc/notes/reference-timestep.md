# Time step too small in the clock generator's RC edges

Runs of the whole modulator and of the offset bench stopped with 'Timestep too small' after 5 to 22 us, naming node vrefp or vrefn. In the offset bench 4 of 10 mismatch samples at tt stopped this way.

Cause. The named node is not where the trouble starts. A dump of every node at the stop, at tt and at ff_hot, showed the first sharpening inverter of the clock generator's gap delay in the middle of its RC edge while the reference nodes were still. The same runs passed with ideal resistors in place of the four rppd delay resistors, so the Newton iteration fails on the rppd model in a moving RC section. Gear integration, gmin, rshunt, rppd split into four segments and 1 nF at the reference pins did not remove the stop.

Fix. The transient benches of the modulator and the first integrator add 0.1 fF from every node to ground (cshunt), which is far below every estimated wire load. The failing runs at tt and ff_hot then passed the points where they had stopped. The reference pins also carry 10 nF of board decoupling behind their 50 Ohm drivers, as a board would.
