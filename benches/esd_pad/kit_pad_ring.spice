* the kit's analog pad with the kit's IO supply pad, whose RC clamp holds the rails as in a pad
* ring; the kit's IO netlist is included beside this file at run time
.global sub!
Vsub sub! 0 0
.subckt esd_pad PAD VDD VSS
Xkit VSS VDD VSS VDD PAD padres sg13g2_IOPadAnalog
Xsupply VSS VDD VSS VDD sg13g2_IOPadIOVdd
.ends esd_pad
