Comparator and SR latch testbench

* Supplies
* Ramp the supplies from zero, because the latches leave the operating point hard to find at full supply
* Feed the comparator and latch from their own source, so that their power stands apart from the clock's
VDD vdd 0 PWL(0 0 10n {vdd})
VDDCOMPARATOR vdd_comparator 0 PWL(0 0 10n {vdd})
VSS vss 0 0

* Clock source
* Feed the clock through 1 kOhm, which stands for the bench's source impedance
VCLOCK clock_source 0 PULSE(0 {vdd} 20n 1n 1n 96.65625n 195.3125n)
RSOURCE clock_source clock 1k

* Clock generator
XCLOCK clock p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b vdd vss clock_generator

* Estimated loads of the first integrator's switches
* Take 20 to 30 fF a phase off the clock bench's loads, which the second integrator's own gates now carry
XLOADP1 p1 vss cparasitic c=130f
XLOADP1B p1_b vss cparasitic c=130f
XLOADP2 p2 vss cparasitic c=130f
XLOADP2B p2_b vss cparasitic c=130f
XLOADP1D p1d vss cparasitic c=170f
XLOADP1DB p1d_b vss cparasitic c=170f
XLOADP2D p2d vss cparasitic c=185f
XLOADP2DB p2d_b vss cparasitic c=185f

* References and common mode
* Hold both references at mid-supply of the divider, so that the decisions put no DAC charge on the outputs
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
* Change it in the middle of p1, while Cs2 sits on VCM, so that each p2 samples one level
* Cycles 1 to 14 carry x = 2 -4 4 -4 4 -4 3 -2 1.4 -0.8 0.6 -0.4 0.3 -0.2 mV, which integrated with the
* gain of 0.5 gives y = 1 -1 1 -1 1 -1 0.5 -0.5 0.2 -0.2 0.1 -0.1 0.05 -0.05 mV at the strobes of cycles 2 to 15
VINP input_p_source 0 PWL(0 0.6 264.39n 0.6 264.89n 0.601 459.70n 0.601 460.20n 0.598 655.02n 0.598 655.52n 0.602
+ 850.33n 0.602 850.83n 0.598 1045.64n 0.598 1046.14n 0.602 1240.95n 0.602 1241.45n 0.598 1436.27n 0.598 1436.77n 0.6015
+ 1631.58n 0.6015 1632.08n 0.599 1826.89n 0.599 1827.39n 0.6007 2022.20n 0.6007 2022.70n 0.5996 2217.52n 0.5996
+ 2218.02n 0.6003 2412.83n 0.6003 2413.33n 0.5998 2608.14n 0.5998 2608.64n 0.60015 2803.45n 0.60015 2803.95n 0.5999
+ 2998.77n 0.5999 2999.27n 0.6)
VINN input_n_source 0 PWL(0 0.6 264.39n 0.6 264.89n 0.599 459.70n 0.599 460.20n 0.602 655.02n 0.602 655.52n 0.598
+ 850.33n 0.598 850.83n 0.602 1045.64n 0.602 1046.14n 0.598 1240.95n 0.598 1241.45n 0.602 1436.27n 0.602 1436.77n 0.5985
+ 1631.58n 0.5985 1632.08n 0.601 1826.89n 0.601 1827.39n 0.5993 2022.20n 0.5993 2022.70n 0.6004 2217.52n 0.6004
+ 2218.02n 0.5997 2412.83n 0.5997 2413.33n 0.6002 2608.14n 0.6002 2608.64n 0.59985 2803.45n 0.59985 2803.95n 0.6001
+ 2998.77n 0.6001 2999.27n 0.6)
RINP input_p_source input_p 500
RINN input_n_source input_n 500

* Second integrator, the comparator's real input network
* After p1d falls FIA2 is disabled and the summing nodes float, as in the modulator
XINT2 input_p input_n vrefp vrefn vcm d d_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b reset reset_b y2p y2n vdd vss integrator2
XWY2P y2p vss cparasitic c=10f
XWY2N y2n vss cparasitic c=10f

* Devices under test
XCOMPARATOR y2p y2n p1_b decide_p decide_n vdd_comparator vss comparator
XLATCH decide_n decide_p d d_b vdd_comparator vss sr_latch

* Estimated DAC loads of the first integrator and wiring
XLOADD d vss cparasitic c=25f
XLOADDB d_b vss cparasitic c=25f

* Solve with the whole-modulator bench's Gear steps
* Keep Gear, because the trapezoidal rule with the default reltol decided 1 mV alternations the wrong way at ff_hot
.option method=gear reltol=1e-4

.csparam supply={vdd}
.csparam period=195.3125n
.csparam first_edge=20.5n

.control
save p1 p2 d y2p y2n vdd_comparator vddcomparator#branch
+ xcomparator.decide_p xcomparator.decide_n xcomparator.drain_p xcomparator.drain_n xcomparator.tail
tran 0.2n 3.15u 0 5n

