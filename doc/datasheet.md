# FIA delta-sigma modulator for IHP SG13G2

This IP is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator. It samples a differential input at 5.12 MHz and delivers one bit a cycle for a 20 kHz band (oversampling ratio 128) from one 1.2 V supply. Both integrators use a floating inverter amplifier (FIA), a pair of CMOS inverters that run from a cap_cmim reservoir. The reservoir is recharged while its integrator samples and floats while the integrator transfers charge, so the amplifier draws charge only while it integrates and needs no common-mode feedback. Every block is transistor level in the kit's sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd devices. Every block is drawn and the whole modulator is one drawn macro, and every figure on transistors comes from extracted netlists (capacitance only).

The modulator delivers a bitstream. A decimation filter is not part of this IP yet.

## Block diagram

```
            +-------------+   y1   +-------------+   y2   +------------+          +----------+
 INP/INN -->| integrator1 |------->| integrator2 |------->| comparator |--------->| sr_latch |--+--> BIT
            |  Cs1, Cint1 |        | Cs2, Cd2,   |        | strong-arm |          |  NAND    | |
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

with a1 = 0.2, b2 = 0.5 and c2 = 0.1, which gives a noise transfer function of (1 - z^-1)^2 and a signal transfer function of z^-1. x and y are in units of full scale (FS), where 1 FS is 0.6 V differential.

## Pins

The macro measures 354.5 by 202.9 um. Its signal pins lie on Metal3 at the bottom edge, each 0.3 um wide except the references, which are 1 um wide, and the supplies are the two Metal5 rings round the macro, VSS outside and VDD inside, each 3 um wide. The x position is the pin's centre, measured from the macro's left edge. build/modulator.lef is Magic's LEF abstract of the macro.

| Pin | Direction | Side and metal | x (um) | Description |
|---|---|---|---|---|
| INP, INN | analog input | bottom, Metal3 | 179.2, 180.2 | Differential input, 0.6 V common mode, ±0.3 V on each pin at full scale |
| VREFP, VREFN | analog input | bottom, Metal3 | 181.5, 183.2 | References, 0.9 V and 0.3 V, which set full scale to ±0.6 V differential |
| RESET | digital input | bottom, Metal3 | 195.0 | Active high. It clears both integrators to the common mode and holds them there |
| BIT | digital output | bottom, Metal3 | 196.0 | The decision, valid from the fall of the internal phase p1 to its next fall. Sample it at the rising edge of CLK |
| CLK | digital input | bottom, Metal3 | 198.7 | Clock, 5.12 MHz, 50 % duty cycle, 0 to VDD |
| VDD | supply | inner ring, Metal5 | | 1.2 V nominal |
| VSS | supply | outer ring, Metal5 | | Ground |

ip/modulator.sym is the macro's xschem symbol, and ip/modulator.spice its netlist.

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | °C |
| Clock frequency | | 5.12 | | MHz |
| VREFP | | 0.9 | | V |
| VREFN | | 0.3 | | V |
| Input common mode | | 0.6 | | V |
| Input range, differential | -0.6 | | 0.6 | V |

## Power-up sequence

1. Raise VREFP and VREFN with VDD or after it, never before it, because a reference present before the supply forward-biases the DAC drivers' PMOS junctions into their unpowered wells.
2. Hold RESET high while the references settle. With the benches' board network of 50 Ohm and 10 nF at each reference pin, that takes 3 us, six time constants.
3. Run CLK with RESET high for at least two cycles, then release RESET. Both integrators leave RESET at the common mode, and the bitstream settles within the specification's 50 cycles.

Decouple each reference pin at the board. The benches drive the references through 50 Ohm with 10 nF at the pin, ramp them with VDD over 50 ns, and start CLK 3 us later.

## Electrical characteristics

Typical is the value at tt (1.2 V, 27 °C), and min and max are taken over tt, ss_cold (ss, 1.08 V, -20 °C) and ff_hot (ff, 1.32 V, 85 °C). The README's table of results gives each corner's value of the rows. Every figure on transistors comes from extracted netlists of the drawn blocks, wired by the bench copy of the top, and the model is characterised on the same netlists. The run column names the run that made the figure, and the README describes each run. Run CI is the CI run on a clean clone of 26 December 2026 (commit 4199ffd).

| Parameter | Condition | Min | Typical | Max | Limit | Source | Run |
|---|---|---|---|---|---|---|---|
| SNDR | -6 dBFS, 1 kHz, 20 kHz band | 79.0 | 81.2 | 81.2 | at least 74 dB | model | CI |
| Peak SNDR | -100 to -3 dBFS sweep | 79.0 | 82.5 | 82.5 | | model | CI |
| Dynamic range | 20 kHz band | 83.8 | 87.8 | 87.8 | | model | CI |
| Density error | +FS/4 DC, cycles 50 to 449 | 0 | 0 | 0 | at most 2 % FS | extracted | mdc3 |
| Density error, whole drawn macro | +FS/4 DC, flat extraction | 0 | 0 | 0 | at most 2 % FS at tt | extracted | flat_tt, layout_corners |
| Model against transistors | +FS/4 DC, density difference | 0 | 0 | 0 | at most 1 % FS | model and extracted | CI |
| Settling from empty reservoirs | density within 2 % FS | 0 | 0 | 0 | at most 50 cycles | extracted | mdc3 |
| Common-mode drift | either integrator | 9.7 | 14.2 | 24.4 | at most 60 mV | extracted | mdc3 |
| Power | from VDD, clock generator included | 24.5 | 36.5 | 50.1 | at most 40 uW at tt | extracted | mdc3 |
| Input-referred thermal noise | 85 °C, 20 kHz band | 13.3 | 13.6 | 14.1 | at most 25 uV rms | estimate from .noise | CI |
| FIA1 gain, mid-swing | by charge transfer | 33.3 | 36.4 | 36.4 | at least 30 dB | extracted | CI |
| FIA1 gain, ±0.3 V differential | by charge transfer | 33.2 | 36.7 | 37.6 | at least 24 dB | extracted | CI |
| Phase margin of the FIAs | in their integrating networks | 93.3 | 98.4 | 100.7 | at least 60 ° | copies with the drawn blocks' extracted loads | CI |
| Offset under mismatch, worst of 10 samples | untrimmed | | 0.157 | | at most 2 % FS | extracted | offset2 |

SNDR, peak SNDR and dynamic range are the model's figures. The model matches the transistors on DC density, but on a -6 dBFS sine at ff_hot the extracted blocks read below the model at every sampling phase tried, so take these three rows as upper estimates of the circuit's.

The thermal noise is an estimate from .noise of the sampling network and of FIA1 in its integrating network, folded and divided by the oversampling ratio, because ngspice has no periodic noise analysis. The fia_gain bench's mid-swing gain reads low at ss_cold, because its packet follows one of opposite sign (see the design note on that reading).

The stretch target of 80 dB SNDR is missed at ff_hot (79.0 dB, model, run CI), and so is the stretch target of 86 dB dynamic range (83.8 dB). These are the model's figures, and the transistors read lower than the model at ff_hot. With FIA1's and FIA2's gain tables made ideal the model reads 81.0 dB and 88.1 dB there, so FIA1's gain compression at the edges of its swing limits both (see the gain plot below).

## Power

At tt the whole modulator draws 36.5 uW from VDD (run mdc3, extracted blocks). The block benches give the following figures on their own stimuli, so they do not add up to the whole. The wiring between the blocks adds about 5 uW of the whole, most of it on the eight phases (see the design note on the drawn wiring's power).

| Block | tt (uW) | Bench | Source | Run |
|---|---|---|---|---|
| FIA1 reservoir recharge | 15.3 | fia_gain | extracted | CI |
| FIA2 reservoir recharge | 4.9 | fia_gain | extracted | CI |
| Clock generator with its estimated switch loads | 13.6 | clock_generator | extracted | blk_clock_generator_tt |

## Noise

The noise bench's estimate from .noise at 85 °C, on its copies of the integrators with the drawn blocks' extracted loads, gives 13.6 uV rms in band at tt, 13.3 uV at ss_cold and 14.1 uV at ff_hot (run CI), with the sampling network on p1 and FIA1 in its integrating network on p2 as its two contributions. The model adds the corner's own noise estimate to its input as a seeded Gaussian, 12.4 uV at tt, 11.1 uV at ss_cold and 14.1 uV at ff_hot (run CI).

## Area

The drawn macro measures 354.5 by 202.9 um, 71,936 um² (drawn layout). The blocks inside it take 42,170 um².

| Block | Size (um) | Area (um²) |
|---|---|---|
| integrator1 | 153.4 by 177.4 | 27,220 |
| integrator2 | 129.1 by 81.0 | 10,457 |
| clock_generator | 43.2 by 45.9 | 1,982 |
| vcm_divider | 65.5 by 28.4 | 1,857 |
| comparator | 29.3 by 15.0 | 440 |
| sr_latch | 14.4 by 15.0 | 217 |

![Layout of the modulator](modulator_layout.png)

## Plots

The model's output spectrum at -6 dBFS and 1 kHz at tt, with a 65536-sample Blackman-Harris window:

![Model spectrum](model_spectrum.png)

The model's SNDR against input level at the three corners:

![Model SNDR sweep](model_sndr_sweep.png)

FIA1's gain against its differential output, by charge transfer on the extracted first integrator, as the model takes it:

![FIA1 gain](fia1_gain.png)

The DC transfer on transistors at tt, as the density error against the DC input (`make dc_sweep`):

![DC transfer](dc_transfer.png)

scripts/plot_datasheet.py draws the first four plots from a sign-off run and a DC sweep (`make datasheet`), and layout/render.py draws the layout (`klayout -zz -r layout/render.py -rd cell=modulator`).

## Model

model/modulator.sv is a real-number SystemVerilog model of the loop that Verilator builds (`make model`). It carries each FIA's gain against its own output as a five-point table, the charge that each integrating phase leaves untransferred, the first integrator's input-referred offset, the DAC level from the references, the comparator's offset and hysteresis, and the thermal noise as a seeded Gaussian on the input whose in-band power equals the noise bench's estimate. The model bench characterises every parameter at the corner on transistors, through the same netlists as the other benches, and then runs the model. SNDR comes from the signal and in-band noise powers summed over four noise seeds. The table gives the parameters of run CI, characterised on the extracted blocks.

| Parameter | ss_cold | tt | ff_hot | Deck |
|---|---|---|---|---|
| FIA1 gain at about -0.73, -0.37, 0, +0.37, +0.73 FS (dB) | 34.7, 37.2, 37.3, 37.6, 34.4 | 30.0, 37.1, 37.6, 37.1, 29.6 | 23.1, 35.0, 36.5, 34.7, 23.0 | integrator walk |
| FIA2 gain at about -0.48, -0.19, 0, +0.26, +0.48 FS (dB) | 31.4, 31.3, 30.5, 31.1, 31.0 | 33.7, 34.5, 34.5, 34.2, 33.6 | 32.7, 34.3, 34.5, 34.1, 32.4 | integrator walk |
| Untransferred share, integrator1 and integrator2 | 1.4e-3, 2.4e-2 | 8.4e-5, 6.1e-3 | 2.6e-5, 3.6e-3 | integrator walk |
| Integrator1 input-referred offset (FS) | 7.5e-4 | -7.2e-5 | -2.1e-4 | integrator walk |
| DAC level (FS) | 0.998 | 0.998 | 0.998 | integrator walk |
| Comparator offset and hysteresis (FS) | -1.07e-3, -2.2e-4 | -9.6e-4, 3.7e-4 | -1.65e-3, -1.10e-3 | comparator ramp |
| In-band noise (uV rms) | 11.1 | 12.4 | 14.1 | noise |

The comparator ramp climbs in steps of 0.5 mV and falls in steps of 1 mV, so its trip points are known to within 0.74 to 0.84 mV (see the design note on the comparator ramp). The capacitor ratios a1 = 0.200, b2 = 0.500 and c2 = 0.100 come from the drawn capacitor sizes.

## Using the bitstream

Sample BIT at the rising edge of CLK. A one stands for +1 FS and a zero for -1 FS, so a DC input x (in FS) gives a density of ones of (1 + x) / 2. Hold RESET high for at least two clock cycles after the supply and references are up, and discard the first 50 cycles after its release. The transistor runs cover DC inputs up to ±0.72 FS, where the second integrator stays within its swing, and the model's sweep reaches -3 dBFS, where its SNDR is still at least 77 dB at every corner (run CI). A decimation filter, for example a sinc3 filter followed by a half-band stage, must remove the shaped quantization noise above 20 kHz before the band is used.
