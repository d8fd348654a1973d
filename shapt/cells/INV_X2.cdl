* INV_X2: two fingers of the INV_X1 pair
.SUBCKT INV_X2 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP1 Y A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
.ENDS
