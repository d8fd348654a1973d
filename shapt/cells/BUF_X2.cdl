* BUF_X2: non-inverting data buffer, Y = A: 1x inverter (A -> nA) into 2x inverter (nA -> Y).
* Fingers of the INV_X1 pair; at most 3 output fingers per input finger (shapt/cells/buf.py). Not a clock cell.
.SUBCKT BUF_X2 A Y VDD VSS
* stage 1
MN0 nA A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 nA A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
* stage 2: two fingers
MN1 Y nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 Y nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 Y nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP2 Y nA VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
.ENDS
