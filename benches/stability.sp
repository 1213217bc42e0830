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
* Copy integrator1's p2 network under its own instance names with the suffix _1, so that a test can hold every size to the cell
* Break the loop at the FIA1 gates, which the copy writes out device by device
XS2P_1 step1p bot1p on off vdd 0 tgate wn=12u wp=12u l=0.25u
XS3P_1 top1p vcm off on vdd 0 tgate wn=12u wp=12u l=0.25u
XS4P_1 top1p sum1p on off vdd 0 tgate wn=12u wp=12u l=0.25u
XCSP1_1 top1p bot1p cap_cmim w=12.9u l=12.9u
XCSP2_1 top1p bot1p cap_cmim w=12.9u l=12.9u
XCSP3_1 top1p bot1p cap_cmim w=12.9u l=12.9u
XCSP4_1 top1p bot1p cap_cmim w=12.9u l=12.9u
XCIP1_1 sum1p out1p cap_cmim w=12.9u l=12.9u
XCIP2_1 sum1p out1p cap_cmim w=12.9u l=12.9u
XCIP3_1 sum1p out1p cap_cmim w=12.9u l=12.9u
XCIP4_1 sum1p out1p cap_cmim w=12.9u l=12.9u
XCIP5_1 sum1p out1p cap_cmim w=12.9u l=12.9u
XCIP6_1 sum1p out1p cap_cmim w=12.9u l=12.9u
XCIP7_1 sum1p out1p cap_cmim w=12.9u l=12.9u
XCIP8_1 sum1p out1p cap_cmim w=12.9u l=12.9u
XCIP9_1 sum1p out1p cap_cmim w=12.9u l=12.9u
XCIP10_1 sum1p out1p cap_cmim w=12.9u l=12.9u
XCIP11_1 sum1p out1p cap_cmim w=12.9u l=12.9u
XCIP12_1 sum1p out1p cap_cmim w=12.9u l=12.9u
XCIP13_1 sum1p out1p cap_cmim w=12.9u l=12.9u
XCIP14_1 sum1p out1p cap_cmim w=12.9u l=12.9u
XCIP15_1 sum1p out1p cap_cmim w=12.9u l=12.9u
XCIP16_1 sum1p out1p cap_cmim w=12.9u l=12.9u
XCIP17_1 sum1p out1p cap_cmim w=12.9u l=12.9u
XCIP18_1 sum1p out1p cap_cmim w=12.9u l=12.9u
XCIP19_1 sum1p out1p cap_cmim w=12.9u l=12.9u
XCIP20_1 sum1p out1p cap_cmim w=12.9u l=12.9u
XRSP_1 sum1p vcm off on vdd 0 tgate wn=8u wp=8u l=0.25u
XROP_1 out1p vcm off on vdd 0 tgate wn=8u wp=8u l=0.25u
XCM1P_1 out1p cm1p on off vdd 0 tgate wn=2u wp=2u l=0.25u
XCM2P_1 cm1p vcm off on vdd 0 tgate wn=2u wp=2u l=0.25u
XCCP_1 cm1p 0 cap_cmim w=12.9u l=12.9u

