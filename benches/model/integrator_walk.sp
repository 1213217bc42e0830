Integrator walk for the model

* Supply
* Ramp it from 0 V, so that the operating point is solved with the reservoirs empty instead of by the transient fallback
VDD vdd 0 PWL(0 0 10n {vdd})
VSS vss 0 0

* References through a source resistance, VCM from the project's divider
* The 10 nF capacitors stand for the board's decoupling at the reference pins
VREFPSOURCE vrefp_source 0 0.9
VREFNSOURCE vrefn_source 0 0.3
RREFP vrefp_source vrefp 50
RREFN vrefn_source vrefn 50
CBOARDP vrefp 0 10n
CBOARDN vrefn 0 10n
XVCM vrefp vrefn vcm vss vcm_divider

* Start the walk with the board capacitors charged
* Start the references at their levels, because an operating point with the supply still at 0 V lets the DAC drivers'
* PMOS junctions pull VREFP to 0.83 V, and the 50 Ohm and 10 nF then take 500 ns a time constant to recover
.ic v(vrefp)=0.9 v(vrefn)=0.3

* Bench stand-in for the clock generator, 0.5 ns edges through 200 Ohm
* p1 and p1d rise at 2 and 3 ns of each cycle, p2 and p2d at 100 and 101 ns, and each is high for 93 ns
.param period=195.3125n
VP1 p1_source 0 PULSE(0 {vdd} 2n 0.5n 0.5n 92.5n {period})
VP1B p1_b_source 0 PULSE({vdd} 0 2n 0.5n 0.5n 92.5n {period})
VP1D p1d_source 0 PULSE(0 {vdd} 3n 0.5n 0.5n 92.5n {period})
VP1DB p1d_b_source 0 PULSE({vdd} 0 3n 0.5n 0.5n 92.5n {period})
VP2 p2_source 0 PULSE(0 {vdd} 100n 0.5n 0.5n 92.5n {period})
VP2B p2_b_source 0 PULSE({vdd} 0 100n 0.5n 0.5n 92.5n {period})
VP2D p2d_source 0 PULSE(0 {vdd} 101n 0.5n 0.5n 92.5n {period})
VP2DB p2d_b_source 0 PULSE({vdd} 0 101n 0.5n 0.5n 92.5n {period})
RP1 p1_source p1 200
RP1B p1_b_source p1_b 200
RP1D p1d_source p1d 200
RP1DB p1d_b_source p1d_b 200
RP2 p2_source p2 200
RP2B p2_b_source p2_b 200
RP2D p2d_source p2d 200
RP2DB p2d_b_source p2d_b 200

* Reset for cycles 0 and 1 and again for cycle 19
* Release it after p1d falls in cycles 2 and 20, so that FIA2 integrates no DAC packet before the first packet of FIA1
VRESET reset_source 0 PWL(0 {vdd} 488.12n {vdd} 488.62n 0 3808.44n 0 3808.94n {vdd} 4003.75n {vdd} 4004.25n 0)
VRESETB reset_b_source 0 PWL(0 0 488.12n 0 488.62n {vdd} 3808.44n {vdd} 3808.94n 0 4003.75n 0 4004.25n {vdd})
RRESET reset_source reset 200
RRESETB reset_b_source reset_b 200

* Bench stand-in for the decision latch
* Change D 0.5 ns after p1d falls, so that each decision serves p2 of its cycle and p1 of the next
* Cycles 2 to 18 carry d = +1 -1 +1 -1 +1 -1 -1 +1 +1 +1 +1 +1 -1 -1 -1 -1 -1, with D high for +1
* Cycles 19 to 28 carry d = +1 +1 +1 +1 +1 -1 -1 -1 -1 -1
VD d_source 0 PWL(0 {vdd} 682.94n {vdd} 683.44n 0 878.25n 0 878.75n {vdd} 1073.56n {vdd} 1074.06n 0 1268.88n 0
+ 1269.38n {vdd} 1464.19n {vdd} 1464.69n 0 1854.81n 0 1855.31n {vdd} 2831.38n {vdd} 2831.88n 0 3807.94n 0
+ 3808.44n {vdd} 4784.50n {vdd} 4785.00n 0)
VDB d_b_source 0 PWL(0 0 682.94n 0 683.44n {vdd} 878.25n {vdd} 878.75n 0 1073.56n 0 1074.06n {vdd} 1268.88n
+ {vdd} 1269.38n 0 1464.19n 0 1464.69n {vdd} 1854.81n {vdd} 1855.31n 0 2831.38n 0 2831.88n {vdd} 3807.94n {vdd}
+ 3808.44n 0 4784.50n 0 4785.00n {vdd})
RD d_source d 200
RDB d_b_source d_b 200

