# The carry trees: 32-bit radix-4 Brent-Kung, and the next release (64-bit, Han-Carlson)

Written by `make trees`. Both trees come from one description (`shapt/tree.py`): the schematic netlist over the hand leaf CDLs, the Verilog model and the tiled macro (`shapt/macro.py`: leaves, a CLKBUF before every leaf on each row's clock spine, taps, Metal4/Metal5 routing; DRC and LVS in `reports/cells.md`'s flow, LEF in `views/lef/`).

- **pre-layout**: the schematic (with its clock buffers) in ngspice, cycle 2x the leaves' rated cycle.
- **extracted**: the macro GDS through Magic (C, cthresh 0), cycle 10 ns at tt and ff, 16 ns at ss (half precharge, half evaluate).

Corners: tt = mos_tt 1.2 V 27 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C; 0.4 fF on every carry. Vectors per run: the paper's critical vector (a0 = b0 = 1, a_i = 0, b_i = 1), all zeros, all ones, alternating, a carry killed in each group 1..7, and 1 random pairs; every carry at the end of evaluate (and low at the end of precharge) compared with the reference adder (`shapt/refadd.py`, plain integer addition). Energy per cycle: supply charge x VDD, mean over all vectors of the run, the macro's clock buffers included.

Noise: the highest voltage, during evaluate, of a carry that must stay low (clock-edge coupling onto the carry trunks, charge sharing), with the carry and vector where it was seen.

| tree | netlist | corner | vectors | carries = reference adder | worst carry (ps) | energy / cycle (fJ) | noise (V) |
|---|---|---|---|---|---|---|---|
| BK32_DOM | extracted | ff | 12 | yes | 1900 | 2956 | 0.11 c4 (alternating) |
| BK32_DOM | extracted | ss | 12 | yes | 4571 | 1900 | 0.09 c4 (alternating) |
| BK32_DOM | extracted | tt | 12 | yes | 3063 | 2429 | 0.10 c4 (alternating) |
| BK32_MIX | extracted | ff | 12 | yes | 1480 | 2102 | 0.22 c4 (rand0) |
| BK32_MIX | extracted | ss | 12 | yes | 4238 | 1385 | 0.16 c4 (rand0) |
| BK32_MIX | extracted | tt | 12 | yes | 2708 | 1769 | 0.18 c4 (rand0) |

## Arrival of the carries on the critical vector (tt, ps from the clock pin), beside the paper's Fig. 9

- **BK32_DOM** extracted: c4 870, c8 1211, c12 1583, c16 2547, c20 2874, c24 2885, c28 3063
- **BK32_MIX** extracted: c4 721, c8 1275, c12 1480, c16 1796, c28 2481, c20 2502, c24 2708

Paper, Fig. 9: the all-domino tree gives c4 .. c28 in order; the mixed tree gives c16 before c12 and c28 before c24.

## Beside the paper's Table III (ST 45 nm, 1 V, post-layout, 75 C)

| tree | paper | paper mu (ps) | paper E TT / FF / SS (fJ) | paper area (um2) | ours: worst carry tt extracted (ps) | ours: E tt / ff / ss extracted (fJ) | ours: macro W x H (um) | ours: area (um2) |
|---|---|---|---|---|---|---|---|---|
| BK32_DOM | CONV_DOM | 228.14 | 249.4 / 273.4 / 237.6 | 286 | 3063 | 2429 / 2956 / 1900 | 366.72 x 7.56 | 2772 |
| BK32_MIX | NEW_CD+CONV_CD | 162.01 | 144.3 / 160.7 / 137.3 | 139 | 2708 | 1769 / 2102 / 1385 | 263.04 x 7.56 | 1989 |

Mixed / all-domino, extracted at tt: delay 0.88, energy 0.73, area 0.72 (paper: 0.71, 0.58, 0.49).

## Next release: 64-bit Brent-Kung and 32-bit Han-Carlson trees from the same leaves

`BK64_DOM` / `BK64_MIX` (`shapt/tree.py` `_bk64`): 16 LEV1; LEV3 over groups 0..3 (c8, c12, c16); LEV2 over each upper 16-bit block (its group P/G); one LEV3 over the four blocks (G0 = c16: c32, c48, c64); one LEV3 per upper block for its inner carries from c16k (eq. 4). No new leaf: the block-level carries are eq. 3/4 one level up, which LEV3 already computes. Cycle 2x the 32-bit one.

`HC32_DOM` / `HC32_MIX` (`shapt/tree.py` `_hc32`, radix-4 Han-Carlson, the paper's Fig. 1a as far as its text describes it): the odd group carries c8/c16/c24/c32 through a Kogge-Stone step over overlapping windows (LEV3 over groups 0..3, LEV2 over groups 2..5, then LEV3 from c8 over (groups 2..5, 6, 7)), the even ones one level later (c20 = LEV3's first output from c16). No new leaf: the radix-2 fix-up is LEV3's first output; that LEV3's two other outputs repeat c24/c28 and stay open (a 2-input grey leaf would save them). HC32 also gives the carry out c32.

Same tiler, same checks (DRC/LVS in `reports/cells.md`); extracted with the paper's critical vector generalised to the width, the critical vector and all zeros only (reduced set, CI).

| tree | corner | vectors | carries = reference adder | worst carry (ps) | energy / cycle (fJ) | noise (V) | W x H (um) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| BK64_DOM | tt | 2 | yes | 8384 | 4221 | 0.14 c4 (zeros) | 731.52 x 7.56 | 5530 |
| BK64_DOM | ss | 2 | yes | 12214 | 3259 | 0.15 c4 (zeros) | 731.52 x 7.56 | 5530 |
| BK64_MIX | tt | 2 | yes | 6445 | 3043 | 0.11 c4 (zeros) | 524.16 x 7.56 | 3963 |
| BK64_MIX | ss | 2 | yes | 9995 | 2399 | 0.12 c4 (zeros) | 524.16 x 7.56 | 3963 |
| HC32_DOM | tt | 2 | yes | 3015 | 1925 | 0.06 c16 (zeros) | 366.72 x 7.56 | 2772 |
| HC32_DOM | ss | 2 | yes | 4450 | 1490 | 0.07 c16 (zeros) | 366.72 x 7.56 | 2772 |
| HC32_MIX | tt | 2 | yes | 3032 | 1436 | 0.03 c32 (zeros) | 263.04 x 7.56 | 1989 |
| HC32_MIX | ss | 2 | yes | 4837 | 1157 | 0.03 c4 (zeros) | 263.04 x 7.56 | 1989 |
| BK32_DOM (beside) | tt | 12 | yes | 3063 | 2429 | 0.10 c4 (alternating) | 366.72 x 7.56 | 2772 |
| BK32_MIX (beside) | tt | 12 | yes | 2708 | 1769 | 0.18 c4 (rand0) | 263.04 x 7.56 | 1989 |

- **BK64_DOM** extracted arrival order (tt, ps): c4 1071, c8 1502, c12 1610, c16 2909, c20 3611, c24 3621, c28 3696, c32 4656, c44 5609, c36 5615, c40 5616, c64 7154, c48 7169, c56 8251, c60 8346, c52 8384
- **BK64_MIX** extracted arrival order (tt, ps): c4 996, c8 1664, c12 1831, c16 2053, c28 2792, c20 2805, c24 2972, c64 3416, c32 4034, c44 5042, c36 5046, c40 5197, c48 5534, c56 6400, c60 6440, c52 6445
- **HC32_DOM** extracted arrival order (tt, ps): c4 902, c8 1489, c12 1618, c16 2226, c20 2650, c24 2963, c32 3006, c28 3015
- **HC32_MIX** extracted arrival order (tt, ps): c4 640, c8 1370, c12 1730, c16 2094, c20 2825, c32 2841, c24 2854, c28 3032

## Mismatch Monte Carlo of the extracted trees (6 samples), beside the paper's Fig. 10

`mos_tt_mismatch`, 75 C, 1.2 V, the paper's critical vector after a precharge, 0.4 fF per carry; delay = clk 50 % at the macro pin to the last carry's 50 %.

| tree | samples | failed | mu (ps) | sigma (ps) | mu+3sigma (ps) | sigma/mu | paper mu | paper sigma | paper mu+3sigma |
|---|---|---|---|---|---|---|---|---|---|
| BK32_DOM | 6 | 0 | 3107 | 135.1 | 3512 | 0.043 | 228.14 | 15.53 | 275 |
| BK32_MIX | 6 | 0 | 2711 | 59.9 | 2891 | 0.022 | 162.01 | 12.27 | 199 |

`make mc-trees N=...` runs more samples into `reports/trees_mc.md`.
