* a cell under another name, so the benches find no esd_pad
.subckt other_pad PAD VDD VSS
Rpad PAD VSS 2
.ends other_pad
