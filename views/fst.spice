* fst SPICE view, written by python3 -m novwind.views.spice from build/gds/fst.gds; do not edit
* one subcircuit per stack corner: fst_nominal, fst_thin, fst_thick; ports P1 P2 P3 P4 and the substrate SUB

* fst_nominal: fst transformer model at the nominal stack corner, made by novwind.model.fst from build/gds/fst.gds
* k 0.76663 from the Neumann sum over the drawing (closed form 0.83626, not used)
.subckt fst_nominal P1 P2 P3 P4 SUB
* coil P1-P3: L_DC 3.6273 nH plus lead 0.069121 nH, R_DC 29.113 ohm
L1a1 P1 n1a 1.73048n
R1ap n1a c1 27.7892
R1as n1a n1as 30.5682
L1a2 n1as c1 0.519143n
L1b1 c1 n1b 1.73048n
R1bp n1b P3 27.7892
R1bs n1b n1bs 30.5682
L1b2 n1bs P3 0.519143n
* coil P2-P4: L_DC 3.6273 nH plus lead 0.069121 nH, R_DC 29.113 ohm
L2a1 P2 n2a 1.73048n
R2ap n2a c2 27.7892
R2as n2a n2as 30.5682
L2a2 n2as c2 0.519143n
L2b1 c2 n2b 1.73048n
R2bp n2b P4 27.7892
R2bs n2b n2bs 30.5682
L2b2 n2bs P4 0.519143n
* every ladder inductor is coupled to its counterpart in the other coil
K1 L1a1 L2a1 0.766635
K2 L1a2 L2a2 0.766635
K3 L1b1 L2b1 0.766635
K4 L1b2 L2b2 0.766635
* capacitance between the coils and within each coil
Cc1 P1 P2 16.0397f
Cc2 P1 P3 2.82821f
Cc3 P1 P4 10.5801f
Cc4 P1 c1 0.126278f
Cc5 P1 c2 10.8621f
Cc6 P2 P3 10.58f
Cc7 P2 P4 2.82821f
Cc8 P2 c1 10.8621f
Cc9 P2 c2 0.12628f
Cc10 P3 P4 14.5571f
Cc11 P3 c1 3.0273f
Cc12 P3 c2 18.4139f
Cc13 P4 c1 18.4139f
Cc14 P4 c2 3.0273f
Cc15 c1 c2 39.3194f
* oxide capacitance and substrate block at each coil node
Cox1 P1 s1 18.8125f
Rsub1 s1 SUB 12290.5
Csub1 s1 SUB 0.537772f
Cox2 P2 s2 18.8125f
Rsub2 s2 SUB 12290.5
Csub2 s2 SUB 0.537772f
Cox3 P3 s3 16.8919f
Rsub3 s3 SUB 13688
Csub3 s3 SUB 0.482869f
Cox4 P4 s4 16.8919f
Rsub4 s4 SUB 13688
Csub4 s4 SUB 0.482869f
Cox5 c1 s5 34.22f
Rsub5 s5 SUB 6756.76
Csub5 s5 SUB 0.978206f
Cox6 c2 s6 34.22f
Rsub6 s6 SUB 6756.76
Csub6 s6 SUB 0.978206f
.ends fst_nominal

