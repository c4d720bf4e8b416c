* esd_pad stand-in: the larger leak is to VDD, so it shows with PAD at 0 V
.subckt esd_pad PAD VDD VSS
Rvdd PAD VDD 1meg
Rvss PAD VSS 4meg
.ends esd_pad
