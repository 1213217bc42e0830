# Second-order FIA delta-sigma modulator for IHP SG13G2

This IP is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator. It samples at 5.12 MHz and delivers a bitstream for a 20 kHz band (oversampling ratio 128) from one 1.2 V supply. Both integrators use a floating inverter amplifier (FIA), a pair of CMOS inverters whose sources hang on a cap_cmim reservoir. The reservoir is recharged to the supply while its integrator samples and floats while the integrator transfers charge, so the amplifier draws charge only while it integrates and needs no common-mode feedback. Every block is a hand-written SPICE subcircuit in sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd devices of the kit. Every block is also drawn, the whole modulator is assembled as one drawn top, and every bench simulates the blocks' extracted netlists. A real-number SystemVerilog model, characterised on transistors at each corner, gives the SNDR and dynamic range. doc/datasheet.md is the user's datasheet.

## Block diagram

```
            +-------------+   y1   +-------------+   y2   +------------+  decide  +----------+
 INP/INN -->| integrator1 |------->| integrator2 |------->| comparator |--------->| sr_latch |--+--> BIT
            |  Cs1, Cint1 |        | Cs2, Cd2,   |        | strong-arm |          |  NAND    |  |
            |  FIA1, 6 pF |        | Cint2, Ccm2 |        |  on p1_b   |          +----------+  |
            +-------------+        | FIA2, 2 pF  |        +------------+                        |
                  ^                +-------------+                                               |
                  |  DAC a1              ^  DAC c2                                     D, D_B   |
                  +----------------------+-----------------------------------------------------+
 VREFP/VREFN --> vcm_divider --> VCM          CLK --> clock_generator --> p1, p1d, p2, p2d
```

The loop is

    y1[n]   = y1[n-1] + a1 (x[n] - d[n])
    y2[n+1] = y2[n] + b2 y1[n] - c2 d[n]
    d[n+1]  = sign(y2[n+1])

with a1 = 0.2, b2 = 0.5 and c2 = a1 b2 = 0.1, which gives a noise transfer function of (1 - z^-1)^2. Full scale is 0.6 V differential, set by the references VREFP = 0.9 V and VREFN = 0.3 V.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| INP, INN | input | 0.6 V common mode | Full scale is 0.6 V differential |
| VREFP, VREFN | input | 0.9 V and 0.3 V | References from the board, outside the power budget |
| CLK | input | 0 to VDD, 5.12 MHz, 50 % duty | |
| RESET | input | active high | Clears both integrators to VCM and holds them while high |
| BIT | output | 0 to VDD | Sample it at the rising edge of CLK |
| VDD, VSS | supply | 1.08 to 1.32 V | -20 to 85 C |

## Blocks

| Block | Schematic | Layout | Contents |
|---|---|---|---|
| clock_generator | ip/clock_generator.spice | layout/clock_generator.py | Cross-coupled NOR pair with bent rppd and cap_cmim delay sections, sharpening inverters and phase drivers, in four short rows |
| integrator1 | ip/integrator1.spice | layout/integrator1.py | Cs1 = 1 pF, Cint1 = 5 pF and Ccm1 = 250 fF a side from 250 fF unit cap_cmim, sampling, DAC, common-mode and reset switches, FIA1 written out device by device, enable gated by RESET |
| integrator2 | ip/integrator2.spice | layout/integrator2.py | Cs2 = 250 fF, Cd2 = 50 fF, Cint2 = 500 fF and Ccm2 = 400 fF a side from 50 fF unit cap_cmim, switches, FIA2 with its enable gated by RESET |
| comparator | ip/comparator.spice | layout/comparator.py | Strong-arm latch with a 0.5 um NMOS input pair drawn as a quad with dummies, and equal output buffers |
| sr_latch | ip/sr_latch.spice | layout/sr_latch.py | Cross-coupled NAND latch with output drivers |
| vcm_divider | ip/vcm_divider.spice | layout/vcm_divider.py | Two 25 kOhm rppd strings, interleaved, and 2 pF of decoupling |
| fia | ip/fia.spice | | Two inverters, four reservoir switches and the reservoir as two antiparallel cap_cmim halves |
| tgate | ip/tgate.spice | | Transmission gate |
| modulator | ip/modulator.spice, ip/modulator.sym | layout/modulator.py | The six blocks wired together, with the reset and output buffers |

