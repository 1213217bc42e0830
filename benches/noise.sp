Input-referred thermal noise of the first integrator
.include ../ip/tgate.spice
.param vres={vdd-0.2}

* Supply, references and common mode
VDD vdd 0 {vdd}
VREFP vrefp 0 0.9
VREFN vrefn 0 0.3
VINP inp 0 0.6 AC 0.5
VINN inn 0 0.6 AC -0.5

* Phases held for each network
VON on 0 {vdd}
VOFF off 0 0

* Common mode from the divider, whose rppd noise reaches both halves alike
XVCM vrefp vrefn vcm 0 vcm_divider

* Sampling network on p1
* Copy integrator1's p1 network under its own instance names with the suffix _1s, so that a test can hold every size to the cell
XS1P_1s inp bot1p on off vdd 0 tgate wn=12u wp=12u l=0.25u
XS3P_1s top1p vcm on off vdd 0 tgate wn=12u wp=12u l=0.25u
XS4P_1s top1p open1p off on vdd 0 tgate wn=12u wp=12u l=0.25u
XS2P_1s vrefp bot1p off on vdd 0 tgate wn=12u wp=12u l=0.25u
XCSP1_1s top1p bot1p cap_cmim w=12.9u l=12.9u
XCSP2_1s top1p bot1p cap_cmim w=12.9u l=12.9u
XCSP3_1s top1p bot1p cap_cmim w=12.9u l=12.9u
XCSP4_1s top1p bot1p cap_cmim w=12.9u l=12.9u
* Extracted loads of the drawn integrator1
XLAYOUTBOT1P bot1p 0 cparasitic c=40f
XLAYOUTTOP1P top1p 0 cparasitic c=31f

XS1N_1s inn bot1n on off vdd 0 tgate wn=12u wp=12u l=0.25u
XS3N_1s top1n vcm on off vdd 0 tgate wn=12u wp=12u l=0.25u
XS4N_1s top1n open1n off on vdd 0 tgate wn=12u wp=12u l=0.25u
XS2N_1s vrefn bot1n off on vdd 0 tgate wn=12u wp=12u l=0.25u
XCSN1_1s top1n bot1n cap_cmim w=12.9u l=12.9u
XCSN2_1s top1n bot1n cap_cmim w=12.9u l=12.9u
XCSN3_1s top1n bot1n cap_cmim w=12.9u l=12.9u
XCSN4_1s top1n bot1n cap_cmim w=12.9u l=12.9u
XLAYOUTBOT1N bot1n 0 cparasitic c=40f
XLAYOUTTOP1N top1n 0 cparasitic c=31f

* Integrating network on p2 with FIA1 at mid-droop
* Copy integrator1's p2 network under its own instance names with the suffix _1i
XS2P_1i vrefp bot2p on off vdd 0 tgate wn=12u wp=12u l=0.25u
XS3P_1i top2p vcm off on vdd 0 tgate wn=12u wp=12u l=0.25u
XS4P_1i top2p sum2p on off vdd 0 tgate wn=12u wp=12u l=0.25u
XCSP1_1i top2p bot2p cap_cmim w=12.9u l=12.9u
XCSP2_1i top2p bot2p cap_cmim w=12.9u l=12.9u
XCSP3_1i top2p bot2p cap_cmim w=12.9u l=12.9u
XCSP4_1i top2p bot2p cap_cmim w=12.9u l=12.9u
XCIP1_1i sum2p out2p cap_cmim w=12.9u l=12.9u
XCIP2_1i sum2p out2p cap_cmim w=12.9u l=12.9u
XCIP3_1i sum2p out2p cap_cmim w=12.9u l=12.9u
XCIP4_1i sum2p out2p cap_cmim w=12.9u l=12.9u
XCIP5_1i sum2p out2p cap_cmim w=12.9u l=12.9u
XCIP6_1i sum2p out2p cap_cmim w=12.9u l=12.9u
XCIP7_1i sum2p out2p cap_cmim w=12.9u l=12.9u
XCIP8_1i sum2p out2p cap_cmim w=12.9u l=12.9u
XCIP9_1i sum2p out2p cap_cmim w=12.9u l=12.9u
XCIP10_1i sum2p out2p cap_cmim w=12.9u l=12.9u
XCIP11_1i sum2p out2p cap_cmim w=12.9u l=12.9u
XCIP12_1i sum2p out2p cap_cmim w=12.9u l=12.9u
XCIP13_1i sum2p out2p cap_cmim w=12.9u l=12.9u
XCIP14_1i sum2p out2p cap_cmim w=12.9u l=12.9u
XCIP15_1i sum2p out2p cap_cmim w=12.9u l=12.9u
XCIP16_1i sum2p out2p cap_cmim w=12.9u l=12.9u
XCIP17_1i sum2p out2p cap_cmim w=12.9u l=12.9u
XCIP18_1i sum2p out2p cap_cmim w=12.9u l=12.9u
XCIP19_1i sum2p out2p cap_cmim w=12.9u l=12.9u
XCIP20_1i sum2p out2p cap_cmim w=12.9u l=12.9u
XRSP_1i sum2p vcm off on vdd 0 tgate wn=8u wp=8u l=0.25u
XROP_1i out2p vcm off on vdd 0 tgate wn=8u wp=8u l=0.25u
XCM1P_1i out2p cm2p on off vdd 0 tgate wn=2u wp=2u l=0.25u
XCM2P_1i cm2p vcm off on vdd 0 tgate wn=2u wp=2u l=0.25u
XCCP_1i cm2p 0 cap_cmim w=12.9u l=12.9u

