* fst, extracted by Magic
.subckt fst P1 P2 P3
Rw0 P1 P3 0.011
Cw0 P1 P2 3.09e-18
Cw1 P1 untied_substrate 12f
Cw2 P2 untied_substrate 15f
.ends fst
