* XOR2_X2: Y = A xor B.  Two copies of XOR2_X1 in parallel: NOR2 (nx = not(A + B)) into
* AOI21 (Y = not(nx + A B)), nx and the AOI's P node m shared.  N 0.74, P 1.16.
.SUBCKT XOR2_X2 A B Y VDD VSS
* NOR2, copy 1: parallel N, series P (nx - B - np1 - A - VDD)
MN1 nx A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 nx B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 nx B np1 VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MP2 np1 A VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
* AOI21, copy 1: N nx || (Y - B - sn1 - A - VSS); P nx (VDD - m) then A || B (m - Y)
MN3 Y nx VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 Y B sn1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 sn1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 m nx VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MP4 Y A m VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MP5 Y B m VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
* AOI21, copy 2
MN6 Y nx VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN7 Y B sn2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN8 sn2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP6 m nx VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MP7 Y A m VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MP8 Y B m VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
* NOR2, copy 2 (nx - B - np2 - A - VDD)
MN9 nx A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN10 nx B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP9 nx B np2 VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MP10 np2 A VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
.ENDS
