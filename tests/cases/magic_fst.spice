* fst, extracted by Magic
.subckt fst P1 P2 P3 P4
Rw0 P1 P3 0.011
Rw1 P2 P4 0.011
Cw0 P1 P4 3.09e-18
Cw1 P1 untied_substrate 12f
Cw2 P2 P3 0.5p
Cw3 P2 untied_substrate 1.5e-13
Cw4 P3 P4 90f
Cw5 P3 net_13_505_n85_98_m7 20f
Cw6 P3 untied_substrate 100f
Cw7 P4 net_n18_495_80_99_m7 30f
Cw8 P4 untied_substrate 50f
Cw9 net_13_505_n85_98_m7 untied_substrate 0.4f
Cw10 P1 P3 7f
Rfloat0 net_13_505_n85_98_m7 0 1e15
Rfloat1 net_n18_495_80_99_m7 0 1e15
Rfloat2 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends fst
