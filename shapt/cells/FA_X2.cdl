* FA_X2: mirror full adder.  Cob = not(A B + CI (A + B)); Sb = not(A B CI + Cob (A + B + CI));
* CO = not(Cob), S = not(Sb).  Stages N 0.60 / P 0.90; output inverters 0.74 / 1.10 (2 finger(s) each).
.SUBCKT FA_X2 A B CI S CO VDD VSS
* carry, pull-down: (Cob - A - xn - B - VSS) || (Cob - CI - y - (A || B) - VSS)
MNC1 Cob A xn VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNC2 xn B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNC3 Cob CI y VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNC4 y A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNC5 y B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
* carry, pull-up: the mirror image
MPC1 Cob A xp VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MPC2 xp B VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MPC3 Cob CI yp VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MPC4 yp A VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MPC5 yp B VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* sum, pull-down: (Sb - A - u1 - B - u2 - CI - VSS) || (Sb - Cob - z - (A || B || CI) - VSS)
MNS1 Sb A u1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNS2 u1 B u2 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNS3 u2 CI VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNS4 Sb Cob z VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNS5 z A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNS6 z B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNS7 z CI VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
* sum, pull-up: the mirror image
MPS1 Sb A u1p VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MPS2 u1p B u2p VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MPS3 u2p CI VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MPS4 Sb Cob zp VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MPS5 zp A VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MPS6 zp B VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MPS7 zp CI VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* output inverters
MNO1 CO Cob VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNO2 CO Cob VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPO1 CO Cob VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MPO2 CO Cob VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MNO3 S Sb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNO4 S Sb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPO3 S Sb VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MPO4 S Sb VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
.ENDS
