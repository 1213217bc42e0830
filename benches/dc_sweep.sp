Modulator at one DC input from empty reservoirs
.include modulator_wired.spice

* Ramp the references with VDD
.param reference_early=0

* Input in FS, set by the sweep script
.param input=0.25
.include modulator_dc.spice

* Modulator with its wiring between the blocks
XDUT inp inn vrefp vrefn clk reset bit vdd 0 modulator_wired
.end
