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

* Clock generator with estimated switch loads
XCLOCK clock p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b vdd vss clock_generator
XLOADP1 p1 vss cparasitic c=150f
XLOADP1B p1_b vss cparasitic c=150f
XLOADP2 p2 vss cparasitic c=150f
XLOADP2B p2_b vss cparasitic c=150f
XLOADP1D p1d vss cparasitic c=200f
XLOADP1DB p1d_b vss cparasitic c=200f
XLOADP2D p2d vss cparasitic c=200f
XLOADP2DB p2d_b vss cparasitic c=200f

* Input of 1 mV alternating in sign
* Step the input in the middle of p1, while the comparator is reset, and decide +1 mV first
VINP input_p_source 0 PULSE(0.6005 0.5995 264.64n 1n 1n 194.3125n 390.625n)
VINN input_n_source 0 PULSE(0.5995 0.6005 264.64n 1n 1n 194.3125n 390.625n)

* Input source impedance
* Feed each input through 10 kOhm, which stands for the second integrator's output
RINP input_p_source input_p 10k
RINN input_n_source input_n 10k
XWINP input_p vss cparasitic c=5f
XWINN input_n vss cparasitic c=5f

* Devices under test
XCOMPARATOR input_p input_n p1_b out_p out_n vdd_comparator vss comparator
XLATCH out_n out_p d d_b vdd_comparator vss sr_latch

* Estimated DAC loads
XLOADD d vss cparasitic c=30f
XLOADDB d_b vss cparasitic c=30f

.csparam supply={vdd}
.csparam period=195.3125n
.csparam first_edge=20.5n

.control
save p1 p2 d vddcomparator#branch
tran 0.2n 1.2u

* Time each decision from the fall of p1
* Time the first crossing of D after each strobe, and count the decisions that end on the wrong level
* Search for D from 5 ns before the fall of p1, because at ff_hot D can cross before p1 reaches mid-supply
let half = supply/2
let decision = 0
let margin = 1
let wrong = 0
foreach cycle 2 3 4 5
  let start = first_edge + ($cycle + 0.5)*period - 5n
  meas tran p1_fall when v(p1)=$&half fall=1 td=$&start
  meas tran p2_rise when v(p2)=$&half rise=1 td=$&start
  meas tran d_cross when v(d)=$&half cross=1 td=$&start
  let settled = p2_rise + 5n
  meas tran d_level find v(d) at=$&settled
  if $cycle % 2 = 0
    if d_level < half
      let wrong = wrong + 1
    end
  else
    if d_level > half
      let wrong = wrong + 1
    end
  end

  * Compare with the fall of p1 and with 5 ns after the rise of p2
  let decision = max(decision, d_cross - p1_fall)
  let margin = min(margin, p2_rise + 5n - d_cross)
end
echo "wrong_decisions = $&wrong"

* Average the comparator and latch power over cycles 2 to 5, DAC loads included
let start = first_edge + 2*period
let stop = first_edge + 6*period
meas tran supply_current avg vddcomparator#branch from=$&start to=$&stop

let decision_ns = decision*1e9
let decision_margin_ns = margin*1e9
let power_uw = -supply_current*supply*1e6
echo "decision_ns = $&decision_ns"
echo "decision_margin_ns = $&decision_margin_ns"
echo "power_uw = $&power_uw"
.endc
.end
