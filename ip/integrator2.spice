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
XCSP TOPP BOTP cap_cmim w=12.9u l=12.9u

XS1N INN BOTN p2d p2d_b VDD VSS tgate wn=4u wp=4u l=0.25u
XS2N BOTN VCM p1d p1d_b VDD VSS tgate wn=6u wp=6u l=0.25u
XCSN TOPN BOTN cap_cmim w=12.9u l=12.9u

* Feed back the decision through Cd2
* Use 1 um gates, which settle the 50 fF within 2 ns at ss_cold
XD1P YP DACP p1d p1d_b VDD VSS tgate wn=1u wp=1u l=0.25u
XD2P DACP VCM p2d p2d_b VDD VSS tgate wn=1u wp=1u l=0.25u
XCDP TOPP DACP cap_cmim w=5.77u l=5.77u

XD1N YN DACN p1d p1d_b VDD VSS tgate wn=1u wp=1u l=0.25u
XD2N DACN VCM p2d p2d_b VDD VSS tgate wn=1u wp=1u l=0.25u
XCDN TOPN DACN cap_cmim w=5.77u l=5.77u

* Shared top plates
XS3P TOPP VCM p2 p2_b VDD VSS tgate wn=4u wp=4u l=0.25u
XS4P TOPP SUMP p1 p1_b VDD VSS tgate wn=6u wp=6u l=0.25u
XS3N TOPN VCM p2 p2_b VDD VSS tgate wn=4u wp=4u l=0.25u
XS4N TOPN SUMN p1 p1_b VDD VSS tgate wn=6u wp=6u l=0.25u

* Integrate on Cint2
XCIP SUMP OUTP cap_cmim w=18.3u l=18.3u
XCIN SUMN OUTN cap_cmim w=18.3u l=18.3u

* Restore output common mode through Ccm2
* Keep the bottom plate on VSS, where its substrate capacitance does no harm
* Make it 400 fF, because the comparator's gate charge at each strobe lands here too
* Use 2 um gates, which settle the 400 fF within 6 ns at ss_cold
XC1P OUTP CMP p1d p1d_b VDD VSS tgate wn=2u wp=2u l=0.25u
XC2P CMP VCM p2 p2_b VDD VSS tgate wn=2u wp=2u l=0.25u
XCCP CMP VSS cap_cmim w=16.3u l=16.3u

XC1N OUTN CMN p1d p1d_b VDD VSS tgate wn=2u wp=2u l=0.25u
XC2N CMN VCM p2 p2_b VDD VSS tgate wn=2u wp=2u l=0.25u
XCCN CMN VSS cap_cmim w=16.3u l=16.3u

* Gate the enable with RESET_B
* Hold FIA2 off during RESET, so that the reset switches hold the summing nodes and outputs at VCM against nothing
XENABLENA enable_b p1d enable_stack VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XENABLENB enable_stack RESET_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XENABLEPA enable_b p1d VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XENABLEPB enable_b RESET_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XENABLEN enable enable_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XENABLEP enable enable_b VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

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

* Bottom-plate and wire loads
XWBOTP BOTP VSS cparasitic c=8f
XWBOTN BOTN VSS cparasitic c=8f
XWDACP DACP VSS cparasitic c=3f
XWDACN DACN VSS cparasitic c=3f
XWTOPP TOPP VSS cparasitic c=5f
XWTOPN TOPN VSS cparasitic c=5f
XWSUMP SUMP VSS cparasitic c=3f
XWSUMN SUMN VSS cparasitic c=3f
XWOUTP OUTP VSS cparasitic c=21f
XWOUTN OUTN VSS cparasitic c=21f
XWCMP CMP VSS cparasitic c=3f
XWCMN CMN VSS cparasitic c=3f
XWENABLE enable VSS cparasitic c=2f
XWENABLEB enable_b VSS cparasitic c=2f
.ends integrator2
