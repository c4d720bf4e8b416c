* esd_pad stand-in: the larger leak is to VSS, so it shows with PAD at VDD
.subckt esd_pad PAD VDD VSS
Rvdd PAD VDD 3meg
Rvss PAD VSS 1.5meg
.ends esd_pad
