* Modulator with its wiring
.include ../ip/modulator.spice

.subckt modulator_wired INP INN VREFP VREFN CLK RESET BIT VDD VSS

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

* Wiring between the blocks
* Typed in from scripts/top_wiring.py on the flat extraction of the drawn top, every pair of the top's own nets that the
* leaves' own extractions lack, down to 1 fF and to 0.2 fF on an integrator output, VDD to VSS left out
XWVREFNVREFP VREFN VREFP cparasitic c=39.7f
XWVSSD VSS d cparasitic c=32.2f
XWVSSY1P VSS y1p cparasitic c=23.4f
XWVSSVCM VSS vcm cparasitic c=22.2f
XWVREFNVCM VREFN vcm cparasitic c=19.5f
XWVREFPVSS VREFP VSS cparasitic c=18.0f
XWP1P1B p1 p1_b cparasitic c=16.2f
XWVSSP2DB VSS p2d_b cparasitic c=15.1f
XWP2DP2DB p2d p2d_b cparasitic c=14.0f
XWDBLOCALRESETB d_b local_reset_b cparasitic c=14.0f
XWDBLOCALRESET d_b local_reset cparasitic c=13.9f
XWCLKVSS CLK VSS cparasitic c=13.7f
XWP2P2B p2 p2_b cparasitic c=13.2f
XWVSSY1N VSS y1n cparasitic c=12.6f
XWLOCALRESETLOCALRESETB local_reset local_reset_b cparasitic c=12.4f
XWP1DP1DB p1d p1d_b cparasitic c=12.3f
XWVSSP1 VSS p1 cparasitic c=11.0f
XWDDB d d_b cparasitic c=10.9f
XWVREFPVCM VREFP vcm cparasitic c=9.8f
XWP1BP2B p1_b p2_b cparasitic c=9.0f
XWP1BP2 p1_b p2 cparasitic c=9.0f
XWVREFNLOCALRESET VREFN local_reset cparasitic c=8.9f
XWP1DBP2D p1d_b p2d cparasitic c=8.9f
XWP1DP2D p1d p2d cparasitic c=8.8f
XWP1DBP2DB p1d_b p2d_b cparasitic c=8.7f
XWP1P2 p1 p2 cparasitic c=8.7f
XWDLOCALRESETB d local_reset_b cparasitic c=8.7f
XWP1DP2B p1d p2_b cparasitic c=8.6f
XWLOCALRESETBVCM local_reset_b vcm cparasitic c=7.8f
XWVSSDB VSS d_b cparasitic c=7.4f
XWVREFNVSS VREFN VSS cparasitic c=7.3f
XWVSSLOCALRESETB VSS local_reset_b cparasitic c=7.1f
XWINPVSS INP VSS cparasitic c=7.1f
XWVSSP1B VSS p1_b cparasitic c=6.6f
XWVREFNDB VREFN d_b cparasitic c=6.5f
XWRESETLOCALRESETB RESET local_reset_b cparasitic c=5.6f
XWINNVREFP INN VREFP cparasitic c=5.4f
XWVSSLOCALRESET VSS local_reset cparasitic c=5.3f
XWDLOCALRESET d local_reset cparasitic c=5.2f
XWBITDB BIT d_b cparasitic c=4.7f
XWCLKP1 CLK p1 cparasitic c=4.3f
XWINNINP INN INP cparasitic c=4.0f
XWCLKVDD CLK VDD cparasitic c=3.9f
XWRESETLOCALRESET RESET local_reset cparasitic c=3.5f
XWVDDLOCALRESETB VDD local_reset_b cparasitic c=3.5f
XWBITLOCALRESET BIT local_reset cparasitic c=3.3f
XWVSSP2 VSS p2 cparasitic c=3.2f
XWINNVSS INN VSS cparasitic c=3.0f
XWVSSP1D VSS p1d cparasitic c=3.0f
XWVSSP2D VSS p2d cparasitic c=3.0f
XWBITVSS BIT VSS cparasitic c=3.0f
XWVSSP1DB VSS p1d_b cparasitic c=3.0f
XWP2DVCM p2d vcm cparasitic c=2.8f
XWDP2B d p2_b cparasitic c=2.6f
XWVSSP2B VSS p2_b cparasitic c=2.5f
XWVDDP1 VDD p1 cparasitic c=2.2f
XWVSSY2P VSS y2p cparasitic c=2.2f
XWY1NY1P y1n y1p cparasitic c=2.1f
XWVDDVREFP VDD VREFP cparasitic c=2.0f
XWRESETVSS RESET VSS cparasitic c=2.0f
XWY2NY2P y2n y2p cparasitic c=2.0f
XWP1BP1D p1_b p1d cparasitic c=2.0f
XWVREFNLOCALRESETB VREFN local_reset_b cparasitic c=1.9f
XWP2BP2D p2_b p2d cparasitic c=1.9f
XWVDDDB VDD d_b cparasitic c=1.9f
XWVSSY2N VSS y2n cparasitic c=1.8f
XWP1DBP2 p1d_b p2 cparasitic c=1.7f
XWVDDLOCALRESET VDD local_reset cparasitic c=1.6f
XWBITRESET BIT RESET cparasitic c=1.4f
XWP1BY2P p1_b y2p cparasitic c=1.4f
XWBITVDD BIT VDD cparasitic c=1.3f
XWRESETVDD RESET VDD cparasitic c=1.2f
XWLOCALRESETP2DB local_reset p2d_b cparasitic c=1.1f
XWDY1N d y1n cparasitic c=0.8f
XWP1BY1N p1_b y1n cparasitic c=0.8f
XWP1Y1P p1 y1p cparasitic c=0.5f
XWVDDY2P VDD y2p cparasitic c=0.5f
XWVDDY1P VDD y1p cparasitic c=0.5f
XWDBY1P d_b y1p cparasitic c=0.5f
XWVCMY2N vcm y2n cparasitic c=0.5f
XWVDDY1N VDD y1n cparasitic c=0.4f
XWP1BY1P p1_b y1p cparasitic c=0.3f
XWVCMY1P vcm y1p cparasitic c=0.3f
.ends modulator_wired
