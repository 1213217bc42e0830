* Test second integrator for the size reader
.include fia.spice

.subckt integrator2 INP INN OUTP OUTN VCM p1 p1_b p2 p2_b enable enable_b VDD VSS

* Sampling and integrating capacitors
XS1P INP BOTP p2 p2_b VDD VSS tgate wn=4u wp=4u l=0.25u
XCSP SUMP BOTP cap_cmim w=12.9u l=12.9u
XCIP SUMP OUTP cap_cmim w=18.3u l=18.3u
XCIN SUMN OUTN cap_cmim w=18.3u l=18.3u

* Amplifier
XFIA SUMN SUMP OUTP OUTN enable enable_b p2 p2_b VDD VSS fia wnmos=1u lnmos=6u
+ wres=10u wswitch=1u
.ends integrator2
