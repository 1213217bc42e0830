* First integrator
.include tgate.spice

.subckt integrator1 INP INN VREFP VREFN VCM D D_B p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b RESET RESET_B OUTP OUTN VDD VSS

* DAC levels, XP at VREFP and XN at VREFN when D is high
* Size the drivers at minimum length for about 0.5 kOhm at ss_cold, well below the switch in series
XDACPN XP D_B VREFN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDACPP XP D_B VREFP VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XDACNN XN D VREFN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDACNP XN D VREFP VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Sample on Cs1 and feed back through its bottom plate
* Use 12 um gates at 0.25 um, at most 2.5 kOhm at 0.6 V at ss_cold
XS1P INP BOTP p1d p1d_b VDD VSS tgate wn=12u wp=12u l=0.25u
XS2P XP BOTP p2d p2d_b VDD VSS tgate wn=12u wp=12u l=0.25u
XS3P TOPP VCM p1 p1_b VDD VSS tgate wn=12u wp=12u l=0.25u
XS4P TOPP SUMP p2 p2_b VDD VSS tgate wn=12u wp=12u l=0.25u
* Build Cs1 from four 250 fF units of the drawn array
XCSP1 TOPP BOTP cap_cmim w=12.9u l=12.9u
XCSP2 TOPP BOTP cap_cmim w=12.9u l=12.9u
XCSP3 TOPP BOTP cap_cmim w=12.9u l=12.9u
XCSP4 TOPP BOTP cap_cmim w=12.9u l=12.9u

XS1N INN BOTN p1d p1d_b VDD VSS tgate wn=12u wp=12u l=0.25u
XS2N XN BOTN p2d p2d_b VDD VSS tgate wn=12u wp=12u l=0.25u
XS3N TOPN VCM p1 p1_b VDD VSS tgate wn=12u wp=12u l=0.25u
XS4N TOPN SUMN p2 p2_b VDD VSS tgate wn=12u wp=12u l=0.25u
XCSN1 TOPN BOTN cap_cmim w=12.9u l=12.9u
XCSN2 TOPN BOTN cap_cmim w=12.9u l=12.9u
XCSN3 TOPN BOTN cap_cmim w=12.9u l=12.9u
XCSN4 TOPN BOTN cap_cmim w=12.9u l=12.9u

* Integrate on Cint1
* Build each side from twenty 250 fF units of the drawn array
* Put the bottom plate on the driven output, away from the summing node
XCIP1 SUMP OUTP cap_cmim w=12.9u l=12.9u
XCIP2 SUMP OUTP cap_cmim w=12.9u l=12.9u
XCIP3 SUMP OUTP cap_cmim w=12.9u l=12.9u
XCIP4 SUMP OUTP cap_cmim w=12.9u l=12.9u
XCIP5 SUMP OUTP cap_cmim w=12.9u l=12.9u
XCIP6 SUMP OUTP cap_cmim w=12.9u l=12.9u
XCIP7 SUMP OUTP cap_cmim w=12.9u l=12.9u
XCIP8 SUMP OUTP cap_cmim w=12.9u l=12.9u
XCIP9 SUMP OUTP cap_cmim w=12.9u l=12.9u
XCIP10 SUMP OUTP cap_cmim w=12.9u l=12.9u
XCIP11 SUMP OUTP cap_cmim w=12.9u l=12.9u
XCIP12 SUMP OUTP cap_cmim w=12.9u l=12.9u
XCIP13 SUMP OUTP cap_cmim w=12.9u l=12.9u
XCIP14 SUMP OUTP cap_cmim w=12.9u l=12.9u
XCIP15 SUMP OUTP cap_cmim w=12.9u l=12.9u
XCIP16 SUMP OUTP cap_cmim w=12.9u l=12.9u
XCIP17 SUMP OUTP cap_cmim w=12.9u l=12.9u
XCIP18 SUMP OUTP cap_cmim w=12.9u l=12.9u
XCIP19 SUMP OUTP cap_cmim w=12.9u l=12.9u
XCIP20 SUMP OUTP cap_cmim w=12.9u l=12.9u