* Decisions
* Take the input 0.5 ns before the fall of p1, before the strobe kicks it
* Judge each decision by the sign of that input, 5 ns after the rise of p2
* Search for the edges from 5 ns before the fall of p1, because at ff_hot D can cross before p1 reaches mid-supply
let half = supply/2
let differential = v(y2p) - v(y2n)
let level = vector(16)
let correct = vector(16)
foreach cycle 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let start = first_edge + ($cycle + 0.5)*period - 5n
  meas tran p1_fall when v(p1)=$&half fall=1 td=$&start
  meas tran p2_rise when v(p2)=$&half rise=1 td=$&start
  let before = p1_fall - 0.5n
  let settled = p2_rise + 5n
  meas tran input find differential at=$&before
  meas tran d_level find v(d) at=$&settled
  let level[$cycle] = input
  if (input gt 0) & (d_level gt half)
    let correct[$cycle] = 1
  end
  if (input lt 0) & (d_level lt half)
    let correct[$cycle] = 1
  end
  let level_mv = input*1e3
  let decided = correct[$cycle]
  echo "cycle $cycle input $&level_mv mV decided right $&decided"
end

* Alternation of 1 mV in cycles 2 to 7
let wrong = 0
foreach cycle 2 3 4 5 6 7
  let wrong = wrong + 1 - correct[$cycle]
end
echo "wrong_decisions = $&wrong"

* Decision time in cycles 3 to 7
* Time the first crossing of D after each strobe from the fall of p1 and against 5 ns after the rise of p2
* Skip cycle 2, whose decision may equal the state that D held through RESET
let decision = 0
let margin = 1
foreach cycle 3 4 5 6 7
  let start = first_edge + ($cycle + 0.5)*period - 5n
  meas tran p1_fall when v(p1)=$&half fall=1 td=$&start
  meas tran p2_rise when v(p2)=$&half rise=1 td=$&start
  meas tran d_cross when v(d)=$&half cross=1 td=$&start
  let decision = max(decision, d_cross - p1_fall)
  let margin = min(margin, p2_rise + 5n - d_cross)
end

* Hysteresis from the falling levels of cycles 8 to 15
* Take the smallest level that is decided right against the previous decision, with every larger level right too
let smallest = abs(level[7])
let chain = 1
foreach cycle 8 9 10 11 12 13 14 15
  let chain = chain*correct[$cycle]
  if chain gt 0
    let smallest = abs(level[$cycle])
  end
end

* Reset of the latch nodes
* Read each node 1 ns before the fall of p1 in cycles 3 to 15, each after a decision
* Compare the decide nodes and the drains with the supply, to which their switches precharge them
* Count only a node below the rail, because an unfinished reset leaves it low while the rising strobe lifts it above
* Report the tail's change between successive cycles apart from the faults, because it has no switch and follows the input common mode less a threshold, which moves both sides alike
let reset_margin = 1m
let decide_p_worst = 0
let decide_n_worst = 0
let drain_p_worst = 0
let drain_n_worst = 0
let tail_worst = 0
let tail_last = 0
foreach cycle 3 4 5 6 7 8 9 10 11 12 13 14 15
  let start = first_edge + ($cycle + 0.5)*period - 5n
  meas tran p1_fall when v(p1)=$&half fall=1 td=$&start
  let before = p1_fall - 1n
  meas tran rail find v(vdd_comparator) at=$&before
  meas tran decide_p find v(xcomparator.decide_p) at=$&before
  meas tran decide_n find v(xcomparator.decide_n) at=$&before
  meas tran drain_p find v(xcomparator.drain_p) at=$&before
  meas tran drain_n find v(xcomparator.drain_n) at=$&before
  meas tran tail find v(xcomparator.tail) at=$&before
  let decide_p_worst = max(decide_p_worst, rail - decide_p)
  let decide_n_worst = max(decide_n_worst, rail - decide_n)
  let drain_p_worst = max(drain_p_worst, rail - drain_p)
  let drain_n_worst = max(drain_n_worst, rail - drain_n)
  if $cycle gt 3
    let tail_worst = max(tail_worst, abs(tail - tail_last))
  end
  let tail_last = tail
end
let reset_faults = (decide_p_worst gt reset_margin) + (decide_n_worst gt reset_margin) + (drain_p_worst gt reset_margin)
let reset_faults = reset_faults + (drain_n_worst gt reset_margin)

* Average the comparator and latch power over cycles 2 to 7, DAC loads included
let start = first_edge + 2*period
let stop = first_edge + 8*period
meas tran supply_current avg vddcomparator#branch from=$&start to=$&stop

let decision_ns = decision*1e9
let decision_margin_ns = margin*1e9
let power_uw = -supply_current*supply*1e6
let hysteresis_mv = smallest*1e3
let reset_margin_mv = reset_margin*1e3
let reset_decide_p_mv = decide_p_worst*1e3
let reset_decide_n_mv = decide_n_worst*1e3
let reset_drain_p_mv = drain_p_worst*1e3
let reset_drain_n_mv = drain_n_worst*1e3
let reset_tail_mv = tail_worst*1e3
echo "decision_ns = $&decision_ns"
echo "decision_margin_ns = $&decision_margin_ns"
echo "power_uw = $&power_uw"
echo "hysteresis_mv = $&hysteresis_mv"
echo "reset_margin_mv = $&reset_margin_mv"
echo "reset_decide_p_mv = $&reset_decide_p_mv"
echo "reset_decide_n_mv = $&reset_decide_n_mv"
echo "reset_drain_p_mv = $&reset_drain_p_mv"
echo "reset_drain_n_mv = $&reset_drain_n_mv"
echo "reset_tail_mv = $&reset_tail_mv"
echo "reset_faults = $&reset_faults"
.endc
.end
