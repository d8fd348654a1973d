# Cell timing and energy (post-layout, Magic C-only extraction)

Written by `python3 -m shapt.sim.timing --full-loads -j 3` (shapt/sim/timing.py, method in its docstring) in 371 s. Corners: tt (mos_tt, 1.2 V, 27 C), ss (mos_ss, 1.08 V, 125 C); every output loaded with 0.8 fF or 0.4 fF.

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
| Z | tt | 0.8 fF | 147.7 | 1.89 | 1.68 | 147.7 | A=0 B=1 |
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
| Z | ss | 0.4 fF | 292.0 | 2.41 | 2.12 | 292.0 | A=1 B=1 |

Designed critical vectors: Z: A=1 B=1

### LEV1_DOM (paper: Conv_Dom)

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|---|
| GP | tt | 0.8 fF | 731.5 | 9.35 | 8.30 | 722.8 | a0=0 a1=1 a2=1 a3=0 b0=1 b1=0 b2=1 b3=1 | 49.36 | 3.89 |
| GP | tt | 0.4 fF | 720.5 | 9.21 | 8.18 | 712.2 | a0=0 a1=1 a2=1 a3=0 b0=1 b1=0 b2=1 b3=1 | | |
| GP | ss | 0.8 fF | 1154.9 | 9.52 | 8.40 | 1140.5 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=1 | | |
| GP | ss | 0.4 fF | 1138.6 | 9.39 | 8.28 | 1124.5 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=1 | | |
| GG | tt | 0.8 fF | 703.6 | 9.00 | 7.99 | 700.3 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 | 66.91 | 5.14 |
| GG | tt | 0.4 fF | 699.2 | 8.94 | 7.93 | 689.3 | a0=1 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=0 | | |
| GG | ss | 0.8 fF | 1115.3 | 9.20 | 8.12 | 1097.9 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 | | |
| GG | ss | 0.4 fF | 1089.1 | 8.98 | 7.92 | 1081.1 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 | | |

Designed critical vectors: GP: a0=0 b0=1 a1=1 b1=0 a2=1 b2=0 a3=0 b3=1; GG: a0=1 b0=1 a1=0 b1=1 a2=0 b2=1 a3=0 b3=1

### LEV1_CD (paper: New_CD)

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|---|
| GP | tt | 0.8 fF | 498.0 | 6.37 | 5.65 | 498.0 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 | 37.2 | 2.81 |
| GP | tt | 0.4 fF | 489.2 | 6.25 | 5.55 | 489.2 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 | | |
| GP | ss | 0.8 fF | 832.3 | 6.86 | 6.06 | 832.1 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 | | |
| GP | ss | 0.4 fF | 817.4 | 6.74 | 5.95 | 817.4 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 | | |
| GG | tt | 0.8 fF | 689.5 | 8.81 | 7.82 | 642.3 | a0=1 a1=1 a2=1 a3=0 b0=1 b1=0 b2=0 b3=1 | 51.1 | 3.84 |
| GG | tt | 0.4 fF | 683.4 | 8.74 | 7.75 | 635.3 | a0=1 a1=1 a2=1 a3=0 b0=1 b1=0 b2=0 b3=1 | | |
| GG | ss | 0.8 fF | 1107.5 | 9.13 | 8.06 | 1030.9 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 | | |
| GG | ss | 0.4 fF | 1095.5 | 9.03 | 7.97 | 1024.1 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 | | |

Designed critical vectors: GP: a0=0 b0=1 a1=0 b1=1 a2=1 b2=0 a3=0 b3=1; GG: a0=0 b0=0 a1=0 b1=1 a2=1 b2=1 a3=1 b3=0

### LEV2_DOM (paper: Conv_Dom)

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|---|
| GGP | tt | 0.8 fF | 410.7 | 5.25 | 4.66 | 404.9 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 | 31.37 | 2.92 |
| GGP | tt | 0.4 fF | 401.0 | 5.13 | 4.55 | 395.0 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 | | |
| GGP | ss | 0.8 fF | 634.5 | 5.23 | 4.62 | 624.1 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 | | |
| GGP | ss | 0.4 fF | 620.1 | 5.11 | 4.51 | 609.3 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 | | |
| GGG | tt | 0.8 fF | 386.3 | 4.94 | 4.38 | 386.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | 37.89 | 3.26 |
| GGG | tt | 0.4 fF | 375.5 | 4.80 | 4.26 | 375.5 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| GGG | ss | 0.8 fF | 594.6 | 4.90 | 4.33 | 594.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| GGG | ss | 0.4 fF | 578.3 | 4.77 | 4.21 | 578.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |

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
| c8 | ss | 0.4 fF | 435.2 | 3.59 | 3.17 | 434.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c12 | tt | 0.8 fF | 372.8 | 4.77 | 4.23 | 372.8 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | 51.03 | 4.3 |
| c12 | tt | 0.4 fF | 365.1 | 4.67 | 4.14 | 365.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c12 | ss | 0.8 fF | 597.3 | 4.92 | 4.35 | 597.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c12 | ss | 0.4 fF | 585.6 | 4.83 | 4.26 | 585.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | tt | 0.8 fF | 396.0 | 5.06 | 4.49 | 396.0 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | 70.22 | 5.47 |
| c16 | tt | 0.4 fF | 385.6 | 4.93 | 4.38 | 385.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | ss | 0.8 fF | 608.3 | 5.02 | 4.43 | 608.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | ss | 0.4 fF | 592.6 | 4.89 | 4.31 | 592.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |

