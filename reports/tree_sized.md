# BK32_MIX: sized pre-layout schematic with the extracted wire loads (issue 16)

Written by `python3 -m shapt.sim.tree_sized --corners tt ss --random 20 -j 2 --clkbuf CLKBUF --beside-clkbuf CLKBUF_X4 --json reports/tree_sized.json --report reports/tree_sized.md` (`shapt/sim/tree_sized.py`; its docstring gives the method). 1757 s with 2 ngspice processes.

- **Wire loads**: read at run time from today's macro, `out/gds/BK32_MIX.gds` (layout commit d56583e, GDS sha1 6b4e763f6ea9): Magic C-only extraction of out/gds/NAME.gds (magic.extract as tree_post.extract runs it, cthresh 0); nets named by KLayout's comparer against out/cdl/NAME.lvs.cdl; wire C = every capacitor on the net, ground and coupling (a coupling counts on both nets); no device C. Written to `out/tree_sized/wires_BK32_MIX.json`; each is one capacitor to VSS on its net in both netlists.
- **Drives**: each leaf instance takes the smallest drive whose rated load (`shapt.sizing.rated_load_ff`) covers its largest output load: wire C + the gate C of the pins the output drives (`S.cg_ff_um` x gate width) + 0.4 fF on a tree output (the bench's load). Drives that exist as generators: LEV1_CD: LEV1_CD, LEV1_CD_X4; LEV2_DOM: LEV2_DOM, LEV2_DOM_X4; LEV3_CD: LEV3_CD.
- **Bench**: `shapt.sim.tree.run` (every carry against `shapt.refadd`, maximum step T_EDGE/5) on the usual set of the tree bench (critical, zeros, ones, alternating, a carry killed in each group, 20 random, seed 1); cycle = the extracted macro's rated cycle (tt 10 ns, ss 16 ns), half precharge, half evaluate (the X1 tree with these loads needs more than the schematic bench's 2 ns evaluate). Clock buffers: `CLKBUF` before every leaf, as in the schematic. FO4 = the kit `sg13g2_inv_1` FO4 (`out/fo4/fo4.json`: tt 78.2 ps, ss 121.3 ps).
- Not included: the leaves' own internal wiring (dynamic nodes, the X4 drives' fingers), which the extracted leaves have and these schematics do not; the operands come from ideal sources (their energy is not in the supply current).

## Worst carry and energy

| schematic | corner | vectors | carries = reference adder | worst carry (ps) | FO4 | goal | energy / cycle (fJ) | noise (V) |
|---|---|---|---|---|---|---|---|---|
| X1 leaves | tt | 31 | yes | 2045.6 (c24) | 26.15 | <= 10 FO4: not met | 1205 | 0.00 c28 (rand19) |
| sized | tt | 31 | yes | 1536.1 (c24) | 19.64 | <= 10 FO4: not met | 3286 | 0.01 c4 (rand11) |
| X1 leaves | ss | 31 | yes | 3282.8 (c24) | 27.07 | <= 10 FO4: not met | 957 | 0.00 c28 (zeros) |
| sized | ss | 31 | yes | 2464.1 (c24) | 20.32 | <= 10 FO4: not met | 2608 | 0.01 c4 (rand11) |
| sized, CLKBUF_X4 buffers | tt | 31 | yes | 1479.1 (c24) | 18.91 | <= 10 FO4: not met | 4476 | 0.01 c4 (rand11) |

Arrival on the critical vector (clk 50 % to carry 50 %, ps):

| schematic | corner | c4 | c8 | c12 | c16 | c20 | c24 | c28 | GP16 | GG16 |
|---|---|---|---|---|---|---|---|---|---|---|
| X1 leaves | tt | 608 | 1007 | 1124 | 1409 | 1928 | 2046 | 1920 | 1227 | - |
| sized | tt | 294 | 508 | 624 | 915 | 1419 | 1536 | 1411 | 524 | - |
| X1 leaves | ss | 967 | 1611 | 1804 | 2250 | 3087 | 3283 | 3076 | 1915 | - |
| sized | ss | 463 | 803 | 996 | 1451 | 2268 | 2464 | 2258 | 813 | - |
| sized, CLKBUF_X4 buffers | tt | 236 | 450 | 566 | 858 | 1362 | 1479 | 1354 | 468 | - |

Where the time goes (tt, critical vector): each output's driver, its load against the drive's rating, its arrival and its 10-90 % rise (ps), X1 -> sized:

| output | driver | X1: load / rated (fF) | sized: drive, load / rated (fF) | arrival X1 -> sized | rise X1 -> sized |
|---|---|---|---|---|---|
| c4 | L1_0.GG | 18.5 / 3.26 | LEV1_CD_X4, 18.5 / 30 | 608 -> 294 | 582 -> 91 |
| c8 | L3_lo.c8 | 4.9 / 3.26 | LEV3_CD, 4.9 / 3.26 | 1007 -> 508 | 155 -> 146 |
| c12 | L3_lo.c12 | 1.8 / 3.26 | LEV3_CD, 1.8 / 3.26 | 1124 -> 624 | 55 -> 55 |
| c16 | L3_lo.c16 | 30.6 / 3.26 | LEV3_CD, 30.6 / 3.26 | 1409 -> 915 | 930 -> 931 |
| c20 | L3_hi.c8 | 4.9 / 3.26 | LEV3_CD, 4.9 / 3.26 | 1928 -> 1419 | 166 -> 164 |
| c24 | L3_hi.c12 | 1.8 / 3.26 | LEV3_CD, 1.8 / 3.26 | 2046 -> 1536 | 56 -> 55 |
| c28 | L3_hi.c16 | 2.6 / 3.26 | LEV3_CD, 2.6 / 3.26 | 1920 -> 1411 | 167 -> 165 |
| GP16 | L2_hi.GGP | 2.4 / 3.04 | LEV2_DOM, 2.4 / 3.04 | 1227 -> 524 | 103 -> 95 |

