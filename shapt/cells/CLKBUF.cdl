* CLKBUF: non-inverting clock buffer, 1x inverter (A -> nA) into 4x inverter (nA -> CK).
* FO4 per stage: stage 2 input = 4x stage 1 input; rated load 16 INV_X1 inputs.
.SUBCKT CLKBUF A CK VDD VSS
* stage 1
MN0 nA A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 nA A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
* stage 2: four fingers
MN1 CK nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 CK nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 CK nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 CK nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 CK nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP2 CK nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP3 CK nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP4 CK nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
.ENDS
