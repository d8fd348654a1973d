* LEV1_CD_X4: the New_CD LEV1 (eq. 5 and Fig. 5 in Section 3.2 of "Design of high-speed low-power parallel-prefix adder trees in nanometer technologies"), domino-compound.
* Footed dynamic nodes (operands are not low in precharge), active low:
*   nP10 = not((a1 + b1)(a0 + b0))     nG10 = not(a1 b1 + (a1 + b1) a0 b0)
*   nP32 = not((a3 + b3)(a2 + b2))     nG32 = not(a3 b3 + (a3 + b3) a2 b2)
* Static gates (inputs only fall in evaluate, outputs only rise: monotonic):
*   GP = NOR2(nP32, nP10)              = P32 P10
*   GG = OAI21(nG32; nP32, nG10)       = G32 + P32 G10
* Each dynamic node: precharge PMOS, keeper PMOS driven by a small feedback
* inverter (k*), clocked foot.  Pull-down widths taper 1.5 toward the foot.
* X4: widths from shapt.sizing (every output rated 30 fF, stage effort h = 3):
*   every pull-down device of a node one width (its input C = C_node / h), no taper;
*   a device of width W is k fingers of W / k, one line each (M..._<i>f<j>).
.SUBCKT LEV1_CD_X4 a0 a1 a2 a3 b0 b1 b2 b3 clk GP GG VDD VSS
MNnP10_1 VSS nP10 kP10 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNclk_1f1 F_nP10 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_1f2 F_nP10 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_1f3 F_nP10 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_1f4 F_nP10 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_1f5 F_nP10 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_1f6 F_nP10 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_1f7 F_nP10 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_1f8 F_nP10 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_1f9 F_nP10 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_1f10 F_nP10 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa0_1f1 F_nP10 a0 m10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa0_1f2 F_nP10 a0 m10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa0_1f3 F_nP10 a0 m10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa0_1f4 F_nP10 a0 m10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa0_1f5 F_nP10 a0 m10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa1_1f1 m10 a1 nP10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa1_1f2 m10 a1 nP10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa1_1f3 m10 a1 nP10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa1_1f4 m10 a1 nP10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa1_1f5 m10 a1 nP10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb1_1f1 m10 b1 nP10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb1_1f2 m10 b1 nP10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb1_1f3 m10 b1 nP10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb1_1f4 m10 b1 nP10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb1_1f5 m10 b1 nP10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb0_1f1 F_nP10 b0 m10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb0_1f2 F_nP10 b0 m10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb0_1f3 F_nP10 b0 m10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb0_1f4 F_nP10 b0 m10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb0_1f5 F_nP10 b0 m10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNnG10_1 VSS nG10 kG10 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNclk_2f1 F_nG10 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_2f2 F_nG10 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_2f3 F_nG10 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_2f4 F_nG10 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_2f5 F_nG10 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_2f6 F_nG10 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_2f7 F_nG10 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_2f8 F_nG10 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_2f9 F_nG10 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_2f10 F_nG10 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa1_2 n92_ a1 nG10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb1_2 F_nG10 b1 n92_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb1_3 F_nG10 b1 n96_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa1_3 n96_ a1 nG10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa1_4 n100_ a1 nG10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb1_4 F_nG10 b1 n100_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb1_5 F_nG10 b1 n104_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa1_5 n104_ a1 nG10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa1_6 n108_ a1 nG10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb1_6 F_nG10 b1 n108_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb0_2 F_nG10 b0 n112_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa0_2 j10 a0 n112_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa0_3 j10 a0 n116_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb0_3 F_nG10 b0 n116_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb0_4 F_nG10 b0 n120_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa0_4 j10 a0 n120_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa0_5 j10 a0 n124_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb0_5 F_nG10 b0 n124_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb0_6 F_nG10 b0 n128_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa0_6 j10 a0 n128_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa1_7f1 j10 a1 nG10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa1_7f2 j10 a1 nG10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa1_7f3 j10 a1 nG10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa1_7f4 j10 a1 nG10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa1_7f5 j10 a1 nG10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb1_7f1 j10 b1 nG10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb1_7f2 j10 b1 nG10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb1_7f3 j10 b1 nG10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb1_7f4 j10 b1 nG10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb1_7f5 j10 b1 nG10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNnP32_1f1 GP nP32 VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP32_1f2 GP nP32 VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP32_1f3 GP nP32 VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP32_1f4 GP nP32 VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP32_1f5 GP nP32 VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP10_2f1 GP nP10 VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP10_2f2 GP nP10 VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP10_2f3 GP nP10 VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP10_2f4 GP nP10 VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP10_2f5 GP nP10 VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG32_1f1 VSS nG32 m_GG VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG32_1f2 VSS nG32 m_GG VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG32_1f3 VSS nG32 m_GG VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG32_1f4 VSS nG32 m_GG VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG32_1f5 VSS nG32 m_GG VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP32_2f1 GG nP32 m_GG VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP32_2f2 GG nP32 m_GG VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP32_2f3 GG nP32 m_GG VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP32_2f4 GG nP32 m_GG VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP32_2f5 GG nP32 m_GG VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG10_2f1 GG nG10 m_GG VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG10_2f2 GG nG10 m_GG VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG10_2f3 GG nG10 m_GG VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG10_2f4 GG nG10 m_GG VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG10_2f5 GG nG10 m_GG VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP32_3 VSS nP32 kP32 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNclk_3f1 F_nP32 clk VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNclk_3f2 F_nP32 clk VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNclk_3f3 F_nP32 clk VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNclk_3f4 F_nP32 clk VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNclk_3f5 F_nP32 clk VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNclk_3f6 F_nP32 clk VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNclk_3f7 F_nP32 clk VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNclk_3f8 F_nP32 clk VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNclk_3f9 F_nP32 clk VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNclk_3f10 F_nP32 clk VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNclk_3f11 F_nP32 clk VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNclk_3f12 F_nP32 clk VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNclk_3f13 F_nP32 clk VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNclk_3f14 F_nP32 clk VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNclk_3f15 F_nP32 clk VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNclk_3f16 F_nP32 clk VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNa2_1f1 F_nP32 a2 m32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNa2_1f2 F_nP32 a2 m32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNa2_1f3 F_nP32 a2 m32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNa2_1f4 F_nP32 a2 m32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNa2_1f5 F_nP32 a2 m32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNa2_1f6 F_nP32 a2 m32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNa2_1f7 F_nP32 a2 m32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNa2_1f8 F_nP32 a2 m32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNa3_1f1 m32 a3 nP32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNa3_1f2 m32 a3 nP32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNa3_1f3 m32 a3 nP32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNa3_1f4 m32 a3 nP32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNa3_1f5 m32 a3 nP32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNa3_1f6 m32 a3 nP32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNa3_1f7 m32 a3 nP32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNa3_1f8 m32 a3 nP32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNb3_1f1 m32 b3 nP32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNb3_1f2 m32 b3 nP32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNb3_1f3 m32 b3 nP32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNb3_1f4 m32 b3 nP32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNb3_1f5 m32 b3 nP32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNb3_1f6 m32 b3 nP32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNb3_1f7 m32 b3 nP32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNb3_1f8 m32 b3 nP32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNb2_1f1 F_nP32 b2 m32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNb2_1f2 F_nP32 b2 m32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNb2_1f3 F_nP32 b2 m32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNb2_1f4 F_nP32 b2 m32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNb2_1f5 F_nP32 b2 m32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNb2_1f6 F_nP32 b2 m32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNb2_1f7 F_nP32 b2 m32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNb2_1f8 F_nP32 b2 m32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNnG32_2 VSS nG32 kG32 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNclk_4f1 F_nG32 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_4f2 F_nG32 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_4f3 F_nG32 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_4f4 F_nG32 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_4f5 F_nG32 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_4f6 F_nG32 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_4f7 F_nG32 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_4f8 F_nG32 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_4f9 F_nG32 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNclk_4f10 F_nG32 clk VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa3_2 n336_ a3 nG32 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb3_2 F_nG32 b3 n336_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb3_3 F_nG32 b3 n340_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa3_3 n340_ a3 nG32 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa3_4 n344_ a3 nG32 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb3_4 F_nG32 b3 n344_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb3_5 F_nG32 b3 n348_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa3_5 n348_ a3 nG32 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa3_6 n352_ a3 nG32 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb3_6 F_nG32 b3 n352_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb2_2 F_nG32 b2 n356_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa2_2 j32 a2 n356_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa2_3 j32 a2 n360_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb2_3 F_nG32 b2 n360_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb2_4 F_nG32 b2 n364_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa2_4 j32 a2 n364_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa2_5 j32 a2 n368_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb2_5 F_nG32 b2 n368_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb2_6 F_nG32 b2 n372_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa2_6 j32 a2 n372_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa3_7f1 j32 a3 nG32 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa3_7f2 j32 a3 nG32 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa3_7f3 j32 a3 nG32 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa3_7f4 j32 a3 nG32 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNa3_7f5 j32 a3 nG32 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb3_7f1 j32 b3 nG32 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb3_7f2 j32 b3 nG32 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb3_7f3 j32 b3 nG32 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb3_7f4 j32 b3 nG32 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNb3_7f5 j32 b3 nG32 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MPnP10_1 VDD nP10 kP10 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPclk_1f1 VDD clk nP10 VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MPclk_1f2 VDD clk nP10 VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MPkP10_1 VDD kP10 nP10 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPnG10_1 VDD nG10 kG10 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPclk_2f1 VDD clk nG10 VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MPclk_2f2 VDD clk nG10 VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MPkG10_1 VDD kG10 nG10 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPnP32_1 VDD nP32 p154_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP10_2 GP nP10 p154_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP10_3 GP nP10 p158_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP32_2 VDD nP32 p158_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP32_3 VDD nP32 p162_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP10_4 GP nP10 p162_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP10_5 GP nP10 p166_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP32_4 VDD nP32 p166_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP32_5 VDD nP32 p170_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP10_6 GP nP10 p170_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG32_1f1 GG nG32 VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG32_1f2 GG nG32 VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG32_1f3 GG nG32 VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG32_1f4 GG nG32 VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG32_1f5 GG nG32 VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP32_6 VDD nP32 p178_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG10_2 GG nG10 p178_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG10_3 GG nG10 p182_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP32_7 VDD nP32 p182_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP32_8 VDD nP32 p190_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG10_4 GG nG10 p190_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG10_5 GG nG10 p194_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP32_9 VDD nP32 p194_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP32_10 VDD nP32 p202_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG10_6 GG nG10 p202_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP32_11 VDD nP32 kP32 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPclk_3f1 VDD clk nP32 VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
MPclk_3f2 VDD clk nP32 VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
MPclk_3f3 VDD clk nP32 VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
MPclk_3f4 VDD clk nP32 VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
MPkP32_1 VDD kP32 nP32 VDD sg13_lv_pmos w=0.20u l=0.13u ng=1 m=1
MPnG32_2 VDD nG32 kG32 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPclk_4f1 VDD clk nG32 VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MPclk_4f2 VDD clk nG32 VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MPkG32_1 VDD kG32 nG32 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ENDS
