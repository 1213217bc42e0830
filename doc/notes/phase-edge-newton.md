# Newton diverges at the phase edges

The whole-modulator transient stopped with 'Timestep too small ... trouble with node "vrefp"' at many DC inputs, and at tt at +FS/4 after 25.59 us. The earlier notes blamed the compiled PSP103 model of a settled switch. This note records the actual cause and the fix. Every whole-modulator run that it names holds the extracted first integrator, with every other block from its schematic, and runs at tt unless it names a corner. The clock_generator bench runs from the schematic.

## Cause

A long time step spans a phase edge together with the comparator's decision, and Newton's iteration across it diverges.

At the stop at tt, the falling edge of CLK had set the clock generator's gap node on its slow RC ramp. That ramp is smooth, so the step had grown to 0.72 ns. Within that one step the sharpening inverters switch, p1 falls, p1_b strobes the comparator, the strong-arm latch regenerates, and the SR latch and the DAC drivers follow. The iteration did not settle. The comparator's latch and drain nodes swung between 1.2 V and 2.2 V for about 20 iterations and then ran away, to 22 V, then 3,000 V, and to 1e93 V within 100 iterations. At such terminal voltages the PSP103 model returns NaN.

ngspice then cuts the step by 8 and tries again. It hands the compiled models its last iterate as their terminal voltages, not the last accepted solution, so every retry starts from the diverged iterate and evaluates NaN again, until the step falls to 6e-21 s. The settled switch that the earlier note named is only the first device evaluated at the diverged iterate. Its terminals stood at -4e8 V and its gate at 4e9 V.

Divergent iterations were common, and a run stopped only when one of them reached NaN before the iteration limit. A run at +0.24 FS that completed had 1,803 iterates with a node more than 5 V from ground among its 1.09 million iterations (run p5_0.24). They fell at the fall of p1 (the strobe) and at its rise (comparator precharge and SR latch), each after a quiet RC ramp of the clock generator. This is why a 0.1 mV change of the input moved or removed the stop.

## How it was found

A small shared library, loaded into ngspice with LD_PRELOAD for these runs only, wrapped the evaluation function of the kit's psp103.osdi. It called the kit's own evaluation and then printed, at every Newton iteration, the largest node voltage of the iterate, and at the first NaN the instance name and its terminal voltages. The library changes no figure, because it calls the model unchanged. It is a diagnostic outside the project and is not committed.

## Fix

Each whole-modulator bench (modulator_dc, the DC sweep and the offset bench) includes benches/solver_steps.spice, which benches/solver_steps.py writes. It is a zero-volt PWL source, repeated every period, with a corner every 0.2 ns from 1.5 to 6 ns after the fall of CLK and from 4.5 to 12 ns after its rise. ngspice places a time point on every corner and starts again from a short step after it, so no step spans an edge of p1. The windows hold both edges of p1 at every sign-off corner, because p1 falls 2.5 to 4.6 ns after the fall of CLK and rises 5.6 to 10.8 ns after its rise at ff_hot, tt and ss_cold (clock_generator bench, run clk). Nothing is loosened. The clock and input edges, Gear integration, reltol of 1e-4 and the 5 ns step cap are unchanged.

The windows come from a map of the divergences. In a 60-cycle run at +0.24 FS without breakpoints, 63 of the 64 time points whose iteration diverged lay 2 to 3.5 ns after the fall of CLK, where p1 falls, and one lay 6.5 ns after the rise, where p1 rises (run short_0.24). A first try with corners from 2 to 13 ns after both edges of CLK ran the three inputs that had stopped at tt (-0.72, -0.48 and +0.25 FS) through all 450 cycles. Their iterates held no node beyond 5 V, apart from two iterations at the first strobe during RESET, when the comparator's inputs are exactly equal (runs s_-0.72, s_-0.48 and s_0.25). It took about 810 accepted steps a cycle against 448, so the windows were narrowed to the edges of p1.

With the narrowed windows, `make dc_sweep` ran all seven inputs from -0.72 to +0.72 FS at tt through 450 cycles, each within 0.75 % FS of the ideal density, at 638 to 650 steps a cycle (run of 25 December 2026). modulator_dc ran through at tt, ss_cold and ff_hot, at 620 to 655 steps a cycle (run mdc).

With the breakpoints in place, the whole-modulator benches went back to ngspice's default reltol of 1e-3, which the earlier notes had tightened to 1e-4 against the same stops. modulator_dc ran through at tt, ss_cold and ff_hot with the same density error (0.75, 0.50 and 0.75 % FS), cm_drift within 0.6 mV (27.0, 12.8 and 51.6 mV) and power 1.2 to 1.6 % lower (27.1, 16.5 and 39.5 uW) than at 1e-4, at 401 to 430 steps a cycle (run rel_mdc). The seven DC inputs at tt also ran through, each within 0.75 % FS and within one decision in 400 of the run at 1e-4, at 416 to 420 steps a cycle (runs rel_-0.72 to rel_0.72), and `make dc_sweep` with the committed deck gave the same densities on 26 December 2026. The offset bench keeps reltol at 1e-4, because it reads millivolts.

## Tries that did not help

| Change | Result |
|---|---|
| Step capped at 1 ns | -0.72 FS stopped at 11.3 us and -0.48 FS at 27.9 us (runs t1) |
| Step capped at 2 ns | -0.48 FS stopped at 7.2 us (run t2) |
| itl4 = 10 set in the deck, and itl1 = 10 as well | No change. A failed time point still took 100 iterations in ngspice 45 (runs itl4_probe and itl1_probe) |

The clock generator keeps its RC delays, which the plan prefers for their small spread over the corners.
