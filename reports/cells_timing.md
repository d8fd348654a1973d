# Cell timing and energy (post-layout, Magic C-only extraction)

Written by `python3 -m shapt.sim.timing --full-loads -j 2` (shapt/sim/timing.py, method in its docstring) in 810 s. Corners: tt (mos_tt, 1.2 V, 27 C), ss (mos_ss, 1.08 V, 125 C); every output loaded with 0.8 fF or 0.4 fF.

- Domino cells, one vector per 3 ns cycle (1 ns precharge, 2 ns evaluate): delay = clk 50 % rising at the cell pin (clock through an extracted CLKBUF at its rated load) to output 50 % rising. `delay` is the worst over every input vector that raises the output (`worst vector`; LEV2/LEV3: only vectors with G_i -> P_i, 81 of 256); `designed` is the designed critical vector of shapt.sim.timing.CRITICAL (the one shapt.sim.mc uses). Footed cells get their operands in precharge; footless cells (LEV2_DOM, LEV3_*) get each 1-input as a copy of their own clk pin voltage, so clk->out = input->out.
- Energy per cycle = VDD x the cell's supply charge over one evaluate + the following precharge, mean over all vectors; clk share = E_CLKBUF x C_clk / C_rated with E_CLKBUF the buffer's energy per cycle at its rated load C_rated = 16 x C_in(INV_X1) and C_clk the charge into the cell's clk pin on a rising edge / VDD. E total = cell + clk share. `-`: not measured (a load run on the worst vectors only; `--full-loads` measures all).
- Static cells: input from an ideal ramp through an extracted INV_X1; rise/fall = output edge.
- FO4 = the kit's sg13g2_inv_1 in a five-stage FO4 chain (kit CDL, each stage driving four copies, middle stage, mean of rise and fall; shapt/sim/fo4.py): 78.2 ps at tt, 121.3 ps at ss; FO4x = the same cell extracted with our Magic flow: 88.1 ps at tt, 137.4 ps at ss. Every delay here is extracted: [FO4] divides by FO4, [FO4x] by FO4x.
- ngspice: Gear, reltol=1e-6 (the default 1e-3 put keeper-fought delays 16 % early).

## INV_X1 in the FO4 chain (a property of the cell, not the unit)

The extracted INV_X1 (its frame, Magic C only) in the same five-stage chain as the kit inverter (`shapt.sim.timing.fo4`), beside the kit's FO4 and FO4x.

| corner | INV_X1 FO4 [ps] | rise [ps] | fall [ps] | kit FO4 [ps] | kit FO4x [ps] | INV_X1 / FO4x |
|---|---|---|---|---|---|---|
| tt | 89.3 | 87.0 | 91.6 | 78.2 | 88.1 | 1.01 |
| ss | 139.5 | 136.4 | 142.7 | 121.3 | 137.4 | 1.02 |

## Static cells

| cell | corner | load | rise [ps] | fall [ps] | rise [FO4] | fall [FO4] | rise [FO4x] | fall [FO4x] | E/cycle [fJ] | area [um2] |
|---|---|---|---|---|---|---|---|---|---|---|
| INV_X1 | tt | 0.8 fF | 22.6 | 24.5 | 0.29 | 0.31 | 0.26 | 0.28 | 5.18 | 5.4 |
| INV_X1 | tt | 0.4 fF | 21.1 | 23.1 | 0.27 | 0.30 | 0.24 | 0.26 | 4.52 | 5.4 |
| INV_X1 | ss | 0.8 fF | 36.8 | 39.8 | 0.30 | 0.33 | 0.27 | 0.29 | 4.31 | 5.4 |
| INV_X1 | ss | 0.4 fF | 34.6 | 37.6 | 0.29 | 0.31 | 0.25 | 0.27 | 3.77 | 5.4 |
| INV_X2 | tt | 0.8 fF | 27.9 | 31.5 | 0.36 | 0.40 | 0.32 | 0.36 | 9.60 | 9.1 |
| INV_X2 | tt | 0.4 fF | 27.1 | 30.7 | 0.35 | 0.39 | 0.31 | 0.35 | 8.95 | 9.1 |
| INV_X2 | ss | 0.8 fF | 46.1 | 51.2 | 0.38 | 0.42 | 0.34 | 0.37 | 8.01 | 9.1 |
| INV_X2 | ss | 0.4 fF | 44.8 | 49.9 | 0.37 | 0.41 | 0.33 | 0.36 | 7.47 | 9.1 |
| INV_X4 | tt | 0.8 fF | 32.3 | 37.8 | 0.41 | 0.48 | 0.37 | 0.43 | 15.52 | 14.5 |
| INV_X4 | tt | 0.4 fF | 31.7 | 37.2 | 0.41 | 0.48 | 0.36 | 0.42 | 14.91 | 14.5 |
| INV_X4 | ss | 0.8 fF | 54.2 | 61.6 | 0.45 | 0.51 | 0.39 | 0.45 | 12.73 | 14.5 |
| INV_X4 | ss | 0.4 fF | 53.3 | 60.6 | 0.44 | 0.50 | 0.39 | 0.44 | 12.23 | 14.5 |
| CLKBUF | tt | 0.8 fF | 87.8 | 96.7 | 1.12 | 1.24 | 1.00 | 1.10 | 44.64 | 16.3 |
| CLKBUF | tt | 0.4 fF | 87.1 | 96.0 | 1.11 | 1.23 | 0.99 | 1.09 | 44.05 | 16.3 |
| CLKBUF | ss | 0.8 fF | 142.0 | 152.2 | 1.17 | 1.25 | 1.03 | 1.11 | 35.34 | 16.3 |
| CLKBUF | ss | 0.4 fF | 141.0 | 151.2 | 1.16 | 1.25 | 1.03 | 1.10 | 34.85 | 16.3 |

## Domino cells: critical delay per output (Table I style)

### DOM_OR2

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector |
|---|---|---|---|---|---|---|---|
| Z | tt | 0.8 fF | 147.8 | 1.89 | 1.68 | 147.7 | A=0 B=1 |
| Z | tt | 0.4 fF | 144.8 | 1.85 | 1.64 | 144.7 | A=0 B=1 |
| Z | ss | 0.8 fF | 239.6 | 1.98 | 1.74 | 239.5 | A=0 B=1 |
| Z | ss | 0.4 fF | 235.0 | 1.94 | 1.71 | 235.0 | A=0 B=1 |

