# Transistor sizing of the SHAPT leaves (SG13G2, sg13_lv, 1.2 V)

The sizes of *Design of high-speed low-power parallel-prefix adder trees in nanometer
technologies* ("the paper") are for its 45 nm 1 V CMOS process (Section 3.3; minimum
width 0.12 um, Section 3.1); they do not carry over. The sizes below are in `shapt/cells/gates.py` and in every hand CDL; the
layout generator and LVS keep the two equal.

## Limits from the template

| what | value | why |
|---|---|---|
| minimum contactable width | 0.30 um | Cnt_a + 2 Cnt_c: a source/drain contact column |
| minimum device width | 0.15 um | Act_a; the contact column beside it widens to 0.30 |
| widest N finger | 0.74 um | N row height (`T.yn_top - T.yn_bot`) |
| widest P finger | 1.16 um | P row height |
| gate length | 0.13 um | Gat_a; every device is minimum length |

## Static gates: minimum

Static gates (NOR2, OAI21 and the inverters of the compound cells) take
the minimum contactable NMOS, 0.30 um, and PMOS 0.45 um (x1.5 for the hole
mobility of sg13_lv_pmos), as the paper applies the minimum-size criterion to
its static gates (Section 3.2). LEV3_CD's c12 = G2 + P2 c8 is one such OAI21, over nG2 and
nP2 (footless dynamic nodes with one 0.30 um pull-down each) and nG10: one
static stage after the dynamic nodes, as c16, instead of the inverter -> AOI21
-> inverter chain it was.

## Dynamic gates

* **Output inverter** of a domino node: N 0.30 / P 0.40 um, the paper's 4/3
  aspect ratio (Section 3.1); the P side drives the monotonic rising output.
* **Precharge PMOS**: 0.40 um. Precharge is off the critical path; 0.40 um
  restores a node of a few fF within the precharge half-cycle at ss.
* **Pull-down stacks** taper by 1.5 from the dynamic node toward VSS: 0.30,
  0.45, 0.68 um, and 0.74 um (1.01 capped at the N row) for a fourth level
  (the foot of a 3-deep stack, or the bottom of a 4-deep one). The device
  nearest ground carries the charge of every node above it.
* **Foot**: one level below the deepest pull-down device it serves (OR2 foot
  0.45, AND2 foot 0.68, New_CD foot 0.68/0.74). Feet are used only where the
  inputs are not low in precharge: the LEV1 gates, whose inputs are the
  operands. LEV2 and LEV3 are footless; their inputs are domino outputs.
* **Keeper**: 0.15 um PMOS at minimum length, the weakest device the rules
  allow. Against the weakest pull-down path (0.30 um NMOS, up to four in
  series), the keeper is about 1/4 of the pull-down's strength at the top of
  a 2-stack. The pre-layout function check passes at mos_ss, 1.08 V, 125 C
  (`python3 -m shapt.sim.func CELL --corner ss`), so evaluation wins at the
  slow corner; the keeper holds the node against leakage in a long evaluate
  (the keeper test, `shapt/sim/keeper.py`; the specification §5.4).
* **Keeper feedback** of a domino-compound node: its own inverter, N 0.15 /
  P 0.15 um, except nG10 of LEV3_CD whose keeper is driven by the c8 output
  inverter that exists anyway.

## Operand load

In LEV1_DOM each operand bit drives one OR2 input (0.30 um) and one AND2 input
(0.45 or 0.30 um). In LEV1_CD a0/b0 drive the P pair (0.45 um) and the G
network (0.45 + 0.68 um); a1/b1 drive 0.30 + 0.30 + 0.45 um. As in the paper
(Section 3.2), the compound cell's input load stays of the same order as the conventional one.

## Drives by logical effort (X4)

