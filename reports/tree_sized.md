# BK32_MIX: sized pre-layout schematic with the extracted wire loads (the specification §3.3)

Written by `python3 -m shapt.sim.tree_sized --corners tt ss --random 20 -j 4 --clkbuf CLKBUF --beside-clkbuf CLKBUF_X4 --json reports/tree_sized.json --report reports/tree_sized.md` (`shapt/sim/tree_sized.py`; its docstring gives the method). 803 s with 4 ngspice processes.

- **Wire loads**: read at run time from today's macro, `out/gds/BK32_MIX.gds` (layout commit 7eaf3ac, GDS sha1 41b5ab42d5bb): Magic C-only extraction of out/gds/NAME.gds (magic.extract as tree_post.extract runs it, cthresh 0); nets named by KLayout's comparer against out/cdl/NAME.lvs.cdl; wire C = every capacitor on the net, ground and coupling (a coupling counts on both nets); no device C. Written to `out/tree_sized/wires_BK32_MIX.json`; each is one capacitor to VSS on its net in both netlists.
- **Drives**: each leaf instance takes the smallest drive whose rated load (`shapt.sizing.rated_load_ff`) covers its largest output load: wire C + the gate C of the pins the output drives (`S.cg_ff_um` x gate width) + 0.4 fF on a tree output (the bench's load). Drives that exist as generators: LEV1_CD: LEV1_CD, LEV1_CD_X4; LEV2_DOM: LEV2_DOM, LEV2_DOM_X4; LEV3_CD: LEV3_CD, LEV3_CD_X4.
- **Bench**: `shapt.sim.tree.run` (every carry against `shapt.refadd`, maximum step T_EDGE/5) on the usual set of the tree bench (critical, zeros, ones, alternating, a carry killed in each group, 20 random, seed 1); cycle = the extracted macro's rated cycle (tt 10 ns, ss 16 ns), half precharge, half evaluate (the X1 tree with these loads needs more than the schematic bench's 2 ns evaluate). Clock buffers: `CLKBUF` before every leaf, as in the schematic. FO4 = the kit `sg13g2_inv_1` FO4 (`out/fo4/fo4.json`: tt 78.2 ps, ss 121.3 ps).
- Not included: the leaves' own internal wiring (dynamic nodes, the X4 drives' fingers), which the extracted leaves have and these schematics do not; the operands come from ideal sources (their energy is not in the supply current).

## Worst carry and energy

| schematic | corner | vectors | carries = reference adder | worst carry (ps) | FO4 | goal | energy / cycle (fJ) | noise (V) |
|---|---|---|---|---|---|---|---|---|
| X1 leaves | tt | 31 | yes | 2088.3 (c28) | 26.70 | <= 10 FO4: not met | 1278 | 0.01 c12 (rand10) |
| sized | tt | 31 | yes | 708.1 (c28) | 9.05 | <= 10 FO4: met | 3797 | 0.04 c4 (rand11) |
| X1 leaves | ss | 31 | yes | 3346.4 (c28) | 27.59 | <= 10 FO4: not met | 1015 | 0.01 c12 (rand10) |
| sized | ss | 31 | yes | 1125.4 (c28) | 9.28 | <= 10 FO4: met | 3019 | 0.04 c4 (rand11) |
| sized, CLKBUF_X4 buffers | tt | 31 | yes | 643.9 (c28) | 8.23 | <= 10 FO4: met | 4966 | 0.04 c4 (rand11) |

Arrival on the critical vector (clk 50 % to carry 50 %, ps):

| schematic | corner | c4 | c8 | c12 | c16 | c20 | c24 | c28 | GP16 | GG16 |
|---|---|---|---|---|---|---|---|---|---|---|
| X1 leaves | tt | 634 | 1057 | 1076 | 1539 | 2066 | 2085 | 2088 | 1316 | - |
| sized | tt | 321 | 407 | 424 | 469 | 684 | 705 | 708 | 546 | - |
| X1 leaves | ss | 1008 | 1689 | 1718 | 2457 | 3312 | 3341 | 3346 | 2059 | - |
| sized | ss | 505 | 646 | 673 | 742 | 1088 | 1120 | 1125 | 848 | - |
| sized, CLKBUF_X4 buffers | tt | 256 | 343 | 360 | 405 | 620 | 640 | 644 | 482 | - |

Where the time goes (tt, critical vector): each output's driver, its load against the drive's rating, its arrival and its 10-90 % rise (ps), X1 -> sized:

| output | driver | X1: load / rated (fF) | sized: drive, load / rated (fF) | arrival X1 -> sized | rise X1 -> sized |
|---|---|---|---|---|---|
| c4 | L1_0.GG | 20.2 / 3.26 | LEV1_CD_X4, 31.3 / 30 | 634 -> 321 | 629 -> 130 |
| c8 | L3_lo.c8 | 2.9 / 3.26 | LEV3_CD_X4, 2.9 / 30 | 1057 -> 407 | 110 -> 29 |
| c12 | L3_lo.c12 | 2.2 / 3.26 | LEV3_CD_X4, 2.2 / 30 | 1076 -> 424 | 148 -> 50 |
| c16 | L3_lo.c16 | 33.1 / 3.26 | LEV3_CD_X4, 33.1 / 30 | 1539 -> 469 | 1001 -> 119 |
| c20 | L3_hi.c8 | 2.9 / 3.26 | LEV3_CD, 2.9 / 3.26 | 2066 -> 684 | 116 -> 98 |
| c24 | L3_hi.c12 | 2.2 / 3.26 | LEV3_CD, 2.2 / 3.26 | 2085 -> 705 | 155 -> 138 |
| c28 | L3_hi.c16 | 2.4 / 3.26 | LEV3_CD, 2.4 / 3.26 | 2088 -> 708 | 159 -> 142 |
| GP16 | L2_hi.GGP | 2.4 / 3.04 | LEV2_DOM, 2.4 / 3.04 | 1316 -> 546 | 104 -> 95 |

