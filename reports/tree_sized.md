# BK32_MIX: sized pre-layout schematic with the extracted wire loads (the specification §3.3)

Written by `python3 -m shapt.sim.tree_sized --corners tt ss --random 20 -j 2 --clkbuf CLKBUF_X4 --json reports/tree_sized.json --report reports/tree_sized.md` (`shapt/sim/tree_sized.py`; its docstring gives the method). 3507 s with 2 ngspice processes.

- **Wire loads**: read at run time from today's macro, `out/gds/BK32_MIX.gds` (layout commit 353b2ad, GDS sha1 16c5e6cf408c): Magic C-only extraction of out/gds/NAME.gds (magic.extract as tree_post.extract runs it, cthresh 0); nets named by KLayout's comparer against out/cdl/NAME.lvs.cdl; wire C = every capacitor on the net, ground and coupling (a coupling counts on both nets); no device C. Written to `out/tree_sized/wires_BK32_MIX.json`; each is one capacitor to VSS on its net in both netlists.
- **Drives**: each leaf instance takes the smallest drive whose rated load (`shapt.sizing.rated_load_ff`) covers its largest output load: wire C + the gate C of the pins the output drives (`S.cg_ff_um` x gate width) + 0.4 fF on a tree output (the bench's load). Drives that exist as generators: LEV1_CD: LEV1_CD, LEV1_CD_X4; LEV2_DOM: LEV2_DOM, LEV2_DOM_X4; LEV3_CD: LEV3_CD, LEV3_CD_X4.
- **Bench**: `shapt.sim.tree.run` (every carry against `shapt.refadd`, maximum step T_EDGE/5) on the usual set of the tree bench (critical, zeros, ones, alternating, a carry killed in each group, 20 random, seed 1); cycle = the extracted macro's rated cycle (tt 10 ns, ss 16 ns), half precharge, half evaluate (the X1 tree with these loads needs more than the schematic bench's 2 ns evaluate). Clock buffers: `CLKBUF_X4`s, each band (the LEV1 leaves, the upper ones) as many as its leaves' clock load needs (shapt.tree.resized: in the sized tree more than in the X1 one). FO4 = the kit `sg13g2_inv_1` FO4 (`out/fo4/fo4.json`: tt 78.2 ps, ss 121.3 ps).
- Not included: the leaves' own internal wiring (dynamic nodes, the X4 drives' fingers), which the extracted leaves have and these schematics do not; the operands come from ideal sources (their energy is not in the supply current).

## Worst carry and energy

| schematic | corner | vectors | carries = reference adder | worst carry (ps) | FO4 | goal | energy / cycle (fJ) | noise (V) |
|---|---|---|---|---|---|---|---|---|
| X1 leaves | tt | 31 | yes | 1387.8 (c28) | 17.74 | <= 10 FO4: not met | 1062 | 0.01 c4 (rand11) |
| sized | tt | 31 | yes | 591.0 (c28) | 7.56 | <= 10 FO4: met | 4136 | 0.05 c4 (rand11) |
| X1 leaves | ss | 31 | yes | 2225.4 (c28) | 18.35 | <= 10 FO4: not met | 843 | 0.01 c12 (rand10) |
| sized | ss | 31 | yes | 940.2 (c28) | 7.75 | <= 10 FO4: met | 3288 | 0.04 c4 (rand11) |

Arrival on the critical vector (clk 50 % to carry 50 %, ps):

| schematic | corner | c4 | c8 | c12 | c16 | c20 | c24 | c28 | GP16 | GG16 |
|---|---|---|---|---|---|---|---|---|---|---|
| X1 leaves | tt | 473 | 780 | 808 | 1027 | 1358 | 1384 | 1388 | 1055 | - |
| sized | tt | 253 | 334 | 352 | 373 | 560 | 587 | 591 | 474 | - |
| X1 leaves | ss | 751 | 1242 | 1288 | 1643 | 2179 | 2220 | 2225 | 1639 | - |
| sized | ss | 399 | 531 | 559 | 589 | 892 | 934 | 940 | 735 | - |

Where the time goes (tt, critical vector): each output's driver, its load against the drive's rating, its arrival and its 10-90 % rise (ps), X1 -> sized:

| output | driver | X1: load / rated (fF) | sized: drive, load / rated (fF) | arrival X1 -> sized | rise X1 -> sized |
|---|---|---|---|---|---|
| c4 | L1_0.GG | 7.7 / 3.26 | LEV1_CD_X4, 18.8 / 30 | 473 -> 253 | 275 -> 100 |
| c8 | L3_lo.c8 | 2.1 / 3.26 | LEV3_CD_X4, 2.1 / 30 | 780 -> 334 | 91 -> 27 |
| c12 | L3_lo.c12 | 2.0 / 3.26 | LEV3_CD_X4, 2.0 / 30 | 808 -> 352 | 130 -> 48 |
| c16 | L3_lo.c16 | 13.3 / 3.26 | LEV3_CD_X4, 13.3 / 30 | 1027 -> 373 | 436 -> 74 |
| c20 | L3_hi.c8 | 2.1 / 3.26 | LEV3_CD, 2.1 / 3.26 | 1358 -> 560 | 95 -> 86 |
| c24 | L3_hi.c12 | 2.1 / 3.26 | LEV3_CD, 2.1 / 3.26 | 1384 -> 587 | 139 -> 131 |
| c28 | L3_hi.c16 | 2.3 / 3.26 | LEV3_CD, 2.3 / 3.26 | 1388 -> 591 | 144 -> 136 |
| GP16 | L2_hi.GGP | 2.5 / 3.04 | LEV2_DOM, 2.5 / 3.04 | 1055 -> 474 | 105 -> 98 |