* fst_thin: fst transformer model at the thin stack corner, made by novwind.model.fst from build/gds/fst.gds
* k 0.79745 from the Neumann sum over the drawing (closed form 0.84765, not used)
.subckt fst_thin P1 P2 P3 P4 SUB
* coil P1-P3: L_DC 3.6273 nH plus lead 0.069329 nH, R_DC 40.284 ohm
L1a1 P1 n1a 1.73057n
R1ap n1a c1 38.4534
R1as n1a n1as 42.2987
L1a2 n1as c1 0.519172n
L1b1 c1 n1b 1.73057n
R1bp n1b P3 38.4534
R1bs n1b n1bs 42.2987
L1b2 n1bs P3 0.519172n
* coil P2-P4: L_DC 3.6273 nH plus lead 0.069329 nH, R_DC 40.284 ohm
L2a1 P2 n2a 1.73057n
R2ap n2a c2 38.4534
R2as n2a n2as 42.2987
L2a2 n2as c2 0.519172n
L2b1 c2 n2b 1.73057n
R2bp n2b P4 38.4534
R2bs n2b n2bs 42.2987
L2b2 n2bs P4 0.519172n
* every ladder inductor is coupled to its counterpart in the other coil
K1 L1a1 L2a1 0.797447
K2 L1a2 L2a2 0.797447
K3 L1b1 L2b1 0.797447
K4 L1b2 L2b2 0.797447
* capacitance between the coils and within each coil
Cc1 P1 P2 17.9867f
Cc2 P1 P3 3.26359f
Cc3 P1 P4 11.8892f
Cc4 P1 c1 0.145717f
Cc5 P1 c2 12.1815f
Cc6 P2 P3 11.8891f
Cc7 P2 P4 3.26358f
Cc8 P2 c1 12.1814f
Cc9 P2 c2 0.14572f
Cc10 P3 P4 16.3263f
Cc11 P3 c1 3.49333f
Cc12 P3 c2 20.6678f
Cc13 P4 c1 20.6678f
Cc14 P4 c2 3.49333f
Cc15 c1 c2 44.0948f
* oxide capacitance and substrate block at each coil node
Cox1 P1 s1 21.2862f
Rsub1 s1 SUB 12490.2
Csub1 s1 SUB 0.53809f
Cox2 P2 s2 21.2862f
Rsub2 s2 SUB 12490.2
Csub2 s2 SUB 0.53809f
Cox3 P3 s3 19.0339f
Rsub3 s3 SUB 13968.2
Csub3 s3 SUB 0.481155f
Cox4 P4 s4 19.0339f
Rsub4 s4 SUB 13968.2
Csub4 s4 SUB 0.481155f
Cox5 c1 s5 38.752f
Rsub5 s5 SUB 6860.8
Csub5 s5 SUB 0.979602f
Cox6 c2 s6 38.752f
Rsub6 s6 SUB 6860.8
Csub6 s6 SUB 0.979602f
.ends fst_thin

* fst_thick: fst transformer model at the thick stack corner, made by novwind.model.fst from build/gds/fst.gds
* k 0.72019 from the Neumann sum over the drawing (closed form 0.81778, not used)
.subckt fst_thick P1 P2 P3 P4 SUB
* coil P1-P3: L_DC 3.6273 nH plus lead 0.069214 nH, R_DC 20.857 ohm
L1a1 P1 n1a 1.73052n
R1ap n1a c1 19.9092
R1as n1a n1as 21.9001
L1a2 n1as c1 0.519156n
L1b1 c1 n1b 1.73052n
R1bp n1b P3 19.9092
R1bs n1b n1bs 21.9001
L1b2 n1bs P3 0.519156n
* coil P2-P4: L_DC 3.6273 nH plus lead 0.069214 nH, R_DC 20.857 ohm
L2a1 P2 n2a 1.73052n
R2ap n2a c2 19.9092
R2as n2a n2as 21.9001
L2a2 n2as c2 0.519156n
L2b1 c2 n2b 1.73052n
R2bp n2b P4 19.9092
R2bs n2b n2bs 21.9001
L2b2 n2bs P4 0.519156n
* every ladder inductor is coupled to its counterpart in the other coil
K1 L1a1 L2a1 0.720193
K2 L1a2 L2a2 0.720193
K3 L1b1 L2b1 0.720193
K4 L1b2 L2b2 0.720193
* capacitance between the coils and within each coil
Cc1 P1 P2 13.9858f
Cc2 P1 P3 2.37592f
Cc3 P1 P4 9.25777f
Cc4 P1 c1 0.106083f
Cc5 P1 c2 9.47228f
Cc6 P2 P3 9.25776f
Cc7 P2 P4 2.37592f
Cc8 P2 c1 9.47228f
Cc9 P2 c2 0.106085f
Cc10 P3 P4 12.6959f
Cc11 P3 c1 2.54317f
Cc12 P3 c2 16.0805f
Cc13 P4 c1 16.0804f
Cc14 P4 c2 2.54317f
Cc15 c1 c2 34.2878f
* oxide capacitance and substrate block at each coil node
Cox1 P1 s1 16.1389f
Rsub1 s1 SUB 12017.9
Csub1 s1 SUB 0.537316f
Cox2 P2 s2 16.1389f
Rsub2 s2 SUB 12017.9
Csub2 s2 SUB 0.537316f
Cox3 P3 s3 14.5772f
Rsub3 s3 SUB 13305.4
Csub3 s3 SUB 0.485323f
Cox4 P4 s4 14.5772f
Rsub4 s4 SUB 13305.4
Csub4 s4 SUB 0.485323f
Cox5 c1 s5 29.3215f
Rsub5 s5 SUB 6614.79
Csub5 s5 SUB 0.976208f
Cox6 c2 s6 29.3215f
Rsub6 s6 SUB 6614.79
Csub6 s6 SUB 0.976208f
.ends fst_thick
