* XOR2_X2: Y = A xor B.  NOR2 (nx = not(A + B)) into an AOI21 (Y = not(nx + A B))
* of two fingers; the NOR is wider (it drives both).
.SUBCKT XOR2_X2 A B Y VDD VSS
* NOR2: parallel N, series P (nx - B - np - A - VDD)
MN1 nx A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN2 nx B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP1 nx B np VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MP2 np A VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
* AOI21 finger 1
MN3 Y nx VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN4 Y A sn1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 sn1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 m nx VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP4 Y A m VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP5 Y B m VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
* AOI21 finger 2 (shares the P node m)
MN6 Y nx VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN7 Y A sn2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN8 sn2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP6 m nx VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP7 Y A m VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP8 Y B m VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
.ENDS