XS2N_1 step1n bot1n on off vdd 0 tgate wn=12u wp=12u l=0.25u
XS3N_1 top1n vcm off on vdd 0 tgate wn=12u wp=12u l=0.25u
XS4N_1 top1n sum1n on off vdd 0 tgate wn=12u wp=12u l=0.25u
XCSN1_1 top1n bot1n cap_cmim w=12.9u l=12.9u
XCSN2_1 top1n bot1n cap_cmim w=12.9u l=12.9u
XCSN3_1 top1n bot1n cap_cmim w=12.9u l=12.9u
XCSN4_1 top1n bot1n cap_cmim w=12.9u l=12.9u
XCIN1_1 sum1n out1n cap_cmim w=12.9u l=12.9u
XCIN2_1 sum1n out1n cap_cmim w=12.9u l=12.9u
XCIN3_1 sum1n out1n cap_cmim w=12.9u l=12.9u
XCIN4_1 sum1n out1n cap_cmim w=12.9u l=12.9u
XCIN5_1 sum1n out1n cap_cmim w=12.9u l=12.9u
XCIN6_1 sum1n out1n cap_cmim w=12.9u l=12.9u
XCIN7_1 sum1n out1n cap_cmim w=12.9u l=12.9u
XCIN8_1 sum1n out1n cap_cmim w=12.9u l=12.9u
XCIN9_1 sum1n out1n cap_cmim w=12.9u l=12.9u
XCIN10_1 sum1n out1n cap_cmim w=12.9u l=12.9u
XCIN11_1 sum1n out1n cap_cmim w=12.9u l=12.9u
XCIN12_1 sum1n out1n cap_cmim w=12.9u l=12.9u
XCIN13_1 sum1n out1n cap_cmim w=12.9u l=12.9u
XCIN14_1 sum1n out1n cap_cmim w=12.9u l=12.9u
XCIN15_1 sum1n out1n cap_cmim w=12.9u l=12.9u
XCIN16_1 sum1n out1n cap_cmim w=12.9u l=12.9u
XCIN17_1 sum1n out1n cap_cmim w=12.9u l=12.9u
XCIN18_1 sum1n out1n cap_cmim w=12.9u l=12.9u
XCIN19_1 sum1n out1n cap_cmim w=12.9u l=12.9u
XCIN20_1 sum1n out1n cap_cmim w=12.9u l=12.9u
XRSN_1 sum1n vcm off on vdd 0 tgate wn=8u wp=8u l=0.25u
XRON_1 out1n vcm off on vdd 0 tgate wn=8u wp=8u l=0.25u
XCM1N_1 out1n cm1n on off vdd 0 tgate wn=2u wp=2u l=0.25u
XCM2N_1 cm1n vcm off on vdd 0 tgate wn=2u wp=2u l=0.25u
XCCN_1 cm1n 0 cap_cmim w=12.9u l=12.9u

* FIA1 with its gates on the loop break
XFIANP_1 out1n gate1n sn1 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XFIAPP1_1 out1n gate1n sp1 vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XFIAPP2_1 out1n gate1n sp1 vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XFIANN_1 out1p gate1p sn1 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XFIAPN1_1 out1p gate1p sp1 vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XFIAPN2_1 out1p gate1p sp1 vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRCHN_1 rb1 off 0 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRCHP_1 rt1 on vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XENN_1 sn1 on rb1 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XENP_1 sp1 off rt1 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCRESA_1 rt1 rb1 cap_cmim w=44.7u l=44.7u
XCRESB_1 rb1 rt1 cap_cmim w=44.7u l=44.7u

* Extracted loads of the drawn integrator1
* Take each node's capacitance to supplies, VCM and clock lines from the extracted layout, the larger side of each pair
* Keep the two couplings across the pairs that reach the virtual grounds and the outputs
XLAYOUTBOT1P bot1p 0 cparasitic c=40f
XLAYOUTBOT1N bot1n 0 cparasitic c=40f
XLAYOUTTOP1P top1p 0 cparasitic c=31f
XLAYOUTTOP1N top1n 0 cparasitic c=31f
XLAYOUTSUM1P sum1p 0 cparasitic c=58f
XLAYOUTSUM1N sum1n 0 cparasitic c=58f
XLAYOUTOUT1P out1p 0 cparasitic c=88f
XLAYOUTOUT1N out1n 0 cparasitic c=88f
XLAYOUTCM1P cm1p 0 cparasitic c=21f
XLAYOUTCM1N cm1n 0 cparasitic c=21f
XLAYOUTRT1 rt1 0 cparasitic c=51f
XLAYOUTRB1 rb1 0 cparasitic c=48f
XLAYOUTSP1 sp1 0 cparasitic c=6f
XLAYOUTSN1 sn1 0 cparasitic c=5f
XLAYOUTSUM1 sum1p sum1n cparasitic c=18f
XLAYOUTOUT1 out1p out1n cparasitic c=28f

* Cs2 of integrator2 on the first integrator's output
XS1P_2s out1p load1p on off vdd 0 tgate wn=4u wp=4u l=0.25u
XS1N_2s out1n load1n on off vdd 0 tgate wn=4u wp=4u l=0.25u
XCSP1_2s load1p vcm cap_cmim w=5.72u l=5.72u
XCSP2_2s load1p vcm cap_cmim w=5.72u l=5.72u
XCSP3_2s load1p vcm cap_cmim w=5.72u l=5.72u
XCSP4_2s load1p vcm cap_cmim w=5.72u l=5.72u
XCSP5_2s load1p vcm cap_cmim w=5.72u l=5.72u
XCSN1_2s load1n vcm cap_cmim w=5.72u l=5.72u
XCSN2_2s load1n vcm cap_cmim w=5.72u l=5.72u
XCSN3_2s load1n vcm cap_cmim w=5.72u l=5.72u
XCSN4_2s load1n vcm cap_cmim w=5.72u l=5.72u
XCSN5_2s load1n vcm cap_cmim w=5.72u l=5.72u
* Extracted loads of the drawn integrator2 on that output
* Count the bottom plate's couplings to its top plate and Cd2, which VCM holds in this phase, as load to ground
XLAYOUTIN2P out1p 0 cparasitic c=15f
XLAYOUTIN2N out1n 0 cparasitic c=15f
XLAYOUTLOAD1P load1p 0 cparasitic c=45f
XLAYOUTLOAD1N load1n 0 cparasitic c=45f
XLAYOUTLOAD1 load1p load1n cparasitic c=11f

