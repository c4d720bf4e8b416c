* esd_pad stand-in: one kit diode unit from PAD to VSS
.subckt esd_pad PAD VDD VSS
XD VDD PAD VSS diodevss_2kv
.ends esd_pad