XS2N_1i vrefn bot2n on off vdd 0 tgate wn=12u wp=12u l=0.25u
XS3N_1i top2n vcm off on vdd 0 tgate wn=12u wp=12u l=0.25u
XS4N_1i top2n sum2n on off vdd 0 tgate wn=12u wp=12u l=0.25u
XCSN1_1i top2n bot2n cap_cmim w=12.9u l=12.9u
XCSN2_1i top2n bot2n cap_cmim w=12.9u l=12.9u
XCSN3_1i top2n bot2n cap_cmim w=12.9u l=12.9u
XCSN4_1i top2n bot2n cap_cmim w=12.9u l=12.9u
XCIN1_1i sum2n out2n cap_cmim w=12.9u l=12.9u
XCIN2_1i sum2n out2n cap_cmim w=12.9u l=12.9u
XCIN3_1i sum2n out2n cap_cmim w=12.9u l=12.9u
XCIN4_1i sum2n out2n cap_cmim w=12.9u l=12.9u
XCIN5_1i sum2n out2n cap_cmim w=12.9u l=12.9u
XCIN6_1i sum2n out2n cap_cmim w=12.9u l=12.9u
XCIN7_1i sum2n out2n cap_cmim w=12.9u l=12.9u
XCIN8_1i sum2n out2n cap_cmim w=12.9u l=12.9u
XCIN9_1i sum2n out2n cap_cmim w=12.9u l=12.9u
XCIN10_1i sum2n out2n cap_cmim w=12.9u l=12.9u
XCIN11_1i sum2n out2n cap_cmim w=12.9u l=12.9u
XCIN12_1i sum2n out2n cap_cmim w=12.9u l=12.9u
XCIN13_1i sum2n out2n cap_cmim w=12.9u l=12.9u
XCIN14_1i sum2n out2n cap_cmim w=12.9u l=12.9u
XCIN15_1i sum2n out2n cap_cmim w=12.9u l=12.9u
XCIN16_1i sum2n out2n cap_cmim w=12.9u l=12.9u
XCIN17_1i sum2n out2n cap_cmim w=12.9u l=12.9u
XCIN18_1i sum2n out2n cap_cmim w=12.9u l=12.9u
XCIN19_1i sum2n out2n cap_cmim w=12.9u l=12.9u
XCIN20_1i sum2n out2n cap_cmim w=12.9u l=12.9u
XRSN_1i sum2n vcm off on vdd 0 tgate wn=8u wp=8u l=0.25u
XRON_1i out2n vcm off on vdd 0 tgate wn=8u wp=8u l=0.25u
XCM1N_1i out2n cm2n on off vdd 0 tgate wn=2u wp=2u l=0.25u
XCM2N_1i cm2n vcm off on vdd 0 tgate wn=2u wp=2u l=0.25u
XCCN_1i cm2n 0 cap_cmim w=12.9u l=12.9u

* FIA1
XFIANP_1i out2n sum2n sn2 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XFIAPP1_1i out2n sum2n sp2 vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XFIAPP2_1i out2n sum2n sp2 vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XFIANN_1i out2p sum2p sn2 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XFIAPN1_1i out2p sum2p sp2 vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XFIAPN2_1i out2p sum2p sp2 vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRCHN_1i rb2 off 0 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRCHP_1i rt2 on vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XENN_1i sn2 on rb2 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XENP_1i sp2 off rt2 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCRESA_1i rt2 rb2 cap_cmim w=44.7u l=44.7u
XCRESB_1i rb2 rt2 cap_cmim w=44.7u l=44.7u

