FIA loop gain in the integrating networks
.include ../ip/tgate.spice
.include ../ip/fia.spice
.param vres_full={vdd} vres_droop={vdd-0.4}
.param vres=vres_full

* Supply, references and common mode
VDD vdd 0 {vdd}
VREFP vrefp 0 0.9
VREFN vrefn 0 0.3
VCM vcm 0 0.6

* Bottom-plate levels, stepped by 0.1 V differential in the transient check
VSTEP1P step1p 0 PWL(0 0.9 20n 0.9 20.5n 0.95)
VSTEP1N step1n 0 PWL(0 0.3 20n 0.3 20.5n 0.25)
VSTEP2P step2p 0 PWL(0 0.6 20n 0.6 20.5n 0.65)
VSTEP2N step2n 0 PWL(0 0.6 20n 0.6 20.5n 0.55)

* Phases held in the integrating state of each FIA
VON on 0 {vdd}
VOFF off 0 0

* First FIA in the p2 network of integrator1
* Copy integrator1's Cs1, Cint1, switches and wire loads, and load it with Cs2 of integrator2
XS2P1 step1p bot1p on off vdd 0 tgate wn=12u wp=12u l=0.25u
XS2N1 step1n bot1n on off vdd 0 tgate wn=12u wp=12u l=0.25u
XS3P1 top1p vcm off on vdd 0 tgate wn=12u wp=12u l=0.25u
XS3N1 top1n vcm off on vdd 0 tgate wn=12u wp=12u l=0.25u
XS4P1 top1p sum1p on off vdd 0 tgate wn=12u wp=12u l=0.25u
XS4N1 top1n sum1n on off vdd 0 tgate wn=12u wp=12u l=0.25u
XCS1P top1p bot1p cap_cmim w=25.8u l=25.8u
XCS1N top1n bot1n cap_cmim w=25.8u l=25.8u
XCI1P sum1p out1p cap_cmim w=57.7u l=57.7u
XCI1N sum1n out1n cap_cmim w=57.7u l=57.7u
XRS1P sum1p vcm off on vdd 0 tgate wn=8u wp=8u l=0.25u
XRS1N sum1n vcm off on vdd 0 tgate wn=8u wp=8u l=0.25u
XRO1P out1p vcm off on vdd 0 tgate wn=8u wp=8u l=0.25u
XRO1N out1n vcm off on vdd 0 tgate wn=8u wp=8u l=0.25u
XWBOT1P bot1p 0 cparasitic c=17f
XWBOT1N bot1n 0 cparasitic c=17f
XWTOP1P top1p 0 cparasitic c=5f
XWTOP1N top1n 0 cparasitic c=5f
XWSUM1P sum1p 0 cparasitic c=5f
XWSUM1N sum1n 0 cparasitic c=5f
XWOUT1P out1p 0 cparasitic c=70f
XWOUT1N out1n 0 cparasitic c=70f
XLOAD1P out1p load1p on off vdd 0 tgate wn=4u wp=4u l=0.25u
XLOAD1N out1n load1n on off vdd 0 tgate wn=4u wp=4u l=0.25u
XCS2P load1p vcm cap_cmim w=12.9u l=12.9u
XCS2N load1n vcm cap_cmim w=12.9u l=12.9u
XFIA1 gate1n gate1p out1p out1n on off off on vdd 0 fia

