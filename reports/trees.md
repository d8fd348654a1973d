# The carry trees: 32-bit radix-4 Brent-Kung, and the next release (64-bit, Han-Carlson)

Written by `make trees-full` (`make trees` is the reduced CI run; tests/test_regen.py holds its worst carries within 2 % of `make trees-full`'s, the committed report). Both trees come from one description (`shapt/tree.py`): the schematic netlist over the hand leaf CDLs, the Verilog model and the tiled macro (`shapt/macro.py`: leaves on the bit pitch, the LEV1 band and the upper band each on one clock spine driven by the CLKBUF_X4s its load needs, taps, Metal4/Metal5 routing; DRC and LVS in `reports/cells.md`'s flow, LEF in `views/lef/`).

- **pre-layout**: the schematic (with its clock buffers) in ngspice, cycle 2x the leaves' rated cycle.
- **extracted**: the macro GDS through Magic (C, cthresh 0), cycle 10 ns at tt and ff, 16 ns at ss (half precharge, half evaluate).

Corners: tt = mos_tt 1.2 V 27 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C; 0.4 fF on every carry. Vectors per run: the critical vector of *Design of high-speed low-power parallel-prefix adder trees in nanometer technologies* ("the paper"; Section 4, Fig. 9: a0 = b0 = 1, a_i = 0, b_i = 1), all zeros, all ones, alternating, a carry killed in each group 1..7, and 20 random pairs; every carry at the end of evaluate (and low at the end of precharge) compared with the reference adder (`shapt/refadd.py`, plain integer addition). Energy per cycle: supply charge x VDD, mean over all vectors of the run, the macro's clock buffers included.

Noise: the highest voltage, during evaluate, of a carry that must stay low (clock-edge coupling onto the carry trunks, charge sharing), with the carry and vector where it was seen.

| tree | netlist | corner | vectors | carries = reference adder | worst carry (ps) | energy / cycle (fJ) | noise (V) |
|---|---|---|---|---|---|---|---|
| BK32_DOM | schematic | ss | 31 | yes | 1501 | 916 | 0.03 c16 (alternating) |
| BK32_DOM | schematic | tt | 31 | yes | 979 | 1173 | 0.03 c16 (alternating) |
| BK32_DOM | extracted | ff | 31 | yes | 1215 | 2613 | 0.07 c4 (rand19) |
| BK32_DOM | extracted | ss | 31 | yes | 2951 | 1682 | 0.06 c4 (rand19) |
| BK32_DOM | extracted | tt | 31 | yes | 1908 | 2141 | 0.06 c4 (rand19) |
| BK32_MIX | schematic | ss | 31 | yes | 1212 | 592 | 0.02 c4 (rand11) |
| BK32_MIX | schematic | tt | 31 | yes | 757 | 749 | 0.02 c4 (rand11) |
| BK32_MIX | extracted | ff | 31 | yes | 1074 | 1787 | 0.09 c16 (alternating) |
| BK32_MIX | extracted | ss | 31 | yes | 2804 | 1173 | 0.07 c16 (alternating) |
| BK32_MIX | extracted | tt | 31 | yes | 1708 | 1467 | 0.07 c16 (alternating) |

## Worst carry in FO4

FO4 = the kit's sg13g2_inv_1 in a five-stage FO4 chain (kit CDL, each stage driving four copies, middle stage, mean of rise and fall; shapt/sim/fo4.py): 78.2 ps at tt, 121.3 ps at ss; FO4x = the same cell extracted with our Magic flow: 88.1 ps at tt, 137.4 ps at ss. Schematic runs: FO4 only.

