* the kit's analog pad under the esd_pad ports, for the reference runs; the kit's IO netlist is
* included beside this file at run time. Its core supplies are tied to the IO rails, and its
* secondary-protection output is left open, as in a pad used for RF.
.global sub!
Vsub sub! 0 0
.subckt esd_pad PAD VDD VSS
Xkit VSS VDD VSS VDD PAD padres sg13g2_IOPadAnalog
.ends esd_pad
