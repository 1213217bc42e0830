# PSP switch model returns NaN in the whole-modulator run (superseded)

This note records an earlier reading of the stop. Its cause was wrong. The NaN comes from an iterate that had already diverged, and the design note on Newton at the phase edges gives the cause and the fix.

The whole-modulator transient stops with 'Timestep too small ... trouble with node "vrefp"' at many DC inputs, although it completes at +FS/4 (INP 0.675 V, INN 0.525 V). The stop is repeatable. With INP at 0.6751 V at tt, four runs of the same deck stopped at exactly 29.3016 us, so the stop is a property of the circuit state and not of the machine.

## Cause

A PSP103 evaluation of a transmission-gate PMOS returns NaN on one Newton iterate. In the run above the first invalid operation is a square root of a negative number inside the compiled PSP103 model (psp103.osdi), in instance n.xdut.xint2.xd1n.xp, the PMOS of the switch that connects the second integrator's DAC capacitor Cd2 to its negative level YN during p1d. At the last accepted time point this switch is fully on (gate at 0 V, bulk at 1.2 V) and settled, with both of its channel terminals at 0.8998 V and less than 30 uV between them. The rppd delay resistors of the clock generator and the reference pins are not involved. The reference pin vrefp is only the first node that fails the convergence test once NaN has spread.

Once an iterate holds NaN, every later attempt at the same time point fails. ngspice hands the compiled models its previous iterate as their terminal voltages, so the NaN is evaluated again on each retry, and the step is cut down to 6.25e-21 s. This is consistent with the earlier finding that every node and device current is NaN after the stop.

Converged DC sweeps of the same PMOS and NMOS (w = 1 um, l = 0.25 um) at source levels of 0.3, 0.6 and 0.9 V, with Vds stepped by 1 pV across plus and minus 3 nV and by 10 nV across plus and minus 100 uV, gave no NaN. The fault therefore needs a non-converged iterate or the charge evaluation of a transient, and no small deck that stops has been found yet. The model's approximation for an extremely small drain-to-source surface potential difference (PSP103_SPCalculation.include, where x_ds falls below 1e-10) takes a square root of a difference that can turn negative, and it is the likely site, but the compiled instruction has not been mapped to that line.

## How the device was found

Run the deck under gdb with the invalid-operation exception unmasked, then read the instance name from the caller's stack at the first SIGFPE. Set the register directly (`set $mxcsr = 0x1b00` after the first fopen), because gdb restores every register after `call feenableexcept`. The first exception is a sqrtsd in eval_0 of psp103.osdi, and about 25 more follow in the same evaluation as the NaN spreads. None occurred earlier in the run.

The same trace of the run at -0.48 FS, which stopped at 16.8018 us, found its first invalid operation at another square root in eval_0 of psp103.osdi, in n.xdut.xint2.xc2p.xn, the NMOS of the switch that resets the second integrator's Ccm2 to VCM. The bias of that device and the time of the exception were not read.

## Runs

Every run is at tt unless the table says otherwise, with the whole-modulator deck, Gear integration, reltol 1e-4 and steps of at most 5 ns.

| Clock generator delays | INP (V) | Result |
|---|---|---|
| rppd, before Ccm1 was added | 0.6751 | stopped at 8.11429 us |
| rppd | 0.6751 | stopped at 29.3016 us, four runs |
| ideal resistors | 0.6751 | 450 cycles, density 0.625 |
| always-on transmission gates | 0.6751 | stopped at 22.4652 us |
| always-on transmission gates | 0.675 | 450 cycles, density 0.625, power 25.9 uW |
| rppd | 0.384 (-0.72 FS) | stopped at 19.3408 us |
| rppd | 0.456 (-0.48 FS) | stopped at 16.8018 us |
| rppd | 0.528 (-0.24 FS) | 450 cycles, density 0.3775 |
| rppd | 0.6 (0 FS) | 450 cycles, density 0.5 |
| rppd | 0.672 (+0.24 FS) | stopped at 71.6844 us |
| rppd | 0.744 (+0.48 FS) | stopped at 77.7407 us |
| rppd | 0.816 (+0.72 FS) | 450 cycles, density 0.8575 |
| rppd, with the extracted first integrator and the 25 kOhm VCM divider | 0.675 | stopped at 25.5908 us (run ext_dc), while ss_cold and ff_hot ran 450 cycles |
| rppd, present netlist, `make dc_sweep` | -0.72, -0.48 FS | stopped at 46.7 and 59.8 us, while -0.24, 0, +0.24, +0.48 and +0.72 FS ran 450 cycles within 0.75 % FS of the ideal density |
| rppd, offset bench with the comparator as integrator2's load, schematic integrator1 | 0.6 | mismatch sample 6 of 10 stopped at 7.23 us (run offset1), and all ten ran once the first integrator was extracted |

Replacing the rppd delays did not remove the stop, so the clock generator keeps its rppd sections. Ideal resistors in their place let one run complete, but they only move the circuit to another state, and they may not stand in the IP.

## Status

Superseded. The terminal voltages that ngspice handed the model at the first NaN were near -4e8 V on the channel and 4e9 V on the gate, because Newton's iteration across a long step at the comparator's strobe had diverged (run probe_tt, whole-modulator deck at tt with the extracted first integrator). The model is not at fault at any bias that the circuit reaches. The whole-modulator benches now place solver breakpoints at the edges of p1, and every input and corner runs through (design note on Newton at the phase edges).
