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

Each target first builds what it simulates, so the first run draws every block and the model. `make test` installs the Python packages that it needs into a Python environment of its own in build/python, runs the project's own unit tests and rule checks, and signs off the four configurations side by side, then prints the open items. Only a last line of SIGNOFF PASS from `signoff` is signed off, and SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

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

Every binding row of the specification is met with every block drawn. CI on a clean clone ended in SIGNOFF PASS for signoff/modulator.toml, signoff/integrator1.toml and signoff/modulator_layout.toml, and in SIGNOFF OPEN for signoff/decimator.toml, whose rows wait for the decimator. Every figure on transistors comes from extracted netlists (capacitance only), either of each block alone, wired by the bench copy of the top (extracted blocks), or of the whole drawn top (flat extraction). The model rows come from the model characterised on the extracted blocks. The whole-modulator rows come from run mdc3, `signoff sim` of modulator_dc at each corner on 26 December 2026, and the offset row from run offset2 of the same day. Every other row comes from the CI run on a clean clone of commit 4199ffd on 26 December 2026 (run CI), which gave the same figures for the rows of runs mdc3 and offset2. CI on a clean clone of commit 43dfa7f, which changed only the layout scripts' structure (the same GDS) and the documents, gave the same judged figure for every row. signoff's log of every whole-modulator run names no block simulated from SPICE, and its cells file holds all six blocks' extractions ahead of the deck's own includes, so ngspice kept the extractions.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Run | Status |
|---|---|---|---|---|---|---|---|
| density_typical (% FS) | at most 2 | 0 | | | extracted blocks, and the flat extraction | mdc3, flat_tt | met |
| density (% FS) | at most 2 | 0 | 0 | 0 | extracted blocks | mdc3 | met |
| settling (cycles) | at most 50 | 0 | 0 | 0 | extracted blocks | mdc3 | met |
| cm_drift (mV) | at most 60 | 14.2 | 24.4 | 9.7 | extracted blocks | mdc3 | met |
| power (uW) | at most 40, at tt | 36.5 | | | extracted blocks | mdc3 | met |
| fia_gain_mid (dB) | at least 30 | 36.4 | 33.3 | 34.5 | extracted blocks | CI | met |
| fia_gain_edge (dB) | at least 24 | 36.7 | 37.6 | 33.2 | extracted blocks | CI | met |
| noise at 85 C (uV rms, estimate from .noise) | at most 25 | 13.6 | 13.3 | 14.1 | copies with extracted loads | CI | met |
| stability (deg) | at least 60 | 98.4 | 93.3 | 100.7 | copies with extracted loads | CI | met |
| sndr on the model (dB) | at least 74 | 81.2 | 80.5 | 79.0 | model on extracted blocks | CI | met |
| sndr_stretch on the model (dB) | 80, stretch | 81.2 | 80.5 | 79.0 | model on extracted blocks | CI | missed at ff_hot |
| dynamic_range_stretch on the model (dB) | 86, stretch | 87.8 | 86.9 | 83.8 | model on extracted blocks | CI | missed at ff_hot |
| agreement of model and transistors (% FS) | at most 1 | 0 | 0 | 0 | model and extracted blocks | CI | met |
| offset_mismatch, worst of 10 samples (% FS) | at most 2 | 0.157 | | | extracted blocks | offset2 | met |

At ff_hot the model reads 81.0 dB with ideal gain tables and 80.7 dB without its noise (run CI), so FIA1's gain compression at the edges of its swing, 23 dB there against 36.5 dB at mid-swing, keeps the SNDR below the stretch target, and the dynamic range reads 88.1 dB there with ideal gain tables against 83.8 dB. The model's comparator parameters come from a ramp that finds the drawn comparator's trip points at about -1 mV to within 0.8 mV (see the design note on the comparator ramp). The noise and stability benches hold hand copies of the integrators, which carry the extracted node capacitances of both drawn integrators as loads.

SNDR, peak SNDR and dynamic range are the model's figures. The model matches the transistors on DC density, but on a -6 dBFS sine at ff_hot the extracted blocks read below the model at every sampling phase tried, so take these three rows as upper estimates of the circuit's.

The ten offset samples of run offset2 lie between 0.005 and 0.157 % FS, with a mean magnitude of 0.084 % FS and both signs, against 0.53 to 0.75 % FS of one sign before the first integrator's sampling tracks were mirrored and shielded (see the design note on the drawn first integrator's offset). At ss_cold and ff_hot run mdc3 read 24.5 uW and 50.1 uW, and the common mode left RESET within 1.5 mV of 0.6 V at every corner.

