* LEV1_DOM_X4: conventional domino LEV1 of a radix-4 tree (eq. 1 in Section 2 of "Design of high-speed low-power parallel-prefix adder trees in nanometer technologies").
*   p_i = a_i | b_i, g_i = a_i & b_i        footed domino OR2 / AND2 (operand inputs)
*   GP  = p3 p2 p1 p0                       footless domino AND4 (series stack)
*   GG  = g3 + p3 (g2 + p2 (g1 + p1 g0))    footless domino Manchester OR-AND
* Every dynamic node x* is precharged high by clk low, held by a keeper PMOS
* (gate = the gate's own output) and drives an output inverter.  All outputs
* p_i, g_i, GP, GG are low in precharge and only rise during evaluate
* (monotonic), so p_i/g_i may feed the footless GP/GG gates and GP/GG may feed
* the next domino level.  Stack widths taper by 1.5 toward VSS.
* X4: widths from shapt.sizing (every output rated 30 fF, stage effort h = 3):
*   every pull-down device of a node one width (its input C = C_node / h), no taper;
*   a device of width W is k fingers of W / k, one line each (M..._<i>f<j>).
.SUBCKT LEV1_DOM_X4 a0 a1 a2 a3 b0 b1 b2 b3 clk GP GG VDD VSS
MNxp0_1f1 VSS xp0 p0 VSS sg13_lv_nmos w=0.23u l=0.13u ng=1 m=1
MNxp0_1f2 VSS xp0 p0 VSS sg13_lv_nmos w=0.23u l=0.13u ng=1 m=1
MNclk_1f1 F_xp0 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNclk_1f2 F_xp0 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNclk_1f3 F_xp0 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNclk_1f4 F_xp0 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNclk_1f5 F_xp0 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNclk_1f6 F_xp0 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNa0_1f1 F_xp0 a0 xp0 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNa0_1f2 F_xp0 a0 xp0 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNa0_1f3 F_xp0 a0 xp0 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNb0_1f1 F_xp0 b0 xp0 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNb0_1f2 F_xp0 b0 xp0 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNb0_1f3 F_xp0 b0 xp0 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNxg0_1f1 VSS xg0 g0 VSS sg13_lv_nmos w=0.23u l=0.13u ng=1 m=1
MNxg0_1f2 VSS xg0 g0 VSS sg13_lv_nmos w=0.23u l=0.13u ng=1 m=1
MNclk_2f1 F_xg0 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNclk_2f2 F_xg0 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNclk_2f3 F_xg0 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNclk_2f4 F_xg0 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNclk_2f5 F_xg0 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNclk_2f6 F_xg0 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNa0_2 F_xg0 a0 n56_ VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNb0_2 n56_ b0 xg0 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNb0_3 n60_ b0 xg0 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNa0_3 F_xg0 a0 n60_ VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNa0_4 F_xg0 a0 n64_ VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNb0_4 n64_ b0 xg0 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNp0_1f1 VSS p0 xGP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp0_1f2 VSS p0 xGP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp0_1f3 VSS p0 xGP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp0_1f4 VSS p0 xGP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp0_1f5 VSS p0 xGP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNg0_1f1 VSS g0 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNg0_1f2 VSS g0 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNg0_1f3 VSS g0 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNg0_1f4 VSS g0 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNg0_1f5 VSS g0 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNxp1_1f1 VSS xp1 p1 VSS sg13_lv_nmos w=0.23u l=0.13u ng=1 m=1
MNxp1_1f2 VSS xp1 p1 VSS sg13_lv_nmos w=0.23u l=0.13u ng=1 m=1
MNxp1_1f3 VSS xp1 p1 VSS sg13_lv_nmos w=0.23u l=0.13u ng=1 m=1
MNclk_3f1 F_xp1 clk VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MNclk_3f2 F_xp1 clk VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MNclk_3f3 F_xp1 clk VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MNclk_3f4 F_xp1 clk VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MNclk_3f5 F_xp1 clk VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MNclk_3f6 F_xp1 clk VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MNclk_3f7 F_xp1 clk VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MNa1_1f1 F_xp1 a1 xp1 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MNa1_1f2 F_xp1 a1 xp1 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MNa1_1f3 F_xp1 a1 xp1 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MNa1_1f4 F_xp1 a1 xp1 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MNb1_1f1 F_xp1 b1 xp1 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MNb1_1f2 F_xp1 b1 xp1 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MNb1_1f3 F_xp1 b1 xp1 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MNb1_1f4 F_xp1 b1 xp1 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MNxg1_1f1 VSS xg1 g1 VSS sg13_lv_nmos w=0.23u l=0.13u ng=1 m=1
MNxg1_1f2 VSS xg1 g1 VSS sg13_lv_nmos w=0.23u l=0.13u ng=1 m=1
MNclk_4f1 F_xg1 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNclk_4f2 F_xg1 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNclk_4f3 F_xg1 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNclk_4f4 F_xg1 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNclk_4f5 F_xg1 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNclk_4f6 F_xg1 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNa1_2 F_xg1 a1 n160_ VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNb1_2 n160_ b1 xg1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNb1_3 n164_ b1 xg1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNa1_3 F_xg1 a1 n164_ VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNa1_4 F_xg1 a1 n168_ VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNb1_4 n168_ b1 xg1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNp1_1f1 xGP_2 p1 xGP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp1_1f2 xGP_2 p1 xGP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp1_1f3 xGP_2 p1 xGP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp1_1f4 xGP_2 p1 xGP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp1_1f5 xGP_2 p1 xGP_3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp1_2f1 n2 p1 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp1_2f2 n2 p1 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp1_2f3 n2 p1 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp1_2f4 n2 p1 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp1_2f5 n2 p1 n3 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNg1_1f1 VSS g1 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNg1_1f2 VSS g1 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNg1_1f3 VSS g1 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNg1_1f4 VSS g1 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNg1_1f5 VSS g1 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNxp2_1f1 VSS xp2 p2 VSS sg13_lv_nmos w=0.23u l=0.13u ng=1 m=1
MNxp2_1f2 VSS xp2 p2 VSS sg13_lv_nmos w=0.23u l=0.13u ng=1 m=1
MNxp2_1f3 VSS xp2 p2 VSS sg13_lv_nmos w=0.23u l=0.13u ng=1 m=1
MNclk_5f1 F_xp2 clk VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MNclk_5f2 F_xp2 clk VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MNclk_5f3 F_xp2 clk VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MNclk_5f4 F_xp2 clk VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MNclk_5f5 F_xp2 clk VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MNclk_5f6 F_xp2 clk VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MNclk_5f7 F_xp2 clk VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MNa2_1f1 F_xp2 a2 xp2 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MNa2_1f2 F_xp2 a2 xp2 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MNa2_1f3 F_xp2 a2 xp2 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MNa2_1f4 F_xp2 a2 xp2 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MNb2_1f1 F_xp2 b2 xp2 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MNb2_1f2 F_xp2 b2 xp2 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MNb2_1f3 F_xp2 b2 xp2 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MNb2_1f4 F_xp2 b2 xp2 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MNxg2_1f1 VSS xg2 g2 VSS sg13_lv_nmos w=0.23u l=0.13u ng=1 m=1
MNxg2_1f2 VSS xg2 g2 VSS sg13_lv_nmos w=0.23u l=0.13u ng=1 m=1
MNclk_6f1 F_xg2 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNclk_6f2 F_xg2 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNclk_6f3 F_xg2 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNclk_6f4 F_xg2 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNclk_6f5 F_xg2 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNclk_6f6 F_xg2 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNa2_2 F_xg2 a2 n276_ VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNb2_2 n276_ b2 xg2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNb2_3 n280_ b2 xg2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNa2_3 F_xg2 a2 n280_ VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNa2_4 F_xg2 a2 n284_ VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNb2_4 n284_ b2 xg2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNp2_1f1 xGP_1 p2 xGP_2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp2_1f2 xGP_1 p2 xGP_2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp2_1f3 xGP_1 p2 xGP_2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp2_1f4 xGP_1 p2 xGP_2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp2_1f5 xGP_1 p2 xGP_2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp2_2f1 n1 p2 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp2_2f2 n1 p2 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp2_2f3 n1 p2 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp2_2f4 n1 p2 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp2_2f5 n1 p2 n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNg2_1f1 VSS g2 n1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNg2_1f2 VSS g2 n1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNg2_1f3 VSS g2 n1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNg2_1f4 VSS g2 n1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNg2_1f5 VSS g2 n1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNxp3_1f1 VSS xp3 p3 VSS sg13_lv_nmos w=0.23u l=0.13u ng=1 m=1
MNxp3_1f2 VSS xp3 p3 VSS sg13_lv_nmos w=0.23u l=0.13u ng=1 m=1
MNxp3_1f3 VSS xp3 p3 VSS sg13_lv_nmos w=0.23u l=0.13u ng=1 m=1
MNclk_7f1 F_xp3 clk VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MNclk_7f2 F_xp3 clk VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MNclk_7f3 F_xp3 clk VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MNclk_7f4 F_xp3 clk VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MNclk_7f5 F_xp3 clk VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MNclk_7f6 F_xp3 clk VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MNclk_7f7 F_xp3 clk VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MNa3_1f1 F_xp3 a3 xp3 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MNa3_1f2 F_xp3 a3 xp3 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MNa3_1f3 F_xp3 a3 xp3 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MNa3_1f4 F_xp3 a3 xp3 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MNb3_1f1 F_xp3 b3 xp3 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MNb3_1f2 F_xp3 b3 xp3 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MNb3_1f3 F_xp3 b3 xp3 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MNb3_1f4 F_xp3 b3 xp3 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MNxg3_1f1 VSS xg3 g3 VSS sg13_lv_nmos w=0.23u l=0.13u ng=1 m=1
MNxg3_1f2 VSS xg3 g3 VSS sg13_lv_nmos w=0.23u l=0.13u ng=1 m=1
MNclk_8f1 F_xg3 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNclk_8f2 F_xg3 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNclk_8f3 F_xg3 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNclk_8f4 F_xg3 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNclk_8f5 F_xg3 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNclk_8f6 F_xg3 clk VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNa3_2 F_xg3 a3 n392_ VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNb3_2 n392_ b3 xg3 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNb3_3 n396_ b3 xg3 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNa3_3 F_xg3 a3 n396_ VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNa3_4 F_xg3 a3 n400_ VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNb3_4 n400_ b3 xg3 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MNp3_1f1 xGP p3 xGP_1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp3_1f2 xGP p3 xGP_1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp3_1f3 xGP p3 xGP_1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp3_1f4 xGP p3 xGP_1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp3_1f5 xGP p3 xGP_1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp3_2f1 n1 p3 xGG VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp3_2f2 n1 p3 xGG VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp3_2f3 n1 p3 xGG VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp3_2f4 n1 p3 xGG VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNp3_2f5 n1 p3 xGG VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNg3_1f1 VSS g3 xGG VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNg3_1f2 VSS g3 xGG VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNg3_1f3 VSS g3 xGG VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNg3_1f4 VSS g3 xGG VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNg3_1f5 VSS g3 xGG VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNxGP_1f1 GP xGP VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNxGP_1f2 GP xGP VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNxGP_1f3 GP xGP VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNxGP_1f4 GP xGP VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNxGP_1f5 GP xGP VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNxGG_1f1 GG xGG VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNxGG_1f2 GG xGG VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNxGG_1f3 GG xGG VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNxGG_1f4 GG xGG VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNxGG_1f5 GG xGG VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MPxp0_1f1 VDD xp0 p0 VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
MPxp0_1f2 VDD xp0 p0 VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
MPclk_1 VDD clk xp0 VDD sg13_lv_pmos w=0.83u l=0.13u ng=1 m=1
MPp0_1 VDD p0 xp0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPxg0_1f1 VDD xg0 g0 VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
MPxg0_1f2 VDD xg0 g0 VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
MPclk_2 VDD clk xg0 VDD sg13_lv_pmos w=0.83u l=0.13u ng=1 m=1
MPg0_1 VDD g0 xg0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPclk_3f1 VDD clk xGP_3 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPclk_3f2 VDD clk xGP_3 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPclk_4f1 VDD clk n3 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPclk_4f2 VDD clk n3 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPxp1_1f1 VDD xp1 p1 VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
MPxp1_1f2 VDD xp1 p1 VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
MPxp1_1f3 VDD xp1 p1 VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
MPclk_5 VDD clk xp1 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MPp1_1 VDD p1 xp1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPxg1_1f1 VDD xg1 g1 VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
MPxg1_1f2 VDD xg1 g1 VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
MPclk_6 VDD clk xg1 VDD sg13_lv_pmos w=0.83u l=0.13u ng=1 m=1
MPg1_1 VDD g1 xg1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPclk_7f1 VDD clk xGP_2 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPclk_7f2 VDD clk xGP_2 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPclk_8f1 VDD clk n2 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPclk_8f2 VDD clk n2 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPxp2_1f1 VDD xp2 p2 VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
MPxp2_1f2 VDD xp2 p2 VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
MPxp2_1f3 VDD xp2 p2 VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
MPclk_9 VDD clk xp2 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MPp2_1 VDD p2 xp2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPxg2_1f1 VDD xg2 g2 VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
MPxg2_1f2 VDD xg2 g2 VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
MPclk_10 VDD clk xg2 VDD sg13_lv_pmos w=0.83u l=0.13u ng=1 m=1
MPg2_1 VDD g2 xg2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPclk_11f1 VDD clk xGP_1 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPclk_11f2 VDD clk xGP_1 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPclk_12f1 VDD clk n1 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPclk_12f2 VDD clk n1 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPxp3_1f1 VDD xp3 p3 VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
MPxp3_1f2 VDD xp3 p3 VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
MPxp3_1f3 VDD xp3 p3 VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
MPclk_13 VDD clk xp3 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MPp3_1 VDD p3 xp3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPxg3_1f1 VDD xg3 g3 VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
MPxg3_1f2 VDD xg3 g3 VDD sg13_lv_pmos w=0.92u l=0.13u ng=1 m=1
MPclk_14 VDD clk xg3 VDD sg13_lv_pmos w=0.83u l=0.13u ng=1 m=1
MPg3_1 VDD g3 xg3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPxGP_1f1 GP xGP VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPxGP_1f2 GP xGP VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPxGP_1f3 GP xGP VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPxGP_1f4 GP xGP VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPxGP_1f5 GP xGP VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPclk_15f1 VDD clk xGP VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPclk_15f2 VDD clk xGP VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPGP_1 VDD GP xGP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPxGG_1f1 GG xGG VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPxGG_1f2 GG xGG VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPxGG_1f3 GG xGG VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPxGG_1f4 GG xGG VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPxGG_1f5 GG xGG VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPclk_16f1 VDD clk xGG VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPclk_16f2 VDD clk xGG VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPGG_1 VDD GG xGG VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ENDS
