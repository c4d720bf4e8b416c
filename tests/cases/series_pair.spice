* two resistors in series from P1 to P3, two in parallel from P2 to P4
.subckt series_pair P1 P2 P3 P4 SUB
R1 P1 middle 1.25
R2 middle P3 2.5
R3 P2 P4 10
R4 P2 P4 40
C1 P1 SUB 1p
C2 P2 SUB 1p
.ends series_pair