Each integrator has its own common-mode capacitor Ccm on each output. It sits on the output while that integrator's FIA is enabled and is reset to VCM in the other phase, so it returns the charge that the reservoir plates and the comparator's strobe move through the outputs every cycle.

ip/modulator.spice includes the six block files and holds no estimated load, so it serves as the LVS source of the drawn top. ip/modulator.sym is its xschem symbol, whose netlist includes ip/modulator.spice, so a chip's schematic can place the macro.

## Layout

Each block has one gdstk script under layout/ that takes the kit's KLayout PCells one cell per call (layout/pcell.py) and places and wires them by hand-chosen positions and tracks. The scripts share layout/draw.py, which reads the netlist and holds the kit cells, vias, straps, labels and the transistor band, and each script reads its block's schematic, so the drawing follows the netlist. `make layout` builds every GDS into build/gds and Magic's LEF abstract of the top into build/modulator.lef.

| Block | Size (um) | Area (um²) | Matching and placement |
|---|---|---|---|
| integrator1 | 153.4 by 177.4 | 27,220 | Cs1, Cint1 and Ccm1 in a common-centroid array of 7 by 12 units with a ring of dummies, FIA1's inverters A B B A, the reservoir's halves beside the array, the sampling tracks mirrored about the phases with VSS shields beside each top plate and summing node |
| integrator2 | 129.1 by 81.0 | 10,457 | Cs2, Cd2, Cint2 and Ccm2 from one 50 fF unit in an array of 6 by 8 units with a ring of dummies, FIA2's inverters A B B A, the two sides' switch bands identical copies |
| clock_generator | 43.2 by 45.9 | 1,982 | The two gap resistors side by side in one orientation and the two delay resistors likewise, each rppd with bar 0, EXTBlock and an odd number of bends |
| vcm_divider | 65.5 by 28.4 | 1,857 | The two strings in two segments each, A B B A, with the decoupling units beside them |
| comparator | 29.3 by 15.0 | 440 | The input pair as INP INN INN INP between dummies, every latch, reset and buffer device mirrored about the axis |
| sr_latch | 14.4 by 15.0 | 217 | Mirrored like the comparator, abutting it so that the decisions and the rails join |
| modulator | 354.5 by 202.9 | 71,936 | The six leaves, the buffers, the bus, the channels and the supply ring |

The top, layout/modulator.py, places the first integrator on the left and the second on the right. Between them runs a bus of Metal3 lines, one a net, which the first integrator's ports reach on Metal4. Above the second integrator runs a channel of Metal4 tracks, one a net, into which its ports, the clock generator's and the comparator's drop on Metal3. The clock generator stands on that channel, turned so that its ports face down next to the second integrator's, with the comparator and SR latch on its right and the VCM divider above them. y1p and y1n, and y2p and y2n, run as pairs between VSS shield lines, complementary phases never run side by side, and the reset and output buffers sit under the first integrator's Metal4 ports. VDD and VSS form two 3 um rings on Metal5 around everything, which the supply lines of the bus join, and every pin is labelled in the top cell, the signals on Metal3 at the bottom edge and the supplies on the rings. The top measures 354.5 by 202.9 um (71,936 um², drawn layout), above the plan's figure of about 55,000 um², for the reasons in the design note on the top's area.

![Drawn modulator](doc/modulator_layout.png)

`klayout -zz -r layout/render.py -rd cell=NAME` redraws a block's picture into doc/. scripts/rule_check.py measures two of the kit's rules on a GDS (LU.b, and the spacing beside wide Metal1 to Metal5 and TopMetal2 lines), and `make test` runs it on every drawn block. scripts/top_wiring.py lists the wiring capacitance that the flat extraction of the top adds between the blocks.

## Running it

Run the whole modulator at the typical corner, and then the tests:

    make modulator
    make test

Each target first builds what it simulates, so the first run draws every block and the model. `make test` installs what it needs, runs the project's own unit tests and rule checks, and signs off the four configurations side by side, then prints the open items. Only a last line of SIGNOFF PASS from `signoff` is signed off, and SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Configuration | Kind | What it signs off |
|---|---|---|
| signoff/modulator.toml | models | Every row of the specification at its corners, on the extracted leaves |
| signoff/integrator1.toml | analog | DRC, LVS and extraction of the drawn first integrator, and its gain alone |
| signoff/modulator_layout.toml | analog | DRC, LVS and extraction of the whole drawn top, and density_typical on its flat extraction |
| signoff/decimator.toml | models | The decimator's rows, which wait for the decimator |

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, KLayout with its Python module, Magic and Netgen, xschem, Verilator 5, Python 3 with pip, GNU make, and the `signoff` command.

