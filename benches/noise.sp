Input-referred thermal noise of the first integrator
.include ../ip/tgate.spice
.include ../ip/fia.spice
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
* Copy integrator1's Cs1 with its input and top-plate switches and wire loads
XS1P inp bot1p on off vdd 0 tgate wn=12u wp=12u l=0.25u
XS1N inn bot1n on off vdd 0 tgate wn=12u wp=12u l=0.25u
XS3P top1p vcm on off vdd 0 tgate wn=12u wp=12u l=0.25u
XS3N top1n vcm on off vdd 0 tgate wn=12u wp=12u l=0.25u
XS4P top1p open1p off on vdd 0 tgate wn=12u wp=12u l=0.25u
XS4N top1n open1n off on vdd 0 tgate wn=12u wp=12u l=0.25u
XS2P vrefp bot1p off on vdd 0 tgate wn=12u wp=12u l=0.25u
XS2N vrefn bot1n off on vdd 0 tgate wn=12u wp=12u l=0.25u
XCS1P top1p bot1p cap_cmim w=25.8u l=25.8u
XCS1N top1n bot1n cap_cmim w=25.8u l=25.8u
XWBOT1P bot1p 0 cparasitic c=17f
XWBOT1N bot1n 0 cparasitic c=17f
XWTOP1P top1p 0 cparasitic c=5f
XWTOP1N top1n 0 cparasitic c=5f

* Integrating network on p2 with FIA1 at mid-droop
* Copy integrator1's p2 network, loaded by Cs2 of integrator2
XS2P2 vrefp bot2p on off vdd 0 tgate wn=12u wp=12u l=0.25u
XS2N2 vrefn bot2n on off vdd 0 tgate wn=12u wp=12u l=0.25u
XS4P2 top2p sum2p on off vdd 0 tgate wn=12u wp=12u l=0.25u
XS4N2 top2n sum2n on off vdd 0 tgate wn=12u wp=12u l=0.25u
XS3P2 top2p vcm off on vdd 0 tgate wn=12u wp=12u l=0.25u
XS3N2 top2n vcm off on vdd 0 tgate wn=12u wp=12u l=0.25u
XCS2P top2p bot2p cap_cmim w=25.8u l=25.8u
XCS2N top2n bot2n cap_cmim w=25.8u l=25.8u
XCI2P sum2p out2p cap_cmim w=57.7u l=57.7u
XCI2N sum2n out2n cap_cmim w=57.7u l=57.7u
XRS2P sum2p vcm off on vdd 0 tgate wn=8u wp=8u l=0.25u
XRS2N sum2n vcm off on vdd 0 tgate wn=8u wp=8u l=0.25u
XRO2P out2p vcm off on vdd 0 tgate wn=8u wp=8u l=0.25u
XRO2N out2n vcm off on vdd 0 tgate wn=8u wp=8u l=0.25u
XWBOT2P bot2p 0 cparasitic c=17f
XWBOT2N bot2n 0 cparasitic c=17f
XWSUM2P sum2p 0 cparasitic c=5f
XWSUM2N sum2n 0 cparasitic c=5f
XWOUT2P out2p 0 cparasitic c=70f
XWOUT2N out2n 0 cparasitic c=70f
XLOADP out2p loadp on off vdd 0 tgate wn=4u wp=4u l=0.25u
XLOADN out2n loadn on off vdd 0 tgate wn=4u wp=4u l=0.25u
XCLOADP loadp vcm cap_cmim w=12.9u l=12.9u
XCLOADN loadn vcm cap_cmim w=12.9u l=12.9u
XFIA sum2n sum2p out2p out2n on off off on vdd 0 fia

* Bench-only operating point
* Hold the reservoir with floating sources centred on VCM
* Use 10 MOhm without noise across each Cint, because 0.2 nA of switch and junction leakage at 85 C moves a 1 TOhm path by 0.2 V
VREST xfia.rt vcm {vres/2}
VRESB vcm xfia.rb {vres/2}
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
print v(sum2p) v(out2p) v(xfia.sp) v(xfia.sn) v(vcm)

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
