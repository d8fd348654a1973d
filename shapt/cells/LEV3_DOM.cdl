* LEV3_DOM: domino LEV3 (eqs. 3-4 in Section 2 of "Design of high-speed low-power parallel-prefix adder trees in nanometer technologies") for the all-domino tree.
*   PP  = P3 P2 P1 P0                 footless domino AND4
*   c8  = G1 + P1 G0                  dynamic node X1 (own pull-down)
*   c12 = G2 + P2 (G1 + P1 G0)        dynamic node X2 (own pull-down)
*   c16 = G3 + P3 (G2 + P2 (G1 + P1 G0))  dynamic node X3, Manchester chain
* (inner chain nodes cannot serve as c8/c12: with inclusive propagate they would
* also discharge backwards through P_i G_i of the bit above.)
* Footless: inputs are domino outputs (low in precharge).  Each X is precharged,
* kept and buffered by an inverter; all outputs rise monotonically in evaluate.  For the paper's eq. 4 (Section 2) the same cell takes G0 = c16 and P0 = PP15.
.SUBCKT LEV3_DOM P0 P1 P2 P3 G0 G1 G2 G3 clk PP c8 c12 c16 VDD VSS
* ---- PP
MPPP xPP clk VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MKPP xPP PP VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MIPPP PP xPP VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MINPP PP xPP VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MS3 xPP P3 s1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MS2 s1 P2 s2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MS1 s2 P1 s3 VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MS0 s3 P0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* ---- c16: Manchester chain X3 - P3 - n1 - P2 - n2 - P1 - n3 - G0 - VSS, G_i from each node
MG3 X3 G3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MT3 X3 P3 n1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MG2 n1 G2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MT2 n1 P2 n2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MG1 n2 G1 VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MT1 n2 P1 n3 VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MG0 n3 G0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* ---- c12: X2 = not(G2 + P2 (G1 + P1 G0)), its own pull-down (no backward path)
MXG2 X2 G2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MXT2 X2 P2 k1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MXG1 k1 G1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MXT1 k1 P1 k0 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MXG0 k0 G0 VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
* ---- c8: X1 = not(G1 + P1 G0)
MYG1 X1 G1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MYT1 X1 P1 j0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MYG0 j0 G0 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
* ---- heads of X1 (c8), X2 (c12), X3 (c16)
MP1 X1 clk VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MK1 X1 c8 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MIP1 c8 X1 VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MIN1 c8 X1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP2 X2 clk VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MK2 X2 c12 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MIP2 c12 X2 VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MIN2 c12 X2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP3 X3 clk VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MK3 X3 c16 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MIP3 c16 X3 VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MIN3 c16 X3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ENDS
