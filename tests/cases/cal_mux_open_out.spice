* cal_mux stand-in with OUT cut off: each input sees only its own load, so no current reaches OUT
.subckt cal_mux IN_A IN_B OUT SEL VDD VSS
Ra IN_A VSS 10k
Rb IN_B VSS 10k
.ends cal_mux
