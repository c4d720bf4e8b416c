* esd_pad stand-in: 2 ohm from PAD to VDD and 2 ohm from VDD to VSS
.subckt esd_pad PAD VDD VSS
Rpad PAD VDD 2
Rrail VDD VSS 2
.ends esd_pad
