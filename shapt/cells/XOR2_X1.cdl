* XOR2_X1: Y = A xor B.  NOR2 (nx = not(A + B)) into AOI21 (Y = not(nx + A B)).
* Every device the full row height (N 0.74, P 1.16); B at the output end of both series pairs.
.SUBCKT XOR2_X1 A B Y VDD VSS
* NOR2: parallel N, series P (nx - B - np - A - VDD)
MN1 nx A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 nx B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 nx B np VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MP2 np A VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
* AOI21: N nx || (Y - B - sn - A - VSS); P nx (VDD - m) then A || B (m - Y)
MN3 Y nx VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 Y B sn VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 sn A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 m nx VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MP4 Y A m VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MP5 Y B m VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
.ENDS