## Drive of each leaf

| instance | X1 cell | output: load (fF) | largest | chosen drive | rated (fF) |
|---|---|---|---|---|---|
| L1_0 | LEV1_CD | GP 14.1, GG 18.8 | 18.8 | LEV1_CD_X4 | 30 |
| L1_1 | LEV1_CD | GP 24.4, GG 15.9 | 24.4 | LEV1_CD_X4 | 30 |
| L1_2 | LEV1_CD | GP 23.4, GG 22.8 | 23.4 | LEV1_CD_X4 | 30 |
| L1_3 | LEV1_CD | GP 24.5, GG 13.6 | 24.5 | LEV1_CD_X4 | 30 |
| L1_4 | LEV1_CD | GP 17.9, GG 19.1 | 19.1 | LEV1_CD_X4 | 30 |
| L1_5 | LEV1_CD | GP 17.1, GG 16.8 | 17.1 | LEV1_CD_X4 | 30 |
| L1_6 | LEV1_CD | GP 13.4, GG 7.7 | 13.4 | LEV1_CD_X4 | 30 |
| L1_7 | LEV1_CD | GP 8.5, GG 7.2 | 8.5 | LEV1_CD_X4 | 30 |
| L3_lo | LEV3_CD | PP 10.0, c8 2.1, c12 2.0, c16 13.3 | 13.3 | LEV3_CD_X4 | 30 |
| L3_hi | LEV3_CD | PP 1.1, c8 2.1, c12 2.1, c16 2.3 | 2.3 | LEV3_CD | 3.26 |
| L2_hi | LEV2_DOM | GGP 2.5, GGG 1.6 | 2.5 | LEV2_DOM | 3.04 |

## Wire C of the inter-leaf nets (extracted macro)

| net | driven by | wire C (fF) |
|---|---|---|
| GG_4 | L1_4.GG | 17.57 |
| GP_4 | L1_4.GP | 15.97 |
| GG_5 | L1_5.GG | 14.75 |
| GP_5 | L1_5.GP | 14.00 |
| GG_2 | L1_2.GG | 12.80 |
| c16 | L3_lo.c16 | 12.27 |
| GP_6 | L1_6.GP | 11.27 |
| GP_3 | L1_3.GP | 11.12 |
| GP_2 | L1_2.GP | 10.04 |
| PP15 | L3_lo.PP | 9.37 |
| GP_0 | L1_0.GP | 9.05 |
| GG_3 | L1_3.GG | 8.60 |
| GP_7 | L1_7.GP | 7.65 |
| GP_1 | L1_1.GP | 7.58 |
| GG_7 | L1_7.GG | 6.74 |
| c4 | L1_0.GG | 6.63 |
| GG_6 | L1_6.GG | 6.58 |
| GG_1 | L1_1.GG | 4.14 |
| GP16 | L2_hi.GGP | 2.13 |
| c28 | L3_hi.c16 | 1.89 |
| c20 | L3_hi.c8 | 1.74 |
| c8 | L3_lo.c8 | 1.71 |
| c24 | L3_hi.c12 | 1.68 |
| c12 | L3_lo.c12 | 1.65 |
| GG16 | L2_hi.GGG | 1.20 |
| PP27 | L3_hi.PP | 1.06 |
| ck0 | clock buffers (spine) | 67.63 |
| ck1 | clock buffers (spine) | 30.75 |
| clk | clock input (ideal source) | 5.60 |
| a*, b* (64 operands) | ideal sources | 3.25 to 9.09 |

## Clock: the load each buffer sees and the spine's edges

The buffers of a row drive its spine in parallel: load per buffer = (spine wire + the leaves' clock-pin gate C) / buffers. Edges: 10-90 % rise after the first clock rise, 90-10 % fall after the first clock fall (ps; the bench's clock source has 50 ps edges).

| schematic | corner | spine | wire (fF) | clock pins (fF) | total (fF) | buffers | per buffer (fF) | rise (ps) | fall (ps) |
|---|---|---|---|---|---|---|---|---|---|
| X1 leaves | tt | ck0 | 67.6 | 51.5 | 119.1 | 1 | 119.1 | 78 | 67 |
| X1 leaves | tt | ck1 | 30.8 | 8.1 | 38.9 | 1 | 38.9 | 44 | 46 |
| sized | tt | ck0 | 67.6 | 496.0 | 563.6 | 5 | 112.7 | 86 | 66 |
| sized | tt | ck1 | 30.8 | 13.4 | 44.1 | 1 | 44.1 | 45 | 47 |
| X1 leaves | ss | ck0 | 67.6 | 51.5 | 119.1 | 1 | 119.1 | 115 | 102 |
| X1 leaves | ss | ck1 | 30.8 | 8.1 | 38.9 | 1 | 38.9 | 65 | 69 |
| sized | ss | ck0 | 67.6 | 496.0 | 563.6 | 5 | 112.7 | 124 | 99 |
| sized | ss | ck1 | 30.8 | 13.4 | 44.1 | 1 | 44.1 | 67 | 71 |