Designed critical vectors: PP: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; c8: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; c12: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; c16: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0

### LEV3_CD (paper: Conv_CD)

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|---|
| PP | tt | 0.8 fF | 357.5 | 4.57 | 4.06 | 344.9 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 | 35.92 | 2.75 |
| PP | tt | 0.4 fF | 349.2 | 4.46 | 3.96 | 336.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 | | |
| PP | ss | 0.8 fF | 594.8 | 4.90 | 4.33 | 572.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 | | |
| PP | ss | 0.4 fF | 581.0 | 4.79 | 4.23 | 558.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 | | |
| c8 | tt | 0.8 fF | 374.8 | 4.79 | 4.25 | 374.8 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | 32.2 | 2.56 |
| c8 | tt | 0.4 fF | 367.1 | 4.69 | 4.17 | 367.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
| c8 | ss | 0.8 fF | 605.0 | 4.99 | 4.40 | 605.0 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
| c8 | ss | 0.4 fF | 593.2 | 4.89 | 4.32 | 593.2 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
| c12 | tt | 0.8 fF | 383.9 | 4.91 | 4.36 | 383.9 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | 57.17 | 4.27 |
| c12 | tt | 0.4 fF | 374.8 | 4.79 | 4.25 | 374.8 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c12 | ss | 0.8 fF | 616.9 | 5.09 | 4.49 | 616.9 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c12 | ss | 0.4 fF | 602.4 | 4.97 | 4.38 | 602.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c16 | tt | 0.8 fF | 397.3 | 5.08 | 4.51 | 397.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | 40.62 | 2.84 |
| c16 | tt | 0.4 fF | 388.6 | 4.97 | 4.41 | 388.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | ss | 0.8 fF | 648.0 | 5.34 | 4.72 | 648.0 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | ss | 0.4 fF | 634.5 | 5.23 | 4.62 | 634.5 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |

Designed critical vectors: PP: P0=1 G0=0 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; c8: P0=1 G0=1 P1=1 G1=0 P2=1 G2=1 P3=1 G3=1; c12: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=1; c16: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0

## Domino cells: energy per cycle and area (Table II style)

| cell | corner | load | E cell [fJ] | clk share [fJ] | E total [fJ] | C_clk [fF] | E CLKBUF [fJ] | vectors | area [um2] | paper mu_E [fJ] | paper area [um2] |
|---|---|---|---|---|---|---|---|---|---|---|---|
| DOM_OR2 | tt | 0.8 fF | 16.27 | 7.72 | 23.99 | 3.57 | 144.26 | 4 | 14.5 |  |  |
| DOM_OR2 | tt | 0.4 fF | 15.73 | 7.72 | 23.44 | 3.57 | 144.26 | 4 | 14.5 |  |  |
| DOM_OR2 | ss | 0.8 fF | 12.88 | 6.08 | 18.96 | 3.44 | 112.56 | 4 | 14.5 |  |  |
| DOM_OR2 | ss | 0.4 fF | 12.46 | 6.08 | 18.54 | 3.44 | 112.56 | 4 | 14.5 |  |  |
| DOM_AND2 | tt | 0.8 fF | 5.79 | 7.42 | 13.22 | 3.45 | 143.69 | 4 | 14.5 |  |  |
| DOM_AND2 | tt | 0.4 fF | 5.60 | 7.42 | 13.03 | 3.45 | 143.69 | 4 | 14.5 |  |  |
| DOM_AND2 | ss | 0.8 fF | 4.53 | 5.84 | 10.36 | 3.32 | 112.12 | 4 | 14.5 |  |  |
| DOM_AND2 | ss | 0.4 fF | 4.38 | 5.84 | 10.22 | 3.32 | 112.12 | 4 | 14.5 |  |  |
| LEV1_DOM | tt | 0.8 fF | 133.00 | 59.78 | 192.77 | 27.39 | 145.70 | 256 | 156.0 | 32.37 | 28.6 |
| LEV1_DOM | tt | 0.4 fF | 132.27 | 59.78 | 192.05 | 27.39 | 145.70 | 256 | 156.0 |  |  |
| LEV1_DOM | ss | 0.8 fF | 103.45 | 47.37 | 150.82 | 26.57 | 113.64 | 256 | 156.0 |  |  |
| LEV1_DOM | ss | 0.4 fF | 102.88 | 47.37 | 150.25 | 26.57 | 113.64 | 256 | 156.0 |  |  |
| LEV1_CD | tt | 0.8 fF | 74.73 | 31.29 | 106.03 | 14.35 | 145.63 | 256 | 107.0 | 13.78 | 14.6 |
| LEV1_CD | tt | 0.4 fF | 74.29 | 31.29 | 105.58 | 14.35 | 145.62 | 256 | 107.0 |  |  |
| LEV1_CD | ss | 0.8 fF | 59.08 | 24.79 | 83.87 | 13.91 | 113.59 | 256 | 107.0 |  |  |
| LEV1_CD | ss | 0.4 fF | 58.70 | 24.79 | 83.49 | 13.91 | 113.59 | 256 | 107.0 |  |  |
| LEV2_DOM | tt | 0.8 fF | 14.11 | 7.39 | 21.49 | 3.45 | 143.14 | 81 | 52.6 | 7.68 | 6.6 |
| LEV2_DOM | tt | 0.4 fF | 13.51 | 7.39 | 20.90 | 3.45 | 143.12 | 81 | 52.6 |  |  |
| LEV2_DOM | ss | 0.8 fF | 10.88 | 5.92 | 16.80 | 3.38 | 111.71 | 81 | 52.6 |  |  |
| LEV2_DOM | ss | 0.4 fF | 10.43 | 5.92 | 16.35 | 3.38 | 111.69 | 81 | 52.6 |  |  |
| LEV3_DOM | tt | 0.8 fF | 35.95 | 15.82 | 51.77 | 7.37 | 143.32 | 81 | 87.1 | 15.16 | 12.2 |
| LEV3_DOM | tt | 0.4 fF | 34.62 | 15.82 | 50.44 | 7.37 | 143.31 | 81 | 87.1 |  |  |
| LEV3_DOM | ss | 0.8 fF | 28.11 | 12.69 | 40.80 | 7.23 | 111.84 | 81 | 87.1 |  |  |
| LEV3_DOM | ss | 0.4 fF | 27.10 | 12.69 | 39.79 | 7.23 | 111.83 | 81 | 87.1 |  |  |
| LEV3_CD | tt | 0.8 fF | 71.35 | 24.05 | 95.40 | 11.20 | 143.41 | 81 | 101.6 | 17.49 | 13.3 |
| LEV3_CD | tt | 0.4 fF | 70.26 | 24.05 | 94.31 | 11.20 | 143.40 | 81 | 101.6 |  |  |
| LEV3_CD | ss | 0.8 fF | 57.59 | 19.29 | 76.88 | 10.99 | 111.91 | 81 | 101.6 |  |  |
| LEV3_CD | ss | 0.4 fF | 56.72 | 19.29 | 76.01 | 10.99 | 111.90 | 81 | 101.6 |  |  |

