* CSEL4: carry-select sum block of a 4-bit group (142 devices).
*   local carries, inverted:  nc1 = not(g0 + p0) = not(c1^1)
*     nc2_0 = not(g1 + p1 g0),   nc2_1 = not(g1 + p1 c1_1),   c1_1 = not(nc1)
*     nc3_0 = not(g2 + p2 c2_0), nc3_1 = not(g2 + p2 c2_1),   c2_x = not(nc2_x)
*   candidate sums: t1_0 = p1 xor g0; ti_x = pi xnor nc_i_x = pi xor ci^x
*   select: s0 = p0 xor cin; si = cin ? ti_1 : ti_0 (NAND2-NAND2 mux, cinb = not(cin))
.SUBCKT CSEL4 p0 p1 p2 p3 g0 g1 g2 cin s0 s1 s2 s3 VDD VSS
* ---- bit 0
* s0 = p0 xor cin: NOR2 + AOI21
MN1_s0 nx_s0 p0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN2_s0 nx_s0 cin VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP1_s0 nx_s0 cin np_s0 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MP2_s0 np_s0 p0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MN3_s0 s0 nx_s0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN4_s0 s0 p0 sn_s0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5_s0 sn_s0 cin VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3_s0 m_s0 nx_s0 VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP4_s0 s0 p0 m_s0 VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
MP5_s0 s0 cin m_s0 VDD sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
* cinb = not cin
MN_cinb cinb cin VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP_cinb cinb cin VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* ---- bit 1
* nc1 = nor(g0, p0)
MN1_nc1 nc1 g0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN2_nc1 nc1 p0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP1_nc1 q_nc1 g0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MP2_nc1 nc1 p0 q_nc1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
* t1_0 = p1 xor g0: NOR2 + AOI21
MN1_t1_0 nx_t1_0 p1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN2_t1_0 nx_t1_0 g0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP1_t1_0 nx_t1_0 g0 np_t1_0 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MP2_t1_0 np_t1_0 p1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MN3_t1_0 t1_0 nx_t1_0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN4_t1_0 t1_0 p1 sn_t1_0 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MN5_t1_0 sn_t1_0 g0 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MP3_t1_0 m_t1_0 nx_t1_0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MP4_t1_0 t1_0 p1 m_t1_0 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MP5_t1_0 t1_0 g0 m_t1_0 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
* t1_1 = p1 xnor nc1: NAND2 + OAI21
MN1_t1_1 nd_t1_1 nc1 q_t1_1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN2_t1_1 q_t1_1 p1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP1_t1_1 nd_t1_1 nc1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP2_t1_1 nd_t1_1 p1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN3_t1_1 m_t1_1 nd_t1_1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN4_t1_1 t1_1 p1 m_t1_1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN5_t1_1 t1_1 nc1 m_t1_1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP3_t1_1 t1_1 nd_t1_1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP4_t1_1 t1_1 p1 r_t1_1 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP5_t1_1 r_t1_1 nc1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* s1 = cin ? t1_1 : t1_0: nand(nand(cin, t1_1), nand(cinb, t1_0))
MN1_a_s1 a_s1 cin q_a_s1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN2_a_s1 q_a_s1 t1_1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP1_a_s1 a_s1 cin VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP2_a_s1 a_s1 t1_1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN1_b_s1 b_s1 cinb q_b_s1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN2_b_s1 q_b_s1 t1_0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP1_b_s1 b_s1 cinb VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP2_b_s1 b_s1 t1_0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN1_s1 s1 a_s1 q_s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2_s1 q_s1 b_s1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1_s1 s1 a_s1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MP2_s1 s1 b_s1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* ---- bit 2
* c1_1 = not nc1
MN_c1_1 c1_1 nc1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP_c1_1 c1_1 nc1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* nc2_0 = not(g1 + p1 g0)
MN1_nc2_0 nc2_0 g1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN2_nc2_0 nc2_0 g0 q_nc2_0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN3_nc2_0 q_nc2_0 p1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP1_nc2_0 m_nc2_0 g1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP2_nc2_0 nc2_0 p1 m_nc2_0 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP3_nc2_0 nc2_0 g0 m_nc2_0 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* nc2_1 = not(g1 + p1 c1_1)
MN1_nc2_1 nc2_1 g1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN2_nc2_1 nc2_1 c1_1 q_nc2_1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN3_nc2_1 q_nc2_1 p1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP1_nc2_1 m_nc2_1 g1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP2_nc2_1 nc2_1 p1 m_nc2_1 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP3_nc2_1 nc2_1 c1_1 m_nc2_1 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* t2_0 = p2 xnor nc2_0: NAND2 + OAI21
MN1_t2_0 nd_t2_0 nc2_0 q_t2_0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN2_t2_0 q_t2_0 p2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP1_t2_0 nd_t2_0 nc2_0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP2_t2_0 nd_t2_0 p2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN3_t2_0 m_t2_0 nd_t2_0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN4_t2_0 t2_0 p2 m_t2_0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN5_t2_0 t2_0 nc2_0 m_t2_0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP3_t2_0 t2_0 nd_t2_0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP4_t2_0 t2_0 p2 r_t2_0 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP5_t2_0 r_t2_0 nc2_0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* t2_1 = p2 xnor nc2_1: NAND2 + OAI21
MN1_t2_1 nd_t2_1 nc2_1 q_t2_1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN2_t2_1 q_t2_1 p2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP1_t2_1 nd_t2_1 nc2_1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP2_t2_1 nd_t2_1 p2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN3_t2_1 m_t2_1 nd_t2_1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN4_t2_1 t2_1 p2 m_t2_1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN5_t2_1 t2_1 nc2_1 m_t2_1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP3_t2_1 t2_1 nd_t2_1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP4_t2_1 t2_1 p2 r_t2_1 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP5_t2_1 r_t2_1 nc2_1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* s2 = cin ? t2_1 : t2_0: nand(nand(cin, t2_1), nand(cinb, t2_0))
MN1_a_s2 a_s2 cin q_a_s2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN2_a_s2 q_a_s2 t2_1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP1_a_s2 a_s2 cin VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP2_a_s2 a_s2 t2_1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN1_b_s2 b_s2 cinb q_b_s2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN2_b_s2 q_b_s2 t2_0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP1_b_s2 b_s2 cinb VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP2_b_s2 b_s2 t2_0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN1_s2 s2 a_s2 q_s2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2_s2 q_s2 b_s2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1_s2 s2 a_s2 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MP2_s2 s2 b_s2 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* ---- bit 3
* c2_0 = not nc2_0
MN_c2_0 c2_0 nc2_0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP_c2_0 c2_0 nc2_0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* c2_1 = not nc2_1
MN_c2_1 c2_1 nc2_1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP_c2_1 c2_1 nc2_1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* nc3_0 = not(g2 + p2 c2_0)
MN1_nc3_0 nc3_0 g2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN2_nc3_0 nc3_0 c2_0 q_nc3_0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN3_nc3_0 q_nc3_0 p2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP1_nc3_0 m_nc3_0 g2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP2_nc3_0 nc3_0 p2 m_nc3_0 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP3_nc3_0 nc3_0 c2_0 m_nc3_0 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* nc3_1 = not(g2 + p2 c2_1)
MN1_nc3_1 nc3_1 g2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN2_nc3_1 nc3_1 c2_1 q_nc3_1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN3_nc3_1 q_nc3_1 p2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP1_nc3_1 m_nc3_1 g2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP2_nc3_1 nc3_1 p2 m_nc3_1 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP3_nc3_1 nc3_1 c2_1 m_nc3_1 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* t3_0 = p3 xnor nc3_0: NAND2 + OAI21
MN1_t3_0 nd_t3_0 nc3_0 q_t3_0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN2_t3_0 q_t3_0 p3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP1_t3_0 nd_t3_0 nc3_0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP2_t3_0 nd_t3_0 p3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN3_t3_0 m_t3_0 nd_t3_0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN4_t3_0 t3_0 p3 m_t3_0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN5_t3_0 t3_0 nc3_0 m_t3_0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP3_t3_0 t3_0 nd_t3_0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP4_t3_0 t3_0 p3 r_t3_0 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP5_t3_0 r_t3_0 nc3_0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* t3_1 = p3 xnor nc3_1: NAND2 + OAI21
MN1_t3_1 nd_t3_1 nc3_1 q_t3_1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN2_t3_1 q_t3_1 p3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP1_t3_1 nd_t3_1 nc3_1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP2_t3_1 nd_t3_1 p3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN3_t3_1 m_t3_1 nd_t3_1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN4_t3_1 t3_1 p3 m_t3_1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN5_t3_1 t3_1 nc3_1 m_t3_1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP3_t3_1 t3_1 nd_t3_1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP4_t3_1 t3_1 p3 r_t3_1 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP5_t3_1 r_t3_1 nc3_1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* s3 = cin ? t3_1 : t3_0: nand(nand(cin, t3_1), nand(cinb, t3_0))
MN1_a_s3 a_s3 cin q_a_s3 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN2_a_s3 q_a_s3 t3_1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP1_a_s3 a_s3 cin VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP2_a_s3 a_s3 t3_1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN1_b_s3 b_s3 cinb q_b_s3 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN2_b_s3 q_b_s3 t3_0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP1_b_s3 b_s3 cinb VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP2_b_s3 b_s3 t3_0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN1_s3 s3 a_s3 q_s3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2_s3 q_s3 b_s3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1_s3 s3 a_s3 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MP2_s3 s3 b_s3 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ENDS
