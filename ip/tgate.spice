* Transmission gate
.subckt tgate A B EN EN_B VDD VSS wn=1u wp=1u l=0.25u

* Junction areas follow the kit's single-finger layout, 0.34 um of diffusion beside the gate
XN A EN B VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XP A EN_B B VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends tgate