## Ratios against the paper

The paper is ST 45 nm at 1 V (post-layout, 27 C, 0.8 fF); this kit is IHP SG13G2 130 nm at 1.2 V, so absolute ps, fJ and um2 do not compare: compare ratios (new / reference; ours at tt, 0.8 fF; the paper's delays are Monte Carlo means).

| ratio | quantity | ours | paper |
|---|---|---|---|
| LEV1_CD/LEV1_DOM | delay GP | 0.68 | 0.75 |
| LEV1_CD/LEV1_DOM | delay GG | 0.98 | 0.76 |
| LEV1_CD/LEV1_DOM | slowest output | 0.94 | 0.76 |
| LEV1_CD/LEV1_DOM | energy (total) | 0.55 | 0.43 |
| LEV1_CD/LEV1_DOM | area | 0.69 | 0.51 |
| LEV3_CD/LEV3_DOM | delay PP | 0.87 | 1.21 |
| LEV3_CD/LEV3_DOM | delay c8 | 1.36 | 1.05 |
| LEV3_CD/LEV3_DOM | delay c12 | 1.03 | 1.12 |
| LEV3_CD/LEV3_DOM | delay c16 | 1.00 | 0.58 |
| LEV3_CD/LEV3_DOM | slowest output | 0.96 | 0.81 |
| LEV3_CD/LEV3_DOM | energy (total) | 1.84 | 1.15 |
| LEV3_CD/LEV3_DOM | area | 1.17 | 1.09 |

## Observations

- DOM_OR2: slowest output Z (147.7 ps = 1.9 FO4, 1.7 FO4x at tt)
- DOM_AND2: slowest output Z (184.4 ps = 2.4 FO4, 2.1 FO4x at tt)
- LEV1_DOM: slowest output GP (731.5 ps = 9.4 FO4, 8.3 FO4x at tt)
- LEV1_CD: slowest output GG (689.5 ps = 8.8 FO4, 7.8 FO4x at tt); designed vector of GG 6.8 % faster than the worst vector
- LEV2_DOM: slowest output GGP (410.7 ps = 5.3 FO4, 4.7 FO4x at tt)
- LEV3_DOM: slowest output PP (412.2 ps = 5.3 FO4, 4.7 FO4x at tt); designed vector of PP 2.7 % faster than the worst vector
- LEV3_CD: slowest output c16 (397.3 ps = 5.1 FO4, 4.5 FO4x at tt); designed vector of PP 3.5 % faster than the worst vector
- area = width x 3.78 um, width from the prBoundary of out/gds/CELL.gds (the extracted layout; `--area-from-generator` asks shapt.cells.get)

