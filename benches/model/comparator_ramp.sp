Comparator trip points on a slow ramp

* Supply
* Ramp it from zero, because the latches leave the operating point hard to find at full supply
VDD vdd 0 PWL(0 0 10n {vdd})
VSS vss 0 0

* Clock source
* Feed the clock through 1 kOhm, which stands for the bench's source impedance
.param start=20n period=195.3125n
VCLOCK clock_source 0 PULSE(0 {vdd} {start} 1n 1n {period/2-1n} {period})
RSOURCE clock_source clock 1k

* Solver breakpoints at the phase edges
* Keep every step short where p1 switches, because a longer step across the strobe diverged in Newton at ff_hot
.include ../solver_steps.spice

* Clock generator
XCLOCK clock p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b vdd vss clock_generator

* Estimated loads of the first integrator's switches
XLOADP1 p1 vss cparasitic c=130f
XLOADP1B p1_b vss cparasitic c=130f
XLOADP2 p2 vss cparasitic c=130f
XLOADP2B p2_b vss cparasitic c=130f
XLOADP1D p1d vss cparasitic c=170f
XLOADP1DB p1d_b vss cparasitic c=170f
XLOADP2D p2d vss cparasitic c=185f
XLOADP2DB p2d_b vss cparasitic c=185f

* References and common mode
* Hold both references at mid-supply of the divider, so that the second integrator's DAC puts no charge on the outputs
* The 10 nF capacitors stand for the board's decoupling at the reference pins
VREFPSOURCE vrefp_source 0 0.6
VREFNSOURCE vrefn_source 0 0.6
RREFP vrefp_source vrefp 50
RREFN vrefn_source vrefn 50
CBOARDP vrefp 0 10n
CBOARDN vrefn 0 10n
XVCM vrefp vrefn vcm vss vcm_divider

* Reset for cycles 0 and 1
* Release it in the middle of p2, while FIA2 is disabled and Cs2 samples
VRESET reset_source 0 PWL(0 {vdd} 362.05n {vdd} 362.55n 0)
VRESETB reset_b_source 0 PWL(0 0 362.05n 0 362.55n {vdd})
RRESET reset_source reset 200
RRESETB reset_b_source reset_b 200

* Input of the second integrator
* Take the two input sources from the characterisation, which writes them for each pass of the ramp
* Change the input in the middle of p1, while Cs2 sits on VCM, so that each p2 samples one level
RINP input_p_source input_p 500
RINN input_n_source input_n 500

* Hold the second integrator's DAC inputs both low, so that both DAC nodes follow VREFP through alike devices
* With D on its DAC, the NMOS driver at 0.6 V and -20 C left the DAC node 1.3 mV above the reference, which moved
* the output by 0.12 mV a cycle toward the last decision and stopped the ramp at ss_cold
VDACHOLD dac_hold_source 0 0
RDACHOLD dac_hold_source dac_hold 200

* Second integrator, the comparator's real input network
XINT2 input_p input_n vrefp vrefn vcm dac_hold dac_hold p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b reset reset_b y2p y2n vdd vss integrator2
XWY2P y2p vss cparasitic c=10f
XWY2N y2n vss cparasitic c=10f

* Devices under test
XCOMPARATOR y2p y2n p1_b decide_p decide_n vdd vss comparator
XLATCH decide_n decide_p d d_b vdd vss sr_latch

* Estimated DAC loads of both integrators and wiring
* Add 5 fF a side for the second integrator's DAC gates, which the latch no longer drives in this bench
XLOADD d vss cparasitic c=30f
XLOADDB d_b vss cparasitic c=30f

* Solve with Gear steps
* Keep Gear and reltol 1e-4, because the trapezoidal rule at the default reltol decided 1 mV the wrong way at ff_hot
.option method=gear reltol=1e-4

.csparam supply={vdd}
.csparam period=195.3125n
.csparam first_edge=20.5n

.control
save p1 p2 d y2p y2n
tran 0.2n 6790n 0 5n

* Strobes of cycles 2 to 34
* Take the input 0.5 ns before the fall of p1, before the strobe kicks it
* Take the decision 5 ns after the rise of p2, as the comparator bench judges it
* Search for the edges from 5 ns before the fall of p1, because at ff_hot D can cross before p1 reaches mid-supply
let half = supply/2
let strobes = 35
let cycle = vector(strobes)
let level_mv = 0*vector(strobes)
let decision = 0*vector(strobes)
let differential = v(y2p) - v(y2n)
let n = 2
while n < strobes
  let start = first_edge + (n + 0.5)*period - 5n
  meas tran p1_fall when v(p1)=$&half fall=1 td=$&start
  meas tran p2_rise when v(p2)=$&half rise=1 td=$&start
  let before = p1_fall - 0.5n
  let settled = p2_rise + 5n
  meas tran input find differential at=$&before
  meas tran d_level find v(d) at=$&settled
  let level_mv[n] = input*1e3
  let decision[n] = d_level gt half
  let n = n + 1
end

* Write one row a strobe
setplot new
let cycle = tran1.cycle
let level_mv = tran1.level_mv
let decision = tran1.decision
setscale cycle
set wr_vecnames
set wr_singlescale
wrdata comparator_ramp.txt level_mv decision
setplot tran1

let last_strobe = strobes - 1
echo "last_strobe = $&last_strobe"
.endc
.end
