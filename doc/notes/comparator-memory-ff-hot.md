# Comparator follows the previous input at ff_hot (fixed)

With an input of 1 mV that alternated in sign every cycle, the first comparator bench at ff_hot decided all four checked cycles the wrong way, while tt and ss_cold decided all of them right. The decision itself was fast (0.78 ns from the fall of p1), so the error looked like a memory of the previous cycle rather than a slow latch.

Cause. The bench solved with ngspice's defaults, the trapezoidal rule and reltol 1e-3, which the whole-modulator bench had already dropped for the same latch (see the note on trapezoidal steps). The same deck with Gear integration and reltol 1e-4 decided every cycle right at ff_hot (wrong_decisions 0, decision 0.59 ns). The memory was numerical, not in the circuit or in the 10 kOhm source.

Fix. The comparator bench now uses the whole-modulator bench's solver settings, and it drives the comparator from the second integrator's own output network, with FIA2 disabled and the summing nodes floating after p1d as in the modulator. It checks that the decide nodes and the input-pair drains are back at the supply 1 ns before every strobe, and it finds the hysteresis from a falling alternation of 1, 0.5, 0.2, 0.1 and 0.05 mV.

| Corner | wrong_decisions | decision_ns | hysteresis_mv | reset_faults |
|---|---|---|---|---|
| tt | 0 | 0.83 | 0.045 | 0 |
| ss_cold | 0 | 1.71 | 0.025 | 0 |
| ff_hot | 0 | 0.52 | 0.059 | 0 |

The hysteresis column is the smallest level of the falling alternation that was still decided right, so the remaining hysteresis lies below it. The figures come from run comp2 of the comparator bench.
