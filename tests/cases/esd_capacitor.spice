* esd_pad stand-in: 100 fF from PAD to VSS
.subckt esd_pad PAD VDD VSS
Cpad PAD VSS 100f
.ends esd_pad
