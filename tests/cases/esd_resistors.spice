* esd_pad stand-in: 2 ohm from PAD to VSS, 3.3 kohm across the rails
.subckt esd_pad PAD VDD VSS
Rpad PAD VSS 2
Rsupply VDD VSS 3.3k
.ends esd_pad
