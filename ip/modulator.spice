* Second-order FIA modulator
.include clock_generator.spice
.include vcm_divider.spice
.include integrator1.spice
.include integrator2.spice
.include comparator.spice
.include sr_latch.spice

.subckt modulator INP INN VREFP VREFN CLK RESET BIT VDD VSS

* Clock phases
XCLOCK CLK p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b VDD VSS clock_generator

* Common mode from the references
XVCM VREFP VREFN vcm VSS vcm_divider

* Loop filter
XINT1 INP INN VREFP VREFN vcm d d_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b local_reset local_reset_b y1p y1n VDD VSS integrator1
XINT2 y1p y1n VREFP VREFN vcm d d_b p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b local_reset local_reset_b y2p y2n VDD VSS integrator2

* Quantizer
XCOMPARATOR y2p y2n p1_b decide_p decide_n VDD VSS comparator
XLATCH decide_n decide_p d d_b VDD VSS sr_latch

* Reset buffer
XRESETN1 local_reset_b RESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRESETP1 local_reset_b RESET VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRESETN2 local_reset local_reset_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRESETP2 local_reset local_reset_b VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Output buffer
* Drive BIT from d_b so that the pin's load stays off the DAC node
XBITN BIT d_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBITP BIT d_b VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends modulator
