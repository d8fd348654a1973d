* LEV1_CD: the New_CD LEV1 (eq. 5 and Fig. 5 in Section 3.2 of "Design of high-speed low-power parallel-prefix adder trees in nanometer technologies"), domino-compound.
* Footed dynamic nodes (operands are not low in precharge), active low:
*   nP10 = not((a1 + b1)(a0 + b0))     nG10 = not(a1 b1 + (a1 + b1) a0 b0)
*   nP32 = not((a3 + b3)(a2 + b2))     nG32 = not(a3 b3 + (a3 + b3) a2 b2)
* Static gates (inputs only fall in evaluate, outputs only rise: monotonic):
*   GP = NOR2(nP32, nP10)              = P32 P10
*   GG = OAI21(nG32; nP32, nG10)       = G32 + P32 G10
* Each dynamic node: precharge PMOS, keeper PMOS driven by a small feedback
* inverter (k*), clocked foot.  Pull-down widths taper 1.5 toward the foot.
.SUBCKT LEV1_CD a0 a1 a2 a3 b0 b1 b2 b3 clk GP GG VDD VSS
* ---- nP10 = not((a1 + b1)(a0 + b0))
MPP10 nP10 clk VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MKP10 nP10 kP10 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MFPP10 kP10 nP10 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MFNP10 kP10 nP10 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MFTP10 F_nP10 clk VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MA0P10 m10 a0 F_nP10 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MB0P10 m10 b0 F_nP10 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MA1P10 nP10 a1 m10 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MB1P10 nP10 b1 m10 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* ---- nG10 = not(a1 b1 + (a1 + b1) a0 b0)
MPG10 nG10 clk VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MKG10 nG10 kG10 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MFPG10 kG10 nG10 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MFNG10 kG10 nG10 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MFTG10 F_nG10 clk VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MA1G10 nG10 a1 q10 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MB1G10 q10 b1 F_nG10 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MA1H10 nG10 a1 j10 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MB1H10 nG10 b1 j10 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MA0G10 j10 a0 r10 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MB0G10 r10 b0 F_nG10 VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
* ---- nP32 = not((a3 + b3)(a2 + b2))
MPP32 nP32 clk VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MKP32 nP32 kP32 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MFPP32 kP32 nP32 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MFNP32 kP32 nP32 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MFTP32 F_nP32 clk VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MA2P32 m32 a2 F_nP32 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MB2P32 m32 b2 F_nP32 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MA3P32 nP32 a3 m32 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MB3P32 nP32 b3 m32 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* ---- nG32 = not(a3 b3 + (a3 + b3) a2 b2)
MPG32 nG32 clk VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MKG32 nG32 kG32 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MFPG32 kG32 nG32 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MFNG32 kG32 nG32 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MFTG32 F_nG32 clk VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MA3G32 nG32 a3 q32 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MB3G32 q32 b3 F_nG32 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MA3H32 nG32 a3 j32 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MB3H32 nG32 b3 j32 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MA2G32 j32 a2 r32 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MB2G32 r32 b2 F_nG32 VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
* ---- GP = NOR2(nP32, nP10)
MNGP1 GP nP32 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MNGP2 GP nP10 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPGP1 sgp nP32 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MPGP2 GP nP10 sgp VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* ---- GG = OAI21(nG32; nP32, nG10)
MNGGA mgg nG32 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MNGGB GG nP32 mgg VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MNGGC GG nG10 mgg VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPGGA GG nG32 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MPGGB sgg nP32 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MPGGC GG nG10 sgg VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
.ENDS
