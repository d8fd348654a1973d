* LEV2_DOM_X4: domino LEV2 (eq. 2 in Section 2 of "Design of high-speed low-power parallel-prefix adder trees in nanometer technologies").
*   GGP = P3 P2 P1 P0                       footless domino AND4 (series stack)
*   GGG = G3 + P3 (G2 + P2 (G1 + P1 G0))    footless domino Manchester OR-AND
* Inputs are LEV1 domino outputs: low in precharge, rising only in evaluate, so
* no foot.  Outputs are low in precharge and rise only in evaluate (monotonic).
* Keeper PMOS on each dynamic node, gate = the output.  Taper 1.5 toward VSS.
* X4: widths from shapt.sizing (every output rated 30 fF, stage effort h = 3):
*   every pull-down device of a node one width (its input C = C_node / h), no taper;
*   a device of width W is k fingers of W / k, one line each (M..._<i>f<j>).
.SUBCKT LEV2_DOM_X4 P0 P1 P2 P3 G0 G1 G2 G3 clk GGP GGG VDD VSS
MNP0_1f1 VSS P0 xGGP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP0_1f2 VSS P0 xGGP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP0_1f3 VSS P0 xGGP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP0_1f4 VSS P0 xGGP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP0_1f5 VSS P0 xGGP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG0_1f1 VSS G0 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG0_1f2 VSS G0 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG0_1f3 VSS G0 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG0_1f4 VSS G0 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG0_1f5 VSS G0 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_1f1 xGGP_2 P1 xGGP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_1f2 xGGP_2 P1 xGGP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_1f3 xGGP_2 P1 xGGP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_1f4 xGGP_2 P1 xGGP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_1f5 xGGP_2 P1 xGGP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_2f1 n2 P1 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_2f2 n2 P1 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_2f3 n2 P1 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_2f4 n2 P1 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_2f5 n2 P1 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG1_1f1 VSS G1 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG1_1f2 VSS G1 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG1_1f3 VSS G1 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG1_1f4 VSS G1 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG1_1f5 VSS G1 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_1f1 xGGP_1 P2 xGGP_2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_1f2 xGGP_1 P2 xGGP_2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_1f3 xGGP_1 P2 xGGP_2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_1f4 xGGP_1 P2 xGGP_2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_1f5 xGGP_1 P2 xGGP_2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_2f1 n1 P2 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_2f2 n1 P2 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_2f3 n1 P2 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_2f4 n1 P2 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_2f5 n1 P2 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG2_1f1 VSS G2 n1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG2_1f2 VSS G2 n1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG2_1f3 VSS G2 n1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG2_1f4 VSS G2 n1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG2_1f5 VSS G2 n1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP3_1f1 xGGP P3 xGGP_1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP3_1f2 xGGP P3 xGGP_1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP3_1f3 xGGP P3 xGGP_1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP3_1f4 xGGP P3 xGGP_1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP3_1f5 xGGP P3 xGGP_1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP3_2f1 n1 P3 xGGG VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP3_2f2 n1 P3 xGGG VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP3_2f3 n1 P3 xGGG VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP3_2f4 n1 P3 xGGG VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP3_2f5 n1 P3 xGGG VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG3_1f1 VSS G3 xGGG VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG3_1f2 VSS G3 xGGG VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG3_1f3 VSS G3 xGGG VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG3_1f4 VSS G3 xGGG VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG3_1f5 VSS G3 xGGG VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNxGGP_1f1 GGP xGGP VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNxGGP_1f2 GGP xGGP VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNxGGP_1f3 GGP xGGP VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNxGGP_1f4 GGP xGGP VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNxGGP_1f5 GGP xGGP VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNxGGG_1f1 GGG xGGG VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNxGGG_1f2 GGG xGGG VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNxGGG_1f3 GGG xGGG VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNxGGG_1f4 GGG xGGG VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNxGGG_1f5 GGG xGGG VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MPxGGP_1f1 GGP xGGP VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPxGGP_1f2 GGP xGGP VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPxGGP_1f3 GGP xGGP VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPxGGP_1f4 GGP xGGP VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPxGGP_1f5 GGP xGGP VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPclk_1 VDD clk xGGP VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPGGP_1 VDD GGP xGGP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPxGGG_1f1 GGG xGGG VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPxGGG_1f2 GGG xGGG VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPxGGG_1f3 GGG xGGG VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPxGGG_1f4 GGG xGGG VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPxGGG_1f5 GGG xGGG VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPclk_2 VDD clk xGGG VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPGGG_1 VDD GGG xGGG VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ENDS
