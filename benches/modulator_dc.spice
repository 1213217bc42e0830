* Whole-modulator stimulus and measurements
* Start the clock 3 us after the supply and the references, six time constants of the board's reference decoupling,
* so that RESET releases the integrators at the settled common mode
.param period=195.3125n start=3u cycles=452
.csparam start={start}
.csparam period={period}

* Solver breakpoints at the phase edges
* Keep every step short where the phases switch, because a longer step across the comparator's decision diverged in Newton and ngspice retried from the diverged iterate
.include solver_steps_corner.spice

* Supply ramp
VDD vdd 0 PWL(0 0 50n {vdd})

* References
* The 50 Ohm resistors and 10 nF capacitors stand for the board's reference drivers and their decoupling at the pins
* Ramp the references with the supply, or hold them at full value from the start where the deck sets reference_early to 1
VREFP vrefp_source 0 PWL(0 {0.9*reference_early} 50n 0.9)
RREFP vrefp_source vrefp_board 50
CBOARDP vrefp_board 0 10n
VREFN vrefn_source 0 PWL(0 {0.3*reference_early} 50n 0.3)
RREFN vrefn_source vrefn 50
CBOARDN vrefn 0 10n

* Sense the current into the VREFP pin
VPINP vrefp_board vrefp 0

* Input of input FS, which each deck sets, at 0.6 V common mode through a 1 kOhm source impedance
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

* Decimator's input as the load
XLOAD bit 0 cparasitic c=10f

* Solve with Gear steps
* Use Gear integration because trapezoidal steps flipped the comparator at its strobe in a third of the decisions
* Cap the step at 5 ns and keep the default reltol of 1e-3
* The looser reltol runs clean at every corner and input now that the breakpoints keep Newton from diverging, with the density unchanged and the power 1.2 to 1.6 % below a run at 1e-4, in two thirds of the steps
.option method=gear

.save v(vdd) v(clk) v(reset) v(bit) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.p1) i(VDD) i(VPINP)
.tran 0.5n {start+cycles*period} 0 5n

* Measure inside the control block, because a .meas card makes ngspice run the analysis twice
.control
run

* Mean supply power over cycles 50 to 449
let first = start + 50 * period
let last = start + 450 * period
meas tran supply_current avg i(VDD) from=$&first to=$&last
meas tran supply_level avg v(vdd) from=$&first to=$&last
let power_uw = -supply_current * supply_level * 1e6
echo "power_uw = $&power_uw"

* Peak current into the VREFP pin before the clock starts
meas tran reference_pin_current max i(VPINP) from=0 to=$&start
let reference_current_ua = reference_pin_current * 1e6
echo "reference_current_ua = $&reference_current_ua"

* Time the edges of p1 after the edges of CLK in cycle 100, where the solver breakpoints must lie
let clock_rise = start + 100 * period + 0.5n
let clock_fall = clock_rise + period / 2
let half_supply = supply_level / 2
meas tran p1_rise_time when v(xdut.p1)=$&half_supply rise=1 td=$&clock_rise
meas tran p1_fall_time when v(xdut.p1)=$&half_supply fall=1 td=$&clock_fall
let p1_rise_ns = (p1_rise_time - clock_rise) * 1e9
let p1_fall_ns = (p1_fall_time - clock_fall) * 1e9
echo "p1_rise_ns = $&p1_rise_ns"
echo "p1_fall_ns = $&p1_fall_ns"

* Count the accepted steps for the run-time budget
let steps_per_cycle = length(time) / 452
echo "steps_per_cycle = $&steps_per_cycle"

* Write the nodes on a 0.5 ns grid for the post script
set wr_singlescale
set wr_vecnames
linearize v(vdd) v(clk) v(reset) v(bit) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
wrdata modulator_dc.txt v(vdd) v(clk) v(reset) v(bit) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.endc