## Drive of each leaf

| instance | X1 cell | output: load (fF) | largest | chosen drive | rated (fF) |
|---|---|---|---|---|---|
| L1_0 | LEV1_CD | GP 27.9, GG 31.3 | 31.3 | LEV1_CD_X4 (over every rating: the largest drive) | 30 |
| L1_1 | LEV1_CD | GP 30.2, GG 20.1 | 30.2 | LEV1_CD_X4 (over every rating: the largest drive) | 30 |
| L1_2 | LEV1_CD | GP 25.7, GG 22.9 | 25.7 | LEV1_CD_X4 | 30 |
| L1_3 | LEV1_CD | GP 33.0, GG 14.3 | 33.0 | LEV1_CD_X4 (over every rating: the largest drive) | 30 |
| L1_4 | LEV1_CD | GP 34.0, GG 26.1 | 34.0 | LEV1_CD_X4 (over every rating: the largest drive) | 30 |
| L1_5 | LEV1_CD | GP 19.0, GG 21.7 | 21.7 | LEV1_CD_X4 | 30 |
| L1_6 | LEV1_CD | GP 17.7, GG 13.9 | 17.7 | LEV1_CD_X4 | 30 |
| L1_7 | LEV1_CD | GP 13.9, GG 13.1 | 13.9 | LEV1_CD_X4 | 30 |
| L3_lo | LEV3_CD | PP 18.5, c8 2.9, c12 2.2, c16 33.1 | 33.1 | LEV3_CD_X4 (over every rating: the largest drive) | 30 |
| L3_hi | LEV3_CD | PP 1.1, c8 2.9, c12 2.2, c16 2.4 | 2.9 | LEV3_CD | 3.26 |
| L2_hi | LEV2_DOM | GGP 2.4, GGG 2.1 | 2.4 | LEV2_DOM | 3.04 |

## Wire C of the inter-leaf nets (extracted macro)

| net | driven by | wire C (fF) |
|---|---|---|
| c16 | L3_lo.c16 | 32.04 |
| GP_4 | L1_4.GP | 32.02 |
| GG_4 | L1_4.GG | 24.64 |
| GP_0 | L1_0.GP | 22.91 |
| GG_5 | L1_5.GG | 19.66 |
| GP_3 | L1_3.GP | 19.63 |
| c4 | L1_0.GG | 19.14 |
| PP15 | L3_lo.PP | 17.81 |
| GP_5 | L1_5.GP | 15.92 |
| GP_6 | L1_6.GP | 15.57 |
| GP_1 | L1_1.GP | 13.39 |
| GP_7 | L1_7.GP | 13.08 |
| GG_2 | L1_2.GG | 12.88 |
| GG_6 | L1_6.GG | 12.85 |
| GG_7 | L1_7.GG | 12.62 |
| GP_2 | L1_2.GP | 12.36 |
| GG_3 | L1_3.GG | 9.31 |
| GG_1 | L1_1.GG | 8.28 |
| c20 | L3_hi.c8 | 2.46 |
| c8 | L3_lo.c8 | 2.46 |
| c28 | L3_hi.c16 | 2.02 |
| GP16 | L2_hi.GGP | 1.95 |
| c12 | L3_lo.c12 | 1.84 |
| c24 | L3_hi.c12 | 1.83 |
| GG16 | L2_hi.GGG | 1.74 |
| PP27 | L3_hi.PP | 1.06 |
| ck0 | CLKBUFs (spine) | 76.33 |
| ck1 | CLKBUFs (spine) | 34.20 |
| clk | clock input (ideal source) | 26.14 |
| a*, b* (64 operands) | ideal sources | 2.83 to 4.45 |

## Clock: the load each buffer sees and the spine's edges

The buffers of a row drive its spine in parallel: load per buffer = (spine wire + the leaves' clock-pin gate C) / buffers. Edges: 10-90 % rise after the first clock rise, 90-10 % fall after the first clock fall (ps; the bench's clock source has 50 ps edges).

| schematic | corner | spine | wire (fF) | clock pins (fF) | total (fF) | buffers | per buffer (fF) | rise (ps) | fall (ps) |
|---|---|---|---|---|---|---|---|---|---|
| X1 leaves | tt | ck0 | 76.3 | 51.5 | 127.8 | 8 | 16.0 | 55 | 53 |
| X1 leaves | tt | ck1 | 34.2 | 8.1 | 42.3 | 3 | 14.1 | 49 | 50 |
| sized | tt | ck0 | 76.3 | 496.0 | 572.4 | 8 | 71.5 | 172 | 114 |
| sized | tt | ck1 | 34.2 | 13.4 | 47.6 | 3 | 15.9 | 52 | 52 |
| X1 leaves | ss | ck0 | 76.3 | 51.5 | 127.8 | 8 | 16.0 | 82 | 78 |
| X1 leaves | ss | ck1 | 34.2 | 8.1 | 42.3 | 3 | 14.1 | 74 | 76 |
| sized | ss | ck0 | 76.3 | 496.0 | 572.4 | 8 | 71.5 | 250 | 175 |
| sized | ss | ck1 | 34.2 | 13.4 | 47.6 | 3 | 15.9 | 77 | 78 |
| sized, CLKBUF_X4 buffers | tt | ck0 | 76.3 | 496.0 | 572.4 | 8 | 71.5 | 65 | 55 |
| sized, CLKBUF_X4 buffers | tt | ck1 | 34.2 | 13.4 | 47.6 | 3 | 15.9 | 36 | 38 |