| Target | What it does |
|---|---|
| `make modulator` | The whole modulator at the typical corner on the extracted leaves |
| `make BENCH CORNER=NAME` | One bench at one corner, for example `make noise CORNER=ff_hot` |
| `make layout` | Every block's GDS and the top's LEF in build/ |
| `make model` | The real-number model, built by Verilator into build/model |
| `make model_bench CORNER=NAME` | The model bench at one corner |
| `make agreement CORNER=NAME` | The agreement bench at one corner |
| `make datasheet` | The datasheet's plots from the last sign-off run and the last DC sweep |
| `make design` | The design scripts under `design/` |
| `make dc_sweep` | The whole modulator at tt at seven DC inputs across the stable range, outside CI |
| `make layout_corners` | The whole modulator on the flat extraction of the drawn top at ss_cold and ff_hot, outside CI |
| `make reference_first` | The whole modulator at ff_hot with its references applied before the supply, outside CI |
| `make crossings` | The block benches at the crossings of the specification's ranges, outside CI, which rewrites doc/crossings.md |

## Benches

| Bench | Deck | What it does |
|---|---|---|
| modulator_dc | benches/modulator_dc.sp | Whole modulator from a supply ramp and empty reservoirs, with the references ramped with the supply through 50 Ohm and 10 nF, the clock started 3 us later, RESET for two cycles and +FS/4 DC (0.15 V differential) for 450 cycles. It instantiates the bench copy of the top, benches/modulator_wired.spice, and benches/modulator_dc_post.py samples BIT at each rising clock edge |
| modulator_dc (drawn top) | benches/modulator_drawn.sp | The same stimulus on the flat extraction of the drawn top, in signoff/modulator_layout.toml |
| reference_first | benches/reference_first.sp | The same stimulus with the references at full value from the start, ahead of the supply, at ff_hot, outside CI (benches/reference_first.toml) |
| fia_gain | benches/fia_gain.sp | integrator1 loaded by integrator2, its output walked to 0 and to +0.3 V and -0.3 V by charge packets. The gain is the output step over the virtual-ground step |
| noise | benches/noise.sp | .noise of the sampling network on p1 and of the p2 network with FIA1 at mid-droop, folded and divided by the oversampling ratio |
| stability | benches/stability.sp | Loop gain of each FIA in its integrating network at a full and a drooped reservoir, broken on both sides at the FIA gates, and a step in the same network |
| offset | benches/offset.sp | integrator1 under mismatch with zero input and alternating decisions for 16 cycles after RESET, read twice with opposite first decisions and once with a known input, so that gain and leakage cancel. integrator2 is loaded by the comparator and SR latch |
| clock_generator | benches/clock_generator.sp | Phase gap, delay, overlap and power of the clock generator with its switch loads |
| comparator | benches/comparator.sp | The comparator and SR latch driven from the second integrator's own output network, with alternating inputs of 1 mV and falling levels down to 0.05 mV. It prints wrong decisions, decision time, the remaining hysteresis and whether every latch node is reset before the next strobe |
| model | benches/model_bench.py | Characterises the blocks at the corner on transistors (benches/characterise.py with the decks in benches/model/ and the noise deck), writes the model's parameters into its run folder, runs the model at -6 dBFS and 1 kHz and over a sweep from -100 to -3 dBFS, and prints sndr_db and dr_db with the parameters. It also prints the SNDR and dynamic range with each error term removed |
| agreement | benches/agreement.py | Runs the modulator_dc deck on transistors and the model, characterised in the same bench, at +FS/4 for 450 cycles, and prints density_delta_pct beside both densities |
| fia_gain (drawn block) | benches/integrator1_gain.sp | The extracted first integrator alone, loaded by the second integrator's sampling network written out of kit devices, with the gain taken as in fia_gain |

