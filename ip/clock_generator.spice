* Non-overlapping clock generator
.subckt clock_generator CLK p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b VDD VSS

* Buffer the external clock
XCLOCKBN clock_bar CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCLOCKBP clock_bar CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCLOCKIN clock_buffer clock_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCLOCKIP clock_buffer clock_bar VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Cross-couple the NOR gates through the delayed phases
* Close each loop at the driven p1d and p2d nets, so that a phase cannot rise before the other delayed phase has fallen
XNOR1NA nor1 clock_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNOR1NB nor1 p2d VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNOR1PA nor1_stack clock_bar VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNOR1PB nor1 p2d nor1_stack VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNOR2NA nor2 clock_buffer VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNOR2NB nor2 p1d VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNOR2PA nor2_stack clock_buffer VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNOR2PB nor2 p1d nor2_stack VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Delay the gap by RC
* Make each gap section 26 kOhm and 15 fF, which with the rppd's own capacitance and about 6 fF of drawn wiring keeps p1d to p2 above td + 1 ns at ff_hot
* Bend each gap resistor five times into six 7.545 um stripes, 50 um of effective length
XGAP1R nor1 gap1 VSS rppd w=0.5u l=7.545u b=5 ps=0.4u
XGAP1C gap1 VSS cap_cmim w=3.1u l=3.1u
XGAP2R nor2 gap2 VSS rppd w=0.5u l=7.545u b=5 ps=0.4u
XGAP2C gap2 VSS cap_cmim w=3.1u l=3.1u

* Sharpen the RC edge
* Keep the first inverter at minimum width because the slow ramp holds it in crowbar for nanoseconds
XSHARP1AN sharp1_b gap1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSHARP1AP sharp1_b gap1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSHARP1BN sharp1 sharp1_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSHARP1BP sharp1 sharp1_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSHARP1CN drive1_b sharp1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSHARP1CP drive1_b sharp1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSHARP2AN sharp2_b gap2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSHARP2AP sharp2_b gap2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSHARP2BN sharp2 sharp2_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSHARP2BP sharp2 sharp2_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSHARP2CN drive2_b sharp2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSHARP2CP drive2_b sharp2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Drive the phases
* Size each driver for about 0.5 ns edges into 150 fF of switch gates and wiring, the most that the power budget allows
XP1N p1 drive1_b VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1P p1 drive1_b VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1BN p1_b sharp1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1BP p1_b sharp1 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP2N p2 drive2_b VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2P p2 drive2_b VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP2BN p2_b sharp2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2BP p2_b sharp2 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Delay each phase by RC
* Tap the delay ahead of the phase drivers, so that the delayed path repeats their delay and td is mostly RC
* Make each delay section about 12 fF of MIM, which with the rppd's own capacitance, about 6 fF of drawn wiring and two inverters gives td of about 1 ns at tt
* Size both sections on the extracted layout, because its wiring is about a third of each node
* Bend each delay resistor three times into four 12 um stripes, about 50 um of effective length
XLATE1R sharp1 late1 VSS rppd w=0.5u l=12u b=3 ps=0.4u
XLATE1C late1 VSS cap_cmim w=2.8u l=2.8u
XLATE2R sharp2 late2 VSS rppd w=0.5u l=12u b=3 ps=0.4u
XLATE2C late2 VSS cap_cmim w=2.8u l=2.8u

* Sharpen the delayed edge
XDELAY1AN delay1_b late1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDELAY1AP delay1_b late1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDELAY1BN delay1 delay1_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDELAY1BP delay1 delay1_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDELAY1CN delay_drive1_b delay1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDELAY1CP delay_drive1_b delay1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDELAY2AN delay2_b late2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDELAY2AP delay2_b late2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDELAY2BN delay2 delay2_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDELAY2BP delay2 delay2_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDELAY2CN delay_drive2_b delay2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDELAY2CP delay_drive2_b delay2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Drive the delayed phases
* Size each driver for about 0.7 ns edges into 200 fF of switch gates and wiring
XP1DN p1d delay_drive1_b VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1DP p1d delay_drive1_b VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1DBN p1d_b delay1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1DBP p1d_b delay1 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP2DN p2d delay_drive2_b VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2DP p2d delay_drive2_b VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP2DBN p2d_b delay2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2DBP p2d_b delay2 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends clock_generator