* Second FIA in the p1 network of integrator2
* Copy integrator2's Cs2, Cd2, Cint2, Ccm2, switches and wire loads, and load it with the comparator in reset
XS2P2 step2p bot2p on off vdd 0 tgate wn=6u wp=6u l=0.25u
XS2N2 step2n bot2n on off vdd 0 tgate wn=6u wp=6u l=0.25u
XD1P2 vrefp dac2p on off vdd 0 tgate wn=1u wp=1u l=0.25u
XD1N2 vrefn dac2n on off vdd 0 tgate wn=1u wp=1u l=0.25u
XCS2P2 top2p bot2p cap_cmim w=12.9u l=12.9u
XCS2N2 top2n bot2n cap_cmim w=12.9u l=12.9u
XCD2P top2p dac2p cap_cmim w=5.77u l=5.77u
XCD2N top2n dac2n cap_cmim w=5.77u l=5.77u
XS3P2 top2p vcm off on vdd 0 tgate wn=4u wp=4u l=0.25u
XS3N2 top2n vcm off on vdd 0 tgate wn=4u wp=4u l=0.25u
XS4P2 top2p sum2p on off vdd 0 tgate wn=6u wp=6u l=0.25u
XS4N2 top2n sum2n on off vdd 0 tgate wn=6u wp=6u l=0.25u
XCI2P sum2p out2p cap_cmim w=18.3u l=18.3u
XCI2N sum2n out2n cap_cmim w=18.3u l=18.3u
XC1P2 out2p cm2p on off vdd 0 tgate wn=1u wp=1u l=0.25u
XC1N2 out2n cm2n on off vdd 0 tgate wn=1u wp=1u l=0.25u
XCC2P cm2p 0 cap_cmim w=8.16u l=8.16u
XCC2N cm2n 0 cap_cmim w=8.16u l=8.16u
XRS2P sum2p vcm off on vdd 0 tgate wn=1u wp=1u l=0.25u
XRS2N sum2n vcm off on vdd 0 tgate wn=1u wp=1u l=0.25u
XRO2P out2p vcm off on vdd 0 tgate wn=1u wp=1u l=0.25u
XRO2N out2n vcm off on vdd 0 tgate wn=1u wp=1u l=0.25u
XWBOT2P bot2p 0 cparasitic c=8f
XWBOT2N bot2n 0 cparasitic c=8f
XWDAC2P dac2p 0 cparasitic c=3f
XWDAC2N dac2n 0 cparasitic c=3f
XWTOP2P top2p 0 cparasitic c=5f
XWTOP2N top2n 0 cparasitic c=5f
XWCM2P cm2p 0 cparasitic c=3f
XWCM2N cm2n 0 cparasitic c=3f
XWSUM2P sum2p 0 cparasitic c=3f
XWSUM2N sum2n 0 cparasitic c=3f
XWOUT2P out2p 0 cparasitic c=21f
XWOUT2N out2n 0 cparasitic c=21f
XCOMPARATOR out2p out2n off decide_p decide_n vdd 0 comparator
XFIA2 gate2n gate2p out2p out2n on off off on vdd 0 fia wnmos=2u lnmos=6u wpmos=4u lpmos=0.5u wres=25.8u wswitch=1.5u

* Bench-only operating point
* Hold each reservoir with floating sources centred on VCM, because a floating reservoir has no DC solution
VRES1T xfia1.rt vcm {vres/2}
VRES1B vcm xfia1.rb {vres/2}
VRES2T xfia2.rt vcm {vres/2}
VRES2B vcm xfia2.rb {vres/2}

* Bench-only DC feedback across each Cint
* Use 10 MOhm without noise, because 0.2 nA of switch and junction leakage at 85 C moves a 1 TOhm path by 0.2 V
RDC1P sum1p out1p 10meg noisy=0
RDC1N sum1n out1n 10meg noisy=0
RDC2P sum2p out2p 10meg noisy=0
RDC2N sum2n out2n 10meg noisy=0

* Loop breaks on both sides
* Break each loop at the FIA gates, whose impedance is far above the summing node's, and inject differentially
VBREAK1P gate1p sum1p DC 0 AC 0.5
VBREAK1N gate1n sum1n DC 0 AC -0.5
VBREAK2P gate2p sum2p DC 0 AC 0.5
VBREAK2N gate2n sum2n DC 0 AC -0.5

.control

