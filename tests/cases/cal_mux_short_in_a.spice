* cal_mux stand-in with IN_A shorted to VSS through 1e-306 H: every loss stays finite, but the
* capacitance at IN_A overflows to infinity
.subckt cal_mux IN_A IN_B OUT SEL VDD VSS
La IN_A VSS 1e-306
Ra IN_A OUT 20
Rb IN_B OUT 20
.ends cal_mux
