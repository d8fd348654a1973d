* XOR2_X1: Y = A xor B.  Transmission-gate multiplexer on B: Y = B ? nA : bA, nA = not A,
* bA = not nA, nB = not B.  A's inverters and TG2 N 0.74 / P 1.16, B's inverter and TG1 0.46 / 0.72.
.SUBCKT XOR2_X1 A B Y VDD VSS
* B's inverter: nB = not B
MN1 nB B VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MP1 nB B VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
* A's inverter: nA = not A
MN2 nA A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 nA A VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
* TG1: nA to Y when B = 1
MN3 Y B nA VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MP3 Y nB nA VDD sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
* TG2: bA to Y when B = 0
MN4 Y nB bA VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP4 Y B bA VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
* nA's inverter: bA = not nA
MN5 bA nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP5 bA nA VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
.ENDS