Designed critical vectors: Z: A=1 B=0

### DOM_AND2

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector |
|---|---|---|---|---|---|---|---|
| Z | tt | 0.8 fF | 184.4 | 2.36 | 2.09 | 184.4 | A=1 B=1 |
| Z | tt | 0.4 fF | 180.6 | 2.31 | 2.05 | 180.6 | A=1 B=1 |
| Z | ss | 0.8 fF | 297.8 | 2.46 | 2.17 | 297.8 | A=1 B=1 |
| Z | ss | 0.4 fF | 291.9 | 2.41 | 2.12 | 291.9 | A=1 B=1 |

Designed critical vectors: Z: A=1 B=1

### LEV1_DOM (paper: Conv_Dom)

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|---|
| GP | tt | 0.8 fF | 731.6 | 9.35 | 8.30 | 722.8 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=1 b3=0 | 49.36 | 3.89 |
| GP | tt | 0.4 fF | 720.5 | 9.21 | 8.18 | 712.2 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=1 b3=0 | | |
| GP | ss | 0.8 fF | 1154.9 | 9.52 | 8.40 | 1140.8 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=1 | | |
| GP | ss | 0.4 fF | 1137.7 | 9.38 | 8.28 | 1124.5 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=1 | | |
| GG | tt | 0.8 fF | 710.1 | 9.08 | 8.06 | 700.3 | a0=1 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=0 | 66.91 | 5.14 |
| GG | tt | 0.4 fF | 692.8 | 8.86 | 7.86 | 689.3 | a0=1 a1=1 a2=1 a3=0 b0=1 b1=0 b2=0 b3=1 | | |
| GG | ss | 0.8 fF | 1105.6 | 9.12 | 8.04 | 1098.1 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 | | |
| GG | ss | 0.4 fF | 1089.1 | 8.98 | 7.92 | 1081.5 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 | | |

Designed critical vectors: GP: a0=0 b0=1 a1=1 b1=0 a2=1 b2=0 a3=0 b3=1; GG: a0=1 b0=1 a1=0 b1=1 a2=0 b2=1 a3=0 b3=1

### LEV1_CD (paper: New_CD)

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|---|
| GP | tt | 0.8 fF | 498.1 | 6.37 | 5.65 | 498.1 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 | 37.2 | 2.81 |
| GP | tt | 0.4 fF | 489.2 | 6.25 | 5.55 | 489.2 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 | | |
| GP | ss | 0.8 fF | 832.3 | 6.86 | 6.06 | 832.3 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 | | |
| GP | ss | 0.4 fF | 817.4 | 6.74 | 5.95 | 817.4 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 | | |
| GG | tt | 0.8 fF | 689.5 | 8.81 | 7.82 | 641.1 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 | 51.1 | 3.84 |
| GG | tt | 0.4 fF | 683.4 | 8.74 | 7.75 | 635.4 | a0=1 a1=1 a2=1 a3=0 b0=1 b1=0 b2=0 b3=1 | | |
| GG | ss | 0.8 fF | 1107.6 | 9.13 | 8.06 | 1031.0 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 | | |
| GG | ss | 0.4 fF | 1095.5 | 9.03 | 7.97 | 1023.5 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 | | |

Designed critical vectors: GP: a0=0 b0=1 a1=0 b1=1 a2=1 b2=0 a3=0 b3=1; GG: a0=0 b0=0 a1=0 b1=1 a2=1 b2=1 a3=1 b3=0

### LEV2_DOM (paper: Conv_Dom)

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|---|
| GGP | tt | 0.8 fF | 410.7 | 5.25 | 4.66 | 404.9 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 | 31.37 | 2.92 |
| GGP | tt | 0.4 fF | 401.0 | 5.13 | 4.55 | 395.0 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 | | |
| GGP | ss | 0.8 fF | 634.7 | 5.23 | 4.62 | 623.9 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 | | |
| GGP | ss | 0.4 fF | 620.2 | 5.11 | 4.51 | 609.2 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 | | |
| GGG | tt | 0.8 fF | 386.3 | 4.94 | 4.38 | 386.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | 37.89 | 3.26 |
| GGG | tt | 0.4 fF | 375.5 | 4.80 | 4.26 | 375.5 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| GGG | ss | 0.8 fF | 594.4 | 4.90 | 4.32 | 594.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| GGG | ss | 0.4 fF | 578.1 | 4.77 | 4.21 | 578.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |

Designed critical vectors: GGP: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; GGG: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0

### LEV3_DOM (paper: Conv_Dom)

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|---|
| PP | tt | 0.8 fF | 412.2 | 5.27 | 4.68 | 401.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | 29.69 | 2.73 |
| PP | tt | 0.4 fF | 401.4 | 5.13 | 4.56 | 391.0 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
| PP | ss | 0.8 fF | 638.0 | 5.26 | 4.64 | 619.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
| PP | ss | 0.4 fF | 621.7 | 5.13 | 4.52 | 603.7 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
| c8 | tt | 0.8 fF | 274.7 | 3.51 | 3.12 | 274.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | 30.75 | 2.77 |
| c8 | tt | 0.4 fF | 268.9 | 3.44 | 3.05 | 268.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | | |
| c8 | ss | 0.8 fF | 444.1 | 3.66 | 3.23 | 443.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c8 | ss | 0.4 fF | 435.1 | 3.59 | 3.17 | 434.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c12 | tt | 0.8 fF | 372.8 | 4.77 | 4.23 | 372.8 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | 51.03 | 4.3 |
| c12 | tt | 0.4 fF | 365.1 | 4.67 | 4.14 | 365.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c12 | ss | 0.8 fF | 597.4 | 4.93 | 4.35 | 597.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c12 | ss | 0.4 fF | 585.6 | 4.83 | 4.26 | 585.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | tt | 0.8 fF | 396.0 | 5.06 | 4.49 | 396.0 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | 70.22 | 5.47 |
| c16 | tt | 0.4 fF | 385.6 | 4.93 | 4.38 | 385.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | ss | 0.8 fF | 608.4 | 5.02 | 4.43 | 608.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | ss | 0.4 fF | 592.6 | 4.89 | 4.31 | 592.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |

