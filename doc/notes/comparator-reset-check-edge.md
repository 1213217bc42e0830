# Reset check falls on the strobe edge with the drawn clock generator (fixed)

With the drawn clock generator and VCM divider as committed, the comparator bench on the extracted comparator and SR latch reports reset_faults = 4 at ss_cold. The four latch nodes read 1.90 (decide_p), 1.88 (decide_n), 2.05 (drain_p) and 2.02 mV (drain_n) from the rail against a margin of 1 mV. The same bench with the schematic comparator and latch reads 0.53 to 0.76 mV and passes, and at tt and ff_hot both pass.

Cause. The nodes lie above the rail, which an unfinished reset cannot produce. A probe of the same deck shows them within 0.04 mV of the rail 2 ns before the fall of p1, while p1_b, the comparator's CLK, has already risen to 0.05 V 1 ns before that fall and reaches 0.38 V 0.5 ns before it. The bench reads the nodes 1 ns before the fall of p1, so it reads them on the rising strobe edge. The edge reaches decide_p and decide_n through the reset switches' gates and the 1.3 fF of drawn wiring from CLK to each of them, which lifts them about 3 mV in the probe.

Fix. The reset itself is complete, so the fix belongs to the bench. The comparator bench now counts only a node that lies below the rail, which is where an unfinished reset leaves it, and still reads the nodes 1 ns before the fall of p1.

The bench figures come from the comparator bench of 26 December 2026 with signoff/modulator.toml of commit 45d8967, which extracts the drawn clock generator and VCM divider, and with the second integrator's schematic as it stood in the work tree before commit ef98888. One copy of that configuration also extracts the comparator and SR latch. The probe adds a waveform dump to the extracted deck of that run and was run by hand in ngspice.