The whole-modulator decks share benches/modulator_dc.spice, which holds the stimulus and the measurements. benches/modulator_wired.spice is ip/modulator.spice with the wiring between the blocks added as capacitors, typed in from the flat extraction of the drawn top with scripts/top_wiring.py (every pair of the top's nets that the leaves' own extractions lack, down to 1 fF, and to 0.2 fF on an integrator output), and tests/test_wired_copy.py fails when its instances differ from the top's. Each deck takes solver breakpoints from benches/solver_steps_corner.spice, 0.2 ns apart within 1 ns of its own corner's edges of p1, which it picks by the supply. The offset bench keeps the wider benches/solver_steps.spice, which covers every corner. Both files are written by benches/solver_steps.py.

Density is the share of ones among cycles 50 to 449, against the ideal 0.625, and its error is given in % of the full-scale range. settle_cycles is the first cycle from which every 128-cycle window lies within 2 % FS of the run's own density over cycles 194 to 449. cm_drift_mv is the largest departure of either integrator's output common mode, sampled at the end of each of its integrating phases, from its value when RESET falls. power_uw is the mean VDD current over cycles 50 to 449 times VDD.

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in a transient.

The model's SNDR comes from a Blackman-Harris spectrum of 65536 samples in the 20 kHz band (measure/spectrum.py), with the signal and in-band noise powers summed over four seeds of the model's noise source. The dynamic range is the input range from the level at which the SNDR falls to 0 dB up to full scale, taken along a slope of one through the sweep's points at or below -20 dBFS whose SNDR is at least 10 dB.

## Results

The figures below come from the sign-off run of 25 December 2026 (`make test`, logs in build/signoff), unless a row names another run. The whole-modulator rows come from run rel_mdc of the same day, which ran modulator_dc at the three corners with the solver breakpoints and the solver settings described below, and the offset row from run offset of the same day, on the same benches. CI on a clean clone on 26 December 2026 (commit 096af65) gave the same judged figure, the worst over the corners, for every row, and ended in SIGNOFF PASS for both configurations. Every bench that holds the first integrator simulates its extracted netlist (capacitance only), and every other block is simulated from its schematic. The noise and stability benches hold hand copies of the integrators, which carry the extracted node capacitances of the drawn first integrator as loads. signoff's own table calls a row 'met on the schematic' while any block of its deck is a schematic, and its log names the blocks that it simulated from SPICE, which never include integrator1. The model rows come from run model3 and the agreement row from runs agree_tt and agree_corners of 26 December 2026, each a `signoff sim` of the bench named in the row.

| Row | Limit | tt | ss_cold | ff_hot | First integrator | Run | Status |
|---|---|---|---|---|---|---|---|
| density_typical (% FS) | at most 2 | 0.75 | | | extracted | rel_mdc | met |
| density (% FS) | at most 2 | 0.75 | 0.50 | 0.75 | extracted | rel_mdc | met |
| settling (cycles) | at most 50 | 0 | 0 | 0 | extracted | rel_mdc | met |
| cm_drift (mV) | at most 60 | 27.0 | 12.8 | 51.6 | extracted | rel_mdc | met |
| power (uW) | at most 40, at tt | 27.1 | | | extracted | rel_mdc | met |
| fia_gain_mid (dB) | at least 30 | 36.5 | 33.9 | 34.6 | extracted | sign-off | met |
| fia_gain_edge (dB) | at least 24 | 36.8 | 37.8 | 33.3 | extracted | sign-off | met |
| noise at 85 C (uV rms, estimate from .noise) | at most 25 | 13.6 | 13.3 | 14.1 | copies with extracted loads | sign-off | met |
| stability (deg) | at least 60 | 100.3 | 94.6 | 103.1 | copies with extracted loads | sign-off | met |
| offset_mismatch, worst of 10 samples (% FS) | at most 2 | 0.75 | | | extracted | offset | met |
| sndr on the model (dB) | at least 74 | 81.7 | 81.7 | 78.3 | extracted | model3 | met |
| sndr_stretch on the model (dB) | 80, stretch | 81.7 | 81.7 | 78.3 | extracted | model3 | missed at ff_hot |
| dynamic_range_stretch on the model (dB) | 86, stretch | 88.6 | 88.8 | 86.6 | extracted | model3 | met |
| agreement of model and transistors (% FS) | at most 1 | 0 | 0 | 0 | extracted | agree_tt, agree_corners | met |

