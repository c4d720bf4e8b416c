v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist fst_q_@corner"
lvs_format="@name @@P1 @@P2 @@P3 @@P4 fst_q"
template="name=x1 corner=nominal"
spice_sym_def="tcleval(.include [abs_sym_path fst_q.spice])"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -30 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=P1 dir=inout sim_pinnumber=1}
L 4 -60 -10 -40 -10 {}
B 5 57.5 -12.5 62.5 -7.5 {name=P2 dir=inout sim_pinnumber=2}
L 4 60 -10 40 -10 {}
B 5 -62.5 7.5 -57.5 12.5 {name=P3 dir=inout sim_pinnumber=3}
L 4 -60 10 -40 10 {}
B 5 57.5 7.5 62.5 12.5 {name=P4 dir=inout sim_pinnumber=4}
L 4 60 10 40 10 {}
B 5 -2.5 57.5 2.5 62.5 {name=SUB dir=inout sim_pinnumber=5}
L 4 0 60 0 40 {}
T {P1} -35 -14 0 0 0.2 0.2 {}
T {P2} 35 -14 0 1 0.2 0.2 {}
T {P3} -35 6 0 0 0.2 0.2 {}
T {P4} 35 6 0 1 0.2 0.2 {}
T {SUB} 0 26 0 0 0.2 0.2 {hcenter=true}
T {@name} -40 -44 0 0 0.2 0.2 {}
T {@symname} -40 44 0 0 0.2 0.2 {}
T {@corner} 40 44 0 1 0.2 0.2 {}