* Differential input, changed 1.5 ns after p1d falls, while the bottom plates wait for p2d
* Start it at zero, because 0.15 V on the inputs while the supply is still at 0 V stopped the operating point at ss_cold
* With a1 = 0.2 the first integrator steps by 0.2 (x - 0.6 d) and the second by 0.5 y1 - 0.06 d
* Cycles 2 to 18 carry x = 0.3 0 0 0 0 0.525 0.2625 0.6 -0.525 -0.525 -0.525 -0.525 0.525 0.525 0.525 0.525 0.525 V
* They set the first integrator to -0.06 V and alternate it by 0.12 V about zero in cycles 3 to 6,
* take it to +0.3375 V and hold it there for a cycle,
* then walk it in steps of 0.225 V down to -0.5625 V and up to +0.5625 V
* Cycles 19 to 28 carry x = 0.275 0.275 0.6 0.6 0.6 0.6 -0.6 -0.6 -0.6 -0.6 V
* They hold the first integrator at -0.065 V, which walks the second down to -0.37 V,
* then at +0.175 V, which walks it up in steps of 0.1475 V to +0.3675 V
VINP inp_source 0 PWL(0 0.6 293.31n 0.6 293.81n 0.75 488.62n 0.75 489.12n 0.6 1269.88n 0.6 1270.38n 0.8625
+ 1465.19n 0.8625 1465.69n 0.73125 1660.50n 0.73125 1661.00n 0.9 1855.81n 0.9 1856.31n 0.3375 2637.06n 0.3375 2637.56n 0.8625 3613.62n
+ 0.8625 3614.12n 0.7375 4004.25n 0.7375 4004.75n 0.9 4785.50n 0.9 4786.00n 0.3)
VINN inn_source 0 PWL(0 0.6 293.31n 0.6 293.81n 0.45 488.62n 0.45 489.12n 0.6 1269.88n 0.6 1270.38n 0.3375
+ 1465.19n 0.3375 1465.69n 0.46875 1660.50n 0.46875 1661.00n 0.3 1855.81n 0.3 1856.31n 0.8625 2637.06n 0.8625 2637.56n 0.3375 3613.62n
+ 0.3375 3614.12n 0.4625 4004.25n 0.4625 4004.75n 0.3 4785.50n 0.3 4786.00n 0.9)
RINP inp_source inp 500
RINN inn_source inn 500

* Device under test, the first integrator loaded by the second
XINT1 inp inn vrefp vrefn vcm d d_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b reset reset_b y1p y1n vdd vss integrator1
XINT2 y1p y1n vrefp vrefn vcm d d_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b reset reset_b y2p y2n vdd vss integrator2

* Wire loads of the modulator's top level, the comparator's input included
XWY1P y1p vss cparasitic c=15f
XWY1N y1n vss cparasitic c=15f
XWY2P y2p vss cparasitic c=10f
XWY2N y2n vss cparasitic c=10f

.csparam supply={vdd}
.csparam period=195.3125n

.control
save y1p y1n y2p y2n xint1.sump xint1.sumn xint2.sump xint2.sumn p1 p1d p2 p2d vrefp vrefn

* Solve at the default reltol, because 1e-4 moved the offset by 0.4 % and the gains by 0.03 dB at every corner
* Start from the initial conditions instead of an operating point, which failed at ss_cold with the references held
tran 0.5n 5765n 0 1n uic

* Phase edges of cycle 3
* Time each integrating phase from the enable to the opening of the top plates
let half = supply/2
let start = 3*period
meas tran p1d_rise when v(p1d)=$&half rise=1 td=$&start
meas tran p1_fall when v(p1)=$&half fall=1 td=$&start
meas tran p2d_rise when v(p2d)=$&half rise=1 td=$&start
meas tran p2_fall when v(p2)=$&half fall=1 td=$&start
let phase1_ns = (p2_fall - p2d_rise)*1e9
let phase2_ns = (p1_fall - p1d_rise)*1e9
let enable1 = p2d_rise - start
let enable2 = p1d_rise - start

* Sample the first integrator in cycles 1 to 28 and the second in cycles 1 to 29
* Read the first at the end of p2 and the second at the end of p1, 1 ns before each top plate opens
* Read each virtual ground 10 ns and 50 ns after its enable as well, for the time constant over the bulk of the phase
* Take the differences before measuring, because meas keeps seven digits of the node voltages
let output1 = v(y1p) - v(y1n)
let virtual1 = v(xint1.sumn) - v(xint1.sump)
let output2 = v(y2p) - v(y2n)
let virtual2 = v(xint2.sumn) - v(xint2.sump)
let early_offset = 10n
let late_offset = 50n
let cycles = 30
let cycle = vector(cycles)
let out1 = 0*vector(cycles)
let ground1 = 0*vector(cycles)
let early1 = 0*vector(cycles)
let late1 = 0*vector(cycles)
let out2 = 0*vector(cycles)
let ground2 = 0*vector(cycles)
let early2 = 0*vector(cycles)
let late2 = 0*vector(cycles)
let n = 1
while n < cycles
  let end2 = n*period + p1_fall - start - 1n
  let first2 = n*period + enable2 + early_offset
  let second2 = n*period + enable2 + late_offset
  meas tran out2_sample find output2 at=$&end2
  meas tran ground2_sample find virtual2 at=$&end2
  meas tran early2_sample find virtual2 at=$&first2
  meas tran late2_sample find virtual2 at=$&second2
  let out2[n] = out2_sample
  let ground2[n] = ground2_sample
  let early2[n] = early2_sample
  let late2[n] = late2_sample
  if n < cycles - 1
    let end1 = n*period + p2_fall - start - 1n
    let first1 = n*period + enable1 + early_offset
    let second1 = n*period + enable1 + late_offset
    meas tran out1_sample find output1 at=$&end1
    meas tran ground1_sample find virtual1 at=$&end1
    meas tran early1_sample find virtual1 at=$&first1
    meas tran late1_sample find virtual1 at=$&second1
    let out1[n] = out1_sample
    let ground1[n] = ground1_sample
    let early1[n] = early1_sample
    let late1[n] = late1_sample
  end
  let n = n + 1
end

* References that the DAC sees, averaged over the walk
let window_start = 2*period
let window_stop = 29*period
meas tran vrefp_mean avg v(vrefp) from=$&window_start to=$&window_stop
meas tran vrefn_mean avg v(vrefn) from=$&window_start to=$&window_stop
let reference_v = vrefp_mean - vrefn_mean

* Write one row a cycle
* Copy the samples into a plot whose scale is the cycle, so that wrdata writes them side by side
setplot new
let cycle = tran1.cycle
let out1 = tran1.out1
let ground1 = tran1.ground1
let early1 = tran1.early1
let late1 = tran1.late1
let out2 = tran1.out2
let ground2 = tran1.ground2
let early2 = tran1.early2
let late2 = tran1.late2
setscale cycle
set wr_vecnames
set wr_singlescale
wrdata integrator_walk.txt out1 ground1 early1 late1 out2 ground2 early2 late2
setplot tran1

echo "phase1_ns = $&phase1_ns"
echo "phase2_ns = $&phase2_ns"
echo "reference_v = $&reference_v"
let early_ns = early_offset*1e9
let late_ns = late_offset*1e9
echo "early_ns = $&early_ns"
echo "late_ns = $&late_ns"
.endc
.end
