Modulator at one DC input from empty reservoirs
.include modulator_wired.spice
.param period=195.3125n start=100n cycles=452

* Input in FS, set by the sweep script
.param input=0.25

* Solver breakpoints at the phase edges
* Keep every step short where the phases switch, because a longer step across the comparator's decision diverged in Newton and ngspice retried from the diverged iterate
.include solver_steps_corner.spice

* Supply ramp
VDD vdd 0 PWL(0 0 50n {vdd})

* References
* The 50 Ohm resistors and 10 nF capacitors stand for the board's reference drivers and their decoupling at the pins
* Ramp the references with VDD, because references present before the supply forward-bias the DAC drivers' PMOS into their unpowered wells
VREFP vrefp_source 0 PWL(0 0 50n 0.9)
RREFP vrefp_source vrefp 50
CBOARDP vrefp 0 10n
VREFN vrefn_source 0 PWL(0 0 50n 0.3)
RREFN vrefn_source vrefn 50
CBOARDN vrefn 0 10n

* Input at 0.6 V common mode through a 1 kOhm source impedance, 0.6 V differential at full scale
VINP inp_source 0 {0.6 + 0.3 * input}
RINP inp_source inp 1k
VINN inn_source 0 {0.6 - 0.3 * input}
RINN inn_source inn 1k

* Clock through a 1 kOhm source impedance with 1 ns edges
VCLK clk_source 0 PULSE(0 {vdd} {start} 1n 1n {period/2-1n} {period})
RCLK clk_source clk 1k

* Reset for the first two cycles
VRESET reset_source 0 PWL(0 {vdd} {start+2*period} {vdd} {start+2*period+1n} 0)
RRESET reset_source reset 1k

* Modulator with the decimator's input as its load
XDUT inp inn vrefp vrefn clk reset bit vdd 0 modulator_wired
XLOAD bit 0 cparasitic c=10f

* Solve with Gear steps
* Use Gear integration because trapezoidal steps flipped the comparator at its strobe in a third of the decisions
* Cap the step at 5 ns and keep the default reltol of 1e-3
* The looser reltol runs clean at every corner and input now that the breakpoints keep Newton from diverging, with the density unchanged and the power 1.2 to 1.6 % below a run at 1e-4, in two thirds of the steps
.option method=gear

.save v(vdd) v(clk) v(reset) v(bit) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) i(VDD)
.tran 0.5n {start+cycles*period} 0 5n

* Measure inside the control block, because a .meas card makes ngspice run the analysis twice
.control
run

* Mean supply power over cycles 50 to 449
let first = 100n + 50 * 195.3125n
let last = 100n + 450 * 195.3125n
meas tran supply_current avg i(VDD) from=$&first to=$&last
meas tran supply_level avg v(vdd) from=$&first to=$&last
let power_uw = -supply_current * supply_level * 1e6
echo "power_uw = $&power_uw"

* Count the accepted steps for the run-time budget
let steps_per_cycle = length(time) / 452
echo "steps_per_cycle = $&steps_per_cycle"

* Write the nodes on a 0.5 ns grid for the sweep script
set wr_singlescale
set wr_vecnames
linearize v(vdd) v(clk) v(reset) v(bit) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
wrdata dc_sweep.txt v(vdd) v(clk) v(reset) v(bit) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.endc
.end
