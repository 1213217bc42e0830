* Second integrator
.include tgate.spice
.include fia.spice

.subckt integrator2 INP INN VREFP VREFN VCM D D_B p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b RESET RESET_B OUTP OUTN VDD VSS

* DAC levels, YP at VREFP and YN at VREFN when D is high
* Size the drivers small, since they load only Cd2
XDACPN YP D_B VREFN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDACPP YP D_B VREFP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDACNN YN D VREFN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDACNP YN D VREFP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Sample the first integrator on Cs2
* Use 4 um gates on p2 so that Cs2 samples with a time constant of 3.5 ns at ss_cold
* Use 6 um gates on p1, because they sit inside the FIA2 loop and 3 um cost 0.7 time constants at ss_cold
XS1P INP BOTP p2d p2d_b VDD VSS tgate wn=4u wp=4u l=0.25u
XS2P BOTP VCM p1d p1d_b VDD VSS tgate wn=6u wp=6u l=0.25u
* Build Cs2 from five 50 fF units of the drawn array, 5.72 um giving 49.99 fF in the kit's model
XCSP1 TOPP BOTP cap_cmim w=5.72u l=5.72u
XCSP2 TOPP BOTP cap_cmim w=5.72u l=5.72u
XCSP3 TOPP BOTP cap_cmim w=5.72u l=5.72u
XCSP4 TOPP BOTP cap_cmim w=5.72u l=5.72u
XCSP5 TOPP BOTP cap_cmim w=5.72u l=5.72u

XS1N INN BOTN p2d p2d_b VDD VSS tgate wn=4u wp=4u l=0.25u
XS2N BOTN VCM p1d p1d_b VDD VSS tgate wn=6u wp=6u l=0.25u
XCSN1 TOPN BOTN cap_cmim w=5.72u l=5.72u
XCSN2 TOPN BOTN cap_cmim w=5.72u l=5.72u
XCSN3 TOPN BOTN cap_cmim w=5.72u l=5.72u
XCSN4 TOPN BOTN cap_cmim w=5.72u l=5.72u
XCSN5 TOPN BOTN cap_cmim w=5.72u l=5.72u

* Feed back the decision through Cd2
* Use 1 um gates, which settle the 50 fF within 2 ns at ss_cold
XD1P YP DACP p1d p1d_b VDD VSS tgate wn=1u wp=1u l=0.25u
XD2P DACP VCM p2d p2d_b VDD VSS tgate wn=1u wp=1u l=0.25u
* Use one unit for Cd2
XCDP TOPP DACP cap_cmim w=5.72u l=5.72u

XD1N YN DACN p1d p1d_b VDD VSS tgate wn=1u wp=1u l=0.25u
XD2N DACN VCM p2d p2d_b VDD VSS tgate wn=1u wp=1u l=0.25u
XCDN TOPN DACN cap_cmim w=5.72u l=5.72u

* Shared top plates
XS3P TOPP VCM p2 p2_b VDD VSS tgate wn=4u wp=4u l=0.25u
XS4P TOPP SUMP p1 p1_b VDD VSS tgate wn=6u wp=6u l=0.25u
XS3N TOPN VCM p2 p2_b VDD VSS tgate wn=4u wp=4u l=0.25u
XS4N TOPN SUMN p1 p1_b VDD VSS tgate wn=6u wp=6u l=0.25u

* Integrate on Cint2
* Build each side from ten units, with the bottom plate on the driven output
XCIP1 SUMP OUTP cap_cmim w=5.72u l=5.72u
XCIP2 SUMP OUTP cap_cmim w=5.72u l=5.72u
XCIP3 SUMP OUTP cap_cmim w=5.72u l=5.72u
XCIP4 SUMP OUTP cap_cmim w=5.72u l=5.72u
XCIP5 SUMP OUTP cap_cmim w=5.72u l=5.72u
XCIP6 SUMP OUTP cap_cmim w=5.72u l=5.72u
XCIP7 SUMP OUTP cap_cmim w=5.72u l=5.72u
XCIP8 SUMP OUTP cap_cmim w=5.72u l=5.72u
XCIP9 SUMP OUTP cap_cmim w=5.72u l=5.72u
XCIP10 SUMP OUTP cap_cmim w=5.72u l=5.72u

