* Test FIA cell for the size reader
.subckt fia VIP VIN VOP VON EN EN_B RCH RCH_B VDD VSS wnmos=3u lnmos=2u wpmos=6u lpmos=0.5u wres=20u wswitch=2u

* Inverter pair
XNP VON VIP SN VSS sg13_lv_nmos w={wnmos} l={lnmos}
+ as={wnmos*0.34u} ad={wnmos*0.34u} ps={2*(wnmos+0.34u)} pd={2*(wnmos+0.34u)}
XPP1 VON VIP SP VDD sg13_lv_pmos w={wpmos/2} l={lpmos} as={wpmos/2*0.34u} ad={wpmos/2*0.34u} ps={2*(wpmos/2+0.34u)} pd={2*(wpmos/2+0.34u)}
XPP2 VON VIP SP VDD sg13_lv_pmos w={wpmos/2} l={lpmos} as={wpmos/2*0.34u} ad={wpmos/2*0.34u} ps={2*(wpmos/2+0.34u)} pd={2*(wpmos/2+0.34u)}
XNN VOP VIN SN VSS sg13_lv_nmos w={wnmos} l={lnmos} as={wnmos*0.34u} ad={wnmos*0.34u} ps={2*(wnmos+0.34u)} pd={2*(wnmos+0.34u)}
XPN1 VOP VIN SP VDD sg13_lv_pmos w={wpmos/2} l={lpmos} as={wpmos/2*0.34u} ad={wpmos/2*0.34u} ps={2*(wpmos/2+0.34u)} pd={2*(wpmos/2+0.34u)}
XPN2 VOP VIN SP VDD sg13_lv_pmos w={wpmos/2} l={lpmos} as={wpmos/2*0.34u} ad={wpmos/2*0.34u} ps={2*(wpmos/2+0.34u)} pd={2*(wpmos/2+0.34u)}

* Recharge and enable switches
XRCHN RB RCH VSS VSS sg13_lv_nmos w={wswitch} l=0.13u as={wswitch*0.34u} ad={wswitch*0.34u} ps={2*(wswitch+0.34u)} pd={2*(wswitch+0.34u)}
XRCHP RT RCH_B VDD VDD sg13_lv_pmos w={2*wswitch} l=0.13u as={2*wswitch*0.34u} ad={2*wswitch*0.34u} ps={2*(2*wswitch+0.34u)} pd={2*(2*wswitch+0.34u)}
XENN SN EN RB VSS sg13_lv_nmos w={wswitch} l=0.13u as={wswitch*0.34u} ad={wswitch*0.34u} ps={2*(wswitch+0.34u)} pd={2*(wswitch+0.34u)}
XENP SP EN_B RT VDD sg13_lv_pmos w={2*wswitch} l=0.13u as={2*wswitch*0.34u} ad={2*wswitch*0.34u} ps={2*(2*wswitch+0.34u)} pd={2*(2*wswitch+0.34u)}

* Reservoir halves
XCRESA RT RB cap_cmim w={wres} l={wres}
XCRESB RB RT cap_cmim w={wres} l={wres}

* Wire loads
XWRT RT VSS cparasitic c={1.8e-5*wres*wres+10f}
XWRB RB VSS cparasitic c=17f
XWSP SP VSS cparasitic c=5f
.ends fia
