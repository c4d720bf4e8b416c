* fst, extracted by Magic
.subckt fst P1 P2 P3 P4
Rw0 P1 P3 0.011
Rw1 P2 P4 0.011
Rsubstrate untied_substrate 0 1m
.ends fst
