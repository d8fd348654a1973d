* LEV2_DOM_X4: domino LEV2 (Perri et al. eq. 2).
*   GGP = P3 P2 P1 P0                       footless domino AND4 (series stack)
*   GGG = G3 + P3 (G2 + P2 (G1 + P1 G0))    footless domino Manchester OR-AND
* Inputs are LEV1 domino outputs: low in precharge, rising only in evaluate, so
* no foot.  Outputs are low in precharge and rise only in evaluate (monotonic).
* Keeper PMOS on each dynamic node, gate = the output.  Taper 1.5 toward VSS.
* X4: widths from shapt.sizing (every output rated 30 fF, stage effort h = 3):
*   every pull-down device of a node one width (its input C = C_node / h), no taper;
*   a device of width W is W / k in k fingers in the layout.
.SUBCKT LEV2_DOM_X4 P0 P1 P2 P3 G0 G1 G2 G3 clk GGP GGG VDD VSS
MNP0_1 VSS P0 xGGP_3 VSS sg13_lv_nmos w=3.45u l=0.13u ng=1 m=1
MNG0_1 VSS G0 n3 VSS sg13_lv_nmos w=3.45u l=0.13u ng=1 m=1
MNP1_1 xGGP_2 P1 xGGP_3 VSS sg13_lv_nmos w=3.45u l=0.13u ng=1 m=1
MNP1_2 n2 P1 n3 VSS sg13_lv_nmos w=3.45u l=0.13u ng=1 m=1
MNG1_1 VSS G1 n2 VSS sg13_lv_nmos w=3.45u l=0.13u ng=1 m=1
MNP2_1 xGGP_1 P2 xGGP_2 VSS sg13_lv_nmos w=3.45u l=0.13u ng=1 m=1
MNP2_2 n1 P2 n2 VSS sg13_lv_nmos w=3.45u l=0.13u ng=1 m=1
MNG2_1 VSS G2 n1 VSS sg13_lv_nmos w=3.45u l=0.13u ng=1 m=1
MNP3_1 xGGP P3 xGGP_1 VSS sg13_lv_nmos w=3.45u l=0.13u ng=1 m=1
MNP3_2 n1 P3 xGGG VSS sg13_lv_nmos w=3.45u l=0.13u ng=1 m=1
MNG3_1 VSS G3 xGGG VSS sg13_lv_nmos w=3.45u l=0.13u ng=1 m=1
MNxGGP_1 GGP xGGP VSS VSS sg13_lv_nmos w=1.40u l=0.13u ng=1 m=1
MNxGGG_1 GGG xGGG VSS VSS sg13_lv_nmos w=1.40u l=0.13u ng=1 m=1
MPxGGP_1 GGP xGGP VDD VDD sg13_lv_pmos w=5.55u l=0.13u ng=1 m=1
MPclk_1 VDD clk xGGP VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPGGP_1 VDD GGP xGGP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPxGGG_1 GGG xGGG VDD VDD sg13_lv_pmos w=5.55u l=0.13u ng=1 m=1
MPclk_2 VDD clk xGGG VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPGGG_1 VDD GGG xGGG VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ENDS