Designed critical vectors: PP: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; c8: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; c12: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; c16: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0

### LEV3_CD (paper: Conv_CD)

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|---|
| PP | tt | 0.8 fF | 424.2 | 5.42 | 4.81 | 378.0 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=0 | 35.92 | 2.75 |
| PP | tt | 0.4 fF | 416.2 | 5.32 | 4.72 | 369.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=0 | | |
| PP | ss | 0.8 fF | 703.2 | 5.80 | 5.12 | 628.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=0 | | |
| PP | ss | 0.4 fF | 689.6 | 5.69 | 5.02 | 614.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=0 | | |
| c8 | tt | 0.8 fF | 489.2 | 6.25 | 5.55 | 485.2 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | 32.2 | 2.56 |
| c8 | tt | 0.4 fF | 483.0 | 6.17 | 5.48 | 478.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | | |
| c8 | ss | 0.8 fF | 809.9 | 6.68 | 5.89 | 800.9 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | | |
| c8 | ss | 0.4 fF | 799.9 | 6.59 | 5.82 | 789.9 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | | |
| c12 | tt | 0.8 fF | 672.4 | 8.60 | 7.63 | 672.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | 57.17 | 4.27 |
| c12 | tt | 0.4 fF | 659.6 | 8.43 | 7.48 | 659.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c12 | ss | 0.8 fF | 1113.0 | 9.18 | 8.10 | 1113.0 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c12 | ss | 0.4 fF | 1092.6 | 9.01 | 7.95 | 1092.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c16 | tt | 0.8 fF | 438.3 | 5.60 | 4.97 | 438.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | 40.62 | 2.84 |
| c16 | tt | 0.4 fF | 428.4 | 5.48 | 4.86 | 428.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | ss | 0.8 fF | 720.9 | 5.94 | 5.25 | 720.9 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | ss | 0.4 fF | 705.3 | 5.81 | 5.13 | 705.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |

Designed critical vectors: PP: P0=1 G0=0 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; c8: P0=1 G0=1 P1=1 G1=0 P2=1 G2=1 P3=1 G3=1; c12: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=1; c16: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0

## Domino cells: energy per cycle and area (Table II style)

| cell | corner | load | E cell [fJ] | clk share [fJ] | E total [fJ] | C_clk [fF] | E CLKBUF [fJ] | vectors | area [um2] | paper mu_E [fJ] | paper area [um2] |
|---|---|---|---|---|---|---|---|---|---|---|---|
| DOM_OR2 | tt | 0.8 fF | 16.27 | 7.72 | 23.99 | 3.57 | 144.26 | 4 | 14.5 |  |  |
| DOM_OR2 | tt | 0.4 fF | 15.73 | 7.72 | 23.45 | 3.57 | 144.26 | 4 | 14.5 |  |  |
| DOM_OR2 | ss | 0.8 fF | 12.88 | 6.08 | 18.96 | 3.44 | 112.56 | 4 | 14.5 |  |  |
| DOM_OR2 | ss | 0.4 fF | 12.46 | 6.08 | 18.54 | 3.44 | 112.56 | 4 | 14.5 |  |  |
| DOM_AND2 | tt | 0.8 fF | 5.79 | 7.42 | 13.22 | 3.45 | 143.69 | 4 | 14.5 |  |  |
| DOM_AND2 | tt | 0.4 fF | 5.60 | 7.42 | 13.03 | 3.45 | 143.69 | 4 | 14.5 |  |  |
| DOM_AND2 | ss | 0.8 fF | 4.53 | 5.84 | 10.36 | 3.32 | 112.12 | 4 | 14.5 |  |  |
| DOM_AND2 | ss | 0.4 fF | 4.38 | 5.84 | 10.22 | 3.32 | 112.12 | 4 | 14.5 |  |  |
| LEV1_DOM | tt | 0.8 fF | 133.00 | 59.77 | 192.77 | 27.39 | 145.70 | 256 | 156.0 | 32.37 | 28.6 |
| LEV1_DOM | tt | 0.4 fF | 132.27 | 59.78 | 192.04 | 27.39 | 145.70 | 256 | 156.0 |  |  |
| LEV1_DOM | ss | 0.8 fF | 103.45 | 47.37 | 150.82 | 26.57 | 113.64 | 256 | 156.0 |  |  |
| LEV1_DOM | ss | 0.4 fF | 102.88 | 47.37 | 150.25 | 26.57 | 113.64 | 256 | 156.0 |  |  |
| LEV1_CD | tt | 0.8 fF | 74.74 | 31.29 | 106.03 | 14.35 | 145.62 | 256 | 107.0 | 13.78 | 14.6 |
| LEV1_CD | tt | 0.4 fF | 74.29 | 31.29 | 105.58 | 14.35 | 145.62 | 256 | 107.0 |  |  |
| LEV1_CD | ss | 0.8 fF | 59.07 | 24.79 | 83.86 | 13.91 | 113.59 | 256 | 107.0 |  |  |
| LEV1_CD | ss | 0.4 fF | 58.70 | 24.79 | 83.49 | 13.91 | 113.59 | 256 | 107.0 |  |  |
| LEV2_DOM | tt | 0.8 fF | 14.11 | 7.39 | 21.49 | 3.45 | 143.14 | 81 | 52.6 | 7.68 | 6.6 |
| LEV2_DOM | tt | 0.4 fF | 13.51 | 7.39 | 20.90 | 3.45 | 143.12 | 81 | 52.6 |  |  |
| LEV2_DOM | ss | 0.8 fF | 10.88 | 5.92 | 16.80 | 3.38 | 111.70 | 81 | 52.6 |  |  |
| LEV2_DOM | ss | 0.4 fF | 10.43 | 5.92 | 16.35 | 3.38 | 111.69 | 81 | 52.6 |  |  |
| LEV3_DOM | tt | 0.8 fF | 35.95 | 15.82 | 51.77 | 7.37 | 143.32 | 81 | 87.1 | 15.16 | 12.2 |
| LEV3_DOM | tt | 0.4 fF | 34.62 | 15.82 | 50.44 | 7.37 | 143.31 | 81 | 87.1 |  |  |
| LEV3_DOM | ss | 0.8 fF | 28.11 | 12.69 | 40.80 | 7.23 | 111.84 | 81 | 87.1 |  |  |
| LEV3_DOM | ss | 0.4 fF | 27.10 | 12.69 | 39.78 | 7.23 | 111.83 | 81 | 87.1 |  |  |
| LEV3_CD | tt | 0.8 fF | 67.97 | 18.95 | 86.92 | 8.80 | 143.79 | 81 | 94.3 | 17.49 | 13.3 |
| LEV3_CD | tt | 0.4 fF | 66.89 | 18.95 | 85.84 | 8.80 | 143.78 | 81 | 94.3 |  |  |
| LEV3_CD | ss | 0.8 fF | 54.85 | 15.25 | 70.10 | 8.66 | 112.22 | 81 | 94.3 |  |  |
| LEV3_CD | ss | 0.4 fF | 53.97 | 15.25 | 69.22 | 8.66 | 112.21 | 81 | 94.3 |  |  |

