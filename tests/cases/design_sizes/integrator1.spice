* Test first integrator for the size reader
.subckt integrator1 SUMP SUMN OUTP OUTN D_B VREFN p1 p1_b enable enable_b VDD VSS

* DAC driver
XDACPN XP D_B VREFN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Integrating capacitors
XCIP1 SUMP OUTP cap_cmim w=12.9u l=12.9u
XCIP2 SUMP OUTP cap_cmim w=12.9u l=12.9u
XCIN1 SUMN OUTN cap_cmim w=12.9u l=12.9u
XCIN2 SUMN OUTN cap_cmim w=12.9u l=12.9u

* Inverter pair
XFIANP OUTN SUMN SN VSS sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XFIAPP1 OUTN SUMN SP VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XFIAPP2 OUTN SUMN SP VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XFIANN OUTP SUMP SN VSS sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XFIAPN1 OUTP SUMP SP VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XFIAPN2 OUTP SUMP SP VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* Recharge and enable switches
XRCHN RB p1 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRCHP RT p1_b VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XENN SN enable RB VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XENP SP enable_b RT VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Reservoir halves
XCRESA RT RB cap_cmim w=30u l=30u
XCRESB RB RT cap_cmim w=30u l=30u

* Wire loads
XWRT RT VSS cparasitic c=40f
XWRB RB VSS cparasitic c=40f
XWOUTP OUTP VSS cparasitic c=70f
.ends integrator1