At ff_hot the model reads 80.6 dB with ideal gain tables and 79.9 dB without its noise (run model3), so FIA1's gain compression at the edges of its swing is what keeps the SNDR below the stretch target there (doc/datasheet.md gives the gain tables). The model's offset parameter also sets its small-signal behaviour. Without the offsets the dynamic range at ff_hot reads 83.2 dB instead of 86.6 dB, because a DC offset keeps the single-bit loop away from the idle tones of a zero input.

The whole-modulator run goes through all 450 cycles at every corner and at every DC input tried. Earlier it stopped at tt with 'Timestep too small', because Newton's iteration across a long step at the comparator's strobe diverged, the kit's PSP103 model returned NaN at the diverged iterate, and ngspice retried from that iterate. Each whole-modulator bench now includes benches/solver_steps.spice, a zero-volt source whose corners every 0.2 ns around both edges of p1 keep every step there short. It changes no edge or source (see the design note on Newton at the phase edges). With it, modulator_dc and the DC sweep run clean at ngspice's default reltol of 1e-3 instead of 1e-4. Against a run at 1e-4 (run mdc) the densities and settling are the same, cm_drift lies within 0.6 mV, and power reads 1.2 to 1.6 % lower, in two thirds of the steps. The offset bench keeps reltol at 1e-4. The ff_hot common mode leaves RESET about 25 mV below VCM, because the bench's references start before the supply (see the design note on references applied before the supply). At ss_cold and ff_hot, run rel_mdc gave 16.5 uW and 39.5 uW.

The drawn first integrator's own configuration, signoff/integrator1.toml, ends in SIGNOFF PASS in the same run. DRC in KLayout is clean, LVS matches 104 devices, and Magic's extraction gives 1,100 fF of wiring capacitance. Its one row, fia_gain_mid on the extracted block loaded by the second integrator's sampling network, and its planted missing via are met and caught.

| Figure of the drawn first integrator | Value |
|---|---|
| Area | 27,220 um² (153.4 by 177.4 um), within the plan's 30,000 um² |
| fia_gain_mid on the block alone (tt, ss_cold, ff_hot) | 36.6, 33.9, 34.5 dB |
| Largest summing-node capacitance to VSS and supplies | 58 fF, against 5 fF estimated on the schematic |

The plot below shows the whole-modulator run at ss_cold from run ext_dc.

![Whole modulator at ss_cold](doc/modulator_dc_ss_cold.png)

scripts/plot_modulator.py draws this plot from a run's waveform table (`make plot CORNER=ss_cold` after a sign-off run).

### Block figures

These figures are printed by the benches beside the rows, in `signoff sim` runs of 25 December 2026 on the same netlist (runs blk_fia_gain, blk_clock_generator and blk_comparator), because no row uses the clock and comparator benches. The FIA figures hold the extracted first integrator and the schematic integrator2, and the clock and comparator figures come from schematics.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| FIA1 reservoir at the end of p2 (V) | 0.81 | 0.85 | 0.74 |
| FIA1 power in the fia_gain bench (uW) | 15.3 | 8.8 | 22.4 |
| FIA2 gain mid-swing and at the edge (dB) | 36.0, 34.8 | 33.2, 31.5 | 35.5, 33.2 |
| FIA2 reservoir at the end of p1 (V) | 0.83 | 0.88 | 0.76 |
| FIA2 power in the fia_gain bench (uW) | 4.7 | 2.5 | 7.1 |
| Clock gap tn (ns) | 4.03 | 6.02 | 3.10 |
| Clock delay td (ns) | 0.98 | 1.49 | 0.76 |
| Clock generator power with its estimated switch loads (uW) | 12.4 | 10.8 | 14.6 |
| Comparator decision after the fall of p1 (ns) | 0.83 | 1.71 | 0.52 |
| Comparator wrong decisions for alternating 1 mV | 0 | 0 | 0 |
| Comparator hysteresis, below (mV) | 0.045 | 0.025 | 0.059 |

### DC transfer

`make dc_sweep` runs the whole modulator at tt at seven DC inputs across the range in which the second integrator stays within its swing. The table comes from `make dc_sweep` of 26 December 2026, 14.5 to 15 minutes a run with its seven runs sharing 8 cores, with the extracted first integrator. Runs rel_-0.72 to rel_0.72 of the day before, the same deck run one input at a time, gave the same densities. Every input runs through all 450 cycles and lies within 0.75 % FS of the ideal density. Every error has the same sign, which points to the systematic offset that the offset bench also finds in the drawn first integrator. The same sweep at reltol 1e-4 gave the same densities to within one decision in 400 (run dc_sweep).

