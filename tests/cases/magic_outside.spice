* fst, extracted by Magic
.subckt fst P1 P2 P3 P4
Cw0 P1 P4 3.09e-18
Cw1 P1 untied_substrate 12f
.ends fst
Cw2 P2 untied_substrate 15f