## Leaf timing tables (every drive, 5 to 40 fF and its rated load, two input edges)

Each tree leaf drive on each output's worst vector at the first load above (every vector there) and its designed vector, each after its predecessor; `delay` is the slower. Cycle: 2 x the rated one (2 ns precharge, 4 ns evaluate after the input edge; an X1 leaf at 40 fF does not settle in the rated cycle at ss). Loads: 5, 10, 20, 40 fF and the drive's rated load (shapt.sizing.rated_load_ff). Input edges of the footless leaves (LEV2, LEV3): `fast` = each 1-input a copy of the cell's clk pin (clock through CLKBUF at its rated load; delay from clk 50 %); `tree slew` = each 1-input a linear ramp with the 10-90 % rise the slowest footless-leaf data input has in the extracted BK32_MIX (TREE_SLEW: tt 1323.5 ps, ss 2079.1 ps; c16 on its trunk, tests/cases/tree_slew/, `make tree-slew`), starting 200 ps after the ideal clock edge, delay from the 1-inputs' 50 % rise. Footed leaves (LEV1) take their operands in precharge: their input edge is the clock's. `edge 10-90` is measured in the run at the pin (the clk pin, or the slowest 1-input; the tree edge is held within 10 % of TREE_SLEW). [FO4] = the kit inverter's FO4 at the corner. `make timing-ci` measures the tt rows at the rated load; `-`: not measured in this run.

