* Floating inverter amplifier
.subckt fia VIP VIN VOP VON EN EN_B RCH RCH_B VDD VSS wnmos=8u lnmos=8u wpmos=16u lpmos=0.5u wres=44.7u wswitch=4u

* Inverter pair on the shared source rails
* Make the NMOS long, because its early voltage of about 2 V sets the output resistance,
* and the inverter alone gave 36.6 dB at 4 um and 39.8 dB at 8 um in a DC sweep at tt
* Keep the PMOS at 0.5 um for gm/ID, its early voltage being 6 V there already
* Size the widths for at least 9 time constants in p2 at tt and about 15 uW, and make the PMOS
* twice the NMOS width so that the trip point sits near the middle of the drooped rails
XNP VON VIP SN VSS sg13_lv_nmos w={wnmos} l={lnmos} as={wnmos*0.34u} ad={wnmos*0.34u} ps={2*(wnmos+0.34u)} pd={2*(wnmos+0.34u)}
XPP1 VON VIP SP VDD sg13_lv_pmos w={wpmos/2} l={lpmos} as={wpmos/2*0.34u} ad={wpmos/2*0.34u} ps={2*(wpmos/2+0.34u)} pd={2*(wpmos/2+0.34u)}
XPP2 VON VIP SP VDD sg13_lv_pmos w={wpmos/2} l={lpmos} as={wpmos/2*0.34u} ad={wpmos/2*0.34u} ps={2*(wpmos/2+0.34u)} pd={2*(wpmos/2+0.34u)}
XNN VOP VIN SN VSS sg13_lv_nmos w={wnmos} l={lnmos} as={wnmos*0.34u} ad={wnmos*0.34u} ps={2*(wnmos+0.34u)} pd={2*(wnmos+0.34u)}
XPN1 VOP VIN SP VDD sg13_lv_pmos w={wpmos/2} l={lpmos} as={wpmos/2*0.34u} ad={wpmos/2*0.34u} ps={2*(wpmos/2+0.34u)} pd={2*(wpmos/2+0.34u)}
XPN2 VOP VIN SP VDD sg13_lv_pmos w={wpmos/2} l={lpmos} as={wpmos/2*0.34u} ad={wpmos/2*0.34u} ps={2*(wpmos/2+0.34u)} pd={2*(wpmos/2+0.34u)}

* Recharge switches
* Size them at minimum length to refill 6 pF with a time constant of about 3 ns at ss_cold
XRCHN RB RCH VSS VSS sg13_lv_nmos w={wswitch} l=0.13u as={wswitch*0.34u} ad={wswitch*0.34u} ps={2*(wswitch+0.34u)} pd={2*(wswitch+0.34u)}
XRCHP RT RCH_B VDD VDD sg13_lv_pmos w={2*wswitch} l=0.13u as={2*wswitch*0.34u} ad={2*wswitch*0.34u} ps={2*(2*wswitch+0.34u)} pd={2*(2*wswitch+0.34u)}

* Enable switches
* Give them the recharge size, since three times wider changed no figure
XENN SN EN RB VSS sg13_lv_nmos w={wswitch} l=0.13u as={wswitch*0.34u} ad={wswitch*0.34u} ps={2*(wswitch+0.34u)} pd={2*(wswitch+0.34u)}
XENP SP EN_B RT VDD sg13_lv_pmos w={2*wswitch} l=0.13u as={2*wswitch*0.34u} ad={2*wswitch*0.34u} ps={2*(2*wswitch+0.34u)} pd={2*(2*wswitch+0.34u)}

* Reservoir halves
* Place the halves antiparallel so that each plate node carries one top and one bottom plate
* Use 44.7 um halves for Cres1 = 6 pF, which ends p2 at 0.73 V at ff_hot
XCRESA RT RB cap_cmim w={wres} l={wres}
XCRESB RB RT cap_cmim w={wres} l={wres}
.ends fia