| tree | netlist | corner | worst carry (ps) | FO4 | FO4x |
|---|---|---|---|---|---|
| BK32_DOM | schematic | tt | 979 | 12.5 | - |
| BK32_DOM | schematic | ss | 1501 | 12.4 | - |
| BK32_DOM | extracted | tt | 1908 | 24.4 | 21.7 |
| BK32_DOM | extracted | ss | 2951 | 24.3 | 21.5 |
| BK32_MIX | schematic | tt | 757 | 9.7 | - |
| BK32_MIX | schematic | ss | 1212 | 10.0 | - |
| BK32_MIX | extracted | tt | 1708 | 21.8 | 19.4 |
| BK32_MIX | extracted | ss | 2804 | 23.1 | 20.4 |
| BK64_DOM | extracted | tt | 3291 | 42.1 | 37.3 |
| BK64_DOM | extracted | ss | 5016 | 41.4 | 36.5 |
| BK64_MIX | extracted | tt | 2906 | 37.1 | 33.0 |
| BK64_MIX | extracted | ss | 4607 | 38.0 | 33.5 |
| HC32_DOM | extracted | tt | 1932 | 24.7 | 21.9 |
| HC32_DOM | extracted | ss | 2988 | 24.6 | 21.7 |
| HC32_MIX | extracted | tt | 2268 | 29.0 | 25.7 |
| HC32_MIX | extracted | ss | 3543 | 29.2 | 25.8 |

## Arrival of the carries on the critical vector (tt, ps from the clock pin), beside the paper's Fig. 9 (Section 4)

- **BK32_DOM** schematic: c4 463, c8 601, c12 632, c16 744, c20 887, c24 921, c28 979
- **BK32_DOM** extracted: c4 882, c8 1197, c12 1263, c16 1426, c20 1734, c24 1802, c28 1908
- **BK32_MIX** schematic: c4 349, c8 525, c12 546, c16 560, c20 736, c24 757, c28 757
- **BK32_MIX** extracted: c4 714, c8 1098, c12 1126, c16 1289, c20 1678, c24 1705, c28 1708

Paper, Fig. 9 (Section 4): the all-domino tree gives c4 .. c28 in order; the mixed tree gives c16 before c12 and c28 before c24.

## Beside the paper's Table III (Section 4: its 45 nm 1 V CMOS process of Section 3.3, post-layout, 75 C)

| tree | paper | paper mu (ps) | paper E TT / FF / SS (fJ) | paper area (um2) | ours: worst carry tt extracted (ps) | ours: E tt / ff / ss extracted (fJ) | ours: macro W x H (um) | ours: area (um2) |
|---|---|---|---|---|---|---|---|---|
| BK32_DOM | CONV_DOM | 228.14 | 249.4 / 273.4 / 237.6 | 286 | 1908 | 2141 / 2613 / 1682 | 171.84 x 15.12 | 2598 |
| BK32_MIX | NEW_CD+CONV_CD | 162.01 | 144.3 / 160.7 / 137.3 | 139 | 1708 | 1467 / 1787 / 1173 | 171.84 x 11.34 | 1949 |

Mixed / all-domino, extracted at tt: delay 0.90, energy 0.69, area 0.75 (paper, Table III: 0.71, 0.58, 0.49).

## Next release: 64-bit Brent-Kung and 32-bit Han-Carlson trees from the same leaves

