* fst: each coil is one res_topmetal2 link, the metal-resistor marker on its TopMetal2 lead;
* w and l are the marker's drawn width and length, which the kit's deck compares exactly
.SUBCKT fst P1 P2 P3 P4
R1 P1 P3 res_topmetal2 w=6u l=6u
R2 P2 P4 res_topmetal2 w=6u l=6u
.ENDS
