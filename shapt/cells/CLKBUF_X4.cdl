* CLKBUF_X4: non-inverting clock buffer, 4x inverter (A -> nA) into 16x inverter (nA -> CK).
* FO4 per stage: stage 2 input = 4x stage 1 input; rated load 64 INV_X1 inputs (about 170 fF).
.SUBCKT CLKBUF_X4 A CK VDD VSS
* stage 1: four fingers of the INV_X1 pair
MN00 nA A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN01 nA A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN02 nA A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN03 nA A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP00 nA A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP01 nA A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP02 nA A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP03 nA A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
* stage 2: sixteen fingers
MN1 CK nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 CK nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 CK nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 CK nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 CK nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN6 CK nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN7 CK nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN8 CK nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN9 CK nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN10 CK nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN11 CK nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN12 CK nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN13 CK nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN14 CK nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN15 CK nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN16 CK nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 CK nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP2 CK nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP3 CK nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP4 CK nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP5 CK nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP6 CK nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP7 CK nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP8 CK nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP9 CK nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP10 CK nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP11 CK nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP12 CK nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP13 CK nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP14 CK nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP15 CK nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP16 CK nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
.ENDS
