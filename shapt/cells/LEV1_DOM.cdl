* LEV1_DOM: conventional domino LEV1 of a radix-4 tree (eq. 1 in Section 2 of "Design of high-speed low-power parallel-prefix adder trees in nanometer technologies").
*   p_i = a_i | b_i, g_i = a_i & b_i        footed domino OR2 / AND2 (operand inputs)
*   GP  = p3 p2 p1 p0                       footless domino AND4 (series stack)
*   GG  = g3 + p3 (g2 + p2 (g1 + p1 g0))    footless domino Manchester OR-AND
* Every dynamic node x* is precharged high by clk low, held by a keeper PMOS
* (gate = the gate's own output) and drives an output inverter.  All outputs
* p_i, g_i, GP, GG are low in precharge and only rise during evaluate
* (monotonic), so p_i/g_i may feed the footless GP/GG gates and GP/GG may feed
* the next domino level.  Stack widths taper by 1.5 toward VSS.
.SUBCKT LEV1_DOM a0 a1 a2 a3 b0 b1 b2 b3 clk GP GG VDD VSS
* ---- bit 0: p0 = a0 | b0
MPP0 xp0 clk VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MKP0 xp0 p0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MIPP0 p0 xp0 VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MINP0 p0 xp0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MFP0 F_xp0 clk VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MAP0 xp0 a0 F_xp0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MBP0 xp0 b0 F_xp0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* ---- bit 0: g0 = a0 & b0
MPG0 xg0 clk VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MKG0 xg0 g0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MIPG0 g0 xg0 VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MING0 g0 xg0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MFG0 F_xg0 clk VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MAG0 s_g0 a0 F_xg0 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MBG0 xg0 b0 s_g0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* ---- bit 1: p1 = a1 | b1
MPP1 xp1 clk VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MKP1 xp1 p1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MIPP1 p1 xp1 VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MINP1 p1 xp1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MFP1 F_xp1 clk VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MAP1 xp1 a1 F_xp1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MBP1 xp1 b1 F_xp1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* ---- bit 1: g1 = a1 & b1
MPG1 xg1 clk VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MKG1 xg1 g1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MIPG1 g1 xg1 VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MING1 g1 xg1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MFG1 F_xg1 clk VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MAG1 s_g1 a1 F_xg1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MBG1 xg1 b1 s_g1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* ---- bit 2: p2 = a2 | b2
MPP2 xp2 clk VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MKP2 xp2 p2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MIPP2 p2 xp2 VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MINP2 p2 xp2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MFP2 F_xp2 clk VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MAP2 xp2 a2 F_xp2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MBP2 xp2 b2 F_xp2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* ---- bit 2: g2 = a2 & b2
MPG2 xg2 clk VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MKG2 xg2 g2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MIPG2 g2 xg2 VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MING2 g2 xg2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MFG2 F_xg2 clk VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MAG2 s_g2 a2 F_xg2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MBG2 xg2 b2 s_g2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* ---- bit 3: p3 = a3 | b3
MPP3 xp3 clk VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MKP3 xp3 p3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MIPP3 p3 xp3 VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MINP3 p3 xp3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MFP3 F_xp3 clk VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MAP3 xp3 a3 F_xp3 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MBP3 xp3 b3 F_xp3 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* ---- bit 3: g3 = a3 & b3
MPG3 xg3 clk VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MKG3 xg3 g3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MIPG3 g3 xg3 VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MING3 g3 xg3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MFG3 F_xg3 clk VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MAG3 s_g3 a3 F_xg3 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MBG3 xg3 b3 s_g3 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* ---- GP = p3 p2 p1 p0 (footless: inputs low in precharge)
MPGP xGP clk VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MKGP xGP GP VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MIPGP GP xGP VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MINGP GP xGP VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MGP3 xGP p3 xGP_1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MGP2 xGP_1 p2 xGP_2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MGP1 xGP_2 p1 xGP_3 VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MGP0 xGP_3 p0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* ---- GG = g3 + p3 (g2 + p2 (g1 + p1 g0)) (footless Manchester chain)
MPGG xGG clk VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MKGG xGG GG VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MIPGG GG xGG VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MINGG GG xGG VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MGG3 xGG g3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MGT3 xGG p3 n1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MGG2 n1 g2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MGT2 n1 p2 n2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MGG1 n2 g1 VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MGT1 n2 p1 n3 VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MGG0 n3 g0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS
