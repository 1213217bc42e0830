v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {modulator.sym} 0 0 0 0 {name=xmodulator}
C {lab_pin.sym} -120 -80 0 0 {name=l1 lab=INP}
C {lab_pin.sym} -120 -60 0 0 {name=l2 lab=INN}
C {lab_pin.sym} -120 -20 0 0 {name=l3 lab=VREFP}
C {lab_pin.sym} -120 0 0 0 {name=l4 lab=VREFN}
C {lab_pin.sym} -120 40 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} -120 60 0 0 {name=l6 lab=RESET}
C {lab_pin.sym} 120 0 0 1 {name=l7 lab=BIT}
C {lab_pin.sym} 0 -120 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 0 120 0 0 {name=l9 lab=VSS}
