# The carry trees: 32-bit radix-4 Brent-Kung, and the next release (64-bit, Han-Carlson)

Written by `make trees-full` (`make trees` is the reduced CI run; tests/test_regen.py holds its worst carries within 2 % of `make trees-full`'s, the committed report). Both trees come from one description (`shapt/tree.py`): the schematic netlist over the hand leaf CDLs, the Verilog model and the tiled macro (`shapt/macro.py`: leaves, a CLKBUF before every leaf on each row's clock spine, taps, Metal4/Metal5 routing; DRC and LVS in `reports/cells.md`'s flow, LEF in `views/lef/`).

- **pre-layout**: the schematic (with its clock buffers) in ngspice, cycle 2x the leaves' rated cycle.
- **extracted**: the macro GDS through Magic (C, cthresh 0), cycle 10 ns at tt and ff, 16 ns at ss (half precharge, half evaluate).

Corners: tt = mos_tt 1.2 V 27 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C; 0.4 fF on every carry. Vectors per run: the critical vector of *Design of high-speed low-power parallel-prefix adder trees in nanometer technologies* ("the paper"; Section 4, Fig. 9: a0 = b0 = 1, a_i = 0, b_i = 1), all zeros, all ones, alternating, a carry killed in each group 1..7, and 20 random pairs; every carry at the end of evaluate (and low at the end of precharge) compared with the reference adder (`shapt/refadd.py`, plain integer addition). Energy per cycle: supply charge x VDD, mean over all vectors of the run, the macro's clock buffers included.

Noise: the highest voltage, during evaluate, of a carry that must stay low (clock-edge coupling onto the carry trunks, charge sharing), with the carry and vector where it was seen.

| tree | netlist | corner | vectors | carries = reference adder | worst carry (ps) | energy / cycle (fJ) | noise (V) |
|---|---|---|---|---|---|---|---|
| BK32_DOM | schematic | ss | 31 | yes | 1501 | 888 | 0.03 c16 (alternating) |
| BK32_DOM | schematic | tt | 31 | yes | 979 | 1138 | 0.03 c16 (alternating) |
| BK32_DOM | extracted | ff | 31 | yes | 1526 | 2741 | 0.17 c16 (alternating) |
| BK32_DOM | extracted | ss | 31 | yes | 3655 | 1765 | 0.14 c16 (alternating) |
| BK32_DOM | extracted | tt | 31 | yes | 2410 | 2252 | 0.14 c16 (alternating) |
| BK32_MIX | schematic | ss | 31 | yes | 1196 | 672 | 0.02 c4 (rand11) |
| BK32_MIX | schematic | tt | 31 | yes | 747 | 850 | 0.02 c4 (rand11) |
| BK32_MIX | extracted | ff | 31 | yes | 1313 | 2008 | 0.23 c4 (rand0) |
| BK32_MIX | extracted | ss | 31 | yes | 3490 | 1320 | 0.18 c4 (rand0) |
| BK32_MIX | extracted | tt | 31 | yes | 2144 | 1650 | 0.19 c4 (rand0) |

## Worst carry in FO4

FO4 = the kit's sg13g2_inv_1 in a five-stage FO4 chain (kit CDL, each stage driving four copies, middle stage, mean of rise and fall; shapt/sim/fo4.py): 78.2 ps at tt, 121.3 ps at ss; FO4x = the same cell extracted with our Magic flow: 88.1 ps at tt, 137.4 ps at ss. Schematic runs: FO4 only.

| tree | netlist | corner | worst carry (ps) | FO4 | FO4x |
|---|---|---|---|---|---|
| BK32_DOM | schematic | tt | 979 | 12.5 | - |
| BK32_DOM | schematic | ss | 1501 | 12.4 | - |
| BK32_DOM | extracted | tt | 2410 | 30.8 | 27.3 |
| BK32_DOM | extracted | ss | 3655 | 30.1 | 26.6 |
| BK32_MIX | schematic | tt | 747 | 9.5 | - |
| BK32_MIX | schematic | ss | 1196 | 9.9 | - |
| BK32_MIX | extracted | tt | 2144 | 27.4 | 24.3 |
| BK32_MIX | extracted | ss | 3490 | 28.8 | 25.4 |
| BK64_DOM | extracted | tt | 4554 | 58.2 | 51.7 |
| BK64_DOM | extracted | ss | 6728 | 55.5 | 49.0 |
| BK64_MIX | extracted | tt | 7882 | 100.8 | 89.4 |
| BK64_MIX | extracted | ss | 12322 | 101.6 | 89.7 |
| HC32_DOM | extracted | tt | 2990 | 38.2 | 33.9 |
| HC32_DOM | extracted | ss | 4531 | 37.4 | 33.0 |
| HC32_MIX | extracted | tt | 2680 | 34.3 | 30.4 |
| HC32_MIX | extracted | ss | 4193 | 34.6 | 30.5 |

## Arrival of the carries on the critical vector (tt, ps from the clock pin), beside the paper's Fig. 9 (Section 4)

- **BK32_DOM** schematic: c4 463, c8 601, c12 632, c16 744, c20 887, c24 921, c28 979
- **BK32_DOM** extracted: c4 874, c8 1211, c12 1604, c16 1798, c20 2307, c24 2336, c28 2410
- **BK32_MIX** schematic: c4 339, c8 514, c12 535, c16 549, c20 726, c24 747, c28 747
- **BK32_MIX** extracted: c4 766, c8 1209, c12 1228, c16 1537, c20 2123, c24 2142, c28 2144

Paper, Fig. 9 (Section 4): the all-domino tree gives c4 .. c28 in order; the mixed tree gives c16 before c12 and c28 before c24.

## Beside the paper's Table III (Section 4: its 45 nm 1 V CMOS process of Section 3.3, post-layout, 75 C)

| tree | paper | paper mu (ps) | paper E TT / FF / SS (fJ) | paper area (um2) | ours: worst carry tt extracted (ps) | ours: E tt / ff / ss extracted (fJ) | ours: macro W x H (um) | ours: area (um2) |
|---|---|---|---|---|---|---|---|---|
| BK32_DOM | CONV_DOM | 228.14 | 249.4 / 273.4 / 237.6 | 286 | 2410 | 2252 / 2741 / 1765 | 366.72 x 7.56 | 2772 |
| BK32_MIX | NEW_CD+CONV_CD | 162.01 | 144.3 / 160.7 / 137.3 | 139 | 2144 | 1650 / 2008 / 1320 | 263.04 x 7.56 | 1989 |

Mixed / all-domino, extracted at tt: delay 0.89, energy 0.73, area 0.72 (paper, Table III: 0.71, 0.58, 0.49).

## Next release: 64-bit Brent-Kung and 32-bit Han-Carlson trees from the same leaves

`BK64_DOM` / `BK64_MIX` (`shapt/tree.py` `_bk64`): 16 LEV1; LEV3 over groups 0..3 (c8, c12, c16); LEV2 over each upper 16-bit block (its group P/G); one LEV3 over the four blocks (G0 = c16: c32, c48, c64); one LEV3 per upper block for its inner carries from c16k (the paper's eq. 4, Section 2). No new leaf: the block-level carries are the paper's eqs. 3/4 one level up, which LEV3 already computes. Cycle 2x the 32-bit one.

`HC32_DOM` / `HC32_MIX` (`shapt/tree.py` `_hc32`, radix-4 Han-Carlson, the paper's Fig. 1a (Section 2) as far as its text describes it): the odd group carries c8/c16/c24/c32 through a Kogge-Stone step over overlapping windows (LEV3 over groups 0..3, LEV2 over groups 2..5, then LEV3 from c8 over (groups 2..5, 6, 7)), the even ones one level later (c20 = LEV3's first output from c16). No new leaf: the radix-2 fix-up is LEV3's first output; that LEV3's two other outputs repeat c24/c28 and stay open (a 2-input grey leaf would save them). HC32 also gives the carry out c32.

Same tiler, same checks (DRC/LVS in `reports/cells.md`); extracted with the paper's critical vector generalised to the width, the critical vector and all zeros only (reduced set, CI).

| tree | corner | vectors | carries = reference adder | worst carry (ps) | energy / cycle (fJ) | noise (V) | W x H (um) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| BK64_DOM | tt | 2 | yes | 4554 | 3756 | 0.14 c4 (zeros) | 731.52 x 7.56 | 5530 |
| BK64_DOM | ss | 2 | yes | 6728 | 2910 | 0.15 c4 (zeros) | 731.52 x 7.56 | 5530 |
| BK64_MIX | tt | 2 | yes | 7882 | 3071 | 0.04 c64 (zeros) | 524.16 x 7.56 | 3963 |
| BK64_MIX | ss | 2 | yes | 12322 | 2428 | 0.04 c16 (zeros) | 524.16 x 7.56 | 3963 |
| HC32_DOM | tt | 2 | yes | 2990 | 1880 | 0.03 c16 (zeros) | 366.72 x 7.56 | 2772 |
| HC32_DOM | ss | 2 | yes | 4531 | 1459 | 0.04 c16 (zeros) | 366.72 x 7.56 | 2772 |
| HC32_MIX | tt | 2 | yes | 2680 | 1412 | 0.04 c12 (zeros) | 263.04 x 7.56 | 1989 |
| HC32_MIX | ss | 2 | yes | 4193 | 1120 | 0.03 c4 (zeros) | 263.04 x 7.56 | 1989 |
| BK32_DOM (beside) | tt | 31 | yes | 2410 | 2252 | 0.14 c16 (alternating) | 366.72 x 7.56 | 2772 |
| BK32_MIX (beside) | tt | 31 | yes | 2144 | 1650 | 0.19 c4 (rand0) | 263.04 x 7.56 | 1989 |

- **BK64_DOM** extracted arrival order (tt, ps): c4 1052, c8 1398, c12 1558, c16 2566, c24 3178, c20 3188, c28 3241, c32 3630, c48 3721, c64 3910, c40 4302, c36 4338, c44 4408, c56 4443, c52 4484, c60 4554
- **BK64_MIX** extracted arrival order (tt, ps): c4 1036, c8 1626, c12 1649, c16 2229, c20 3195, c24 3215, c28 3220, c64 4422, c32 4958, c48 5779, c36 5895, c40 5914, c44 5916, c52 7862, c56 7880, c60 7882
- **HC32_DOM** extracted arrival order (tt, ps): c4 874, c8 1640, c12 1990, c16 2184, c20 2692, c32 2980, c24 2984, c28 2990
- **HC32_MIX** extracted arrival order (tt, ps): c4 768, c12 1509, c8 1512, c16 1899, c20 2504, c24 2660, c28 2678, c32 2680

## Mismatch Monte Carlo of the extracted trees (20 samples), beside the paper's Fig. 10 (Section 4)

`mos_tt_mismatch`, 75 C, 1.2 V, the paper's critical vector (Fig. 9, Section 4) after a precharge, 0.4 fF per carry; delay = clk 50 % at the macro pin to the last carry's 50 %.

| tree | samples | failed | mu (ps) | sigma (ps) | mu+3sigma (ps) | sigma/mu | paper mu | paper sigma | paper mu+3sigma |
|---|---|---|---|---|---|---|---|---|---|
| BK32_DOM | 20 | 0 | 2390 | 111.7 | 2725 | 0.047 | 228.14 | 15.53 | 275 |
| BK32_MIX | 20 | 0 | 2136 | 54.8 | 2300 | 0.026 | 162.01 | 12.27 | 199 |

`make mc-trees N=...` runs more samples into `reports/trees_mc.md`.