* Second FIA in the p1 network of integrator2
* Copy integrator2's p1 network under its own instance names with the suffix _2, and load it with the comparator in reset
XS2P_2 step2p bot2p on off vdd 0 tgate wn=6u wp=6u l=0.25u
XS2N_2 step2n bot2n on off vdd 0 tgate wn=6u wp=6u l=0.25u
XD1P_2 vrefp dac2p on off vdd 0 tgate wn=1u wp=1u l=0.25u
XD1N_2 vrefn dac2n on off vdd 0 tgate wn=1u wp=1u l=0.25u
XCSP1_2 top2p bot2p cap_cmim w=5.72u l=5.72u
XCSP2_2 top2p bot2p cap_cmim w=5.72u l=5.72u
XCSP3_2 top2p bot2p cap_cmim w=5.72u l=5.72u
XCSP4_2 top2p bot2p cap_cmim w=5.72u l=5.72u
XCSP5_2 top2p bot2p cap_cmim w=5.72u l=5.72u
XCSN1_2 top2n bot2n cap_cmim w=5.72u l=5.72u
XCSN2_2 top2n bot2n cap_cmim w=5.72u l=5.72u
XCSN3_2 top2n bot2n cap_cmim w=5.72u l=5.72u
XCSN4_2 top2n bot2n cap_cmim w=5.72u l=5.72u
XCSN5_2 top2n bot2n cap_cmim w=5.72u l=5.72u
XCDP_2 top2p dac2p cap_cmim w=5.72u l=5.72u
XCDN_2 top2n dac2n cap_cmim w=5.72u l=5.72u
XS3P_2 top2p vcm off on vdd 0 tgate wn=4u wp=4u l=0.25u
XS3N_2 top2n vcm off on vdd 0 tgate wn=4u wp=4u l=0.25u
XS4P_2 top2p sum2p on off vdd 0 tgate wn=6u wp=6u l=0.25u
XS4N_2 top2n sum2n on off vdd 0 tgate wn=6u wp=6u l=0.25u
XCIP1_2 sum2p out2p cap_cmim w=5.72u l=5.72u
XCIP2_2 sum2p out2p cap_cmim w=5.72u l=5.72u
XCIP3_2 sum2p out2p cap_cmim w=5.72u l=5.72u
XCIP4_2 sum2p out2p cap_cmim w=5.72u l=5.72u
XCIP5_2 sum2p out2p cap_cmim w=5.72u l=5.72u
XCIP6_2 sum2p out2p cap_cmim w=5.72u l=5.72u
XCIP7_2 sum2p out2p cap_cmim w=5.72u l=5.72u
XCIP8_2 sum2p out2p cap_cmim w=5.72u l=5.72u
XCIP9_2 sum2p out2p cap_cmim w=5.72u l=5.72u
XCIP10_2 sum2p out2p cap_cmim w=5.72u l=5.72u
XCIN1_2 sum2n out2n cap_cmim w=5.72u l=5.72u
XCIN2_2 sum2n out2n cap_cmim w=5.72u l=5.72u
XCIN3_2 sum2n out2n cap_cmim w=5.72u l=5.72u
XCIN4_2 sum2n out2n cap_cmim w=5.72u l=5.72u
XCIN5_2 sum2n out2n cap_cmim w=5.72u l=5.72u
XCIN6_2 sum2n out2n cap_cmim w=5.72u l=5.72u
XCIN7_2 sum2n out2n cap_cmim w=5.72u l=5.72u
XCIN8_2 sum2n out2n cap_cmim w=5.72u l=5.72u
XCIN9_2 sum2n out2n cap_cmim w=5.72u l=5.72u
XCIN10_2 sum2n out2n cap_cmim w=5.72u l=5.72u
XC1P_2 out2p cm2p on off vdd 0 tgate wn=2u wp=2u l=0.25u
XC1N_2 out2n cm2n on off vdd 0 tgate wn=2u wp=2u l=0.25u
XC2P_2 cm2p vcm off on vdd 0 tgate wn=2u wp=2u l=0.25u
XC2N_2 cm2n vcm off on vdd 0 tgate wn=2u wp=2u l=0.25u
XCCP1_2 cm2p 0 cap_cmim w=5.72u l=5.72u
XCCP2_2 cm2p 0 cap_cmim w=5.72u l=5.72u
XCCP3_2 cm2p 0 cap_cmim w=5.72u l=5.72u
XCCP4_2 cm2p 0 cap_cmim w=5.72u l=5.72u
XCCP5_2 cm2p 0 cap_cmim w=5.72u l=5.72u
XCCP6_2 cm2p 0 cap_cmim w=5.72u l=5.72u
XCCP7_2 cm2p 0 cap_cmim w=5.72u l=5.72u
XCCP8_2 cm2p 0 cap_cmim w=5.72u l=5.72u
XCCN1_2 cm2n 0 cap_cmim w=5.72u l=5.72u
XCCN2_2 cm2n 0 cap_cmim w=5.72u l=5.72u
XCCN3_2 cm2n 0 cap_cmim w=5.72u l=5.72u
XCCN4_2 cm2n 0 cap_cmim w=5.72u l=5.72u
XCCN5_2 cm2n 0 cap_cmim w=5.72u l=5.72u
XCCN6_2 cm2n 0 cap_cmim w=5.72u l=5.72u
XCCN7_2 cm2n 0 cap_cmim w=5.72u l=5.72u
XCCN8_2 cm2n 0 cap_cmim w=5.72u l=5.72u
XRSP_2 sum2p vcm off on vdd 0 tgate wn=1u wp=1u l=0.25u
XRSN_2 sum2n vcm off on vdd 0 tgate wn=1u wp=1u l=0.25u
XROP_2 out2p vcm off on vdd 0 tgate wn=1u wp=1u l=0.25u
XRON_2 out2n vcm off on vdd 0 tgate wn=1u wp=1u l=0.25u

