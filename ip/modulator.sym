v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [abs_sym_path modulator.spice])"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 100 0 120 0 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=INP dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=INN dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VREFP dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=VREFN dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=CLK dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=RESET dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=BIT dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {INP} -95 -87 0 0 0.2 0.2 {}
T {INN} -95 -67 0 0 0.2 0.2 {}
T {VREFP} -95 -27 0 0 0.2 0.2 {}
T {VREFN} -95 -7 0 0 0.2 0.2 {}
T {CLK} -95 33 0 0 0.2 0.2 {}
T {RESET} -95 53 0 0 0.2 0.2 {}
T {BIT} 95 -7 0 1 0.2 0.2 {}
T {VDD} 5 -97 0 0 0.2 0.2 {}
T {VSS} 5 82 0 0 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} 105 -120 0 0 0.2 0.2 {}
