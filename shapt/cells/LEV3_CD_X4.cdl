* LEV3_CD_X4: domino-compound LEV3 (eqs. 3-4 in Section 2 and Fig. 4 with the c8/c12 branch in Section 3.1 of "Design of high-speed low-power parallel-prefix adder trees in nanometer technologies").
* Footless dynamic nodes (inputs are domino outputs, low in precharge), active low:
*   nP10 = not(P1 P0)     nG10 = not(G1 + P1 G0)
*   nP32 = not(P3 P2)     nG32 = not(G3 + P3 G2)
*   nP2  = not(P2)        nG2  = not(G2)          (one NMOS pull-down each)
* Static gates; their inputs only fall during evaluate, so their outputs only rise:
*   PP  = NOR2(nP32, nP10)                = P3 P2 P1 P0
*   c16 = OAI21(nG32; nP32, nG10)         = G32 + P32 G10
*   c8  = INV(nG10)                       (also drives nG10's keeper)
*   c12 = OAI21(nG2; nP2, nG10)           = G2 + P2 c8
* Keepers of nP10, nP32, nG32, nP2, nG2 are driven by small feedback inverters kP10,
* kP32, kG32, kP2, kG2.
* X4: widths from shapt.sizing (every output rated 30 fF, stage effort h = 3):
*   every pull-down device of a node one width (its input C = C_node / h), no taper;
*   a device of width W is k fingers of W / k, one line each (M..._<i>f<j>).
.SUBCKT LEV3_CD_X4 P0 P1 P2 P3 G0 G1 G2 G3 clk PP c8 c12 c16 VDD VSS
MNnG2_1 VSS nG2 kG2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNG2_1f1 VSS G2 nG2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG2_1f2 VSS G2 nG2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG2_1f3 VSS G2 nG2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG2_1f4 VSS G2 nG2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG2_1f5 VSS G2 nG2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNnP2_1 VSS nP2 kP2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNP2_1f1 VSS P2 nP2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_1f2 VSS P2 nP2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_1f3 VSS P2 nP2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_1f4 VSS P2 nP2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP2_1f5 VSS P2 nP2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNnG2_2f1 VSS nG2 m_c12 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG2_2f2 VSS nG2 m_c12 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG2_2f3 VSS nG2 m_c12 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG2_2f4 VSS nG2 m_c12 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG2_2f5 VSS nG2 m_c12 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP2_2f1 c12 nP2 m_c12 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP2_2f2 c12 nP2 m_c12 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP2_2f3 c12 nP2 m_c12 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP2_2f4 c12 nP2 m_c12 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP2_2f5 c12 nP2 m_c12 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG10_1f1 c12 nG10 m_c12 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG10_1f2 c12 nG10 m_c12 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG10_1f3 c12 nG10 m_c12 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG10_1f4 c12 nG10 m_c12 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG10_1f5 c12 nG10 m_c12 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG10_2f1 VSS nG10 c8 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG10_2f2 VSS nG10 c8 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG10_2f3 VSS nG10 c8 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG10_2f4 VSS nG10 c8 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG10_2f5 VSS nG10 c8 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNG0_1 VSS G0 n86_ VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNP1_1 n86_ P1 nG10 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNG1_1f1 VSS G1 nG10 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNG1_1f2 VSS G1 nG10 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNG1_1f3 VSS G1 nG10 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNG1_1f4 VSS G1 nG10 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNG1_1f5 VSS G1 nG10 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNG1_1f6 VSS G1 nG10 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNG1_1f7 VSS G1 nG10 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNG1_1f8 VSS G1 nG10 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNG1_1f9 VSS G1 nG10 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNG1_1f10 VSS G1 nG10 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNG1_1f11 VSS G1 nG10 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNG0_2 VSS G0 n92_ VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNP1_2 n92_ P1 nG10 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNG0_3 VSS G0 n98_ VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNP1_3 n98_ P1 nG10 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNG0_4 VSS G0 n104_ VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNP1_4 n104_ P1 nG10 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNG0_5 VSS G0 n110_ VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNP1_5 n110_ P1 nG10 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNG0_6 VSS G0 n116_ VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNP1_6 n116_ P1 nG10 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNG0_7 VSS G0 n122_ VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNP1_7 n122_ P1 nG10 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNG0_8 VSS G0 n128_ VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNP1_8 n128_ P1 nG10 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNG0_9 VSS G0 n134_ VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNP1_9 n134_ P1 nG10 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNG0_10 VSS G0 n140_ VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNP1_10 n140_ P1 nG10 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNG0_11 VSS G0 n146_ VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNP1_11 n146_ P1 nG10 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNnG32_1f1 VSS nG32 m_c16 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG32_1f2 VSS nG32 m_c16 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG32_1f3 VSS nG32 m_c16 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG32_1f4 VSS nG32 m_c16 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG32_1f5 VSS nG32 m_c16 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP32_1f1 c16 nP32 m_c16 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP32_1f2 c16 nP32 m_c16 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP32_1f3 c16 nP32 m_c16 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP32_1f4 c16 nP32 m_c16 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP32_1f5 c16 nP32 m_c16 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG10_3f1 c16 nG10 m_c16 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG10_3f2 c16 nG10 m_c16 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG10_3f3 c16 nG10 m_c16 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG10_3f4 c16 nG10 m_c16 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG10_3f5 c16 nG10 m_c16 VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnG32_2 VSS nG32 kG32 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNG2_2 VSS G2 n190_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP3_1 n190_ P3 nG32 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG3_1f1 VSS G3 nG32 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG3_1f2 VSS G3 nG32 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG3_1f3 VSS G3 nG32 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG3_1f4 VSS G3 nG32 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG3_1f5 VSS G3 nG32 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG2_3 VSS G2 n196_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP3_2 n196_ P3 nG32 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG2_4 VSS G2 n202_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP3_3 n202_ P3 nG32 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG2_5 VSS G2 n208_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP3_4 n208_ P3 nG32 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNG2_6 VSS G2 n214_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP3_5 n214_ P3 nG32 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNnP32_2 VSS nP32 kP32 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNP2_2 VSS P2 n230_ VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNP3_6 n230_ P3 nP32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNP3_7 n234_ P3 nP32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNP2_3 VSS P2 n234_ VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNP2_4 VSS P2 n238_ VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNP3_8 n238_ P3 nP32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNP3_9 n242_ P3 nP32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNP2_5 VSS P2 n242_ VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNP2_6 VSS P2 n246_ VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNP3_10 n246_ P3 nP32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNP3_11 n250_ P3 nP32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNP2_7 VSS P2 n250_ VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNP2_8 VSS P2 n254_ VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNP3_12 n254_ P3 nP32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNP3_13 n258_ P3 nP32 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNP2_9 VSS P2 n258_ VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNnP32_3f1 PP nP32 VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP32_3f2 PP nP32 VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP32_3f3 PP nP32 VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP32_3f4 PP nP32 VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP32_3f5 PP nP32 VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP10_1f1 PP nP10 VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP10_1f2 PP nP10 VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP10_1f3 PP nP10 VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP10_1f4 PP nP10 VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP10_1f5 PP nP10 VSS VSS sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
MNnP10_2 VSS nP10 kP10 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNP0_1 VSS P0 n290_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_12 n290_ P1 nP10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_13 n294_ P1 nP10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP0_2 VSS P0 n294_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP0_3 VSS P0 n298_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_14 n298_ P1 nP10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_15 n302_ P1 nP10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP0_4 VSS P0 n302_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP0_5 VSS P0 n306_ VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MNP1_16 n306_ P1 nP10 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MPnG2_1 VDD nG2 kG2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPclk_1 VDD clk nG2 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPkG2_1 VDD kG2 nG2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPnP2_1 VDD nP2 kP2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPclk_2 VDD clk nP2 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPkP2_1 VDD kP2 nP2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPnG2_2f1 VDD nG2 c12 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG2_2f2 VDD nG2 c12 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG2_2f3 VDD nG2 c12 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG2_2f4 VDD nG2 c12 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG2_2f5 VDD nG2 c12 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP2_2 VDD nP2 p40_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG10_1 c12 nG10 p40_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG10_2 c12 nG10 p44_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP2_3 VDD nP2 p44_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP2_4 VDD nP2 p52_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG10_3 c12 nG10 p52_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG10_4 c12 nG10 p56_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP2_5 VDD nP2 p56_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP2_6 VDD nP2 p64_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG10_5 c12 nG10 p64_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG10_6f1 VDD nG10 c8 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG10_6f2 VDD nG10 c8 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG10_6f3 VDD nG10 c8 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG10_6f4 VDD nG10 c8 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG10_6f5 VDD nG10 c8 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPclk_3f1 VDD clk nG10 VDD sg13_lv_pmos w=0.88u l=0.13u ng=1 m=1
MPclk_3f2 VDD clk nG10 VDD sg13_lv_pmos w=0.88u l=0.13u ng=1 m=1
MPc8_1 VDD c8 nG10 VDD sg13_lv_pmos w=0.27u l=0.13u ng=1 m=1
MPnG32_1f1 VDD nG32 c16 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG32_1f2 VDD nG32 c16 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG32_1f3 VDD nG32 c16 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG32_1f4 VDD nG32 c16 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG32_1f5 VDD nG32 c16 VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP32_1 VDD nP32 p154_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG10_7 c16 nG10 p154_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG10_8 c16 nG10 p158_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP32_2 VDD nP32 p158_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP32_3 VDD nP32 p166_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG10_9 c16 nG10 p166_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG10_10 c16 nG10 p170_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP32_4 VDD nP32 p170_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP32_5 VDD nP32 p178_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG10_11 c16 nG10 p178_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnG32_2 VDD nG32 kG32 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPclk_4 VDD clk nG32 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPkG32_1 VDD kG32 nG32 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPnP32_6 VDD nP32 kP32 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPclk_5f1 VDD clk nP32 VDD sg13_lv_pmos w=0.63u l=0.13u ng=1 m=1
MPclk_5f2 VDD clk nP32 VDD sg13_lv_pmos w=0.63u l=0.13u ng=1 m=1
MPkP32_1 VDD kP32 nP32 VDD sg13_lv_pmos w=0.20u l=0.13u ng=1 m=1
MPnP32_7 VDD nP32 p262_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP10_1 PP nP10 p262_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP10_2 PP nP10 p266_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP32_8 VDD nP32 p266_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP32_9 VDD nP32 p270_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP10_3 PP nP10 p270_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP10_4 PP nP10 p274_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP32_10 VDD nP32 p274_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP32_11 VDD nP32 p278_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP10_5 PP nP10 p278_ VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
MPnP10_6 VDD nP10 kP10 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPclk_6 VDD clk nP10 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MPkP10_1 VDD kP10 nP10 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ENDS
