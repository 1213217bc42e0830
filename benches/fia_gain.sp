FIA gain by charge transfer

* Supplies, one for each integrator so that FIA1 power can be read
* Ramp them from 0 V, so that the operating point is solved with the reservoirs empty instead of by the transient fallback
VSUPPLY1 VDD1 0 PWL(0 0 10n {vdd})
VSUPPLY2 VDD2 0 PWL(0 0 10n {vdd})
VGROUND VSS 0 0

* References through a source resistance, VCM from the project's divider
* The 10 nF capacitors stand for the board's decoupling at the reference pins
VREFPSRC REFPSRC 0 0.9
VREFNSRC REFNSRC 0 0.3
RREFP REFPSRC VREFP 50
RREFN REFNSRC VREFN 50
CBOARDP VREFP 0 10n
CBOARDN VREFN 0 10n
XVCM VREFP VREFN VCM VSS vcm_divider

* Bench stand-in for the clock generator, 0.5 ns edges through 200 Ohm
.param period=195.3125n
VP1 P1SRC 0 PULSE(0 {vdd} 2n 0.5n 0.5n 92.5n {period})
VP1B P1BSRC 0 PULSE({vdd} 0 2n 0.5n 0.5n 92.5n {period})
VP1D P1DSRC 0 PULSE(0 {vdd} 3n 0.5n 0.5n 92.5n {period})
VP1DB P1DBSRC 0 PULSE({vdd} 0 3n 0.5n 0.5n 92.5n {period})
VP2 P2SRC 0 PULSE(0 {vdd} 100n 0.5n 0.5n 92.5n {period})
VP2B P2BSRC 0 PULSE({vdd} 0 100n 0.5n 0.5n 92.5n {period})
VP2D P2DSRC 0 PULSE(0 {vdd} 101n 0.5n 0.5n 92.5n {period})
VP2DB P2DBSRC 0 PULSE({vdd} 0 101n 0.5n 0.5n 92.5n {period})
RP1 P1SRC p1 200
RP1B P1BSRC p1_b 200
RP1D P1DSRC p1d 200
RP1DB P1DBSRC p1d_b 200
RP2 P2SRC p2 200
RP2B P2BSRC p2_b 200
RP2D P2DSRC p2d 200
RP2DB P2DBSRC p2d_b 200

* Reset for the first two cycles
VRESET RESETSRC 0 PWL(0 {vdd} 390.6n {vdd} 391.1n 0)
VRESETB RESETBSRC 0 PWL(0 0 390.6n 0 391.1n {vdd})
RRESET RESETSRC RESET 200
RRESETB RESETBSRC RESET_B 200

* Bench stand-in for the decision latch, D changes after the fall of p1d
* Cycles 2 to 10 carry D = 1 0 0 0 1 1 1 1 1
VD DSRC 0 PWL(0 {vdd} 682.9n {vdd} 683.4n 0 1268.9n 0 1269.4n {vdd})
VDB DBSRC 0 PWL(0 0 682.9n 0 683.4n {vdd} 1268.9n {vdd} 1269.4n 0)
RD DSRC D 200
RDB DBSRC D_B 200

* Differential input, changed while p2 holds the bottom plates on the DAC
* Cycles 2 to 10 carry x = 0.3 0 0.3 0 -0.6 -0.6 0 0 0.6 V
VINP INPSRC 0 PWL(0 0.6 293.3n 0.6 293.8n 0.75 488.6n 0.75 489.1n 0.6 683.9n 0.6 684.4n 0.75 879.3n 0.75
+ 879.8n 0.6 1074.6n 0.6 1075.1n 0.3 1465.2n 0.3 1465.7n 0.6 1855.8n 0.6 1856.3n 0.9)
VINN INNSRC 0 PWL(0 0.6 293.3n 0.6 293.8n 0.45 488.6n 0.45 489.1n 0.6 683.9n 0.6 684.4n 0.45 879.3n 0.45
+ 879.8n 0.6 1074.6n 0.6 1075.1n 0.9 1465.2n 0.9 1465.7n 0.6 1855.8n 0.6 1856.3n 0.3)
RINP INPSRC INP 500
RINN INNSRC INN 500

* Device under test, loaded by the second integrator
XINT1 INP INN VREFP VREFN VCM D D_B p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b RESET RESET_B OUT1P OUT1N VDD1 VSS integrator1
XINT2 OUT1P OUT1N VREFP VREFN VCM D D_B p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b RESET RESET_B OUT2P OUT2N VDD2 VSS integrator2

* Comparator input load
XWCOMPP OUT2P VSS cparasitic c=10f
XWCOMPN OUT2N VSS cparasitic c=10f

.tran 0.5n 2244.4n
.save v(OUT1P) v(OUT1N) v(xint1.sump) v(xint1.sumn) v(xint1.rt) v(xint1.rb)
+ v(OUT2P) v(OUT2N) v(xint2.sump) v(xint2.sumn) v(xint2.xfia.rt) v(xint2.xfia.rb) i(VSUPPLY1) i(VSUPPLY2) v(VDD1) v(VDD2)

.control
run
linearize

* Sample the first integrator at the end of p2 and the second at the end of p1
let step = 0.5e-9
let period = 195.3125e-9
let out1 = vector(12)
let ground1 = vector(12)
let reservoir1 = vector(12)
let out2 = vector(12)
let ground2 = vector(12)
let reservoir2 = vector(12)
let n = 2
while n < 11
  let k = floor((n * period + 192e-9) / step + 0.5)
  let out1[n] = v(out1p)[k] - v(out1n)[k]
  let ground1[n] = v(xint1.sumn)[k] - v(xint1.sump)[k]
  let reservoir1[n] = v(xint1.rt)[k] - v(xint1.rb)[k]
  let k = floor(((n + 1) * period + 94e-9) / step + 0.5)
  let out2[n + 1] = v(out2p)[k] - v(out2n)[k]
  let ground2[n + 1] = v(xint2.sumn)[k] - v(xint2.sump)[k]
  let reservoir2[n + 1] = v(xint2.xfia.rt)[k] - v(xint2.xfia.rb)[k]
  let n = n + 1
end

* Take the first FIA's gain near 0 V and near +0.3 V and -0.3 V of differential output
let mid1 = (out1[3] - out1[2]) / (ground1[3] - ground1[2])
let high1 = (out1[5] - out1[4]) / (ground1[5] - ground1[4])
let low1 = (out1[9] - out1[8]) / (ground1[9] - ground1[8])
let gain_mid_db = db(mid1)
let gain_edge_db = db((high1 + low1 - abs(high1 - low1)) / 2)
let vres_end_v = vecmin(reservoir1[2,9])

* Take the second FIA's gain from the packets that its output walk allows
* These are centred near -0.07 V, +0.28 V and -0.30 V, because D is high in cycle 1
let mid2 = (out2[10] - out2[9]) / (ground2[10] - ground2[9])
let high2 = (out2[8] - out2[7]) / (ground2[8] - ground2[7])
let low2 = (out2[11] - out2[10]) / (ground2[11] - ground2[10])
let fia2_gain_mid_db = db(mid2)
let fia2_gain_edge_db = db((high2 + low2 - abs(high2 - low2)) / 2)
let fia2_vres_end_v = vecmin(reservoir2[3,11])

* Average the recharge power of each FIA over cycles 3 to 10
let first = floor(3 * period / step)
let last = floor(11 * period / step) - 1
let fia1_power_uw = -1e6 * mean(i(vsupply1)[first, last]) * mean(v(vdd1)[first, last])
let fia2_power_uw = -1e6 * mean(i(vsupply2)[first, last]) * mean(v(vdd2)[first, last])

* Estimate the FIA1 time constant early in p2 from the decay of the mid packet
let k = floor((3 * period + 192e-9) / step + 0.5)
let final = v(xint1.sumn)[k] - v(xint1.sump)[k]
let k = floor((3 * period + 110e-9) / step + 0.5)
let early = abs(v(xint1.sumn)[k] - v(xint1.sump)[k] - final)
let k = floor((3 * period + 130e-9) / step + 0.5)
let late = abs(v(xint1.sumn)[k] - v(xint1.sump)[k] - final)
let settle_tau_ns = 20 / ln(early / late)

let high1_db = db(high1)
let low1_db = db(low1)
let high2_db = db(high2)
let low2_db = db(low2)
echo "gain_mid_db = $&gain_mid_db"
echo "gain_edge_db = $&gain_edge_db"
echo "vres_end_v = $&vres_end_v"
echo "gain_high_db = $&high1_db"
echo "gain_low_db = $&low1_db"
echo "fia1_power_uw = $&fia1_power_uw"
echo "settle_tau_ns = $&settle_tau_ns"
echo "fia2_gain_mid_db = $&fia2_gain_mid_db"
echo "fia2_gain_edge_db = $&fia2_gain_edge_db"
echo "fia2_gain_high_db = $&high2_db"
echo "fia2_gain_low_db = $&low2_db"
echo "fia2_vres_end_v = $&fia2_vres_end_v"
echo "fia2_power_uw = $&fia2_power_uw"
print out1 ground1 out2 ground2
.endc
.end
