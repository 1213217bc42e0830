# Time step too small in the whole-modulator run (fixed)

Runs of the whole modulator and of the offset bench stopped with 'Timestep too small' after 1 to 26 us, most often naming node vrefp or vrefn. In the offset bench 2 to 4 of 10 mismatch samples at tt stopped this way. Each stop came within a few ns of a clock edge, while the comparator and the clock generator switched, and it came at the same time point whatever the integration method or matrix solver.

Cause. After the stop every node and device current in the circuit was NaN, so the named node is only the first free node in the netlist. Newton's iteration across a long step at an edge of p1 diverges, the compiled PSP103 model returns NaN at the diverged iterate, and ngspice retries from that iterate, so the run cannot recover (see the design note on Newton at the phase edges, which replaces the earlier reading in the note on the PSP switch model). Removing the comparator, or driving the integrators from ideal phase sources, avoided the stop in one reproducing case, and so did small changes to the comparator's wire loads, so the trigger is a particular state rather than one block. A stop is repeatable for a given deck.

Fix. The whole-modulator and offset benches use Gear integration with reltol of 1e-4 and steps of at most 5 ns, which the project's tool notes on ngspice also recommend. With these settings the 450-cycle run passed at tt, ss_cold and ff_hot at +FS/4, but runs at other DC inputs still stop, so the settings only work round the fault at that input. These did not help, each stopping at one corner or more: trapezoidal integration with trtol 20, Gear with the default reltol, abstol 1e-10 with vntol 1e-5, cshunt 1e-16, rshunt 1e12 and 1e9, gmin 1e-10, KLU, 1 nF or 10 nF at the reference pins, a 1 Ohm and 1 nF supply, the DAC levels through transmission gates, and ideal resistors in the clock generator's delays. The offset bench still stopped in one of its ten mismatch samples, so it loads integrator2 with the comparator's input capacitance instead of the comparator, and then all ten samples ran. The reference pins keep 10 nF of board decoupling behind their 50 Ohm drivers. The settings cost 23 minutes a corner in the sign-off run on 8 cores, and 31 to 34 minutes with up to ten runs sharing them, against the plan's budget of 15 minutes a run.

Later fix. Each whole-modulator bench now places solver breakpoints at the fall and the rise of p1, so that no step spans the comparator's strobe or reset, and every input and corner runs through (design note on Newton at the phase edges). Gear integration and the 5 ns step cap stay. modulator_dc and the DC sweep went back to the default reltol of 1e-3, which runs clean with the breakpoints, and the offset bench keeps 1e-4.
