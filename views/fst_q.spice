* fst_q SPICE view, written by python3 -m novwind.views.spice from build/gds/fst_q.gds; do not edit
* one subcircuit per stack corner: fst_q_nominal, fst_q_thin, fst_q_thick; ports P1 P2 P3 P4 and the substrate SUB

* fst_q_nominal: fst transformer model at the nominal stack corner, made by novwind.model.fst from build/gds/fst_q.gds
* k 0.77851 from the Neumann sum over the drawing (closed form 0.84642, not used)
.subckt fst_q_nominal P1 P2 P3 P4 SUB
* coil P1-P3: L_DC 2.9237 nH plus lead 0.079042 nH, R_DC 20.406 ohm
L1a1 P1 n1a 1.40573n
R1ap n1a c1 19.4781
R1as n1a n1as 21.4259
L1a2 n1as c1 0.421719n
L1b1 c1 n1b 1.40573n
R1bp n1b P3 19.4781
R1bs n1b n1bs 21.4259
L1b2 n1bs P3 0.421719n
* coil P2-P4: L_DC 2.9237 nH plus lead 0.079042 nH, R_DC 20.406 ohm
L2a1 P2 n2a 1.40573n
R2ap n2a c2 19.4781
R2as n2a n2as 21.4259
L2a2 n2as c2 0.421719n
L2b1 c2 n2b 1.40573n
R2bp n2b P4 19.4781
R2bs n2b n2bs 21.4259
L2b2 n2bs P4 0.421719n
* every ladder inductor is coupled to its counterpart in the other coil
K1 L1a1 L2a1 0.778507
K2 L1a2 L2a2 0.778507
K3 L1b1 L2b1 0.778507
K4 L1b2 L2b2 0.778507
* capacitance between the coils and within each coil
Cc1 P1 P2 16.3508f
Cc2 P1 P3 2.91248f
Cc3 P1 P4 14.7335f
Cc4 P1 c1 0.161184f
Cc5 P1 c2 12.6828f
Cc6 P2 P3 14.7334f
Cc7 P2 P4 2.91248f
Cc8 P2 c1 12.6828f
Cc9 P2 c2 0.161184f
Cc10 P3 P4 13.617f
Cc11 P3 c1 3.76002f
Cc12 P3 c2 20.7213f
Cc13 P4 c1 20.7213f
Cc14 P4 c2 3.76002f
Cc15 c1 c2 41.1045f
* oxide capacitance and substrate block at each coil node
Cox1 P1 s1 23.3102f
Rsub1 s1 SUB 10151.8
Csub1 s1 SUB 0.681618f
Cox2 P2 s2 23.3102f
Rsub2 s2 SUB 10151.8
Csub2 s2 SUB 0.681618f
Cox3 P3 s3 20.3625f
Rsub3 s3 SUB 11621.4
Csub3 s3 SUB 0.595424f
Cox4 P4 s4 20.3625f
Rsub4 s4 SUB 11621.4
Csub4 s4 SUB 0.595424f
Cox5 c1 s5 42.0725f
Rsub5 s5 SUB 5624.6
Csub5 s5 SUB 1.23025f
Cox6 c2 s6 42.0725f
Rsub6 s6 SUB 5624.6
Csub6 s6 SUB 1.23025f
.ends fst_q_nominal

