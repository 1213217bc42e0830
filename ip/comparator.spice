* Strong-arm comparator
.subckt comparator INP INN CLK OUTP OUTN VDD VSS

* Tail switch
* Split it into two halves, one on each side of the input quad, so that the drawing stays mirrored
XTAILA tail CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTAILB tail CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Input pair
* Use L = 0.5 um because the threshold falls with length in this kit and the pair sits at 0.6 V, near threshold at ss_cold
* Split each input device into two halves, drawn as INP INN INN INP between two dummies, so that both share one centroid
XINPA drain_p INP tail VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINNA drain_n INN tail VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINNB drain_n INN tail VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINPB drain_p INP tail VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Dummies at the ends of the quad
* Size them as the halves, so that every half sees the same neighbour, and short them to VSS
XDUMMYA VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDUMMYB VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Regenerative latch
XLATCHNP decide_n decide_p drain_p VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLATCHNN decide_p decide_n drain_n VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLATCHPP decide_n decide_p VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLATCHPN decide_p decide_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Reset switches
* Precharge the input-pair drains as well, so that no charge from the last decision is left there
XRESETDECIDEP decide_p CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRESETDECIDEN decide_n CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRESETDRAINP drain_p CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRESETDRAINN drain_n CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Output buffers
* Buffer both latch nodes with equal inverters because the SR latch's input capacitance follows its state, which held the last decision against 1 mV when unbuffered
* Make the first inverters trip low, so that the common-mode dip of the losing node does not reach the SR latch
* Give the 0.15 um PMOS the junctions of the kit's drawn device, whose contact heads are 0.3 um wide
XBUFFERPN buffer_p decide_p VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBUFFERPP buffer_p decide_p VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
XBUFFERNN buffer_n decide_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBUFFERNP buffer_n decide_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
XOUTPN OUTP buffer_p VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOUTPP OUTP buffer_p VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XOUTNN OUTN buffer_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOUTNP OUTN buffer_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends comparator
