* cal_mux SPICE view, written by python3 -m novwind.views.spice from designs/cal_mux.toml; do not edit
.subckt cal_mux IN_A IN_B OUT SEL VDD VSS
* select inverter
XMNINV SELB SEL VSS VSS sg13_hv_nmos w=40u l=0.6u ng=4
XMPINV SELB SEL VDD VDD sg13_hv_pmos w=80u l=0.5u ng=8
* gate A, on while SEL is low
XMNA OUT SELB IN_A VSS sg13_hv_nmos w=360u l=0.6u ng=36
XMPA OUT SEL IN_A VDD sg13_hv_pmos w=360u l=0.5u ng=36
* gate B, on while SEL is high
XMNB OUT SEL IN_B VSS sg13_hv_nmos w=360u l=0.6u ng=36
XMPB OUT SELB IN_B VDD sg13_hv_pmos w=360u l=0.5u ng=36
.ends cal_mux
