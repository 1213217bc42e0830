First integrator offset under mismatch
.param period=195.3125n start=100n step=0.05

* Solver breakpoints at the phase edges
* Keep every step short where the phases switch, because a longer step across the comparator's decision diverged in Newton and ngspice retried from the diverged iterate
.include solver_steps.spice

* Supply ramp
VDD vdd 0 PWL(0 0 50n {vdd})

* References and common mode
* The 50 Ohm resistors and 10 nF capacitors stand for the board's reference drivers and their decoupling at the pins
VREFP vrefp_source 0 0.9
RREFP vrefp_source vrefp 50
CBOARDP vrefp 0 10n
VREFN vrefn_source 0 0.3
RREFN vrefn_source vrefn 50
CBOARDN vrefn 0 10n
XVCM vrefp vrefn vcm 0 vcm_divider

* Clock and phases
VCLK clk_source 0 PULSE(0 {vdd} {start} 1n 1n {period/2-1n} {period})
RCLK clk_source clk 1k
XCLOCK clk p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b vdd 0 clock_generator

* Reset before each of the three runs
* Release it at cycles 2, 21 and 40, so that the first and third runs start with D high and the second with D low
VRESET reset_source 0 PWL(0 {vdd} {start+2*period-1n} {vdd} {start+2*period} 0
+ {start+18.25*period} 0 {start+18.25*period+0.5n} {vdd} {start+21*period-1n} {vdd} {start+21*period} 0
+ {start+37.25*period} 0 {start+37.25*period+0.5n} {vdd} {start+40*period-1n} {vdd} {start+40*period} 0)
RRESET reset_source reset 1k
VRESETB reset_b_source 0 PWL(0 0 {start+2*period-1n} 0 {start+2*period} {vdd}
+ {start+18.25*period} {vdd} {start+18.25*period+0.5n} 0 {start+21*period-1n} 0 {start+21*period} {vdd}
+ {start+37.25*period} {vdd} {start+37.25*period+0.5n} 0 {start+40*period-1n} 0 {start+40*period} {vdd})
RRESETB reset_b_source reset_b 1k

* Alternate the decision every cycle, changing in the middle of p1
VD d_source 0 PULSE(0 {vdd} {start+0.25*period} 0.5n 0.5n {period-0.5n} {2*period})
RD d_source d 1k
VDB d_b_source 0 PULSE({vdd} 0 {start+0.25*period} 0.5n 0.5n {period-0.5n} {2*period})
RDB d_b_source d_b 1k

* Zero input, then the calibration step during the third reset
VINP inp_source 0 PWL(0 0.6 {start+38*period} 0.6 {start+38*period+1n} {0.6+step/2})
RINP inp_source inp 1k
VINN inn_source 0 PWL(0 0.6 {start+38*period} 0.6 {start+38*period+1n} {0.6-step/2})
RINN inn_source inn 1k

* First integrator loaded by the second
XINT1 inp inn vrefp vrefn vcm d d_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b reset reset_b y1p y1n vdd 0 integrator1
XINT2 y1p y1n vrefp vrefn vcm d d_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b reset reset_b y2p y2n vdd 0 integrator2

* Comparator and latch as in the modulator
* Leave the latch outputs unused, because the bench forces the decisions
XCOMPARATOR y2p y2n p1_b decide_p decide_n vdd 0 comparator
XLATCH decide_n decide_p latch_d latch_d_b vdd 0 sr_latch

* Wire loads of the modulator's top level
XWY1P y1p 0 cparasitic c=15f
XWY1N y1n 0 cparasitic c=15f
XWY2P y2p 0 cparasitic c=10f
XWY2N y2n 0 cparasitic c=10f

* Solve with Gear steps
* Keep reltol at 1e-4 with the 5 ns step cap, because the bench reads an offset of a few millivolts
.option method=gear reltol=1e-4

.save v(y1p) v(y1n) v(clk)
.tran 0.5n {start+56.5*period} 0 5n

* Read each run 16 cycles after its release, at the end of the last p2
* Measure inside the control block, because a .meas card makes ngspice run the analysis twice
.control
run
let first_time = 100n + 18 * 195.3125n
let second_time = 100n + 37 * 195.3125n
let calibration_time = 100n + 56 * 195.3125n
meas tran first_p find v(y1p) at=$&first_time
meas tran first_n find v(y1n) at=$&first_time
meas tran second_p find v(y1p) at=$&second_time
meas tran second_n find v(y1n) at=$&second_time
meas tran calibration_p find v(y1p) at=$&calibration_time
meas tran calibration_n find v(y1n) at=$&calibration_time
let first_v = first_p - first_n
let second_v = second_p - second_n
let calibration_v = calibration_p - calibration_n
echo "first_v = $&first_v"
echo "second_v = $&second_v"
echo "calibration_v = $&calibration_v"
echo "step_v = 0.05"
.endc
.end
