v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [abs_sym_path esd_pad.spice])"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=PAD dir=inout sim_pinnumber=1}
L 4 -60 0 -40 0 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout sim_pinnumber=2}
L 4 0 -50 0 -30 {}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout sim_pinnumber=3}
L 4 0 50 0 30 {}
T {PAD} -35 -4 0 0 0.2 0.2 {}
T {VDD} 0 -26 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 16 0 0 0.2 0.2 {hcenter=true}
T {@name} -40 -44 0 0 0.2 0.2 {}
T {@symname} -40 34 0 0 0.2 0.2 {}
