Drawn modulator at +FS/4 DC from empty reservoirs
.include ../ip/modulator.spice

* Ramp the references with VDD, because references present before the supply forward-bias the DAC drivers' PMOS into
* their unpowered wells
.param reference_early=0

* Input at +FS/4
.param input=0.25
.include modulator_dc.spice

* Modulator as drawn, which the sign-off replaces with the flat extraction of its top cell
XDUT inp inn vrefp vrefn clk reset bit vdd 0 modulator
.end
