* DOM_AND2: footed domino AND2 (Fig. 2b in Section 3.1 of "Design of high-speed low-power parallel-prefix adder trees in nanometer technologies").
* clk low: MP0 precharges X high, Z low.  clk high: X falls if A and B are high.
* Z = A & B during evaluate; monotonically rising in evaluate.  MP1 is the keeper.
.SUBCKT DOM_AND2 A B clk Z VDD VSS
MP0 X clk VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP1 X Z VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MNF n1 clk VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNA n2 A n1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNB X B n2 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
* output inverter
MP2 Z X VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN2 Z X VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
.ENDS
