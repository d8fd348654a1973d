* LEV2_DOM: domino LEV2 (eq. 2 in Section 2 of "Design of high-speed low-power parallel-prefix adder trees in nanometer technologies").
*   GGP = P3 P2 P1 P0                       footless domino AND4 (series stack)
*   GGG = G3 + P3 (G2 + P2 (G1 + P1 G0))    footless domino Manchester OR-AND
* Inputs are LEV1 domino outputs: low in precharge, rising only in evaluate, so
* no foot.  Outputs are low in precharge and rise only in evaluate (monotonic).
* Keeper PMOS on each dynamic node, gate = the output.  Taper 1.5 toward VSS.
.SUBCKT LEV2_DOM P0 P1 P2 P3 G0 G1 G2 G3 clk GGP GGG VDD VSS
* ---- GGP
MPGP xGGP clk VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MKGP xGGP GGP VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MIPGP GGP xGGP VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MINGP GGP xGGP VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MS3 xGGP P3 s1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MS2 s1 P2 s2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MS1 s2 P1 s3 VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MS0 s3 P0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* ---- GGG
MPGG xGGG clk VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MKGG xGGG GGG VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MIPGG GGG xGGG VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MINGG GGG xGGG VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MG3 xGGG G3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MT3 xGGG P3 c1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MG2 c1 G2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MT2 c1 P2 c2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MG1 c2 G1 VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MT1 c2 P1 c3 VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
MG0 c3 G0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS
