* esd_pad stand-in: 330 kohm across the rails, PAD left open
.subckt esd_pad PAD VDD VSS
Rsupply VDD VSS 330k
.ends esd_pad
