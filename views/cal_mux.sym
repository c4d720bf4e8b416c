v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [abs_sym_path cal_mux.spice])"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=IN_A dir=inout sim_pinnumber=1}
L 4 -60 -20 -40 -20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN_B dir=inout sim_pinnumber=2}
L 4 -60 0 -40 0 {}
B 5 57.5 -22.5 62.5 -17.5 {name=OUT dir=inout sim_pinnumber=3}
L 4 60 -20 40 -20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=SEL dir=in sim_pinnumber=4}
L 4 -60 20 -40 20 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout sim_pinnumber=5}
L 4 0 -70 0 -50 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout sim_pinnumber=6}
L 4 0 70 0 50 {}
T {IN_A} -35 -24 0 0 0.2 0.2 {}
T {IN_B} -35 -4 0 0 0.2 0.2 {}
T {OUT} 35 -24 0 1 0.2 0.2 {}
T {SEL} -35 16 0 0 0.2 0.2 {}
T {VDD} 0 -46 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 36 0 0 0.2 0.2 {hcenter=true}
T {@name} -40 -64 0 0 0.2 0.2 {}
T {@symname} -40 54 0 0 0.2 0.2 {}