### The drawn top

signoff/modulator_layout.toml extracts the whole drawn top flat, with every block inside it, and runs the modulator_dc stimulus on that netlist (benches/modulator_drawn.sp). In the CI run DRC in KLayout is clean, LVS matches ip/modulator.spice, whose flat extraction holds 449 devices, Magic's flat extraction carries 3,338 fF of wiring, density_typical reads 0 % FS at tt, and LVS catches the planted crossed inputs. `make layout_corners` runs the same deck at the two other corners outside CI.

| Flat extraction of the drawn top | tt | ss_cold | ff_hot |
|---|---|---|---|
| Density error (% FS) | 0 | 0 | 0 |
| cm_drift (mV) | 13.9 | 24.4 | 9.7 |
| Power (uW) | 36.6 | 24.4 | 50.7 |
| Steps a cycle | 230 | 234 | 236 |
| Run | flat_tt | layout_corners | layout_corners |

scripts/top_wiring.py on the flat extraction of the drawn top finds that the wiring between the blocks adds 325 fF to the eight phases and 1 to 22 fF to each integrator output, mostly to VSS shields. y1p carries 10 fF more than y1n, because it reaches the second integrator's top edge and y1n its bottom edge.

With the references applied before the supply at ff_hot (`make reference_first`, run reference_first), the VREFP pin takes 1.49 mA at the start, against 13 uA with the references ramped, and the modulator still leaves RESET at 0.602 V and reads a density error of 0 and a cm_drift of 9.3 mV, because the references recover within the 3 us before the clock starts. The datasheet's power-up sequence forbids that order all the same.

The plot below shows run mdc3 at ss_cold.

![Whole modulator at ss_cold](doc/modulator_dc_ss_cold.png)

scripts/plot_modulator.py draws this plot from a run's waveform table (`make plot CORNER=ss_cold` after a `signoff sim` of modulator_dc).

### Block figures

The FIA figures are printed by the fia_gain bench beside its rows in the CI run, and the clock figures by the clock_generator bench in runs blk_clock_generator_tt, blk_clock_generator_ss_cold and blk_clock_generator_ff_hot of 26 December 2026, because no row uses the clock and comparator benches and CI does not run them. Every block is extracted.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| FIA1 reservoir at the end of p2 (V) | 0.81 | 0.85 | 0.74 |
| FIA1 power in the fia_gain bench (uW) | 15.3 | 8.8 | 22.4 |
| FIA2 gain mid-swing and at the edge (dB) | 33.5, 31.5 | 28.8, 26.1 | 33.9, 31.7 |
| FIA2 reservoir at the end of p1 (V) | 0.84 | 0.88 | 0.76 |
| FIA2 power in the fia_gain bench (uW) | 4.9 | 2.6 | 7.4 |
| Clock gap tn (ns) | 3.01 | 4.91 | 2.09 |
| Clock delay td (ns) | 0.98 | 1.53 | 0.69 |
| Clock generator power with its estimated switch loads (uW) | 13.6 | 11.8 | 15.7 |
| Fall of p1 after the fall of CLK in the whole modulator (ns) | 2.21 | 3.63 | 1.64 |