`BK64_DOM` / `BK64_MIX` (`shapt/tree.py` `_bk64`): 16 LEV1; LEV3 over groups 0..3 (c8, c12, c16); LEV2 over each upper 16-bit block (its group P/G); one LEV3 over the four blocks (G0 = c16: c32, c48, c64); one LEV3 per upper block for its inner carries from c16k (the paper's eq. 4, Section 2). No new leaf: the block-level carries are the paper's eqs. 3/4 one level up, which LEV3 already computes. Cycle 2x the 32-bit one.

`HC32_DOM` / `HC32_MIX` (`shapt/tree.py` `_hc32`, radix-4 Han-Carlson, the paper's Fig. 1a (Section 2) as far as its text describes it): the odd group carries c8/c16/c24/c32 through a Kogge-Stone step over overlapping windows (LEV3 over groups 0..3, LEV2 over groups 2..5, then LEV3 from c8 over (groups 2..5, 6, 7)), the even ones one level later (c20 = LEV3's first output from c16). No new leaf: the radix-2 fix-up is LEV3's first output; that LEV3's two other outputs repeat c24/c28 and stay open (a 2-input grey leaf would save them). HC32 also gives the carry out c32.

Same tiler, same checks (DRC/LVS in `reports/cells.md`); extracted with the paper's critical vector generalised to the width, the critical vector and all zeros only (reduced set, CI).

| tree | corner | vectors | carries = reference adder | worst carry (ps) | energy / cycle (fJ) | noise (V) | W x H (um) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| BK64_DOM | tt | 2 | yes | 3291 | 3133 | 0.02 c16 (zeros) | 340.80 x 15.12 | 5153 |
| BK64_DOM | ss | 2 | yes | 5016 | 2446 | 0.02 c16 (zeros) | 340.80 x 15.12 | 5153 |
| BK64_MIX | tt | 2 | yes | 2906 | 2262 | 0.03 c48 (zeros) | 325.44 x 11.34 | 3690 |
| BK64_MIX | ss | 2 | yes | 4607 | 1797 | 0.03 c48 (zeros) | 325.44 x 11.34 | 3690 |
| HC32_DOM | tt | 2 | yes | 1932 | 1637 | 0.03 c16 (zeros) | 171.84 x 15.12 | 2598 |
| HC32_DOM | ss | 2 | yes | 2988 | 1278 | 0.03 c16 (zeros) | 171.84 x 15.12 | 2598 |
| HC32_MIX | tt | 2 | yes | 2268 | 1239 | 0.04 c12 (zeros) | 171.84 x 11.34 | 1949 |
| HC32_MIX | ss | 2 | yes | 3543 | 984 | 0.03 c32 (zeros) | 171.84 x 11.34 | 1949 |
| BK32_DOM (beside) | tt | 31 | yes | 1908 | 2141 | 0.06 c4 (rand19) | 171.84 x 15.12 | 2598 |
| BK32_MIX (beside) | tt | 31 | yes | 1708 | 1467 | 0.07 c16 (alternating) | 171.84 x 11.34 | 1949 |

- **BK64_DOM** extracted arrival order (tt, ps): c4 882, c8 1198, c12 1265, c16 1566, c20 1954, c24 1995, c28 2101, c32 2264, c36 2558, c40 2621, c64 2672, c44 2724, c48 2769, c52 3134, c56 3186, c60 3291
- **BK64_MIX** extracted arrival order (tt, ps): c4 723, c8 1104, c12 1135, c16 1427, c20 1863, c24 1890, c28 1893, c32 2275, c48 2448, c64 2529, c36 2585, c40 2612, c44 2614, c52 2878, c56 2904, c60 2906
- **HC32_DOM** extracted arrival order (tt, ps): c4 885, c12 1316, c8 1357, c16 1492, c24 1801, c20 1837, c28 1879, c32 1932
- **HC32_MIX** extracted arrival order (tt, ps): c4 737, c12 1243, c8 1271, c16 1596, c20 2047, c24 2240, c28 2266, c32 2268

## Floorplan: the leaves on the bit pitch, and the carry nets

Written with each macro by `make gds` (`out/macro/NAME.json`, `shapt.macro.summary`); the carry C from the extraction this report runs (Magic, C only: every capacitor on the net, to ground and coupling alike).

| macro | W x H (um) | bit pitch (um) | operand ports a / b (um past i x pitch) | farthest point from a tie (um) |
|---|---|---|---|---|
| BK32_DOM | 171.84 x 15.12 | 4.80 | 1.955 / 2.430 | 9.12 (row 2) |
| BK32_MIX | 171.84 x 11.34 | 4.80 | 2.305 / 1.180 | 10.32 (row 2) |
| BK64_DOM | 340.80 x 15.12 | 4.80 | 1.955 / 2.430 | 15.36 (row 0) |
| BK64_MIX | 325.44 x 11.34 | 4.80 | 2.305 / 1.180 | 13.92 (row 2) |
| HC32_DOM | 171.84 x 15.12 | 4.80 | 1.955 / 2.430 | 9.12 (row 2) |
| HC32_MIX | 171.84 x 11.34 | 4.80 | 2.305 / 1.180 | 13.92 (row 2) |

Each leaf position and its drive (x in bit pitches from the core's left edge; the clock buffers sit in the clock column left of the core):

| macro | leaf | cell (drive) | x (pitches) | rows |
|---|---|---|---|---|
| BK32_DOM | L1_0 | LEV1_DOM (X1) | 0 | 0..2 |
| BK32_DOM | L1_1 | LEV1_DOM (X1) | 4 | 0..2 |
| BK32_DOM | L1_2 | LEV1_DOM (X1) | 8 | 0..2 |
| BK32_DOM | L1_3 | LEV1_DOM (X1) | 12 | 0..2 |
| BK32_DOM | L1_4 | LEV1_DOM (X1) | 16 | 0..2 |
| BK32_DOM | L1_5 | LEV1_DOM (X1) | 20 | 0..2 |
| BK32_DOM | L1_6 | LEV1_DOM (X1) | 24 | 0..2 |
| BK32_DOM | L1_7 | LEV1_DOM (X1) | 28 | 0..2 |
| BK32_DOM | L3_lo | LEV3_DOM (X1) | 6 | 3 |
| BK32_DOM | L3_hi | LEV3_DOM (X1) | 20 | 3 |
| BK32_DOM | L2_hi | LEV2_DOM (X1) | 25 | 3 |
| BK32_DOM | CB0_0 | CLKBUF_X4 (buffer) | -3.4 | 0 |
| BK32_DOM | CB0_1 | CLKBUF_X4 (buffer) | -3.4 | 1 |
| BK32_DOM | CB1_0 | CLKBUF_X4 (buffer) | -3.4 | 3 |
| BK32_MIX | L1_0 | LEV1_CD (X1) | 0 | 0..1 |
| BK32_MIX | L1_1 | LEV1_CD (X1) | 4 | 0..1 |
| BK32_MIX | L1_2 | LEV1_CD (X1) | 8 | 0..1 |
| BK32_MIX | L1_3 | LEV1_CD (X1) | 12 | 0..1 |
| BK32_MIX | L1_4 | LEV1_CD (X1) | 16 | 0..1 |
| BK32_MIX | L1_5 | LEV1_CD (X1) | 20 | 0..1 |
| BK32_MIX | L1_6 | LEV1_CD (X1) | 24 | 0..1 |
| BK32_MIX | L1_7 | LEV1_CD (X1) | 28 | 0..1 |
| BK32_MIX | L3_lo | LEV3_CD (X1) | 5 | 2 |
| BK32_MIX | L3_hi | LEV3_CD (X1) | 19 | 2 |
| BK32_MIX | L2_hi | LEV2_DOM (X1) | 25 | 2 |
| BK32_MIX | CB0_0 | CLKBUF_X4 (buffer) | -3.4 | 0 |
| BK32_MIX | CB1_0 | CLKBUF_X4 (buffer) | -3.4 | 2 |
| BK64_DOM | L1_0 | LEV1_DOM (X1) | 0 | 0..2 |
| BK64_DOM | L1_1 | LEV1_DOM (X1) | 4 | 0..2 |
| BK64_DOM | L1_2 | LEV1_DOM (X1) | 8 | 0..2 |
| BK64_DOM | L1_3 | LEV1_DOM (X1) | 12 | 0..2 |
| BK64_DOM | L1_4 | LEV1_DOM (X1) | 16 | 0..2 |
| BK64_DOM | L1_5 | LEV1_DOM (X1) | 20 | 0..2 |
| BK64_DOM | L1_6 | LEV1_DOM (X1) | 24 | 0..2 |
| BK64_DOM | L1_7 | LEV1_DOM (X1) | 28 | 0..2 |
| BK64_DOM | L1_8 | LEV1_DOM (X1) | 32 | 0..2 |
| BK64_DOM | L1_9 | LEV1_DOM (X1) | 36 | 0..2 |
| BK64_DOM | L1_10 | LEV1_DOM (X1) | 40 | 0..2 |
| BK64_DOM | L1_11 | LEV1_DOM (X1) | 44 | 0..2 |
| BK64_DOM | L1_12 | LEV1_DOM (X1) | 48 | 0..2 |
| BK64_DOM | L1_13 | LEV1_DOM (X1) | 52 | 0..2 |
| BK64_DOM | L1_14 | LEV1_DOM (X1) | 56 | 0..2 |
| BK64_DOM | L1_15 | LEV1_DOM (X1) | 60 | 0..2 |
| BK64_DOM | L3_b0 | LEV3_DOM (X1) | 6 | 3 |
| BK64_DOM | L3_b1 | LEV3_DOM (X1) | 20 | 3 |
| BK64_DOM | L2_b1 | LEV2_DOM (X1) | 25 | 3 |
| BK64_DOM | L3_top | LEV3_DOM (X1) | 30 | 3 |
| BK64_DOM | L3_b2 | LEV3_DOM (X1) | 36 | 3 |
| BK64_DOM | L2_b2 | LEV2_DOM (X1) | 41 | 3 |
| BK64_DOM | L3_b3 | LEV3_DOM (X1) | 52 | 3 |
| BK64_DOM | L2_b3 | LEV2_DOM (X1) | 57 | 3 |
| BK64_DOM | CB0_0 | CLKBUF_X4 (buffer) | -6.6 | 0 |
| BK64_DOM | CB0_3 | CLKBUF_X4 (buffer) | -3.4 | 0 |
| BK64_DOM | CB0_1 | CLKBUF_X4 (buffer) | -6.6 | 1 |
| BK64_DOM | CB0_2 | CLKBUF_X4 (buffer) | -6.6 | 2 |
| BK64_DOM | CB1_0 | CLKBUF_X4 (buffer) | -6.6 | 3 |
| BK64_MIX | L1_0 | LEV1_CD (X1) | 0 | 0..1 |
| BK64_MIX | L1_1 | LEV1_CD (X1) | 4 | 0..1 |
| BK64_MIX | L1_2 | LEV1_CD (X1) | 8 | 0..1 |
| BK64_MIX | L1_3 | LEV1_CD (X1) | 12 | 0..1 |
| BK64_MIX | L1_4 | LEV1_CD (X1) | 16 | 0..1 |
| BK64_MIX | L1_5 | LEV1_CD (X1) | 20 | 0..1 |
| BK64_MIX | L1_6 | LEV1_CD (X1) | 24 | 0..1 |
| BK64_MIX | L1_7 | LEV1_CD (X1) | 28 | 0..1 |
| BK64_MIX | L1_8 | LEV1_CD (X1) | 32 | 0..1 |
| BK64_MIX | L1_9 | LEV1_CD (X1) | 36 | 0..1 |
| BK64_MIX | L1_10 | LEV1_CD (X1) | 40 | 0..1 |
| BK64_MIX | L1_11 | LEV1_CD (X1) | 44 | 0..1 |
| BK64_MIX | L1_12 | LEV1_CD (X1) | 48 | 0..1 |
| BK64_MIX | L1_13 | LEV1_CD (X1) | 52 | 0..1 |
| BK64_MIX | L1_14 | LEV1_CD (X1) | 56 | 0..1 |
| BK64_MIX | L1_15 | LEV1_CD (X1) | 60 | 0..1 |
| BK64_MIX | L3_b0 | LEV3_CD (X1) | 5 | 2 |
| BK64_MIX | L3_b1 | LEV3_CD (X1) | 19 | 2 |
| BK64_MIX | L2_b1 | LEV2_DOM (X1) | 25 | 2 |
| BK64_MIX | L3_top | LEV3_CD (X1) | 29 | 2 |
| BK64_MIX | L3_b2 | LEV3_CD (X1) | 35 | 2 |
| BK64_MIX | L2_b2 | LEV2_DOM (X1) | 41 | 2 |
| BK64_MIX | L3_b3 | LEV3_CD (X1) | 51 | 2 |
| BK64_MIX | L2_b3 | LEV2_DOM (X1) | 57 | 2 |
| BK64_MIX | CB0_0 | CLKBUF_X4 (buffer) | -3.4 | 0 |
| BK64_MIX | CB0_1 | CLKBUF_X4 (buffer) | -3.4 | 1 |
| BK64_MIX | CB1_0 | CLKBUF_X4 (buffer) | -3.4 | 2 |
| HC32_DOM | L1_0 | LEV1_DOM (X1) | 0 | 0..2 |
| HC32_DOM | L1_1 | LEV1_DOM (X1) | 4 | 0..2 |
| HC32_DOM | L1_2 | LEV1_DOM (X1) | 8 | 0..2 |
| HC32_DOM | L1_3 | LEV1_DOM (X1) | 12 | 0..2 |
| HC32_DOM | L1_4 | LEV1_DOM (X1) | 16 | 0..2 |
| HC32_DOM | L1_5 | LEV1_DOM (X1) | 20 | 0..2 |
| HC32_DOM | L1_6 | LEV1_DOM (X1) | 24 | 0..2 |
| HC32_DOM | L1_7 | LEV1_DOM (X1) | 28 | 0..2 |
| HC32_DOM | L3_lo | LEV3_DOM (X1) | 6 | 3 |
| HC32_DOM | L2_mid | LEV2_DOM (X1) | 14 | 3 |
| HC32_DOM | L3_fix | LEV3_DOM (X1) | 20 | 3 |
| HC32_DOM | L3_hc | LEV3_DOM (X1) | 26 | 3 |
| HC32_DOM | CB0_0 | CLKBUF_X4 (buffer) | -3.4 | 0 |
| HC32_DOM | CB0_1 | CLKBUF_X4 (buffer) | -3.4 | 1 |
| HC32_DOM | CB1_0 | CLKBUF_X4 (buffer) | -3.4 | 3 |
| HC32_MIX | L1_0 | LEV1_CD (X1) | 0 | 0..1 |
| HC32_MIX | L1_1 | LEV1_CD (X1) | 4 | 0..1 |
| HC32_MIX | L1_2 | LEV1_CD (X1) | 8 | 0..1 |
| HC32_MIX | L1_3 | LEV1_CD (X1) | 12 | 0..1 |
| HC32_MIX | L1_4 | LEV1_CD (X1) | 16 | 0..1 |
| HC32_MIX | L1_5 | LEV1_CD (X1) | 20 | 0..1 |
| HC32_MIX | L1_6 | LEV1_CD (X1) | 24 | 0..1 |
| HC32_MIX | L1_7 | LEV1_CD (X1) | 28 | 0..1 |
| HC32_MIX | L3_lo | LEV3_CD (X1) | 5 | 2 |
| HC32_MIX | L2_mid | LEV2_DOM (X1) | 14 | 2 |
| HC32_MIX | L3_fix | LEV3_CD (X1) | 19 | 2 |
| HC32_MIX | L3_hc | LEV3_CD (X1) | 25 | 2 |
| HC32_MIX | CB0_0 | CLKBUF_X4 (buffer) | -3.4 | 0 |
| HC32_MIX | CB1_0 | CLKBUF_X4 (buffer) | -3.4 | 2 |

Carry nets: the Metal5 trunk (0: one straight Metal4 line), the Metal4 branches and the extracted C:

| macro | carry | leaf pins | trunk (um) | Metal4 (um) | C (fF) |
|---|---|---|---|---|---|
| BK32_DOM | c4 | 2 | 29.9 | 6.5 | 8.6 |
| BK32_DOM | c8 | 1 | 0.0 | 3.9 | 2.2 |
| BK32_DOM | c12 | 1 | 0.0 | 3.9 | 2.3 |
| BK32_DOM | c16 | 2 | 60.5 | 3.8 | 13.6 |
| BK32_DOM | c20 | 1 | 0.0 | 3.9 | 2.2 |
| BK32_DOM | c24 | 1 | 0.0 | 3.9 | 2.3 |
| BK32_DOM | c28 | 1 | 0.0 | 5.6 | 2.3 |
| BK32_MIX | c4 | 2 | 29.0 | 7.2 | 6.6 |
| BK32_MIX | c8 | 1 | 0.0 | 2.6 | 1.7 |
| BK32_MIX | c12 | 1 | 0.0 | 2.6 | 1.6 |
| BK32_MIX | c16 | 2 | 73.8 | 3.9 | 12.3 |
| BK32_MIX | c20 | 1 | 0.0 | 2.6 | 1.7 |
| BK32_MIX | c24 | 1 | 0.0 | 2.6 | 1.7 |
| BK32_MIX | c28 | 1 | 0.0 | 2.6 | 1.9 |
| BK64_DOM | c4 | 2 | 29.9 | 6.5 | 8.6 |
| BK64_DOM | c8 | 1 | 0.0 | 3.9 | 2.2 |
| BK64_DOM | c12 | 1 | 0.0 | 3.9 | 2.3 |
| BK64_DOM | c16 | 3 | 108.5 | 4.5 | 22.1 |
| BK64_DOM | c20 | 1 | 0.0 | 3.9 | 2.2 |
| BK64_DOM | c24 | 1 | 0.0 | 3.9 | 2.3 |
| BK64_DOM | c28 | 1 | 0.0 | 5.6 | 2.1 |
| BK64_DOM | c32 | 2 | 37.2 | 3.4 | 10.0 |
| BK64_DOM | c36 | 1 | 0.0 | 3.9 | 2.2 |
| BK64_DOM | c40 | 1 | 0.0 | 3.9 | 2.3 |
| BK64_DOM | c44 | 1 | 0.0 | 5.6 | 2.1 |
| BK64_DOM | c48 | 2 | 109.8 | 4.2 | 20.5 |
| BK64_DOM | c52 | 1 | 0.0 | 3.9 | 2.2 |
| BK64_DOM | c56 | 1 | 0.0 | 3.9 | 2.3 |
| BK64_DOM | c60 | 1 | 0.0 | 5.6 | 2.1 |
| BK64_DOM | c64 | 1 | 0.0 | 5.6 | 2.6 |
| BK64_MIX | c4 | 2 | 29.0 | 7.2 | 6.7 |
| BK64_MIX | c8 | 1 | 0.0 | 2.6 | 1.7 |
| BK64_MIX | c12 | 1 | 0.0 | 2.6 | 1.6 |
| BK64_MIX | c16 | 3 | 121.8 | 5.4 | 16.3 |
| BK64_MIX | c20 | 1 | 0.0 | 2.6 | 1.7 |
| BK64_MIX | c24 | 1 | 0.0 | 2.6 | 1.6 |
| BK64_MIX | c28 | 1 | 0.0 | 2.6 | 1.9 |
| BK64_MIX | c32 | 2 | 38.1 | 3.9 | 9.0 |
| BK64_MIX | c36 | 1 | 0.0 | 2.6 | 1.7 |
| BK64_MIX | c40 | 1 | 0.0 | 2.6 | 1.7 |
| BK64_MIX | c44 | 1 | 0.0 | 2.6 | 1.9 |
| BK64_MIX | c48 | 2 | 118.3 | 4.3 | 12.8 |
| BK64_MIX | c52 | 1 | 0.0 | 2.6 | 1.8 |
| BK64_MIX | c56 | 1 | 0.0 | 2.6 | 1.7 |
| BK64_MIX | c60 | 1 | 0.0 | 2.6 | 1.9 |
| BK64_MIX | c64 | 1 | 0.0 | 2.6 | 1.9 |
| HC32_DOM | c4 | 2 | 29.9 | 6.5 | 8.7 |
| HC32_DOM | c8 | 2 | 104.4 | 3.4 | 17.7 |
| HC32_DOM | c12 | 1 | 0.0 | 3.9 | 2.3 |
| HC32_DOM | c16 | 2 | 60.5 | 8.2 | 17.4 |
| HC32_DOM | c20 | 1 | 0.0 | 3.9 | 2.3 |
| HC32_DOM | c24 | 1 | 0.0 | 3.9 | 2.2 |
| HC32_DOM | c28 | 1 | 0.0 | 3.9 | 2.3 |
| HC32_DOM | c32 | 1 | 0.0 | 5.6 | 2.2 |
| HC32_MIX | c4 | 2 | 29.0 | 7.2 | 6.0 |
| HC32_MIX | c8 | 2 | 105.3 | 4.3 | 14.1 |
| HC32_MIX | c12 | 1 | 0.0 | 2.6 | 1.7 |
| HC32_MIX | c16 | 2 | 73.8 | 3.9 | 15.7 |
| HC32_MIX | c20 | 1 | 0.0 | 2.6 | 1.7 |
| HC32_MIX | c24 | 1 | 0.0 | 2.6 | 1.8 |
| HC32_MIX | c28 | 1 | 0.0 | 2.6 | 1.7 |
| HC32_MIX | c32 | 1 | 0.0 | 2.6 | 1.9 |

## Mismatch Monte Carlo of the extracted trees (20 samples), beside the paper's Fig. 10 (Section 4)

`mos_tt_mismatch`, 75 C, 1.2 V, the paper's critical vector (Fig. 9, Section 4) after a precharge, 0.4 fF per carry; delay = clk 50 % at the macro pin to the last carry's 50 %.

| tree | samples | failed | mu (ps) | sigma (ps) | mu+3sigma (ps) | sigma/mu | paper mu | paper sigma | paper mu+3sigma |
|---|---|---|---|---|---|---|---|---|---|
| BK32_DOM | 20 | 0 | 1877 | 58.5 | 2052 | 0.031 | 228.14 | 15.53 | 275 |
| BK32_MIX | 20 | 0 | 1772 | 60.3 | 1953 | 0.034 | 162.01 | 12.27 | 199 |

`make mc-trees N=...` runs more samples into `reports/trees_mc.md`.
