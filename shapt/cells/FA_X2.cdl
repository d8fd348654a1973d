* FA_X2: mirror full adder.  Cob = not(A B + CI (A + B)); Sb = not(A B CI + Cob (A + B + CI));
* CO = not(Cob), S = not(Sb).  Carry stage in 4 fingers (y, yp shared), sum stage in 2 (z, zp
* shared), S inverter 2 fingers; every device N 0.74 / P 1.16, the CO inverter one finger.
.SUBCKT FA_X2 A B CI S CO VDD VSS
* carry finger 1, pull-down: (Cob - A - xn1 - B - VSS) || (Cob - CI - y - (A || B) - VSS)
MNC1 Cob A xn1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNC2 xn1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNC3 Cob CI y VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNC4 y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNC5 y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* carry finger 1, pull-up: the mirror image
MPC1 Cob A xp1 VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPC2 xp1 B VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPC3 Cob CI yp VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPC4 yp A VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPC5 yp B VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
* carry finger 2
MNC6 Cob A xn2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNC7 xn2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNC8 Cob CI y VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNC9 y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNC10 y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPC6 Cob A xp2 VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPC7 xp2 B VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPC8 Cob CI yp VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPC9 yp A VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPC10 yp B VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
* carry finger 3
MNC11 Cob A xn3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNC12 xn3 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNC13 Cob CI y VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNC14 y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNC15 y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPC11 Cob A xp3 VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPC12 xp3 B VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPC13 Cob CI yp VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPC14 yp A VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPC15 yp B VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
* carry finger 4
MNC16 Cob A xn4 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNC17 xn4 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNC18 Cob CI y VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNC19 y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNC20 y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPC16 Cob A xp4 VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPC17 xp4 B VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPC18 Cob CI yp VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPC19 yp A VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPC20 yp B VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
* sum finger 1, pull-down: (Sb - A - u1 - B - u2 - CI - VSS) || (Sb - Cob - z - (A || B || CI) - VSS)
MNS1 Sb A u1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNS2 u1 B u2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNS3 u2 CI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNS4 Sb Cob z VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNS5 z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNS6 z B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNS7 z CI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* sum finger 1, pull-up: the mirror image
MPS1 Sb A u1p VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPS2 u1p B u2p VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPS3 u2p CI VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPS4 Sb Cob zp VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPS5 zp A VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPS6 zp B VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPS7 zp CI VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
* sum finger 2 (its own 3-series nodes u3 u4 / u3p u4p; z, zp shared)
MNS8 Sb A u3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNS9 u3 B u4 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNS10 u4 CI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNS11 Sb Cob z VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNS12 z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNS13 z B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNS14 z CI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPS8 Sb A u3p VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPS9 u3p B u4p VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPS10 u4p CI VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPS11 Sb Cob zp VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPS12 zp A VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPS13 zp B VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPS14 zp CI VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
* output inverters: CO one finger, S two
MNO1 CO Cob VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPO1 CO Cob VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MNO2 S Sb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNO3 S Sb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPO2 S Sb VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MPO3 S Sb VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
.ENDS
