* esd_pad stand-in: one kit diode unit from PAD to VDD
.subckt esd_pad PAD VDD VSS
XD VDD PAD VSS diodevdd_2kv
.ends esd_pad