* Extracted loads of the drawn integrator1
* Take each node's capacitance to supplies, VCM and clock lines from the extracted layout, the larger side of each pair
* Keep the two couplings across the pairs that reach the virtual grounds and the outputs
XLAYOUTBOT2P bot2p 0 cparasitic c=40f
XLAYOUTBOT2N bot2n 0 cparasitic c=40f
XLAYOUTSUM2P sum2p 0 cparasitic c=58f
XLAYOUTSUM2N sum2n 0 cparasitic c=58f
XLAYOUTOUT2P out2p 0 cparasitic c=88f
XLAYOUTOUT2N out2n 0 cparasitic c=88f
XLAYOUTCM2P cm2p 0 cparasitic c=21f
XLAYOUTCM2N cm2n 0 cparasitic c=21f
XLAYOUTRT2 rt2 0 cparasitic c=51f
XLAYOUTRB2 rb2 0 cparasitic c=48f
XLAYOUTSP2 sp2 0 cparasitic c=6f
XLAYOUTSN2 sn2 0 cparasitic c=5f
XLAYOUTTOP2P top2p 0 cparasitic c=31f
XLAYOUTTOP2N top2n 0 cparasitic c=31f
XLAYOUTSUM2 sum2p sum2n cparasitic c=18f
XLAYOUTOUT2 out2p out2n cparasitic c=28f

* Cs2 of integrator2 on the first integrator's output
XS1P_2s out2p loadp on off vdd 0 tgate wn=4u wp=4u l=0.25u
XS1N_2s out2n loadn on off vdd 0 tgate wn=4u wp=4u l=0.25u
XCSP1_2s loadp vcm cap_cmim w=5.72u l=5.72u
XCSP2_2s loadp vcm cap_cmim w=5.72u l=5.72u
XCSP3_2s loadp vcm cap_cmim w=5.72u l=5.72u
XCSP4_2s loadp vcm cap_cmim w=5.72u l=5.72u
XCSP5_2s loadp vcm cap_cmim w=5.72u l=5.72u
XCSN1_2s loadn vcm cap_cmim w=5.72u l=5.72u
XCSN2_2s loadn vcm cap_cmim w=5.72u l=5.72u
XCSN3_2s loadn vcm cap_cmim w=5.72u l=5.72u
XCSN4_2s loadn vcm cap_cmim w=5.72u l=5.72u
XCSN5_2s loadn vcm cap_cmim w=5.72u l=5.72u
* Extracted loads of the drawn integrator2 on that output
* Count the bottom plate's couplings to its top plate and Cd2, which VCM holds in this phase, as load to ground
XLAYOUTINPUTP out2p 0 cparasitic c=15f
XLAYOUTINPUTN out2n 0 cparasitic c=15f
XLAYOUTLOADP loadp 0 cparasitic c=45f
XLAYOUTLOADN loadn 0 cparasitic c=45f
XLAYOUTLOAD loadp loadn cparasitic c=11f

* Bench-only operating point
* Hold the reservoir with floating sources centred on VCM
* Use 10 MOhm without noise across each Cint, because 0.2 nA of switch and junction leakage at 85 C moves a 1 TOhm path by 0.2 V
VREST rt2 vcm {vres/2}
VRESB vcm rb2 {vres/2}
RDCP sum2p out2p 10meg noisy=0
RDCN sum2n out2n 10meg noisy=0

* Bench-only differential sensing, noiseless
* Sense the voltage across Cs1 in both networks, because the charge that Cs1 leaves behind when its top plate opens is the error that stays on Cint1
ESAMPLEP sample_p 0 bot1p top1p 1
ESAMPLEN sample_n 0 bot1n top1n 1
ESAMPLE sample_diff 0 sample_p sample_n 1
ETRANSFERP transfer_p 0 top2p bot2p 1
ETRANSFERN transfer_n 0 top2n bot2n 1
ETRANSFER transfer_diff 0 transfer_p transfer_n 1

.control
* Operating point of the integrating network
op
echo "operating point at mid-droop"
print v(sum2p) v(out2p) v(sp2) v(sn2) v(vcm)

* Sampled noise of the p1 network, which is input-referred as it stands
noise v(sample_diff) VINP dec 20 1k 100g
let p1_uv = onoise_total * 1e6
echo "p1_sampled_uv = $&p1_uv"
set p1_uv = $&p1_uv

* Sampled noise of the p2 network, FIA1 included
noise v(transfer_diff) VINP dec 20 1k 100g
let p2_uv = onoise_total * 1e6
echo "p2_sampled_uv = $&p2_uv"

* Fold the sampled noise into the band
let noise_uv = sqrt(($p1_uv^2 + p2_uv^2) / 128)
echo "noise_uv = $&noise_uv"
.endc
.end
