Modulator at +FS/4 DC from empty reservoirs
.include modulator_wired.spice

* Ramp the references with VDD, because references present before the supply forward-bias the DAC drivers' PMOS into
* their unpowered wells
.param reference_early=0

* Input at +FS/4
.param input=0.25
.include modulator_dc.spice

* Modulator with its wiring between the blocks
XDUT inp inn vrefp vrefn clk reset bit vdd 0 modulator_wired
.end