* Extracted loads of the drawn integrator2
* Take each node's capacitance to supplies, VCM, references and clock lines from the extracted layout, the larger side of each pair
* Keep every coupling of 5 fF or more between the copied nodes, because the one across Cint2 is 7 % of it
XLAYOUTBOT2P bot2p 0 cparasitic c=18f
XLAYOUTBOT2N bot2n 0 cparasitic c=18f
XLAYOUTDAC2P dac2p 0 cparasitic c=13f
XLAYOUTDAC2N dac2n 0 cparasitic c=13f
XLAYOUTTOP2P top2p 0 cparasitic c=24f
XLAYOUTTOP2N top2n 0 cparasitic c=24f
XLAYOUTSUM2P sum2p 0 cparasitic c=37f
XLAYOUTSUM2N sum2n 0 cparasitic c=37f
XLAYOUTOUT2P out2p 0 cparasitic c=31f
XLAYOUTOUT2N out2n 0 cparasitic c=31f
XLAYOUTCM2P cm2p 0 cparasitic c=48f
XLAYOUTCM2N cm2n 0 cparasitic c=48f
XLAYOUTRT2 xfia_2.rt 0 cparasitic c=21f
XLAYOUTRB2 xfia_2.rb 0 cparasitic c=21f
XLAYOUTSP2 xfia_2.sp 0 cparasitic c=6f
XLAYOUTSN2 xfia_2.sn 0 cparasitic c=6f
XLAYOUTINTP sum2p out2p cparasitic c=33f
XLAYOUTINTN sum2n out2n cparasitic c=33f
XLAYOUTOUT2 out2p out2n cparasitic c=28f
XLAYOUTSAMPLEP top2p bot2p cparasitic c=16f
XLAYOUTSAMPLEN top2n bot2n cparasitic c=16f
XLAYOUTCMOUTP cm2p out2p cparasitic c=16f
XLAYOUTCMOUTN cm2n out2n cparasitic c=16f
XLAYOUTBOT2 bot2p bot2n cparasitic c=11f
XLAYOUTCROSSP out2p sum2n cparasitic c=10f
XLAYOUTCROSSN out2n sum2p cparasitic c=10f
XLAYOUTCMSUMP cm2p sum2p cparasitic c=8f
XLAYOUTCMSUMN cm2n sum2n cparasitic c=8f
XLAYOUTTOP2 top2p top2n cparasitic c=8f
XLAYOUTCM2 cm2p cm2n cparasitic c=7f
XLAYOUTSUM2 sum2p sum2n cparasitic c=9f
XLAYOUTDACCROSSP bot2p dac2n cparasitic c=5f
XLAYOUTDACCROSSN bot2n dac2p cparasitic c=5f
XLAYOUTRES2 xfia_2.rt xfia_2.rb cparasitic c=10f
XLAYOUTSOURCES2 xfia_2.sp xfia_2.sn cparasitic c=5f
XLAYOUTSPOUTN xfia_2.sp out2n cparasitic c=6f
XLAYOUTSNOUTP xfia_2.sn out2p cparasitic c=6f

