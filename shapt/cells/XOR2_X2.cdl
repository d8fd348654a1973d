* XOR2_X2: Y = A xor B.  Two copies of XOR2_X1 in parallel (inputs and output shared, each
* copy's inner nets nA_k, bA_k, nB_k its own): Y = B ? nA : bA.  A's inverters and TG2 N 0.74 / P 1.16,
* B's inverters and TG1 0.46 / 0.72.
.SUBCKT XOR2_X2 A B Y VDD VSS
* copy 1
MN1 nB_1 B VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MP1 nB_1 B VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
MN2 nA_1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 nA_1 A VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MN3 Y B nA_1 VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MP3 Y nB_1 nA_1 VDD sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
MN4 Y nB_1 bA_1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP4 Y B bA_1 VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MN5 bA_1 nA_1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP5 bA_1 nA_1 VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
* copy 2
MN6 nB_2 B VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MP6 nB_2 B VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
MN7 nA_2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP7 nA_2 A VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MN8 Y B nA_2 VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MP8 Y nB_2 nA_2 VDD sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
MN9 Y nB_2 bA_2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP9 Y B bA_2 VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MN10 bA_2 nA_2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP10 bA_2 nA_2 VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
.ENDS
