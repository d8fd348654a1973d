* LEV3_DOM_X4: domino LEV3 (eqs. 3-4 in Section 2 of "Design of high-speed low-power parallel-prefix adder trees in nanometer technologies") for the all-domino tree.
*   PP  = P3 P2 P1 P0                 footless domino AND4
*   c8  = G1 + P1 G0                  dynamic node X1 (own pull-down)
*   c12 = G2 + P2 (G1 + P1 G0)        dynamic node X2 (own pull-down)
*   c16 = G3 + P3 (G2 + P2 (G1 + P1 G0))  dynamic node X3, Manchester chain
* (inner chain nodes cannot serve as c8/c12: with inclusive propagate they would
* also discharge backwards through P_i G_i of the bit above.)
* Footless: inputs are domino outputs (low in precharge).  Each X is precharged,
* kept and buffered by an inverter; all outputs rise monotonically in evaluate.  For the paper's eq. 4 (Section 2) the same cell takes G0 = c16 and P0 = PP15.
* X4: widths from shapt.sizing (every output rated 30 fF, stage effort h = 3):
*   every pull-down device of a node one width (its input C = C_node / h), no taper;
*   a device of width W is k fingers of W / k, one line each (M..._<i>f<j>).
.SUBCKT LEV3_DOM_X4 P0 P1 P2 P3 G0 G1 G2 G3 clk PP c8 c12 c16 VDD VSS
MNP1_1f1 xPP_2 P1 xPP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_1f2 xPP_2 P1 xPP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_1f3 xPP_2 P1 xPP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_1f4 xPP_2 P1 xPP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_1f5 xPP_2 P1 xPP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP0_1f1 VSS P0 xPP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP0_1f2 VSS P0 xPP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP0_1f3 VSS P0 xPP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP0_1f4 VSS P0 xPP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP0_1f5 VSS P0 xPP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG0_1f1 VSS G0 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG0_1f2 VSS G0 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG0_1f3 VSS G0 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG0_1f4 VSS G0 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG0_1f5 VSS G0 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNX1_1f1 VSS X1 c8 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNX1_1f2 VSS X1 c8 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNX1_1f3 VSS X1 c8 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNX1_1f4 VSS X1 c8 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNX1_1f5 VSS X1 c8 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNG0_2 VSS G0 n48_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_2 X1 P1 n48_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG1_1f1 VSS G1 X1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG1_1f2 VSS G1 X1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG1_1f3 VSS G1 X1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG1_1f4 VSS G1 X1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG1_1f5 VSS G1 X1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG0_3 VSS G0 n54_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_3 X1 P1 n54_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG0_4 VSS G0 n60_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_4 X1 P1 n60_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG0_5 VSS G0 n66_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_5 X1 P1 n66_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG0_6 VSS G0 n72_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_6 X1 P1 n72_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNX2_1f1 VSS X2 c12 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNX2_1f2 VSS X2 c12 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNX2_1f3 VSS X2 c12 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNX2_1f4 VSS X2 c12 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNX2_1f5 VSS X2 c12 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNG1_2f1 VSS G1 k1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG1_2f2 VSS G1 k1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG1_2f3 VSS G1 k1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG1_2f4 VSS G1 k1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG1_2f5 VSS G1 k1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_7 k1 P1 n96_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG0_7 VSS G0 n96_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_8 k1 P1 n102_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG0_8 VSS G0 n102_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_9 k1 P1 n108_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG0_9 VSS G0 n108_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_10 k1 P1 n114_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG0_10 VSS G0 n114_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_11 k1 P1 n120_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG0_11 VSS G0 n120_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG2_1f1 VSS G2 X2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG2_1f2 VSS G2 X2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG2_1f3 VSS G2 X2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG2_1f4 VSS G2 X2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG2_1f5 VSS G2 X2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_1f1 X2 P2 k1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_1f2 X2 P2 k1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_1f3 X2 P2 k1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_1f4 X2 P2 k1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_1f5 X2 P2 k1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_12f1 n2 P1 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_12f2 n2 P1 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_12f3 n2 P1 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_12f4 n2 P1 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_12f5 n2 P1 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG1_3f1 VSS G1 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG1_3f2 VSS G1 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG1_3f3 VSS G1 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG1_3f4 VSS G1 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG1_3f5 VSS G1 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG2_2f1 VSS G2 n1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG2_2f2 VSS G2 n1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG2_2f3 VSS G2 n1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG2_2f4 VSS G2 n1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG2_2f5 VSS G2 n1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_2f1 n1 P2 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_2f2 n1 P2 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_2f3 n1 P2 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_2f4 n1 P2 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_2f5 n1 P2 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_3f1 xPP_1 P2 xPP_2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_3f2 xPP_1 P2 xPP_2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_3f3 xPP_1 P2 xPP_2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_3f4 xPP_1 P2 xPP_2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_3f5 xPP_1 P2 xPP_2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP3_1f1 xPP P3 xPP_1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP3_1f2 xPP P3 xPP_1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP3_1f3 xPP P3 xPP_1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP3_1f4 xPP P3 xPP_1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP3_1f5 xPP P3 xPP_1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP3_2f1 X3 P3 n1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP3_2f2 X3 P3 n1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP3_2f3 X3 P3 n1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP3_2f4 X3 P3 n1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP3_2f5 X3 P3 n1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG3_1f1 VSS G3 X3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG3_1f2 VSS G3 X3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG3_1f3 VSS G3 X3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG3_1f4 VSS G3 X3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG3_1f5 VSS G3 X3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNX3_1f1 VSS X3 c16 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNX3_1f2 VSS X3 c16 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNX3_1f3 VSS X3 c16 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNX3_1f4 VSS X3 c16 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNX3_1f5 VSS X3 c16 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNxPP_1f1 PP xPP VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNxPP_1f2 PP xPP VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNxPP_1f3 PP xPP VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNxPP_1f4 PP xPP VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNxPP_1f5 PP xPP VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MPX1_1f1 VDD X1 c8 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPX1_1f2 VDD X1 c8 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPX1_1f3 VDD X1 c8 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPX1_1f4 VDD X1 c8 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPX1_1f5 VDD X1 c8 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPclk_1 VDD clk X1 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPc8_1 VDD c8 X1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPX2_1f1 VDD X2 c12 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPX2_1f2 VDD X2 c12 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPX2_1f3 VDD X2 c12 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPX2_1f4 VDD X2 c12 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPX2_1f5 VDD X2 c12 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPclk_2 VDD clk X2 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPc12_1 VDD c12 X2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPclk_3 VDD clk xPP_1 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPclk_4 VDD clk n1 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPX3_1f1 VDD X3 c16 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPX3_1f2 VDD X3 c16 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPX3_1f3 VDD X3 c16 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPX3_1f4 VDD X3 c16 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPX3_1f5 VDD X3 c16 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPclk_5 VDD clk X3 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPc16_1 VDD c16 X3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPxPP_1f1 PP xPP VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPxPP_1f2 PP xPP VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPxPP_1f3 PP xPP VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPxPP_1f4 PP xPP VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPxPP_1f5 PP xPP VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPclk_6 VDD clk xPP VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPPP_1 VDD PP xPP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ENDS
