* DOM_OR2: footed domino OR2 (Fig. 2a in Section 3.1 of "Design of high-speed low-power parallel-prefix adder trees in nanometer technologies").
* clk low: MP0 precharges X high, Z low.  clk high: X falls if A or B is high.
* Z = A | B during evaluate; Z only rises in evaluate (monotonic), so it may feed
* another domino stage.  MP1 is the keeper (gate Z): holds X high against leakage.
.SUBCKT DOM_OR2 A B clk Z VDD VSS
MP0 X clk VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP1 X Z VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MNA X A F VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNB X B F VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNF F clk VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
* output inverter
MP2 Z X VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN2 Z X VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
.ENDS