| cell | output | corner | load | input edge | edge 10-90 [ps] | delay [ps] | delay [FO4] | worst vector |
|---|---|---|---|---|---|---|---|---|
| LEV1_DOM | GP | tt | 3.04 fF (rated) | clock (operands in precharge) | 131.5 | 788.2 | 10.08 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=1 b3=0 |
| LEV1_DOM | GP | tt | 5 fF | clock (operands in precharge) | 131.5 | 829.6 | 10.61 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=1 b3=0 |
| LEV1_DOM | GP | tt | 10 fF | clock (operands in precharge) | 131.5 | 923.8 | 11.81 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=1 b3=0 |
| LEV1_DOM | GP | tt | 20 fF | clock (operands in precharge) | 131.6 | 1089.1 | 13.92 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=1 b3=0 |
| LEV1_DOM | GP | tt | 40 fF | clock (operands in precharge) | 131.5 | 1385.3 | 17.71 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=1 b3=0 |
| LEV1_DOM | GP | ss | 3.04 fF (rated) | clock (operands in precharge) | 195.1 | 1241.8 | 10.24 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=1 |
| LEV1_DOM | GP | ss | 5 fF | clock (operands in precharge) | 195.1 | 1302.3 | 10.74 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=1 |
| LEV1_DOM | GP | ss | 10 fF | clock (operands in precharge) | 195.1 | 1436.3 | 11.84 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=1 |
| LEV1_DOM | GP | ss | 20 fF | clock (operands in precharge) | 195.2 | 1664.8 | 13.73 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=1 |
| LEV1_DOM | GP | ss | 40 fF | clock (operands in precharge) | 195.1 | 2072.6 | 17.09 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=1 |
| LEV1_DOM | GG | tt | 3.04 fF (rated) | clock (operands in precharge) | 131.5 | 768.5 | 9.82 | a0=1 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=0 |
| LEV1_DOM | GG | tt | 5 fF | clock (operands in precharge) | 131.5 | 810.0 | 10.35 | a0=1 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=0 |
| LEV1_DOM | GG | tt | 10 fF | clock (operands in precharge) | 131.5 | 903.3 | 11.55 | a0=1 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=0 |
| LEV1_DOM | GG | tt | 20 fF | clock (operands in precharge) | 131.6 | 1067.1 | 13.64 | a0=1 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=0 |
| LEV1_DOM | GG | tt | 40 fF | clock (operands in precharge) | 131.5 | 1363.6 | 17.43 | a0=1 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=0 |
| LEV1_DOM | GG | ss | 3.04 fF (rated) | clock (operands in precharge) | 195.1 | 1193.6 | 9.84 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GG | ss | 5 fF | clock (operands in precharge) | 195.1 | 1253.6 | 10.34 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GG | ss | 10 fF | clock (operands in precharge) | 195.1 | 1387.7 | 11.44 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GG | ss | 20 fF | clock (operands in precharge) | 195.2 | 1618.2 | 13.34 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GG | ss | 40 fF | clock (operands in precharge) | 195.1 | 2032.9 | 16.76 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_CD | GP | tt | 3.26 fF (rated) | clock (operands in precharge) | 129.0 | 546.1 | 6.98 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 |
| LEV1_CD | GP | tt | 5 fF | clock (operands in precharge) | 129.0 | 574.8 | 7.35 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 |
| LEV1_CD | GP | tt | 10 fF | clock (operands in precharge) | 129.0 | 650.5 | 8.32 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 |
| LEV1_CD | GP | tt | 20 fF | clock (operands in precharge) | 129.0 | 794.8 | 10.16 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 |
| LEV1_CD | GP | tt | 40 fF | clock (operands in precharge) | 129.0 | 1079.7 | 13.80 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 |
| LEV1_CD | GP | ss | 3.26 fF (rated) | clock (operands in precharge) | 191.1 | 912.1 | 7.52 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD | GP | ss | 5 fF | clock (operands in precharge) | 191.1 | 959.4 | 7.91 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD | GP | ss | 10 fF | clock (operands in precharge) | 191.1 | 1082.0 | 8.92 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD | GP | ss | 20 fF | clock (operands in precharge) | 191.0 | 1312.8 | 10.82 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD | GP | ss | 40 fF | clock (operands in precharge) | 191.1 | 1767.2 | 14.57 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD | GG | tt | 3.26 fF (rated) | clock (operands in precharge) | 129.0 | 728.8 | 9.32 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 |
| LEV1_CD | GG | tt | 5 fF | clock (operands in precharge) | 129.0 | 754.6 | 9.65 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 |
| LEV1_CD | GG | tt | 10 fF | clock (operands in precharge) | 129.0 | 826.4 | 10.56 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 |
| LEV1_CD | GG | tt | 20 fF | clock (operands in precharge) | 129.0 | 968.6 | 12.38 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 |
| LEV1_CD | GG | tt | 40 fF | clock (operands in precharge) | 129.0 | 1253.4 | 16.02 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 |
| LEV1_CD | GG | ss | 3.26 fF (rated) | clock (operands in precharge) | 191.1 | 1178.3 | 9.71 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_CD | GG | ss | 5 fF | clock (operands in precharge) | 191.1 | 1222.5 | 10.08 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_CD | GG | ss | 10 fF | clock (operands in precharge) | 191.1 | 1342.7 | 11.07 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_CD | GG | ss | 20 fF | clock (operands in precharge) | 191.0 | 1572.9 | 12.97 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_CD | GG | ss | 40 fF | clock (operands in precharge) | 191.1 | 2028.2 | 16.72 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV2_DOM | GGP | tt | 3.04 fF (rated) | fast (clk copy) | 125.5 | 459.7 | 5.88 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | tt | 3.04 fF (rated) | tree slew | 1323.5 | 1057.8 | 13.52 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | tt | 5 fF | fast (clk copy) | 125.5 | 497.8 | 6.36 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | tt | 5 fF | tree slew | 1323.5 | 1094.1 | 13.99 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | tt | 10 fF | fast (clk copy) | 125.5 | 585.3 | 7.48 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | tt | 10 fF | tree slew | 1323.5 | 1178.4 | 15.07 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | tt | 20 fF | fast (clk copy) | 125.5 | 741.4 | 9.48 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGP | tt | 20 fF | tree slew | 1323.5 | 1332.6 | 17.04 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | tt | 40 fF | fast (clk copy) | 125.5 | 1027.3 | 13.13 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGP | tt | 40 fF | tree slew | 1323.5 | 1622.3 | 20.74 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | ss | 3.04 fF (rated) | fast (clk copy) | 187.1 | 706.4 | 5.82 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | ss | 3.04 fF (rated) | tree slew | 2079.1 | 1644.1 | 13.55 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | ss | 5 fF | fast (clk copy) | 187.1 | 761.3 | 6.28 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | ss | 5 fF | tree slew | 2079.1 | 1695.8 | 13.98 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | ss | 10 fF | fast (clk copy) | 187.1 | 884.2 | 7.29 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | ss | 10 fF | tree slew | 2079.1 | 1815.2 | 14.97 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | ss | 20 fF | fast (clk copy) | 187.1 | 1100.4 | 9.07 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGP | ss | 20 fF | tree slew | 2079.1 | 2031.2 | 16.75 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | ss | 40 fF | fast (clk copy) | 187.1 | 1495.3 | 12.33 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGP | ss | 40 fF | tree slew | 2079.1 | 2437.5 | 20.10 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGG | tt | 3.04 fF (rated) | fast (clk copy) | 125.5 | 440.1 | 5.63 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | tt | 3.04 fF (rated) | tree slew | 1323.5 | 1042.3 | 13.33 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | tt | 5 fF | fast (clk copy) | 125.5 | 480.3 | 6.14 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | tt | 5 fF | tree slew | 1323.5 | 1080.9 | 13.82 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | tt | 10 fF | fast (clk copy) | 125.5 | 570.8 | 7.30 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | tt | 10 fF | tree slew | 1323.5 | 1168.7 | 14.94 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | tt | 20 fF | fast (clk copy) | 125.5 | 729.3 | 9.32 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | tt | 20 fF | tree slew | 1323.5 | 1325.9 | 16.95 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | tt | 40 fF | fast (clk copy) | 125.5 | 1018.2 | 13.02 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | tt | 40 fF | tree slew | 1323.5 | 1618.3 | 20.69 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | ss | 3.04 fF (rated) | fast (clk copy) | 187.1 | 674.9 | 5.56 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | ss | 3.04 fF (rated) | tree slew | 2079.1 | 1620.8 | 13.36 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | ss | 5 fF | fast (clk copy) | 187.1 | 733.0 | 6.04 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | ss | 5 fF | tree slew | 2079.1 | 1676.4 | 13.82 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | ss | 10 fF | fast (clk copy) | 187.1 | 861.5 | 7.10 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | ss | 10 fF | tree slew | 2079.1 | 1801.4 | 14.85 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | ss | 20 fF | fast (clk copy) | 187.1 | 1082.4 | 8.92 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | ss | 20 fF | tree slew | 2079.1 | 2023.1 | 16.68 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | ss | 40 fF | fast (clk copy) | 187.1 | 1483.9 | 12.23 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | ss | 40 fF | tree slew | 2079.1 | 2432.3 | 20.05 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | PP | tt | 3.04 fF (rated) | fast (clk copy) | 126.8 | 468.0 | 5.98 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | PP | tt | 3.04 fF (rated) | tree slew | 1324.0 | 1051.5 | 13.44 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | PP | tt | 5 fF | fast (clk copy) | 126.8 | 509.6 | 6.51 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | PP | tt | 5 fF | tree slew | 1324.0 | 1089.9 | 13.93 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | PP | tt | 10 fF | fast (clk copy) | 126.8 | 603.1 | 7.71 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | PP | tt | 10 fF | tree slew | 1324.0 | 1178.6 | 15.07 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | PP | tt | 20 fF | fast (clk copy) | 126.8 | 764.8 | 9.78 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | PP | tt | 20 fF | tree slew | 1324.0 | 1339.5 | 17.12 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | PP | tt | 40 fF | fast (clk copy) | 126.8 | 1056.5 | 13.51 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | PP | tt | 40 fF | tree slew | 1324.0 | 1635.1 | 20.90 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | PP | ss | 3.04 fF (rated) | fast (clk copy) | 188.5 | 721.8 | 5.95 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | PP | ss | 3.04 fF (rated) | tree slew | 2079.5 | 1637.3 | 13.50 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | PP | ss | 5 fF | fast (clk copy) | 188.5 | 781.9 | 6.45 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | PP | ss | 5 fF | tree slew | 2079.5 | 1692.7 | 13.96 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | PP | ss | 10 fF | fast (clk copy) | 188.5 | 914.6 | 7.54 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | PP | ss | 10 fF | tree slew | 2079.5 | 1819.3 | 15.00 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | PP | ss | 20 fF | fast (clk copy) | 188.4 | 1138.7 | 9.39 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | PP | ss | 20 fF | tree slew | 2079.5 | 2045.7 | 16.87 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | PP | ss | 40 fF | fast (clk copy) | 188.4 | 1543.0 | 12.72 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | PP | ss | 40 fF | tree slew | 2079.5 | 2458.6 | 20.27 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | c8 | tt | 3.04 fF (rated) | fast (clk copy) | 126.8 | 304.4 | 3.89 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | c8 | tt | 3.04 fF (rated) | tree slew | 1324.0 | 866.7 | 11.08 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | c8 | tt | 5 fF | fast (clk copy) | 126.8 | 327.9 | 4.19 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | c8 | tt | 5 fF | tree slew | 1324.0 | 890.9 | 11.39 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | c8 | tt | 10 fF | fast (clk copy) | 126.8 | 383.0 | 4.90 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | c8 | tt | 10 fF | tree slew | 1324.0 | 947.8 | 12.12 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | c8 | tt | 20 fF | fast (clk copy) | 126.8 | 485.6 | 6.21 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | c8 | tt | 20 fF | tree slew | 1324.0 | 1054.5 | 13.48 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | c8 | tt | 40 fF | fast (clk copy) | 126.8 | 685.1 | 8.76 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | c8 | tt | 40 fF | tree slew | 1324.0 | 1259.8 | 16.11 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | c8 | ss | 3.04 fF (rated) | fast (clk copy) | 188.5 | 488.7 | 4.03 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM | c8 | ss | 3.04 fF (rated) | tree slew | 2079.5 | 1385.5 | 11.42 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | c8 | ss | 5 fF | fast (clk copy) | 188.5 | 523.7 | 4.32 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM | c8 | ss | 5 fF | tree slew | 2079.5 | 1422.4 | 11.73 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM | c8 | ss | 10 fF | fast (clk copy) | 188.5 | 605.7 | 4.99 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | c8 | ss | 10 fF | tree slew | 2079.5 | 1508.4 | 12.44 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM | c8 | ss | 20 fF | fast (clk copy) | 188.4 | 759.5 | 6.26 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | c8 | ss | 20 fF | tree slew | 2079.5 | 1669.5 | 13.76 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM | c8 | ss | 40 fF | fast (clk copy) | 188.4 | 1061.3 | 8.75 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | c8 | ss | 40 fF | tree slew | 2079.5 | 1980.7 | 16.33 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | c12 | tt | 3.04 fF (rated) | fast (clk copy) | 126.8 | 412.0 | 5.27 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | tt | 3.04 fF (rated) | tree slew | 1324.0 | 994.9 | 12.72 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | tt | 5 fF | fast (clk copy) | 126.8 | 442.7 | 5.66 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | tt | 5 fF | tree slew | 1324.0 | 1024.5 | 13.10 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | tt | 10 fF | fast (clk copy) | 126.8 | 513.2 | 6.56 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | tt | 10 fF | tree slew | 1324.0 | 1093.4 | 13.98 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | tt | 20 fF | fast (clk copy) | 126.8 | 638.9 | 8.17 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | tt | 20 fF | tree slew | 1324.0 | 1219.5 | 15.59 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | tt | 40 fF | fast (clk copy) | 126.8 | 872.2 | 11.15 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | tt | 40 fF | tree slew | 1324.0 | 1457.4 | 18.63 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | ss | 3.04 fF (rated) | fast (clk copy) | 188.5 | 657.7 | 5.42 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM | c12 | ss | 3.04 fF (rated) | tree slew | 2079.5 | 1575.4 | 12.99 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | ss | 5 fF | fast (clk copy) | 188.5 | 703.5 | 5.80 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM | c12 | ss | 5 fF | tree slew | 2079.5 | 1619.5 | 13.35 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | ss | 10 fF | fast (clk copy) | 188.5 | 806.5 | 6.65 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM | c12 | ss | 10 fF | tree slew | 2079.5 | 1721.5 | 14.19 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM | c12 | ss | 20 fF | fast (clk copy) | 188.4 | 988.9 | 8.15 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | ss | 20 fF | tree slew | 2079.5 | 1907.5 | 15.73 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM | c12 | ss | 40 fF | fast (clk copy) | 188.4 | 1330.2 | 10.97 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | ss | 40 fF | tree slew | 2079.5 | 2258.5 | 18.62 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM | c16 | tt | 3.04 fF (rated) | fast (clk copy) | 126.8 | 448.0 | 5.73 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | tt | 3.04 fF (rated) | tree slew | 1324.0 | 1057.8 | 13.52 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | tt | 5 fF | fast (clk copy) | 126.8 | 488.2 | 6.24 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | tt | 5 fF | tree slew | 1324.0 | 1095.9 | 14.01 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | tt | 10 fF | fast (clk copy) | 126.8 | 579.4 | 7.41 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | tt | 10 fF | tree slew | 1324.0 | 1182.9 | 15.12 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | tt | 20 fF | fast (clk copy) | 126.8 | 738.7 | 9.44 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | tt | 20 fF | tree slew | 1324.0 | 1339.6 | 17.13 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | tt | 40 fF | fast (clk copy) | 126.8 | 1027.0 | 13.13 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | tt | 40 fF | tree slew | 1324.0 | 1631.4 | 20.86 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | ss | 3.04 fF (rated) | fast (clk copy) | 188.5 | 686.1 | 5.66 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | ss | 3.04 fF (rated) | tree slew | 2079.5 | 1644.9 | 13.56 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | ss | 5 fF | fast (clk copy) | 188.5 | 744.7 | 6.14 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | ss | 5 fF | tree slew | 2079.5 | 1699.8 | 14.01 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | ss | 10 fF | fast (clk copy) | 188.5 | 874.5 | 7.21 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | ss | 10 fF | tree slew | 2079.5 | 1823.7 | 15.04 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | ss | 20 fF | fast (clk copy) | 188.4 | 1096.3 | 9.04 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | ss | 20 fF | tree slew | 2079.5 | 2044.4 | 16.86 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | ss | 40 fF | fast (clk copy) | 188.4 | 1497.0 | 12.34 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | ss | 40 fF | tree slew | 2079.5 | 2453.9 | 20.23 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | PP | tt | 3.26 fF (rated) | fast (clk copy) | 126.7 | 463.8 | 5.93 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=0 |
| LEV3_CD | PP | tt | 3.26 fF (rated) | tree slew | 1324.0 | 1008.2 | 12.89 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=0 |
| LEV3_CD | PP | tt | 5 fF | fast (clk copy) | 126.7 | 487.5 | 6.23 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=0 |
| LEV3_CD | PP | tt | 5 fF | tree slew | 1324.0 | 1037.4 | 13.26 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=0 |
| LEV3_CD | PP | tt | 10 fF | fast (clk copy) | 126.7 | 552.7 | 7.07 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=0 |
| LEV3_CD | PP | tt | 10 fF | tree slew | 1324.0 | 1112.6 | 14.22 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=0 |
| LEV3_CD | PP | tt | 20 fF | fast (clk copy) | 126.7 | 688.4 | 8.80 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=0 |
| LEV3_CD | PP | tt | 20 fF | tree slew | 1324.0 | 1251.2 | 16.00 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=0 |
| LEV3_CD | PP | tt | 40 fF | fast (clk copy) | 126.7 | 966.9 | 12.36 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=0 |
| LEV3_CD | PP | tt | 40 fF | tree slew | 1324.0 | 1526.8 | 19.52 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=0 |
| LEV3_CD | PP | ss | 3.26 fF (rated) | fast (clk copy) | 188.4 | 770.8 | 6.36 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=0 |
| LEV3_CD | PP | ss | 3.26 fF (rated) | tree slew | 2079.5 | 1640.3 | 13.52 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=0 |
| LEV3_CD | PP | ss | 5 fF | fast (clk copy) | 188.4 | 810.6 | 6.68 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=0 |
| LEV3_CD | PP | ss | 5 fF | tree slew | 2079.5 | 1687.4 | 13.91 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=0 |
| LEV3_CD | PP | ss | 10 fF | fast (clk copy) | 188.4 | 916.6 | 7.56 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=0 |
| LEV3_CD | PP | ss | 10 fF | tree slew | 2079.5 | 1806.5 | 14.89 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=0 |
| LEV3_CD | PP | ss | 20 fF | fast (clk copy) | 188.4 | 1132.3 | 9.34 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=0 |
| LEV3_CD | PP | ss | 20 fF | tree slew | 2079.5 | 2025.7 | 16.70 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=0 |
| LEV3_CD | PP | ss | 40 fF | fast (clk copy) | 188.4 | 1575.2 | 12.99 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=0 |
| LEV3_CD | PP | ss | 40 fF | tree slew | 2079.5 | 2464.4 | 20.32 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=0 |
| LEV3_CD | c8 | tt | 3.26 fF (rated) | fast (clk copy) | 126.7 | 526.1 | 6.73 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_CD | c8 | tt | 3.26 fF (rated) | tree slew | 1324.0 | 1057.6 | 13.52 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c8 | tt | 5 fF | fast (clk copy) | 126.7 | 551.6 | 7.05 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | tt | 5 fF | tree slew | 1324.0 | 1080.5 | 13.81 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c8 | tt | 10 fF | fast (clk copy) | 126.7 | 620.9 | 7.94 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | tt | 10 fF | tree slew | 1324.0 | 1140.7 | 14.58 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c8 | tt | 20 fF | fast (clk copy) | 126.7 | 740.7 | 9.47 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | tt | 20 fF | tree slew | 1324.0 | 1249.4 | 15.97 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c8 | tt | 40 fF | fast (clk copy) | 126.7 | 950.4 | 12.15 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | tt | 40 fF | tree slew | 1324.0 | 1460.4 | 18.67 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | ss | 3.26 fF (rated) | fast (clk copy) | 188.4 | 868.6 | 7.16 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_CD | c8 | ss | 3.26 fF (rated) | tree slew | 2079.5 | 1703.5 | 14.04 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c8 | ss | 5 fF | fast (clk copy) | 188.4 | 907.4 | 7.48 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_CD | c8 | ss | 5 fF | tree slew | 2079.5 | 1738.0 | 14.33 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c8 | ss | 10 fF | fast (clk copy) | 188.4 | 1016.2 | 8.38 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | ss | 10 fF | tree slew | 2079.5 | 1827.4 | 15.07 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c8 | ss | 20 fF | fast (clk copy) | 188.4 | 1196.1 | 9.86 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | ss | 20 fF | tree slew | 2079.5 | 1991.2 | 16.42 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | ss | 40 fF | fast (clk copy) | 188.4 | 1503.1 | 12.39 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | ss | 40 fF | tree slew | 2079.5 | 2314.2 | 19.08 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c12 | tt | 3.26 fF (rated) | fast (clk copy) | 126.7 | 743.7 | 9.51 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 3.26 fF (rated) | tree slew | 1324.0 | 1284.4 | 16.42 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 5 fF | fast (clk copy) | 126.7 | 789.5 | 10.09 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 5 fF | tree slew | 1324.0 | 1330.2 | 17.01 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 10 fF | fast (clk copy) | 126.7 | 911.0 | 11.65 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 10 fF | tree slew | 1324.0 | 1451.6 | 18.56 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 20 fF | fast (clk copy) | 126.7 | 1132.9 | 14.48 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 20 fF | tree slew | 1324.0 | 1674.1 | 21.40 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 40 fF | fast (clk copy) | 126.7 | 1547.1 | 19.78 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 40 fF | tree slew | 1324.0 | 2091.5 | 26.74 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 3.26 fF (rated) | fast (clk copy) | 188.4 | 1226.8 | 10.11 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 3.26 fF (rated) | tree slew | 2079.5 | 2084.4 | 17.19 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 5 fF | fast (clk copy) | 188.4 | 1299.2 | 10.71 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 5 fF | tree slew | 2079.5 | 2156.3 | 17.78 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 10 fF | fast (clk copy) | 188.4 | 1489.9 | 12.28 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 10 fF | tree slew | 2079.5 | 2346.6 | 19.35 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 20 fF | fast (clk copy) | 188.4 | 1837.5 | 15.15 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 20 fF | tree slew | 2079.5 | 2696.7 | 22.23 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 40 fF | fast (clk copy) | 188.4 | 2489.5 | 20.53 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 40 fF | tree slew | 2079.5 | 3357.4 | 27.68 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c16 | tt | 3.26 fF (rated) | fast (clk copy) | 126.7 | 493.3 | 6.31 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 3.26 fF (rated) | tree slew | 1324.0 | 1040.6 | 13.30 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 5 fF | fast (clk copy) | 126.7 | 528.2 | 6.75 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 5 fF | tree slew | 1324.0 | 1074.2 | 13.73 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 10 fF | fast (clk copy) | 126.7 | 620.3 | 7.93 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 10 fF | tree slew | 1324.0 | 1164.0 | 14.88 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 20 fF | fast (clk copy) | 126.7 | 789.8 | 10.10 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 20 fF | tree slew | 1324.0 | 1332.9 | 17.04 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 40 fF | fast (clk copy) | 126.7 | 1112.7 | 14.22 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 40 fF | tree slew | 1324.0 | 1659.8 | 21.22 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 3.26 fF (rated) | fast (clk copy) | 188.4 | 806.5 | 6.65 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 3.26 fF (rated) | tree slew | 2079.5 | 1675.1 | 13.81 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 5 fF | fast (clk copy) | 188.4 | 860.0 | 7.09 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 5 fF | tree slew | 2079.5 | 1726.5 | 14.23 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 10 fF | fast (clk copy) | 188.4 | 1001.2 | 8.25 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 10 fF | tree slew | 2079.5 | 1864.3 | 15.37 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 20 fF | fast (clk copy) | 188.4 | 1260.2 | 10.39 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 20 fF | tree slew | 2079.5 | 2124.6 | 17.52 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 40 fF | fast (clk copy) | 188.4 | 1757.1 | 14.49 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 40 fF | tree slew | 2079.5 | 2630.1 | 21.68 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |

### Slowest output at the rated load (tt)

| cell | load | input edge | slowest output | delay [ps] | delay [FO4] |
|---|---|---|---|---|---|
| LEV1_DOM | 3.04 fF (rated) | clock (operands in precharge) | GP | 788.2 | 10.08 |
| LEV1_CD | 3.26 fF (rated) | clock (operands in precharge) | GG | 728.8 | 9.32 |
| LEV2_DOM | 3.04 fF (rated) | fast (clk copy) | GGP | 459.7 | 5.88 |
| LEV2_DOM | 3.04 fF (rated) | tree slew | GGP | 1057.8 | 13.52 |
| LEV3_DOM | 3.04 fF (rated) | fast (clk copy) | PP | 468.0 | 5.98 |
| LEV3_DOM | 3.04 fF (rated) | tree slew | c16 | 1057.8 | 13.52 |
| LEV3_CD | 3.26 fF (rated) | fast (clk copy) | c12 | 743.7 | 9.51 |
| LEV3_CD | 3.26 fF (rated) | tree slew | c12 | 1284.4 | 16.42 |

## Ratios against the paper

The paper is ST 45 nm at 1 V (post-layout, 27 C, 0.8 fF); this kit is IHP SG13G2 130 nm at 1.2 V, so absolute ps, fJ and um2 do not compare: compare ratios (new / reference; ours at tt, 0.8 fF; the paper's delays are Monte Carlo means).

| ratio | quantity | ours | paper |
|---|---|---|---|
| LEV1_CD/LEV1_DOM | delay GP | 0.68 | 0.75 |
| LEV1_CD/LEV1_DOM | delay GG | 0.97 | 0.76 |
| LEV1_CD/LEV1_DOM | slowest output | 0.94 | 0.76 |
| LEV1_CD/LEV1_DOM | energy (total) | 0.55 | 0.43 |
| LEV1_CD/LEV1_DOM | area | 0.69 | 0.51 |
| LEV3_CD/LEV3_DOM | delay PP | 1.03 | 1.21 |
| LEV3_CD/LEV3_DOM | delay c8 | 1.78 | 1.05 |
| LEV3_CD/LEV3_DOM | delay c12 | 1.80 | 1.12 |
| LEV3_CD/LEV3_DOM | delay c16 | 1.11 | 0.58 |
| LEV3_CD/LEV3_DOM | slowest output | 1.63 | 0.81 |
| LEV3_CD/LEV3_DOM | energy (total) | 1.68 | 1.15 |
| LEV3_CD/LEV3_DOM | area | 1.08 | 1.09 |

## Observations

- DOM_OR2: slowest output Z (147.8 ps = 1.9 FO4, 1.7 FO4x at tt)
- DOM_AND2: slowest output Z (184.4 ps = 2.4 FO4, 2.1 FO4x at tt)
- LEV1_DOM: slowest output GP (731.6 ps = 9.4 FO4, 8.3 FO4x at tt)
- LEV1_CD: slowest output GG (689.5 ps = 8.8 FO4, 7.8 FO4x at tt); designed vector of GG 7.0 % faster than the worst vector
- LEV2_DOM: slowest output GGP (410.7 ps = 5.3 FO4, 4.7 FO4x at tt)
- LEV3_DOM: slowest output PP (412.2 ps = 5.3 FO4, 4.7 FO4x at tt); designed vector of PP 2.7 % faster than the worst vector
- LEV3_CD: slowest output c12 (672.4 ps = 8.6 FO4, 7.6 FO4x at tt); designed vector of PP 10.9 % faster than the worst vector
- area = width x 3.78 um, width from the prBoundary of out/gds/CELL.gds (the extracted layout; `--area-from-generator` asks shapt.cells.get)

