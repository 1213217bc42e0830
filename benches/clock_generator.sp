Clock generator testbench

* Supply
* Ramp the supply from zero, because the cross-coupled gates leave the operating point hard to find at full supply
VDD vdd 0 PWL(0 0 10n {vdd})
VSS vss 0 0

* Clock source
* Feed the clock through 1 kOhm, which stands for the bench's source impedance
VCLOCK clock_source 0 PULSE(0 {vdd} 20n 1n 1n 96.65625n 195.3125n)
RSOURCE clock_source clock 1k

* Device under test
XDUT clock p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b vdd vss clock_generator

* Estimated switch loads
XLOADP1 p1 vss cparasitic c=150f
XLOADP1B p1_b vss cparasitic c=150f
XLOADP2 p2 vss cparasitic c=150f
XLOADP2B p2_b vss cparasitic c=150f
XLOADP1D p1d vss cparasitic c=200f
XLOADP1DB p1d_b vss cparasitic c=200f
XLOADP2D p2d vss cparasitic c=200f
XLOADP2DB p2d_b vss cparasitic c=200f

.csparam supply={vdd}
.csparam period=195.3125n
.csparam first_edge=20.5n

.control
save p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b vdd#branch
tran 0.2n 1.2u

* Measure phase edges in cycles 3 and 4
let half = supply/2
let tn = 1
let td = 1
let overlap = -1
foreach cycle 3 4
  let rise_time = first_edge + $cycle*period - 5n
  let fall_time = rise_time + period/2

  * Time the edges after the rise of CLK
  meas tran p2_fall when v(p2)=$&half fall=1 td=$&rise_time
  meas tran p2d_fall when v(p2d)=$&half fall=1 td=$&rise_time
  meas tran p2d_b_rise when v(p2d_b)=$&half rise=1 td=$&rise_time
  meas tran p1_rise when v(p1)=$&half rise=1 td=$&rise_time
  meas tran p1_b_fall when v(p1_b)=$&half fall=1 td=$&rise_time
  meas tran p1d_rise when v(p1d)=$&half rise=1 td=$&rise_time

  * Time the edges after the fall of CLK
  meas tran p1_fall when v(p1)=$&half fall=1 td=$&fall_time
  meas tran p1d_fall when v(p1d)=$&half fall=1 td=$&fall_time
  meas tran p1d_b_rise when v(p1d_b)=$&half rise=1 td=$&fall_time
  meas tran p2_rise when v(p2)=$&half rise=1 td=$&fall_time
  meas tran p2_b_fall when v(p2_b)=$&half fall=1 td=$&fall_time
  meas tran p2d_rise when v(p2d)=$&half rise=1 td=$&fall_time

  * Combine into gap, delay and overlap
  let tn = min(tn, min(p1_rise - p2_fall, p2_rise - p1_fall))
  let td = min(td, min(min(p1d_fall - p1_fall, p1d_rise - p1_rise), min(p2d_fall - p2_fall, p2d_rise - p2_rise)))
  let p2d_end = max(p2d_fall, p2d_b_rise)
  let p1_start = min(p1_rise, p1_b_fall)
  let p1d_end = max(p1d_fall, p1d_b_rise)
  let p2_start = min(p2_rise, p2_b_fall)
  let overlap = max(overlap, max(p2d_end - p1_start, p1d_end - p2_start))
end

* Average the supply power over cycles 2 to 5, loads included
let start = first_edge + 2*period
let stop = first_edge + 6*period
meas tran supply_current avg vdd#branch from=$&start to=$&stop

let tn_ns = tn*1e9
let td_ns = td*1e9
let overlap_ns = overlap*1e9
let power_uw = -supply_current*supply*1e6
echo "tn_ns = $&tn_ns"
echo "td_ns = $&td_ns"
echo "overlap_ns = $&overlap_ns"
echo "power_uw = $&power_uw"
.endc
.end