| Input (FS) | Ideal density | Density | Error (% FS) |
|---|---|---|---|
| -0.72 | 0.140 | 0.1475 | 0.75 |
| -0.48 | 0.260 | 0.2650 | 0.50 |
| -0.24 | 0.380 | 0.3850 | 0.50 |
| 0 | 0.500 | 0.5075 | 0.75 |
| +0.24 | 0.620 | 0.6250 | 0.50 |
| +0.48 | 0.740 | 0.7450 | 0.50 |
| +0.72 | 0.860 | 0.8675 | 0.75 |

doc/crossings.md gives the same benches at the twelve crossings of the specification's ranges that the sign-off corners leave out (`make crossings`). Every figure there holds its bound.

### Run time

One 450-cycle run of the whole modulator with the extracted first integrator takes 401 to 430 accepted steps a cycle (run rel_mdc), against 434 to 455 before the solver breakpoints at reltol 1e-4 (run ext_dc) and 620 to 655 with the breakpoints at reltol 1e-4 (run mdc). One run takes about 15 minutes with seven such runs sharing 8 cores (`make dc_sweep` of 26 December 2026), and in CI on a clean clone the modulator's rows took 15.3 minutes with the three whole-modulator runs side by side. The steps gather in the 10 ns after each clock edge, where the clock generator's phases follow one another and the switches move their charge. In a 60-cycle run at tt with the extracted first integrator before the breakpoints, 189 of 447 steps a cycle fell after the rising edge of CLK, 202 after the falling edge, and 55 in the remaining 175 ns (run steps). The clock generator's chain of RC sections and sharpening inverters is the next place to cut. With the model and the agreement bench, CI on a clean clone took 26.5 minutes on 8 cores (commit 096af65, 26 December 2026), with the modulator's rows at 23.0 minutes and its two planted faults at 2.4 minutes. In that run one model bench took 157 to 177 s a corner and one agreement bench 910 to 941 s. The run of commit ba3208d, before the last review, took 25.8 minutes. The model bench alone takes 120 to 125 s a corner with three side by side (run model3). signoff starts the agreement benches after the offset samples, so `make test` gives the modulator's sign-off one job more than the cores, and all three agreement benches run at once, each with its characterisation beside its transistor run. Before the model, CI took 16.8 minutes.

## Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project, and whose first lines say that it is a deliberate test bug.

| Fault | Configuration | Caught by |
|---|---|---|
| FIA1's NMOS at minimum length (fia1_short_nmos.patch) | signoff/modulator.toml | fia_gain_mid |
| FIA1's reservoir halves drawn at FIA2's 25.8 um instead of 44.7 um (fia1_small_reservoir.patch) | signoff/modulator.toml | sndr, through the model's FIA1 gain table |
| The top-plate via of every integrating row left out (missing_top_via.patch) | signoff/integrator1.toml | LVS |

The loop tolerates low FIA gain well, so the model's fault needed a slip that makes the gain collapse with swing (see the design note on the choice of the model fault). Each figure below is the model's SNDR in a run of the model bench on a patched copy, characterised on the first integrator extracted from the copy's layout. FIA1's inverters at minimum length took the SNDR at ff_hot only to 75.9 dB (run fault1d), FIA1's PMOS alone to 75.4 dB and its NMOS alone to 79.2 dB (runs fault_pmos and fault_nmos), and FIA2's reservoir at one unit capacitor to 77.6 dB (run fault_res2), all above the limit. With the small reservoir FIA1 droops further, and its gain moves with its output, from 21 to 27 dB across the swing at ss_cold and from 15 to 35 dB at ff_hot. A gain that moves with the output folds the shaped quantization noise into the band, and the model reads 59.0 dB at ss_cold and 71.9 dB at ff_hot (run fault_cresdrawn).

## Open items

`signoff/pending` lists every row that is not met and every part of the specification that is not built yet. Every binding row is met. The one entry left is the stretch row sndr_stretch, which gates nothing and is missed at ff_hot. The design review is kept in doc/design_review.rst, and each design failure met so far has a short note with its cause and fix in doc/notes/, among them the open notes on the layout's systematic offset, the extracted loads, FIA settling at ss_cold, the fia_gain bench's reading after a packet of opposite sign and the references applied before the supply.
