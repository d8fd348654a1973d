* BUF_X8: non-inverting data buffer, Y = A: 3x inverter (A -> nA) into 8x inverter (nA -> Y).
* Fingers of the INV_X1 pair; at most 3 output fingers per input finger (shapt/cells/buf.py). Not a clock cell.
.SUBCKT BUF_X8 A Y VDD VSS
* stage 1: three fingers
MN00 nA A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN01 nA A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN02 nA A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP00 nA A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP01 nA A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP02 nA A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
* stage 2: eight fingers
MN1 Y nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 Y nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 Y nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 Y nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 Y nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN6 Y nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN7 Y nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN8 Y nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 Y nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP2 Y nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP3 Y nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP4 Y nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP5 Y nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP6 Y nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP7 Y nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP8 Y nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
.ENDS
