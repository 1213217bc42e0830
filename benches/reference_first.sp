Modulator with its references applied before the supply
.include modulator_wired.spice

* Hold the references at full value from the start, ahead of the supply ramp, which the datasheet forbids
.param reference_early=1

* Input at +FS/4
.param input=0.25
.include modulator_dc.spice

* Modulator with its wiring between the blocks
XDUT inp inn vrefp vrefn clk reset bit vdd 0 modulator_wired
.end
