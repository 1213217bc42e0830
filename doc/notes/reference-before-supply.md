# References applied before the supply drag VCM at ff_hot (fixed by the power-up sequence)

In the whole-modulator run at ff_hot with the extracted first integrator (modulator_dc, run ext_dc), both integrators left RESET about 25 mV below VCM, and cm_drift_mv read 51.2 mV against the specification's 60 mV. During RESET the integrators drew only tens of nA from VCM, yet VCM sat near 0.58 V and rose to 0.60 V over the first seven cycles after release (run probe, a 4-cycle copy of the deck with current probes in the VCM lines).

Cause. The deck holds VREFP and VREFN at 0.9 V and 0.3 V from the start, while VDD ramps from zero. At the starting operating point the DAC drivers' PMOS source junctions at VREFP are forward biased into their wells on the unpowered VDD, and the bench's VREFP source delivers 1.5 mA through its 50 Ohm. VREFP starts at 0.826 V and recovers with the 50 Ohm and 10 nF of the board's decoupling, a time constant of 500 ns, which is longer than the two cycles of RESET. VCM follows half of that error.

Fix. None in the circuit yet, because cm_drift is still met at ff_hot. Two fixes are open for the next revision. The datasheet can ask you to apply the references with the supply or after it, and the bench can then ramp them with VDD. The DAC drivers' PMOS can sit in a well on VREFP, which removes the path, but that changes the drawn first integrator.

Update. The datasheet now asks you to raise the references with the supply or after it and to hold RESET while they settle, and every whole-modulator deck ramps the references with VDD through the same 50 Ohm and 10 nF and starts the clock 3 us later. A first run that ramped them but kept the clock's start at 100 ns released RESET at 490 ns, while the board's 500 ns time constant still held VCM near 0.31 V, and read 294 mV of cm_drift at tt and 311 mV at ss_cold (run mdc_tt of 26 December 2026), which is why the clock now waits six time constants. With that sequence the common mode leaves RESET within 2 mV of VCM at every corner, and cm_drift reads 14.2, 24.4 and 9.7 mV at tt, ss_cold and ff_hot on the extracted blocks (run mdc3). `make reference_first` applies the references before the supply at ff_hot. The VREFP pin then takes 1.49 mA at the start, against 13 uA with the references ramped, and the modulator still leaves RESET at 0.602 V with a density error of 0 and cm_drift of 9.3 mV, because the references recover within the 3 us before the clock starts (run reference_first of 26 December 2026).