* fst_q_thin: fst transformer model at the thin stack corner, made by novwind.model.fst from build/gds/fst_q.gds
* k 0.80617 from the Neumann sum over the drawing (closed form 0.85599, not used)
.subckt fst_q_thin P1 P2 P3 P4 SUB
* coil P1-P3: L_DC 2.9237 nH plus lead 0.079419 nH, R_DC 27.408 ohm
L1a1 P1 n1a 1.40591n
R1ap n1a c1 26.1617
R1as n1a n1as 28.7779
L1a2 n1as c1 0.421772n
L1b1 c1 n1b 1.40591n
R1bp n1b P3 26.1617
R1bs n1b n1bs 28.7779
L1b2 n1bs P3 0.421772n
* coil P2-P4: L_DC 2.9237 nH plus lead 0.079419 nH, R_DC 27.408 ohm
L2a1 P2 n2a 1.40591n
R2ap n2a c2 26.1617
R2as n2a n2as 28.7779
L2a2 n2as c2 0.421772n
L2b1 c2 n2b 1.40591n
R2bp n2b P4 26.1617
R2bs n2b n2bs 28.7779
L2b2 n2bs P4 0.421772n
* every ladder inductor is coupled to its counterpart in the other coil
K1 L1a1 L2a1 0.806166
K2 L1a2 L2a2 0.806166
K3 L1b1 L2b1 0.806166
K4 L1b2 L2b2 0.806166
* capacitance between the coils and within each coil
Cc1 P1 P2 18.3992f
Cc2 P1 P3 3.37579f
Cc3 P1 P4 16.6053f
Cc4 P1 c1 0.186824f
Cc5 P1 c2 14.2729f
Cc6 P2 P3 16.6053f
Cc7 P2 P4 3.37579f
Cc8 P2 c1 14.2729f
Cc9 P2 c2 0.186824f
Cc10 P3 P4 15.3229f
Cc11 P3 c1 4.35815f
Cc12 P3 c2 23.3339f
Cc13 P4 c1 23.3339f
Cc14 P4 c2 4.35815f
Cc15 c1 c2 46.2565f
* oxide capacitance and substrate block at each coil node
Cox1 P1 s1 24.5951f
Rsub1 s1 SUB 10260.9
Csub1 s1 SUB 0.685484f
Cox2 P2 s2 24.5951f
Rsub2 s2 SUB 10260.9
Csub2 s2 SUB 0.685484f
Cox3 P3 s3 21.032f
Rsub3 s3 SUB 11999.3
Csub3 s3 SUB 0.586177f
Cox4 P4 s4 21.032f
Rsub4 s4 SUB 11999.3
Csub4 s4 SUB 0.586177f
Cox5 c1 s5 44.3342f
Rsub5 s5 SUB 5692.39
Csub5 s5 SUB 1.23563f
Cox6 c2 s6 44.3342f
Rsub6 s6 SUB 5692.39
Csub6 s6 SUB 1.23563f
.ends fst_q_thin

* fst_q_thick: fst transformer model at the thick stack corner, made by novwind.model.fst from build/gds/fst_q.gds
* k 0.73796 from the Neumann sum over the drawing (closed form 0.83089, not used)
.subckt fst_q_thick P1 P2 P3 P4 SUB
* coil P1-P3: L_DC 2.9237 nH plus lead 0.07883 nH, R_DC 15.115 ohm
L1a1 P1 n1a 1.40563n
R1ap n1a c1 14.4277
R1as n1a n1as 15.8705
L1a2 n1as c1 0.42169n
L1b1 c1 n1b 1.40563n
R1bp n1b P3 14.4277
R1bs n1b n1bs 15.8705
L1b2 n1bs P3 0.42169n
* coil P2-P4: L_DC 2.9237 nH plus lead 0.07883 nH, R_DC 15.115 ohm
L2a1 P2 n2a 1.40563n
R2ap n2a c2 14.4277
R2as n2a n2as 15.8705
L2a2 n2as c2 0.42169n
L2b1 c2 n2b 1.40563n
R2bp n2b P4 14.4277
R2bs n2b n2bs 15.8705
L2b2 n2bs P4 0.42169n
* every ladder inductor is coupled to its counterpart in the other coil
K1 L1a1 L2a1 0.737959
K2 L1a2 L2a2 0.737959
K3 L1b1 L2b1 0.737959
K4 L1b2 L2b2 0.737959
* capacitance between the coils and within each coil
Cc1 P1 P2 14.1977f
Cc2 P1 P3 2.43327f
Cc3 P1 P4 12.846f
Cc4 P1 c1 0.134663f
Cc5 P1 c2 11.0152f
Cc6 P2 P3 12.8459f
Cc7 P2 P4 2.43327f
Cc8 P2 c1 11.0152f
Cc9 P2 c2 0.134663f
Cc10 P3 P4 11.8239f
Cc11 P3 c1 3.14136f
Cc12 P3 c2 18.0263f
Cc13 P4 c1 18.0263f
Cc14 P4 c2 3.14136f
Cc15 c1 c2 35.6967f
* oxide capacitance and substrate block at each coil node
Cox1 P1 s1 19.9874f
Rsub1 s1 SUB 9933.79
Csub1 s1 SUB 0.680864f
Cox2 P2 s2 19.9874f
Rsub2 s2 SUB 9933.79
Csub2 s2 SUB 0.680864f
Cox3 P3 s3 17.5621f
Rsub3 s3 SUB 11305.6
Csub3 s3 SUB 0.598247f
Cox4 P4 s4 17.5621f
Rsub4 s4 SUB 11305.6
Csub4 s4 SUB 0.598247f
Cox5 c1 s5 36.0544f
Rsub5 s5 SUB 5506.98
Csub5 s5 SUB 1.22818f
Cox6 c2 s6 36.0544f
Rsub6 s6 SUB 5506.98
Csub6 s6 SUB 1.22818f
.ends fst_q_thick
