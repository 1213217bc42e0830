Design review
=============

The plan of the modulator was reviewed before design work by reviewers who had only the
specification, the plan and the locked limits. Each finding below was worked through a failing
case, and the plan now carries its fix. The last column names the row, test or run that covers the
finding, and says so where that coverage is not built yet. Figures in the failing cases are the
reviewers' hand calculations. Figures in the last column for R1 to R9 come from the sign-off
run of 25 December 2026 on the schematic, before revision B, except those of R8, which name
their runs of revision B. Figures for R10 to R12 come from the
runs of revision B that each row names, with the first integrator extracted from its layout.
Figures for R13 to R16 come from the runs of revision C that each row names, with every block
extracted from its layout, made on 26 December 2026 and described in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The second integrator's output common mode has no restoring path. Reservoir plates that
       follow the droop move about 1.2 mV a cycle through the outputs, which passes 60 mV by
       cycle 52 and starves the comparator at ss_cold.
     - high
     - Ccm2 of 100 fF on each output of the second integrator is connected on p1d and reset to
       VCM on p2. The Cs2 bottom plates go to VCM. Each reservoir is two antiparallel cap_cmim
       halves, and the schematic's wire loads include the MIM bottom-plate capacitance. The
       budget script states the common-mode charge per cycle at 1.08 V, 1.32 V, sf and fs.
     - The cm_drift row at every corner, and ``design/budget.py``. The row is met at tt and
       missed at ss_cold and ff_hot, where the first integrator has no restoring path of its own
       (see the design note on the first integrator's common mode). Revision B answers it, as
       R10 records.
   * - R2
     - The reservoir collapses at ff_hot. A 3 to 4 pF reservoir ends p2 at 0.29 to 0.42 V,
       below the 0.5 V that a 0.3 V differential output needs, and the edge gain falls to 18 dB.
     - high
     - The reservoirs are sized from ff_hot for at least 0.5 V at the end of integration, and
       the fia_gain bench prints that voltage. The power budget is redrawn around the larger
       reservoirs.
     - The fia_gain_edge row at ff_hot, the power row at tt. The sndr row waits for the model.
   * - R3
     - With one configuration of kind models, nothing runs DRC or LVS on the drawn first
       integrator or catches a layout fault.
     - high
     - The drawn integrator gets its layout key in the modulator configuration and a
       configuration of kind analog of its own.
     - signoff/integrator1.toml runs DRC, LVS and extraction of the drawn first integrator and
       catches a top-plate via left out of the array. The modulator configuration simulates its
       extracted netlist in the gain rows and the whole-modulator runs.
   * - R4
     - Settling judged against the ideal density fails a sound start-up that has a small static
       error, and never settles at 1.7 % FS.
     - medium
     - Each 128-cycle window is judged against the run's own density over cycles 194 to 449.
     - The settling row, and ``tests/test_measure.py`` (a known static error and a known
       start-up).
   * - R5
     - The offset bench reads low by the integrator leakage, so a 3 % FS offset read over 400
       cycles reads 1.1 % FS.
     - medium
     - The offset is read over the first 16 cycles after RESET and corrected by the leakage
       that the same deck measures.
     - The offset_mismatch row, and the unit test of the offset measurement with a known leak.
   * - R6
     - The .ac and .noise benches have no operating point, because the virtual grounds and the
       reservoir plates have no DC path.
     - medium
     - Each floating node gets a labelled bench-only DC path, the loop is broken on both sides,
       and the margin is checked against a transient step. The path across each Cint is
       10 MOhm without noise, not the plan's 1 TOhm, because about 0.2 nA of leakage at 85 C
       moves a 1 TOhm path by 0.2 V.
     - The stability and noise rows, with the operating point printed in each log.
   * - R7
     - No bench gives the model the second FIA's gain, and SNDR falls to 73 dB with FIA2 at
       20 dB.
     - medium
     - Both FIAs are designed for 30 dB at full droop, and the model's characterisation runs a
       gain deck on integrator2 too.
     - The sndr row. The model bench runs the integrator walk on both integrators at each corner
       and hands the model a five-point gain table of each FIA. FIA2 reads 32.3 to 36.3 dB over
       its swing, and the model's SNDR at -6 dBFS is 81.7, 81.7 and 78.3 dB at tt, ss_cold and
       ff_hot (run model3).
   * - R8
     - The whole-modulator transient takes 14 to 20 minutes, not 10.
     - medium
     - One cycle is timed as soon as two blocks exist and recorded as steps per cycle. The phase
       delays are RC sections, and both circuit faults aim at block benches.
     - The CI wall time and the steps per cycle recorded in the README, from runs of revision B
       with the first integrator extracted. The solver breakpoints at the edges of p1 keep
       Newton from diverging across the comparator's strobe and reset, and with them the run
       holds at the default reltol of 1e-3. It takes 401 to 430 accepted steps a cycle (run
       rel_mdc), against 620 to 655 with the breakpoints at reltol 1e-4 (run mdc).
   * - R9
     - integrator1 does not fit its first area budget.
     - low
     - The area budget is 30,000 um² for integrator1 and 45,000 um² for the modulator.
     - The area row of the drawn first integrator's own configuration, 27,220 um² on the drawn
       layout in the sign-off run of 25 December 2026 after revision B.
   * - R10
     - Ccm2 of 200 fF still leaves integrator2 off at ff_hot, because the comparator's input
       devices take gate charge at every strobe while Ccm2 is on the output and give it back after
       Ccm2 has been reset. The first circuit's integrator2 settled 77 mV above VCM at ff_hot.
     - high
     - The budget script takes the strobe charge from a transient of the comparator, 3.3 to 5.4 fC
       a side, and puts it into the common-mode table at 1.08 V, 1.32 V, sf, fs, ss_cold and
       ff_hot with the design's own FIA sizes. Ccm2 is 400 fF and Ccm1 one 250 fF unit, and both
       FIAs are disabled while RESET is high. cm_drift samples each common mode before the strobe.
     - The budget script's common-mode table, whose largest equilibrium is 23.6 mV (integrator1
       at ff_hot and 1.32 V). The cm_drift row in run mdc gives 26.6 mV at tt, 12.6 mV at
       ss_cold and 51.0 mV at ff_hot, where the references applied before the supply take about
       25 mV (see the design note on them). FIA2 with the larger load keeps 33.2 dB of mid-swing
       gain and a 0.76 V reservoir at worst (run blk_fia_gain).
   * - R11
     - A longer td cannot put the comparator's kickback on a driven node, and the memory seen at
       ff_hot must come from the bench or from inside the comparator.
     - medium
     - The rule on strobe timing is dropped. The comparator bench drives the comparator from the
       second integrator's own output network and checks every latch node for reset before the
       next strobe.
     - The comparator bench at every corner (run comp2). Every alternation of 1 mV is decided
       right at tt, ss_cold and ff_hot, every decide and drain node is back at the supply before
       the next strobe, and the remaining hysteresis is below 0.06 mV. The memory was the old
       bench's trapezoidal integration, as the design note on it records.
   * - R12
     - The whole-modulator run has no means of meeting its time line, and six such runs with the
       drawn block's configuration after them pass 30 minutes of CI.
     - medium
     - One run of the revised netlist with the extracted integrator1 is timed, and
       signoff/integrator1.toml runs beside signoff/modulator.toml in ``make test``.
     - The README's run-time section. In run ext_dc one 450-cycle run took 17.6 minutes at
       ss_cold and 17.9 at ff_hot, at 434 and 455 accepted steps a cycle. The steps gather in
       the 10 ns after each clock edge, where the clock generator's phases follow each other.
       The solver breakpoints that let the run complete at every input raised it to 620 to 655
       steps a cycle at reltol 1e-4 (run mdc), and the default reltol, clean once the breakpoints
       were in, brings it to 401 to 430 (run rel_mdc). CI on a clean clone then took
       16.8 minutes on 8 cores, with the modulator's rows at 15.3 minutes. With the six
       whole-modulator runs (modulator_dc and agreement at three corners) and the model bench,
       it took 25.8 minutes (commit ba3208d) and 26.5 minutes
       (commit 096af65).
   * - R13
     - The top's schematic cannot be both the LVS source of the drawn top and the level above the
       leaves in the benches. It included no leaf and held six estimated loads, which LVS refuses,
       and deleting them would take the wiring between the blocks out of every bench.
     - high
     - ip/modulator.spice includes the six leaves and holds no estimated load, and fia.spice and
       the leaves lost theirs. The whole-modulator decks instantiate benches/modulator_wired.spice,
       the same instances with the wiring between the blocks typed in from the flat extraction
       (scripts/top_wiring.py), and tests/test_wired_copy.py fails when the instances differ.
       Building the LVS source showed that the top's buffered reset and its pin had been one net,
       because SPICE node names ignore case (see the design note on the reset buffer).
     - LVS of signoff/modulator_layout.toml, the copy test, and runs mdc3 and flat_tt, which
       read cm_drift 14.2 mV on the bench copy and 13.9 mV on the flat extraction at tt.
       ``make layout_corners`` records the flat extraction at ss_cold and ff_hot.
   * - R14
     - The solver breakpoints, 62 a cycle over the p1 edges of all three corners, hold at least
       270 of the 401 to 430 steps a cycle.
     - medium
     - Each whole-modulator deck takes benches/solver_steps_corner.spice, eleven breakpoints 0.2 ns
       apart within 1 ns of each edge of p1 at its own corner, picked by the supply. The offset
       bench keeps the wide file.
     - The README's run-time section. Run mdc3 took 228 to 233 steps a cycle and about
       10.5 minutes a run at every corner with seven runs on 8 cores, and no run stopped. Each run
       prints where p1's edges fall, within 0.3 ns of its window's centre.
   * - R15
     - With the references applied before the supply, the DAC drivers' PMOS junctions conduct into
       the unpowered wells, VREFP sags and the common mode leaves RESET 25 mV low at ff_hot. A well
       on VREFP for the drivers would not remove the path.
     - medium
     - The datasheet requires the references to rise with the supply or after it, and the
       whole-modulator decks ramp them with VDD through the same 50 Ohm and 10 nF. The clock
       starts 3 us later, six time constants of that decoupling, because a first run released
       RESET at 490 ns with the references still settling and read 294 mV of cm_drift.
     - cm_drift at every corner in run mdc3 (14.2, 24.4 and 9.7 mV at tt, ss_cold and ff_hot),
       and ``make reference_first`` outside CI, which records the current and the recovery.
   * - R16
     - integrator2's 80 units and reservoir fill its area budget, the leaves cannot pack into the
       whole's budget, and straight gap resistors would be taller than integrator1.
     - low
     - Budgets of about 8,000 um² for integrator2 and 55,000 um² for the whole. Every rppd is
       bent with an odd b, and the schematic carries the drawn b and l, with tn and td checked
       again on the extraction.
     - The area figures. integrator2 is 10,457 um², over its budget because its 33 trunks, its
       40 um amplifier band and its reservoir take more than the array's 4,860 um² leaves, and the
       drawn top is 71,936 um², for the reasons in the design note on the top's area. The clock generator's gap resistors are bent five times into six 7.5 um
       stripes, and its bench on the extraction gives tn 3.01, 4.91 and 2.09 ns against td 0.98,
       1.53 and 0.69 ns at tt, ss_cold and ff_hot.