FIA2 reads 2.7 to 5 dB below its schematic on its extraction, because its larger loads to ground slow it (see the design note on integrator2's extracted loads), and it has no limit of its own. The comparator bench gives no figures on the drawn blocks, because the drawn second integrator's own drift of 0.1 to 0.2 mV a cycle moves its inputs off their alternation about zero (see the design note on the comparator bench's drift). With the earlier clock generator, on the drawn comparator and SR latch, it decided every level right at every corner, 3.1, 7.4 and 2.0 ns after the fall of p1 at tt, ss_cold and ff_hot, against 0.67, 1.48 and 0.41 ns on their schematics (see the design note on the drawn comparator's decisions).

### DC transfer

`make dc_sweep` runs the whole modulator at tt on the extracted blocks at seven DC inputs across the range in which the second integrator stays within its swing. Every input runs through all 450 cycles and lies within 0.25 % FS of the ideal density, and the errors no longer share one sign (run dc_sweep of 26 December 2026, 13.0 to 13.8 minutes a run with ten whole-modulator runs sharing 8 cores).

| Input (FS) | Ideal density | Density | Error (% FS) |
|---|---|---|---|
| -0.72 | 0.140 | 0.1400 | 0 |
| -0.48 | 0.260 | 0.2600 | 0 |
| -0.24 | 0.380 | 0.3775 | 0.25 |
| 0 | 0.500 | 0.5000 | 0 |
| +0.24 | 0.620 | 0.6200 | 0 |
| +0.48 | 0.740 | 0.7400 | 0 |
| +0.72 | 0.860 | 0.8600 | 0 |

doc/crossings.md gives the block benches at the twelve crossings of the specification's ranges that the sign-off corners leave out (`make crossings`). Its figures come from the blocks before they were drawn and were not run again on the extracted blocks.

### Run time

One 450-cycle run of the whole modulator on the extracted blocks takes 228 to 233 accepted steps a cycle at the three corners and about 10.5 minutes with seven whole-modulator runs sharing 8 cores (run mdc3), and the flat extraction of the drawn top takes 230 to 236 (runs flat_tt and layout_corners). Before the breakpoints were narrowed to each corner's own edges of p1, a run took 401 to 430 steps a cycle (run rel_mdc of 25 December 2026, with the first integrator alone drawn). No run stopped. CI on a clean clone took 23.2 minutes on 8 cores (run CI, commit 4199ffd) and 24.0 minutes (commit 43dfa7f), with the four configurations side by side. In it the modulator's rows took 19.2 minutes and its two planted faults 2.8 minutes, the flat extraction's row 13.1 minutes, one model bench 185 to 191 s and one agreement bench 660 to 678 s. With the first integrator alone drawn, CI took 26.5 minutes. On a machine whose cores run at about half that speed, CI on clean clones took 47.8 minutes (commit 7af8356) and 50.8 minutes (commit c5e3cfe) on 27 December 2026, with the same steps a cycle and the same judged figure for every row, over the specification's aim of 30 minutes (see the design note on CI time).

## Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project, and whose first lines say that it is a deliberate test bug.

| Fault | Configuration | Caught by |
|---|---|---|
| FIA1's NMOS at minimum length (fia1_short_nmos.patch) | signoff/modulator.toml | fia_gain_mid |
| FIA1's reservoir halves drawn at FIA2's 25.8 um instead of 44.7 um (fia1_small_reservoir.patch) | signoff/modulator.toml | sndr, through the model's FIA1 gain table |
| The top-plate via of every integrating row left out (missing_top_via.patch) | signoff/integrator1.toml | LVS |
| y2p and y2n crossed where the top wires them into the comparator (crossed_comparator_inputs.patch) | signoff/modulator_layout.toml | LVS of the drawn top |

The loop tolerates low FIA gain well, so the model's fault needed a slip that makes the gain collapse with swing (see the design note on the choice of the model fault). Each figure below is the model's SNDR in a run of the model bench on a patched copy, characterised on the first integrator extracted from the copy's layout, in runs of 26 December 2026 before the other blocks were drawn. FIA1's inverters at minimum length took the SNDR at ff_hot only to 75.9 dB (run fault1d), FIA1's PMOS alone to 75.4 dB and its NMOS alone to 79.2 dB (runs fault_pmos and fault_nmos), and FIA2's reservoir at one unit capacitor to 77.6 dB (run fault_res2), all above the limit. With the small reservoir FIA1 droops further, and its gain moves with its output, from 21 to 27 dB across the swing at ss_cold and from 15 to 35 dB at ff_hot. A gain that moves with the output folds the shaped quantization noise into the band, and the model reads 59.0 dB at ss_cold and 71.9 dB at ff_hot (run fault_cresdrawn).

## Open items

`signoff/pending` lists every row that is not met and every part of the specification that is not built yet. Every binding row is met. The entries left are the stretch rows sndr_stretch and dynamic_range_stretch, which gate nothing, the decimator with its seven rows and its planted fault, and the chopped first stage of revision D with its chopper clock and its planted fault. Neither the decimator nor the chopper is built yet. The design review is kept in doc/design_review.rst, and each design failure met so far has a short note with its cause and fix in doc/notes/. Among them the open notes record the drawn top's area, over the plan's figure, the slower decisions of the drawn comparator, FIA2's lower gain on its extraction, FIA settling at ss_cold, the fia_gain bench's reading after a packet of opposite sign, the comparator bench's drift, the transistors reading below the model on a sine at ff_hot, and CI's time on slower cores.
