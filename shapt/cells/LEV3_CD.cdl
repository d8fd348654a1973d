* LEV3_CD: domino-compound LEV3 (eqs. 3-4 in Section 2 and Fig. 4 with the c8/c12 branch in Section 3.1 of "Design of high-speed low-power parallel-prefix adder trees in nanometer technologies").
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
.SUBCKT LEV3_CD P0 P1 P2 P3 G0 G1 G2 G3 clk PP c8 c12 c16 VDD VSS
* ---- nP10
MPP10 nP10 clk VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MKP10 nP10 kP10 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MFPP10 kP10 nP10 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MFNP10 kP10 nP10 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MP1A nP10 P1 sp10 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP0A sp10 P0 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
* ---- nG10, c8
MPG10 nG10 clk VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MKG10 nG10 c8 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MIP8 c8 nG10 VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MIN8 c8 nG10 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MG1A nG10 G1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP1B nG10 P1 sg10 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MG0A sg10 G0 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
* ---- nP32
MPP32 nP32 clk VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MKP32 nP32 kP32 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MFPP32 kP32 nP32 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MFNP32 kP32 nP32 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MP3A nP32 P3 sp32 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP2A sp32 P2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
* ---- nG32
MPG32 nG32 clk VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MKG32 nG32 kG32 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MFPG32 kG32 nG32 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MFNG32 kG32 nG32 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MG3A nG32 G3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP3B nG32 P3 sg32 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MG2A sg32 G2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
* ---- PP = NOR2(nP32, nP10)
MNPP1 PP nP32 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MNPP2 PP nP10 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPPP1 spp nP32 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MPPP2 PP nP10 spp VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* ---- c16 = OAI21(nG32; nP32, nG10)
MN16A m16 nG32 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN16B c16 nP32 m16 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN16C c16 nG10 m16 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP16A c16 nG32 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP16B s16 nP32 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP16C c16 nG10 s16 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* ---- nG2
MPG2 nG2 clk VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MKG2 nG2 kG2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MFPG2 kG2 nG2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MFNG2 kG2 nG2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MG2B nG2 G2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* ---- nP2
MPP2 nP2 clk VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MKP2 nP2 kP2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MFPP2 kP2 nP2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MFNP2 kP2 nP2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MP2B nP2 P2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* ---- c12 = OAI21(nG2; nP2, nG10)
MN12A m12 nG2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN12B c12 nP2 m12 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN12C c12 nG10 m12 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP12A c12 nG2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP12B s12 nP2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP12C c12 nG10 s12 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
.ENDS
