# The 32-bit radix-4 Brent-Kung trees

Written by `make trees`. Both trees come from one description (`shapt/tree.py`): the schematic netlist over the hand leaf CDLs, the Verilog model and the tiled macro (`shapt/macro.py`: leaves, a CLKBUF before every leaf on each row's clock spine, taps, Metal4/Metal5 routing; DRC and LVS in `reports/cells.md`'s flow, LEF in `views/lef/`).

- **pre-layout**: the schematic (with its clock buffers) in ngspice, cycle 2x the leaves' rated cycle.
- **extracted**: the macro GDS through Magic (C, cthresh 0), cycle 10 ns at tt and ff, 16 ns at ss (half precharge, half evaluate).

Corners: tt = mos_tt 1.2 V 27 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C; 0.4 fF on every carry. Vectors per run: the paper's critical vector (a0 = b0 = 1, a_i = 0, b_i = 1), all zeros, all ones, alternating, a carry killed in each group 1..7, and 4 random pairs; every carry at the end of evaluate (and low at the end of precharge) compared with the reference adder (`shapt/refadd.py`, plain integer addition). Energy per cycle: supply charge x VDD, mean over all vectors of the run, the macro's clock buffers included.

| tree | netlist | corner | vectors | carries = reference adder | worst carry (ps) | energy / cycle (fJ) |
|---|---|---|---|---|---|---|
| BK32_DOM | extracted | ff | 15 | yes | 2086 | 3058 |
| BK32_DOM | extracted | ss | 15 | yes | 5138 | 1972 |
| BK32_DOM | extracted | tt | 15 | yes | 3261 | 2513 |
| BK32_MIX | extracted | ff | 15 | yes | 1742 | 2171 |
| BK32_MIX | extracted | ss | 15 | yes | 4366 | 1400 |
| BK32_MIX | extracted | tt | 15 | yes | 2708 | 1772 |

## Arrival of the carries on the critical vector (tt, ps from the clock pin), beside the paper's Fig. 9

- **BK32_DOM** extracted: c4 1044, c8 1382, c12 1669, c16 2804, c20 3236, c28 3240, c24 3261
- **BK32_MIX** extracted: c4 848, c8 1422, c12 1612, c16 1838, c28 2502, c20 2519, c24 2708

Paper, Fig. 9: the all-domino tree gives c4 .. c28 in order; the mixed tree gives c16 before c12 and c28 before c24.

## Beside the paper's Table III (ST 45 nm, 1 V, post-layout, 75 C)

| tree | paper | paper mu (ps) | paper E TT / FF / SS (fJ) | paper area (um2) | ours: worst carry tt extracted (ps) | ours: E tt / ff / ss extracted (fJ) | ours: macro W x H (um) | ours: area (um2) |
|---|---|---|---|---|---|---|---|---|
| BK32_DOM | CONV_DOM | 228.14 | 249.4 / 273.4 / 237.6 | 286 | 3261 | 2513 / 3058 / 1972 | 366.72 x 7.56 | 2772 |
| BK32_MIX | NEW_CD+CONV_CD | 162.01 | 144.3 / 160.7 / 137.3 | 139 | 2708 | 1772 / 2171 / 1400 | 263.04 x 7.56 | 1989 |

Mixed / all-domino, extracted at tt: delay 0.83, energy 0.71, area 0.72 (paper: 0.71, 0.58, 0.49).

## Next release: 64-bit Brent-Kung trees from the same leaves

`BK64_DOM` / `BK64_MIX` (`shapt/tree.py` `_bk64`): 16 LEV1; LEV3 over groups 0..3 (c8, c12, c16); LEV2 over each upper 16-bit block (its group P/G); one LEV3 over the four blocks (G0 = c16: c32, c48, c64); one LEV3 per upper block for its inner carries from c16k (eq. 4). No new leaf: the block-level carries are eq. 3/4 one level up, which LEV3 already computes. Same tiler, same checks (DRC/LVS in `reports/cells.md`); extracted with the paper's critical vector generalised to 64 bits, the critical vector and all zeros only (reduced set, CI), cycle 2x the 32-bit one.

| tree | corner | vectors | carries = reference adder | worst carry (ps) | energy / cycle (fJ) | W x H (um) | area (um2) |
|---|---|---|---|---|---|---|---|
| BK64_DOM | tt | 2 | yes | 7876 | 4362 | 731.52 x 7.56 | 5530 |
| BK64_DOM | ss | 2 | yes | 11224 | 3321 | 731.52 x 7.56 | 5530 |
| BK64_MIX | tt | 2 | yes | 7967 | 3116 | 524.16 x 7.56 | 3963 |
| BK64_MIX | ss | 2 | yes | 12872 | 2461 | 524.16 x 7.56 | 3963 |
| BK32_DOM (beside) | tt | 15 | yes | 3261 | 2513 | 366.72 x 7.56 | 2772 |
| BK32_MIX (beside) | tt | 15 | yes | 2708 | 1772 | 263.04 x 7.56 | 1989 |

- **BK64_DOM** extracted arrival order (tt, ps): c4 1042, c8 1395, c12 1556, c16 3392, c28 4076, c20 4081, c24 4083, c32 6019, c40 6785, c36 6786, c48 6845, c44 6865, c64 6873, c56 7755, c52 7875, c60 7876
- **BK64_MIX** extracted arrival order (tt, ps): c4 900, c8 1557, c12 1744, c16 2120, c28 2822, c20 2840, c24 2956, c64 4621, c32 5408, c36 6400, c44 6400, c40 6520, c48 6879, c56 7930, c60 7965, c52 7967

## Mismatch Monte Carlo of the extracted trees (6 samples), beside the paper's Fig. 10

`mos_tt_mismatch`, 75 C, 1.2 V, the paper's critical vector after a precharge, 0.4 fF per carry; delay = clk 50 % at the macro pin to the last carry's 50 %.

| tree | samples | failed | mu (ps) | sigma (ps) | mu+3sigma (ps) | sigma/mu | paper mu | paper sigma | paper mu+3sigma |
|---|---|---|---|---|---|---|---|---|---|
| BK32_DOM | 6 | 0 | 3392 | 155.9 | 3860 | 0.046 | 228.14 | 15.53 | 275 |
| BK32_MIX | 6 | 0 | 2911 | 96.7 | 3201 | 0.033 | 162.01 | 12.27 | 199 |

`make mc-trees N=...` runs more samples into `reports/trees_mc.md`.