`shapt/sizing.py` holds the sizing table (`S`, as `R` holds the rules): stage effort
`S.h` = 3 (the C a gate input drives over that input's C), gate C `S.cg_ff_um` =
1.45 fF/um (INV_X1's input: 2.66 fF on 0.74 + 1.10 um, reports/parasitics.md),
`S.skew` = 4, `S.wire_ff` = 5 fF of wire on a dynamic node, `S.foot_ratio` = 2 and
`S.pre_ff_um` = 20 fF of node per um of precharge. From the rated load on every output:

* **Output gates** (their outputs rise in evaluate): each input's C = load / h, split
  P : N = skew : 1; the PMOS drive the rising output, the NMOS only restore it in
  precharge. A series PMOS stack (NOR2, OAI21) gets that width in every device.
* **Inner inverters** (LEV1_DOM's p_i, g_i: a first-level domino node driving the group
  pull-downs): sized as output gates for the pull-down devices they drive + `S.wire_ff`.
* **Dynamic nodes**: C_node = the inputs of the gates the node drives + `S.wire_ff`;
  every pull-down device gets C_node / (h x cg), so each input sees effort h (no taper:
  the taper of X1 would load the lower inputs more than h allows). Feet (footed nodes
  only) `S.foot_ratio` x that width.
* **Precharge**: k x C_node / `S.pre_ff_um`, at least X1's 0.40 um: no more node per um of
  precharge than X1's, which restore within the precharge half cycle at ss. k (`PRE_FACTOR`)
  is 1 unless a leaf's precharge path is more than one node; then it is the smallest whole
  factor that brings its slowest output low by 0.85 of the timing bench's 1 ns precharge at ss
  (extracted, clock through CLKBUF_X4 at its rated load; the bench samples at 0.95). LEV1_DOM
  (k = 2): its group nodes rise only once its p_i / g_i have fallen, two domino levels in
  series; at k = 1 GG is not low within the 1 ns, at k = 2 0.83 ns after the ideal clock edge
  (0.59 ns after the clock at the pin; 159.36 -> 165.60 um). LEV1_CD (k = 3): its footed nodes
  precharge their whole pull-down network while the operands are still high (they change in
  the middle of precharge), and its static OAI21 then restores GG; at k = 1 GG is not low
  within the 1 ns, at 2 0.89 ns, at 3 0.75 ns. LEV3_CD_X4 at k = 1: 0.81 ns.
  `tests/test_precharge.py` holds each drive within 0.85 and each k > 1 past it at k - 1.
* **Inner nodes** of LEV1_DOM_X4's group stack and chain: bit-sliced, each runs a bit
  slice long (tens of fF of wire and wide diffusion); without their own precharge PMOS
  (as wide as the node's) the extracted cell lost GP and GG to charge sharing on 5 of 256
  vectors. LEV3_DOM_X4: at ss 0.4 fF its PP rose on P3 P2 /P1 P0 (xPP shared with xPP_1 and
  xPP_2); the two inner nodes next to the heads (xPP_1, n1) now have a precharge PMOS
  (`gates.inner_precharge`): every vector passes at tt and ss, PP 176.7 -> 199.0 ps at tt
  0.8 fF. Precharging all three pairs also passed but cost 46 % (PP 231.7 ps): every inner
  node then discharges on the worst vector. LEV2_DOM_X4 passes every vector at tt and ss,
  0.4 and 0.8 fF, without.
* **Keepers and their feedback inverters**: minimum, as X1, unless that is weaker than
  `S.keeper_ratio` = 1/30 of the node's pull-down device: LEV3_CD_X4's nG10 (8.05 um
  pull-downs) has a 0.27 um keeper, its nP32 0.20 um. At 0.15 um (1/54) the extracted
  LEV3_CD_X4's nG10 fell to 1.035 V (0.78 VDD) in the ff 125 C keeper test; at 0.27 um it
  holds 1.093 V. The ratio is printed per node below (X1: about 1/2).
* Wide devices become fingers in the cell's N and P rows (`gates.finger`): k copies of
  width W / k (rounded up to 0.01 um), k the fewest that fit the row (0.74 / 1.16 um).
  A pull-down is fingered in pieces (`gates.pieces`, at most `DENSE_MAX` = 4 nets each):
  every net of a fingered piece has a column every few slots, so it takes a track of its
  own along the piece, and the cell has six beside the clock spine.

**Clock buffer**: a sized drive's clock load is several X1 leaves' (LEV1_DOM_X4's feet alone
are some 50 fF against CLKBUF's rated 43 fF; through CLKBUF its precharge did not end in the
timing bench's 1 ns at ss). CLKBUF_X4 (4x into 16x, rated 64 INV_X1 inputs, about 170 fF) is
the buffer of the X4 drives in the timing and Monte Carlo benches (`timing.clock_buffer`).

**The load CLKBUF_X4 is sized for** (`make spine`, `reports/clkbuf.md`): one LEV1_DOM_X4 per
buffer on BK32_DOM's LEV1 spine (ck0: eight LEV1_DOM_X4, each behind its own CLKBUF_X4, the
eight in parallel), 112 fF per buffer at tt and 108 fF at ss: the leaf's extracted clock pin
and its share of the track over TAPs (the track over a cell is in the cell's extracted pin C).
There it takes 1.86 FO4 at tt and ss (goal 2 FO4: two stages at effort 4), its edge 0.66 x the
FO4 stage's own. Its nominal rating, 64 INV_X1 inputs, holds counted as gate C (171 fF): it
stays within 2 FO4 up to 176 fF at tt and 164 fF at ss. Counted as the charge INV_X1's inputs
draw (267 fF at tt, the way the leaves' clock pins are measured) it takes 2.19 FO4. The
smallest drive within 2 FO4 on that spine is k = 2.6 (no CLKBUF_X3 exists). The "197 fF from
eight CLKBUFs" of today's BK32_MIX spine added the macro's whole extracted clock wire (76 fF),
which is mostly the clock wiring inside the eight LEV1_CD and CLKBUF frames (7.29 + 1.73 fF
each, `reports/parasitics.md`) that their extracted netlists already hold: by the frames that
spine carries 14.4 fF per buffer.

The hand CDL of a drive (`shapt/cells/LEAF_X4.cdl`) is written by `python3 -m shapt.sizing
--cdl LEAF_X4` (one line per device, the widths of its fingers summed; series chains in
fingers are separate chains) and held equal to the generator by tests/test_sizing.py;
LVS holds the layout to it.

**Two rows: LEV1_CD_X4.** Its router found no track assignment in one row: over a fingered nG
pull-down seven nets (four operands, the foot, the inner node, the node) each need a track
of their own, and a row has six beside the clock spine. It is built on two
template rows (`shapt/tall.py`): each row routed alone by the same router, the upper one
mirrored about the shared VDD rail, 72.48 x 7.56 um (548.0 um2; LEV1_DOM_X4 165.60 x 3.78 um,
626.0 um2). The lower row holds OAI21 (GG), bits 1..0 and NOR2 (GP); the upper row bits 3..2.
A bit pair's pieces go in an order that keeps each operand's track short (`lev1_cd.BIT_ORDER`:
nG's head, its a1 b1 pieces, its a0 b0 chain, then nP's a0, b0 and a1 b1 pieces and head; in
node order the pair alone has no track assignment). The two nets between the rows, nP32 and
nG32, run on Metal4 straps from the router's Metal3 landings (each one straight line, the two
landings overlapping in x; where they do not, `tall` puts a Metal5 jog between two Metal4
lines); the two clock spines meet on Metal2 risers in the band between them
(no other Metal2 there), at the cell's ends and its taps. Extracted, tt, 0.8 fF, clk through
CLKBUF_X4 (the timing bench over all 256 vectors): GP 154.6 ps, GG 197.1 ps (designed vector
182.9 ps; 50-sample Monte Carlo mean 182.1 ps, `reports/mc_drives.md`). All five leaves are built in X4
(LEV1_DOM_X4, LEV1_CD_X4, LEV2_DOM_X4, LEV3_DOM_X4, LEV3_CD_X4).

Generated by `python3 -m shapt.sizing` (tests/test_sizing.py holds it equal):

<!-- sizing-table -->
| cell | rated load (fF) | gate the node drives, N / P per input (um) | node | node C (fF) | pull-down device (um) | foot (um) | precharge (um) | keeper / pull-down |
|---|---|---|---|---|---|---|---|---|
| LEV1_DOM_X4 | 30 | 1.38 / 5.52 | xGP | 15.0 | 3.45 | - | 1.50 | 0.15 / 3.45 = 0.043 |
| | | 1.38 / 5.52 | xGG | 15.0 | 3.45 | - | 1.50 | 0.15 / 3.45 = 0.043 |
| | | 0.46 / 1.84 | xp0 | 8.3 | 1.92 | 3.83 | 0.83 | 0.15 / 1.92 = 0.078 |
| | | 0.69 / 2.76 | xp1 | 10.0 | 2.30 | 4.60 | 1.00 | 0.15 / 2.30 = 0.065 |
| | | 0.69 / 2.76 | xp2 | 10.0 | 2.30 | 4.60 | 1.00 | 0.15 / 2.30 = 0.065 |
| | | 0.69 / 2.76 | xp3 | 10.0 | 2.30 | 4.60 | 1.00 | 0.15 / 2.30 = 0.065 |
| | | 0.46 / 1.84 | xg0 | 8.3 | 1.92 | 3.83 | 0.83 | 0.15 / 1.92 = 0.078 |
| | | 0.46 / 1.84 | xg1 | 8.3 | 1.92 | 3.83 | 0.83 | 0.15 / 1.92 = 0.078 |
| | | 0.46 / 1.84 | xg2 | 8.3 | 1.92 | 3.83 | 0.83 | 0.15 / 1.92 = 0.078 |
| | | 0.46 / 1.84 | xg3 | 8.3 | 1.92 | 3.83 | 0.83 | 0.15 / 1.92 = 0.078 |
| LEV1_CD_X4 | 30 | 1.38 / 5.52 | nP10 | 15.0 | 3.45 | 6.90 | 2.25 | 0.15 / 3.45 = 0.043 |
| | | 1.38 / 5.52 | nP32 | 25.0 | 5.75 | 11.49 | 3.75 | 0.20 / 5.75 = 0.035 |
| | | 1.38 / 5.52 | nG10 | 15.0 | 3.45 | 6.90 | 2.25 | 0.15 / 3.45 = 0.043 |
| | | 1.38 / 5.52 | nG32 | 15.0 | 3.45 | 6.90 | 2.25 | 0.15 / 3.45 = 0.043 |
| LEV2_DOM_X4 | 30 | 1.38 / 5.52 | xGGP | 15.0 | 3.45 | - | 0.75 | 0.15 / 3.45 = 0.043 |
| | | 1.38 / 5.52 | xGGG | 15.0 | 3.45 | - | 0.75 | 0.15 / 3.45 = 0.043 |
| LEV3_DOM_X4 | 30 | 1.38 / 5.52 | xPP | 15.0 | 3.45 | - | 0.75 | 0.15 / 3.45 = 0.043 |
| | | 1.38 / 5.52 | X3 | 15.0 | 3.45 | - | 0.75 | 0.15 / 3.45 = 0.043 |
| | | 1.38 / 5.52 | X2 | 15.0 | 3.45 | - | 0.75 | 0.15 / 3.45 = 0.043 |
| | | 1.38 / 5.52 | X1 | 15.0 | 3.45 | - | 0.75 | 0.15 / 3.45 = 0.043 |
| LEV3_CD_X4 | 30 | 1.38 / 5.52 | nP10 | 15.0 | 3.45 | - | 0.75 | 0.15 / 3.45 = 0.043 |
| | | 1.38 / 5.52 | nP32 | 25.0 | 5.75 | - | 1.25 | 0.20 / 5.75 = 0.035 |
| | | 1.38 / 5.52 | nG10 | 35.0 | 8.05 | - | 1.75 | 0.27 / 8.05 = 0.034 |
| | | 1.38 / 5.52 | nG32 | 15.0 | 3.45 | - | 0.75 | 0.15 / 3.45 = 0.043 |
| | | 1.38 / 5.52 | nP2 | 15.0 | 3.45 | - | 0.75 | 0.15 / 3.45 = 0.043 |
| | | 1.38 / 5.52 | nG2 | 15.0 | 3.45 | - | 0.75 | 0.15 / 3.45 = 0.043 |
<!-- /sizing-table -->
