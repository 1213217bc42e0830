First integrator gain by charge transfer

* Supplies, one for the first integrator so that its power stays apart from the load's
* Ramp them from 0 V, so that the operating point is solved with the reservoir empty instead of by the transient fallback
VSUPPLY1 VDD1 0 PWL(0 0 10n {vdd})
VSUPPLY2 VDD2 0 PWL(0 0 10n {vdd})
VGROUND VSS 0 0

* References through a source resistance
* The 10 nF capacitors stand for the board's decoupling at the reference pins
VREFPSRC REFPSRC 0 0.9
VREFNSRC REFNSRC 0 0.3
RREFP REFPSRC VREFP 50
RREFN REFNSRC VREFN 50
CBOARDP VREFP 0 10n
CBOARDN VREFN 0 10n

* VCM divider of the modulator
.include ../ip/vcm_divider.spice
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

* Device under test
XINT1 INP INN VREFP VREFN VCM D D_B p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b RESET RESET_B OUT1P OUT1N VDD1 VSS integrator1

* Load, the second integrator's sampling network written out device by device
* Every size is the second integrator's, and each switch is its transmission gate as two devices
* Junction areas follow the kit's single-finger layout, 0.34 um of diffusion beside the gate

* DAC levels for Cd2, YP at VREFP and YN at VREFN when D is high
XDACPN YP D_B VREFN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDACPP YP D_B VREFP VDD2 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDACNN YN D VREFN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDACNP YN D VREFP VDD2 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Cs2 sampling switches, 4 um on p2d from the first integrator and 6 um on p1d to VCM
XS1PN OUT1P p2d BOTP VSS sg13_lv_nmos w=4u l=0.25u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS1PP OUT1P p2d_b BOTP VDD2 sg13_lv_pmos w=4u l=0.25u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS2PN BOTP p1d VCM VSS sg13_lv_nmos w=6u l=0.25u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XS2PP BOTP p1d_b VCM VDD2 sg13_lv_pmos w=6u l=0.25u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XS1NN OUT1N p2d BOTN VSS sg13_lv_nmos w=4u l=0.25u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS1NP OUT1N p2d_b BOTN VDD2 sg13_lv_pmos w=4u l=0.25u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS2NN BOTN p1d VCM VSS sg13_lv_nmos w=6u l=0.25u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XS2NP BOTN p1d_b VCM VDD2 sg13_lv_pmos w=6u l=0.25u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* Cs2 of 250 fF in five 50 fF units, as drawn
XCSP1 TOPP BOTP cap_cmim w=5.72u l=5.72u
XCSP2 TOPP BOTP cap_cmim w=5.72u l=5.72u
XCSP3 TOPP BOTP cap_cmim w=5.72u l=5.72u
XCSP4 TOPP BOTP cap_cmim w=5.72u l=5.72u
XCSP5 TOPP BOTP cap_cmim w=5.72u l=5.72u
XCSN1 TOPN BOTN cap_cmim w=5.72u l=5.72u
XCSN2 TOPN BOTN cap_cmim w=5.72u l=5.72u
XCSN3 TOPN BOTN cap_cmim w=5.72u l=5.72u
XCSN4 TOPN BOTN cap_cmim w=5.72u l=5.72u
XCSN5 TOPN BOTN cap_cmim w=5.72u l=5.72u

* Cd2 switches, 1 um on p1d to the DAC level and on p2d to VCM
XD1PN YP p1d DACP VSS sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD1PP YP p1d_b DACP VDD2 sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD2PN DACP p2d VCM VSS sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD2PP DACP p2d_b VCM VDD2 sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD1NN YN p1d DACN VSS sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD1NP YN p1d_b DACN VDD2 sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD2NN DACN p2d VCM VSS sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD2NP DACN p2d_b VCM VDD2 sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Cd2 of one 50 fF unit, as drawn
XCDP TOPP DACP cap_cmim w=5.72u l=5.72u
XCDN TOPN DACN cap_cmim w=5.72u l=5.72u

* Top-plate switches, 4 um on p2 to VCM and 6 um on p1 to the second summing node
* Hold the second summing node at VCM, because FIA2 is not in this bench and keeps it within a few mV of VCM
XS3PN TOPP p2 VCM VSS sg13_lv_nmos w=4u l=0.25u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS3PP TOPP p2_b VCM VDD2 sg13_lv_pmos w=4u l=0.25u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS4PN TOPP p1 VCM VSS sg13_lv_nmos w=6u l=0.25u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XS4PP TOPP p1_b VCM VDD2 sg13_lv_pmos w=6u l=0.25u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XS3NN TOPN p2 VCM VSS sg13_lv_nmos w=4u l=0.25u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS3NP TOPN p2_b VCM VDD2 sg13_lv_pmos w=4u l=0.25u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS4NN TOPN p1 VCM VSS sg13_lv_nmos w=6u l=0.25u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XS4NP TOPN p1_b VCM VDD2 sg13_lv_pmos w=6u l=0.25u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* Bottom-plate and wire loads of the second integrator
XWBOTP BOTP VSS cparasitic c=8f
XWBOTN BOTN VSS cparasitic c=8f
XWDACP DACP VSS cparasitic c=3f
XWDACN DACN VSS cparasitic c=3f
XWTOPP TOPP VSS cparasitic c=5f
XWTOPN TOPN VSS cparasitic c=5f

.tran 0.5n 1960n
.save v(OUT1P) v(OUT1N) v(xint1.sump) v(xint1.sumn)

.control
run

* Sample the first integrator at the end of p2 in cycles 2 to 9
* Stop on any failed meas, because a failed meas keeps an older value and the gain would be computed on it
let out1 = vector(10)
let ground1 = vector(10)
let failed = 0
let n = 2
while n < 10
  let at = n * 195.3125e-9 + 192e-9
  let values = vector(4)
  let k = 0
  foreach node out1p out1n xint1.sump xint1.sumn
    unlet sample
    meas tran sample find v($node) at=$&at > /dev/null
    let found = 0
    let found = length(sample)
    if found = 0
      echo "error: no sample of $node in cycle $&n"
      let failed = failed + 1
    else
      let values[k] = sample
    end
    let k = k + 1
  end
  let out1[n] = values[0] - values[1]
  let ground1[n] = values[3] - values[2]
  let n = n + 1
end
if failed > 0
  echo "error: $&failed samples failed, no gain is printed"
  quit 1
end

* Take the gain near 0 V and near +0.3 V and -0.3 V of differential output
let mid1 = (out1[3] - out1[2]) / (ground1[3] - ground1[2])
let high1 = (out1[5] - out1[4]) / (ground1[5] - ground1[4])
let low1 = (out1[9] - out1[8]) / (ground1[9] - ground1[8])

* Stop on a gain that is not positive, because db() takes the magnitude and would hide a sign error
if mid1 <= 0 | high1 <= 0 | low1 <= 0
  echo "error: a gain is not positive (mid $&mid1, high $&high1, low $&low1)"
  quit 1
end

let gain_mid_db = db(mid1)
let gain_edge_db = db((high1 + low1 - abs(high1 - low1)) / 2)
let gain_high_db = db(high1)
let gain_low_db = db(low1)
echo "gain_mid_db = $&gain_mid_db"
echo "gain_edge_db = $&gain_edge_db"
echo "gain_high_db = $&gain_high_db"
echo "gain_low_db = $&gain_low_db"
print out1 ground1
.endc
.end