## Drive of each leaf

| instance | X1 cell | output: load (fF) | largest | chosen drive | rated (fF) |
|---|---|---|---|---|---|
| L1_0 | LEV1_CD | GP 16.2, GG 18.5 | 18.5 | LEV1_CD_X4 | 30 |
| L1_1 | LEV1_CD | GP 7.1, GG 7.2 | 7.2 | LEV1_CD_X4 | 30 |
| L1_2 | LEV1_CD | GP 13.6, GG 14.5 | 14.5 | LEV1_CD_X4 | 30 |
| L1_3 | LEV1_CD | GP 14.8, GG 9.2 | 14.8 | LEV1_CD_X4 | 30 |
| L1_4 | LEV1_CD | GP 29.1, GG 20.2 | 29.1 | LEV1_CD_X4 | 30 |
| L1_5 | LEV1_CD | GP 20.8, GG 20.5 | 20.8 | LEV1_CD_X4 | 30 |
| L1_6 | LEV1_CD | GP 11.7, GG 8.9 | 11.7 | LEV1_CD_X4 | 30 |
| L1_7 | LEV1_CD | GP 13.8, GG 13.7 | 13.8 | LEV1_CD_X4 | 30 |
| L3_lo | LEV3_CD | PP 30.3, c8 4.9, c12 1.8, c16 30.6 | 30.6 | LEV3_CD (over every rating: the largest drive) | 3.26 |
| L3_hi | LEV3_CD | PP 1.2, c8 4.9, c12 1.8, c16 2.6 | 4.9 | LEV3_CD (over every rating: the largest drive) | 3.26 |
| L2_hi | LEV2_DOM | GGP 2.4, GGG 2.2 | 2.4 | LEV2_DOM | 3.04 |

## Wire C of the inter-leaf nets (extracted macro)

| net | driven by | wire C (fF) |
|---|---|---|
| PP15 | L3_lo.PP | 29.69 |
| c16 | L3_lo.c16 | 29.52 |
| GP_4 | L1_4.GP | 27.16 |
| GG_4 | L1_4.GG | 18.70 |
| GG_5 | L1_5.GG | 17.79 |
| c4 | L1_0.GG | 17.43 |
| GP_5 | L1_5.GP | 17.09 |
| GP_0 | L1_0.GP | 15.52 |
| GP_3 | L1_3.GP | 13.92 |
| GG_7 | L1_7.GG | 13.27 |
| GP_7 | L1_7.GP | 12.96 |
| GG_2 | L1_2.GG | 12.73 |
| GP_2 | L1_2.GP | 11.81 |
| GP_6 | L1_6.GP | 9.53 |
| GG_3 | L1_3.GG | 8.75 |
| GG_6 | L1_6.GG | 7.78 |
| GG_1 | L1_1.GG | 6.74 |
| GP_1 | L1_1.GP | 6.27 |
| c8 | L3_lo.c8 | 4.48 |
| c20 | L3_hi.c8 | 4.48 |
| c28 | L3_hi.c16 | 2.25 |
| GP16 | L2_hi.GGP | 1.96 |
| GG16 | L2_hi.GGG | 1.76 |
| c24 | L3_hi.c12 | 1.44 |
| c12 | L3_lo.c12 | 1.41 |
| PP27 | L3_hi.PP | 1.19 |
| ck0 | CLKBUFs (spine) | 76.19 |
| ck1 | CLKBUFs (spine) | 31.74 |
| clk | clock input (ideal source) | 25.19 |
| a*, b* (64 operands) | ideal sources | 2.83 to 4.43 |

## Clock: the load each buffer sees and the spine's edges

The buffers of a row drive its spine in parallel: load per buffer = (spine wire + the leaves' clock-pin gate C) / buffers. Edges: 10-90 % rise after the first clock rise, 90-10 % fall after the first clock fall (ps; the bench's clock source has 50 ps edges).

| schematic | corner | spine | wire (fF) | clock pins (fF) | total (fF) | buffers | per buffer (fF) | rise (ps) | fall (ps) |
|---|---|---|---|---|---|---|---|---|---|
| X1 leaves | tt | ck0 | 76.2 | 51.5 | 127.7 | 8 | 16.0 | 55 | 53 |
| X1 leaves | tt | ck1 | 31.7 | 5.8 | 37.5 | 3 | 12.5 | 47 | 48 |
| sized | tt | ck0 | 76.2 | 414.5 | 490.7 | 8 | 61.3 | 154 | 101 |
| sized | tt | ck1 | 31.7 | 5.8 | 37.5 | 3 | 12.5 | 47 | 49 |
| X1 leaves | ss | ck0 | 76.2 | 51.5 | 127.7 | 8 | 16.0 | 82 | 78 |
| X1 leaves | ss | ck1 | 31.7 | 5.8 | 37.5 | 3 | 12.5 | 71 | 73 |
| sized | ss | ck0 | 76.2 | 414.5 | 490.7 | 8 | 61.3 | 224 | 155 |
| sized | ss | ck1 | 31.7 | 5.8 | 37.5 | 3 | 12.5 | 71 | 73 |
| sized, CLKBUF_X4 buffers | tt | ck0 | 76.2 | 414.5 | 490.7 | 8 | 61.3 | 62 | 51 |
| sized, CLKBUF_X4 buffers | tt | ck1 | 31.7 | 5.8 | 37.5 | 3 | 12.5 | 35 | 38 |