XCIN1 SUMN OUTN cap_cmim w=12.9u l=12.9u
XCIN2 SUMN OUTN cap_cmim w=12.9u l=12.9u
XCIN3 SUMN OUTN cap_cmim w=12.9u l=12.9u
XCIN4 SUMN OUTN cap_cmim w=12.9u l=12.9u
XCIN5 SUMN OUTN cap_cmim w=12.9u l=12.9u
XCIN6 SUMN OUTN cap_cmim w=12.9u l=12.9u
XCIN7 SUMN OUTN cap_cmim w=12.9u l=12.9u
XCIN8 SUMN OUTN cap_cmim w=12.9u l=12.9u
XCIN9 SUMN OUTN cap_cmim w=12.9u l=12.9u
XCIN10 SUMN OUTN cap_cmim w=12.9u l=12.9u
XCIN11 SUMN OUTN cap_cmim w=12.9u l=12.9u
XCIN12 SUMN OUTN cap_cmim w=12.9u l=12.9u
XCIN13 SUMN OUTN cap_cmim w=12.9u l=12.9u
XCIN14 SUMN OUTN cap_cmim w=12.9u l=12.9u
XCIN15 SUMN OUTN cap_cmim w=12.9u l=12.9u
XCIN16 SUMN OUTN cap_cmim w=12.9u l=12.9u
XCIN17 SUMN OUTN cap_cmim w=12.9u l=12.9u
XCIN18 SUMN OUTN cap_cmim w=12.9u l=12.9u
XCIN19 SUMN OUTN cap_cmim w=12.9u l=12.9u
XCIN20 SUMN OUTN cap_cmim w=12.9u l=12.9u

* Restore output common mode through Ccm1
* Use one 250 fF unit of the array, which holds the equilibrium within 30 mV of VCM in the common-mode budget
* Use 2 um gates, which reset the unit to VCM within 4 ns at ss_cold
XCM1P OUTP CMP p2d p2d_b VDD VSS tgate wn=2u wp=2u l=0.25u
XCM2P CMP VCM p1 p1_b VDD VSS tgate wn=2u wp=2u l=0.25u
XCCP CMP VSS cap_cmim w=12.9u l=12.9u

XCM1N OUTN CMN p2d p2d_b VDD VSS tgate wn=2u wp=2u l=0.25u
XCM2N CMN VCM p1 p1_b VDD VSS tgate wn=2u wp=2u l=0.25u
XCCN CMN VSS cap_cmim w=12.9u l=12.9u

* Gate the enable with RESET_B
* Hold FIA1 off during RESET, so that the reset switches hold the summing nodes and outputs at VCM against nothing
XENABLENA enable_b p2d enable_stack VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XENABLENB enable_stack RESET_B VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XENABLEPA enable_b p2d VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XENABLEPB enable_b RESET_B VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XENABLEN enable enable_b VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XENABLEP enable enable_b VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FIA1 inverter pair on the reservoir rails
* Write FIA1 out device by device as it is drawn, with the sizes of the shared FIA cell
* Make the NMOS 8 um long for its output resistance, 39.8 dB in a DC sweep of the inverter at tt
* Keep the PMOS at 0.5 um for gm/ID, split in two halves that interdigitate with the other side
* Cs1 from INP lands on SUMP, which drives OUTP
XFIANP OUTN SUMN SN VSS sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XFIAPP1 OUTN SUMN SP VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XFIAPP2 OUTN SUMN SP VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XFIANN OUTP SUMP SN VSS sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XFIAPN1 OUTP SUMP SP VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XFIAPN2 OUTP SUMP SP VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Recharge the reservoir on p1
* Size the switches at minimum length to refill 6 pF with a time constant of about 3 ns at ss_cold
XRCHN RB p1 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRCHP RT p1_b VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Enable FIA1 on p2d outside RESET
XENN SN enable RB VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XENP SP enable_b RT VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Reservoir halves
* Place the halves antiparallel so that each plate node carries one top and one bottom plate
* Use 44.7 um halves for Cres1 = 6 pF, which ends p2 at 0.73 V at ff_hot
XCRESA RT RB cap_cmim w=44.7u l=44.7u
XCRESB RB RT cap_cmim w=44.7u l=44.7u

* Reset to VCM
* Use 8 um gates, because the DAC packets keep pushing during reset
* and 2 um gates left 50 mV of differential output at release at ss_cold with FIA1 running
XRSP SUMP VCM RESET RESET_B VDD VSS tgate wn=8u wp=8u l=0.25u
XRSN SUMN VCM RESET RESET_B VDD VSS tgate wn=8u wp=8u l=0.25u
XROP OUTP VCM RESET RESET_B VDD VSS tgate wn=8u wp=8u l=0.25u
XRON OUTN VCM RESET RESET_B VDD VSS tgate wn=8u wp=8u l=0.25u
.ends integrator1