XCOMPARATOR out2p out2n off decide_p decide_n vdd 0 comparator
XFIA_2 gate2n gate2p out2p out2n on off off on vdd 0 fia wnmos=2u lnmos=6u wpmos=4u lpmos=0.5u wres=25.8u wswitch=1.5u

* Bench-only operating point
* Hold each reservoir with floating sources centred on VCM, because a floating reservoir has no DC solution
VRES1T rt1 vcm {vres/2}
VRES1B vcm rb1 {vres/2}
VRES2T xfia_2.rt vcm {vres/2}
VRES2B vcm xfia_2.rb {vres/2}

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
print v(sum1p) v(out1p) v(sp1) v(sn1) v(sum2p) v(out2p) v(xfia_2.sp) v(xfia_2.sn)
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
* Stop on a failed meas
foreach name unity1 unity2 lag1 lag2 low1 low2
  let found = 0
  let found = length($name)
  if found = 0
    echo "error: meas $name failed"
    quit 1
  end
end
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
* Stop on a failed meas
foreach name before1 before2 final1 final2 peak1 valley1 peak2 valley2
  let found = 0
  let found = length($name)
  if found = 0
    echo "error: meas $name failed"
    quit 1
  end
end
* Count only excursions past the final value in the step's own direction, because the first edge couples through Cint the other way
let sense1 = (final1 - before1) / abs(final1 - before1)
let sense2 = (final2 - before2) / abs(final2 - before2)
let overshoot1 = 100 * max(sense1 * (peak1 - final1), sense1 * (valley1 - final1)) / abs(final1 - before1)
let overshoot2 = 100 * max(sense2 * (peak2 - final2), sense2 * (valley2 - final2)) / abs(final2 - before2)
echo "fia1_step_overshoot_pct = $&overshoot1"
echo "fia2_step_overshoot_pct = $&overshoot2"

* Drooped reservoir
* Name this pass's measurements apart, so that a failed one leaves no earlier value behind and voids the run
alterparam vres = {vres_droop}
reset
op
echo "operating point at the drooped reservoir"
print v(sum1p) v(out1p) v(sp1) v(sn1) v(sum2p) v(out2p) v(xfia_2.sp) v(xfia_2.sn)
ac dec 40 1k 10g
let loop_droop1 = -(v(sum1p) - v(sum1n)) / (v(gate1p) - v(gate1n))
let loop_droop2 = -(v(sum2p) - v(sum2n)) / (v(gate2p) - v(gate2n))
let gain_droop1 = db(loop_droop1)
let gain_droop2 = db(loop_droop2)
let phase_droop1 = 180 / pi * cph(loop_droop1)
let phase_droop2 = 180 / pi * cph(loop_droop2)
meas ac unity_droop1 when gain_droop1=0 fall=1
meas ac unity_droop2 when gain_droop2=0 fall=1
meas ac lag_droop1 find phase_droop1 at=unity_droop1
meas ac lag_droop2 find phase_droop2 at=unity_droop2
meas ac low_droop1 find gain_droop1 at=10k
meas ac low_droop2 find gain_droop2 at=10k
* Stop on a failed meas
foreach name unity_droop1 unity_droop2 lag_droop1 lag_droop2 low_droop1 low_droop2
  let found = 0
  let found = length($name)
  if found = 0
    echo "error: meas $name failed"
    quit 1
  end
end
let margin_droop1 = 180 + lag_droop1
let margin_droop2 = 180 + lag_droop2
echo "fia1_droop_loop_db = $&low_droop1"
echo "fia1_droop_unity_hz = $&unity_droop1"
echo "fia1_droop_margin_deg = $&margin_droop1"
echo "fia2_droop_loop_db = $&low_droop2"
echo "fia2_droop_unity_hz = $&unity_droop2"
echo "fia2_droop_margin_deg = $&margin_droop2"

* Take the lowest of the four margins
let lowest = min(min($full1, $full2), min(margin_droop1, margin_droop2))
echo "phase_margin_deg = $&lowest"
.endc
.end