XCIN1 SUMN OUTN cap_cmim w=5.72u l=5.72u
XCIN2 SUMN OUTN cap_cmim w=5.72u l=5.72u
XCIN3 SUMN OUTN cap_cmim w=5.72u l=5.72u
XCIN4 SUMN OUTN cap_cmim w=5.72u l=5.72u
XCIN5 SUMN OUTN cap_cmim w=5.72u l=5.72u
XCIN6 SUMN OUTN cap_cmim w=5.72u l=5.72u
XCIN7 SUMN OUTN cap_cmim w=5.72u l=5.72u
XCIN8 SUMN OUTN cap_cmim w=5.72u l=5.72u
XCIN9 SUMN OUTN cap_cmim w=5.72u l=5.72u
XCIN10 SUMN OUTN cap_cmim w=5.72u l=5.72u

* Restore output common mode through Ccm2
* Keep the bottom plate on VSS, where its substrate capacitance does no harm
* Make it 400 fF, because the comparator's gate charge at each strobe lands here too
* Use 2 um gates, which settle the 400 fF within 6 ns at ss_cold
* Build each side from eight units
XC1P OUTP CMP p1d p1d_b VDD VSS tgate wn=2u wp=2u l=0.25u
XC2P CMP VCM p2 p2_b VDD VSS tgate wn=2u wp=2u l=0.25u
XCCP1 CMP VSS cap_cmim w=5.72u l=5.72u
XCCP2 CMP VSS cap_cmim w=5.72u l=5.72u
XCCP3 CMP VSS cap_cmim w=5.72u l=5.72u
XCCP4 CMP VSS cap_cmim w=5.72u l=5.72u
XCCP5 CMP VSS cap_cmim w=5.72u l=5.72u
XCCP6 CMP VSS cap_cmim w=5.72u l=5.72u
XCCP7 CMP VSS cap_cmim w=5.72u l=5.72u
XCCP8 CMP VSS cap_cmim w=5.72u l=5.72u

XC1N OUTN CMN p1d p1d_b VDD VSS tgate wn=2u wp=2u l=0.25u
XC2N CMN VCM p2 p2_b VDD VSS tgate wn=2u wp=2u l=0.25u
XCCN1 CMN VSS cap_cmim w=5.72u l=5.72u
XCCN2 CMN VSS cap_cmim w=5.72u l=5.72u
XCCN3 CMN VSS cap_cmim w=5.72u l=5.72u
XCCN4 CMN VSS cap_cmim w=5.72u l=5.72u
XCCN5 CMN VSS cap_cmim w=5.72u l=5.72u
XCCN6 CMN VSS cap_cmim w=5.72u l=5.72u
XCCN7 CMN VSS cap_cmim w=5.72u l=5.72u
XCCN8 CMN VSS cap_cmim w=5.72u l=5.72u

* Gate the enable with RESET_B
* Hold FIA2 off during RESET, so that the reset switches hold the summing nodes and outputs at VCM against nothing
* Use 1 um gates as in integrator1, because the drawn band's source and drain bars overlap on a 0.5 um device
XENABLENA enable_b p1d enable_stack VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XENABLENB enable_stack RESET_B VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XENABLEPA enable_b p1d VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XENABLEPB enable_b RESET_B VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XENABLEN enable enable_b VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XENABLEP enable enable_b VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Amplifier, enabled on p1d outside RESET and recharged on p2
* Give FIA2 Cres2 = 2 pF in 25.8 um halves and devices of FIA1's kind at a quarter of its width
* Keep the NMOS at 6 um, because 2.7 um by 8 um devices drew 4.8 uW, above the budget of 4.6 uW
XFIA SUMN SUMP OUTP OUTN enable enable_b p2 p2_b VDD VSS fia wnmos=2u lnmos=6u wpmos=4u lpmos=0.5u wres=25.8u wswitch=1.5u

* Reset to VCM
* Use 1 um gates, enough against the small FIA2 and the 300 fF of packets
XRSP SUMP VCM RESET RESET_B VDD VSS tgate wn=1u wp=1u l=0.25u
XRSN SUMN VCM RESET RESET_B VDD VSS tgate wn=1u wp=1u l=0.25u
XROP OUTP VCM RESET RESET_B VDD VSS tgate wn=1u wp=1u l=0.25u
XRON OUTN VCM RESET RESET_B VDD VSS tgate wn=1u wp=1u l=0.25u
.ends integrator2
