* First integrator
.include tgate.spice
.include fia.spice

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
XCSP TOPP BOTP cap_cmim w=25.8u l=25.8u

XS1N INN BOTN p1d p1d_b VDD VSS tgate wn=12u wp=12u l=0.25u
XS2N XN BOTN p2d p2d_b VDD VSS tgate wn=12u wp=12u l=0.25u
XS3N TOPN VCM p1 p1_b VDD VSS tgate wn=12u wp=12u l=0.25u
XS4N TOPN SUMN p2 p2_b VDD VSS tgate wn=12u wp=12u l=0.25u
XCSN TOPN BOTN cap_cmim w=25.8u l=25.8u

* Integrate on Cint1
* Put the bottom plate on the driven output, away from the summing node
XCIP SUMP OUTP cap_cmim w=57.7u l=57.7u
XCIN SUMN OUTN cap_cmim w=57.7u l=57.7u

* Amplifier, enabled on p2d and recharged on p1
* Cs1 from INP lands on SUMP, which drives OUTP
XFIA SUMN SUMP OUTP OUTN p2d p2d_b p1 p1_b VDD VSS fia

* Reset to VCM
* Use 8 um gates, because the DAC packets and the running FIA keep pushing during reset
* and 2 um gates left 50 mV of differential output at release at ss_cold
XRSP SUMP VCM RESET RESET_B VDD VSS tgate wn=8u wp=8u l=0.25u
XRSN SUMN VCM RESET RESET_B VDD VSS tgate wn=8u wp=8u l=0.25u
XROP OUTP VCM RESET RESET_B VDD VSS tgate wn=8u wp=8u l=0.25u
XRON OUTN VCM RESET RESET_B VDD VSS tgate wn=8u wp=8u l=0.25u

* Bottom-plate and wire loads
XWBOTP BOTP VSS cparasitic c=17f
XWBOTN BOTN VSS cparasitic c=17f
XWTOPP TOPP VSS cparasitic c=5f
XWTOPN TOPN VSS cparasitic c=5f
XWSUMP SUMP VSS cparasitic c=5f
XWSUMN SUMN VSS cparasitic c=5f
XWOUTP OUTP VSS cparasitic c=70f
XWOUTN OUTN VSS cparasitic c=70f
XWXP XP VSS cparasitic c=5f
XWXN XN VSS cparasitic c=5f
.ends integrator1