* Full reservoir
alterparam vres = {vres_full}
reset
op
echo "operating point at the full reservoir"
print v(sum1p) v(out1p) v(xfia1.sp) v(xfia1.sn) v(sum2p) v(out2p) v(xfia2.sp) v(xfia2.sn)
ac dec 40 1k 10g
let loop1 = -(v(sum1p) - v(sum1n)) / (v(gate1p) - v(gate1n))
let loop2 = -(v(sum2p) - v(sum2n)) / (v(gate2p) - v(gate2n))
let gain1 = db(loop1)
let gain2 = db(loop2)
let phase1 = 180 / pi * cph(loop1)
let phase2 = 180 / pi * cph(loop2)
meas ac unity1 when gain1=0 fall=1
meas ac unity2 when gain2=0 fall=1
meas ac lag1 find phase1 at=unity1
meas ac lag2 find phase2 at=unity2
meas ac low1 find gain1 at=10k
meas ac low2 find gain2 at=10k
let margin1 = 180 + lag1
let margin2 = 180 + lag2
echo "fia1_full_loop_db = $&low1"
echo "fia1_full_unity_hz = $&unity1"
echo "fia1_full_margin_deg = $&margin1"
echo "fia2_full_loop_db = $&low2"
echo "fia2_full_unity_hz = $&unity2"
echo "fia2_full_margin_deg = $&margin2"
set full1 = $&margin1
set full2 = $&margin2

* Step each closed loop and read the overshoot
tran 0.1n 300n
let out1 = v(out1p) - v(out1n)
let out2 = v(out2p) - v(out2n)
meas tran before1 find out1 at=19n
meas tran before2 find out2 at=19n
meas tran final1 find out1 at=295n
meas tran final2 find out2 at=295n
meas tran peak1 max out1 from=20n to=295n
meas tran valley1 min out1 from=20n to=295n
meas tran peak2 max out2 from=20n to=295n
meas tran valley2 min out2 from=20n to=295n
* Count only excursions past the final value in the step's own direction, because the first edge couples through Cint the other way
let sense1 = (final1 - before1) / abs(final1 - before1)
let sense2 = (final2 - before2) / abs(final2 - before2)
let overshoot1 = 100 * max(sense1 * (peak1 - final1), sense1 * (valley1 - final1)) / abs(final1 - before1)
let overshoot2 = 100 * max(sense2 * (peak2 - final2), sense2 * (valley2 - final2)) / abs(final2 - before2)
echo "fia1_step_overshoot_pct = $&overshoot1"
echo "fia2_step_overshoot_pct = $&overshoot2"

* Drooped reservoir
alterparam vres = {vres_droop}
reset
op
echo "operating point at the drooped reservoir"
print v(sum1p) v(out1p) v(xfia1.sp) v(xfia1.sn) v(sum2p) v(out2p) v(xfia2.sp) v(xfia2.sn)
ac dec 40 1k 10g
let loop1 = -(v(sum1p) - v(sum1n)) / (v(gate1p) - v(gate1n))
let loop2 = -(v(sum2p) - v(sum2n)) / (v(gate2p) - v(gate2n))
let gain1 = db(loop1)
let gain2 = db(loop2)
let phase1 = 180 / pi * cph(loop1)
let phase2 = 180 / pi * cph(loop2)
meas ac unity1 when gain1=0 fall=1
meas ac unity2 when gain2=0 fall=1
meas ac lag1 find phase1 at=unity1
meas ac lag2 find phase2 at=unity2
meas ac low1 find gain1 at=10k
meas ac low2 find gain2 at=10k
let margin1 = 180 + lag1
let margin2 = 180 + lag2
echo "fia1_droop_loop_db = $&low1"
echo "fia1_droop_unity_hz = $&unity1"
echo "fia1_droop_margin_deg = $&margin1"
echo "fia2_droop_loop_db = $&low2"
echo "fia2_droop_unity_hz = $&unity2"
echo "fia2_droop_margin_deg = $&margin2"

* Take the lowest of the four margins
let lowest = min(min($full1, $full2), min(margin1, margin2))
echo "phase_margin_deg = $&lowest"
.endc
.end
