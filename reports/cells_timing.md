# Cell timing and energy (post-layout, Magic C-only extraction)

Written by `python3 -m shapt.sim.timing --full-loads -j 4` (shapt/sim/timing.py, method in its docstring) in 2016 s. Corners: tt (mos_tt, 1.2 V, 27 C), ss (mos_ss, 1.08 V, 125 C); every output loaded with 0.8 fF or 0.4 fF.

- Domino cells, one vector per 3 ns cycle (1 ns precharge, 2 ns evaluate): delay = clk 50 % rising at the cell pin (clock through an extracted CLKBUF at its rated load) to output 50 % rising. `delay` is the worst over every input vector that raises the output (`worst vector`; LEV2/LEV3: only vectors with G_i -> P_i, 81 of 256); `designed` is the designed critical vector of shapt.sim.timing.CRITICAL (the one shapt.sim.mc uses). Footed cells get their operands in precharge; footless cells (LEV2_DOM, LEV3_*) get each 1-input as a copy of their own clk pin voltage, so clk->out = input->out.
- Energy per cycle = VDD x the cell's supply charge over one evaluate + the following precharge, mean over all vectors; clk share = E_CLKBUF x C_clk / C_rated with E_CLKBUF the buffer's energy per cycle at its rated load C_rated = 16 x C_in(INV_X1) and C_clk the charge into the cell's clk pin on a rising edge / VDD. E total = cell + clk share. `-`: not measured (a load run on the worst vectors only; `--full-loads` measures all).
- Static cells: input from an ideal ramp through an extracted INV_X1; rise/fall = output edge.
- FO4 = the kit's sg13g2_inv_1 in a five-stage FO4 chain (kit CDL, each stage driving four copies, middle stage, mean of rise and fall; shapt/sim/fo4.py): 78.2 ps at tt, 121.3 ps at ss; FO4x = the same cell extracted with our Magic flow: 88.1 ps at tt, 137.4 ps at ss. Every delay here is extracted: [FO4] divides by FO4, [FO4x] by FO4x.
- ngspice: Gear, reltol=1e-6 (the default 1e-3 put keeper-fought delays 16 % early).
- paper: *Design of high-speed low-power parallel-prefix adder trees in nanometer technologies*, Tables I and II (Section 4).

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

## Domino cells: critical delay per output (as the paper's Table I, Section 4)

### DOM_OR2

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector |
|---|---|---|---|---|---|---|---|
| Z | tt | 0.8 fF | 147.8 | 1.89 | 1.68 | 147.7 | A=0 B=1 |
| Z | tt | 0.4 fF | 144.7 | 1.85 | 1.64 | 144.7 | A=0 B=1 |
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
| GP | tt | 0.8 fF | 731.5 | 9.35 | 8.30 | 722.6 | a0=0 a1=1 a2=1 a3=0 b0=1 b1=0 b2=1 b3=1 | 49.36 | 3.89 |
| GP | tt | 0.4 fF | 720.6 | 9.21 | 8.18 | 712.2 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=1 b3=0 | | |
| GP | ss | 0.8 fF | 1154.0 | 9.51 | 8.40 | 1140.3 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=1 | | |
| GP | ss | 0.4 fF | 1138.6 | 9.39 | 8.28 | 1125.0 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=1 | | |
| GG | tt | 0.8 fF | 703.6 | 9.00 | 7.98 | 700.3 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 | 66.91 | 5.14 |
| GG | tt | 0.4 fF | 699.2 | 8.94 | 7.93 | 689.3 | a0=1 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=0 | | |
| GG | ss | 0.8 fF | 1105.5 | 9.11 | 8.04 | 1105.5 | a0=1 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=1 | | |
| GG | ss | 0.4 fF | 1098.9 | 9.06 | 8.00 | 1081.6 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 | | |

Designed critical vectors: GP: a0=0 b0=1 a1=1 b1=0 a2=1 b2=0 a3=0 b3=1; GG: a0=1 b0=1 a1=0 b1=1 a2=0 b2=1 a3=0 b3=1

### LEV1_DOM_X4

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector |
|---|---|---|---|---|---|---|---|
| GP | tt | 0.8 fF | 364.9 | 4.67 | 4.14 | 362.4 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| GP | tt | 0.4 fF | 364.3 | 4.66 | 4.13 | 361.8 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| GP | ss | 0.8 fF | 594.2 | 4.90 | 4.32 | 592.1 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| GP | ss | 0.4 fF | 593.1 | 4.89 | 4.32 | 591.1 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| GG | tt | 0.8 fF | 373.6 | 4.78 | 4.24 | 373.6 | a0=1 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=1 |
| GG | tt | 0.4 fF | 372.9 | 4.77 | 4.23 | 372.9 | a0=1 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=1 |
| GG | ss | 0.8 fF | 609.7 | 5.03 | 4.44 | 609.7 | a0=1 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=1 |
| GG | ss | 0.4 fF | 608.7 | 5.02 | 4.43 | 608.7 | a0=1 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=1 |

Designed critical vectors: GP: a0=0 b0=1 a1=1 b1=0 a2=1 b2=0 a3=0 b3=1; GG: a0=1 b0=1 a1=0 b1=1 a2=0 b2=1 a3=0 b3=1

### LEV1_CD (paper: New_CD)

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|---|
| GP | tt | 0.8 fF | 498.0 | 6.37 | 5.65 | 498.0 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 | 37.2 | 2.81 |
| GP | tt | 0.4 fF | 489.3 | 6.26 | 5.55 | 489.3 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 | | |
| GP | ss | 0.8 fF | 832.3 | 6.86 | 6.06 | 832.3 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 | | |
| GP | ss | 0.4 fF | 817.4 | 6.74 | 5.95 | 817.4 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 | | |
| GG | tt | 0.8 fF | 689.5 | 8.81 | 7.82 | 642.8 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 | 51.1 | 3.84 |
| GG | tt | 0.4 fF | 683.4 | 8.74 | 7.75 | 636.6 | a0=1 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=0 | | |
| GG | ss | 0.8 fF | 1107.5 | 9.13 | 8.06 | 1033.2 | a0=1 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=0 | | |
| GG | ss | 0.4 fF | 1095.5 | 9.03 | 7.97 | 1021.4 | a0=1 a1=1 a2=1 a3=0 b0=1 b1=0 b2=0 b3=1 | | |

Designed critical vectors: GP: a0=0 b0=1 a1=0 b1=1 a2=1 b2=0 a3=0 b3=1; GG: a0=0 b0=0 a1=0 b1=1 a2=1 b2=1 a3=1 b3=0

### LEV1_CD_X4

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector |
|---|---|---|---|---|---|---|---|
| GP | tt | 0.8 fF | 158.8 | 2.03 | 1.80 | 158.7 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| GP | tt | 0.4 fF | 158.0 | 2.02 | 1.79 | 157.9 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| GP | ss | 0.8 fF | 260.2 | 2.15 | 1.89 | 260.1 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| GP | ss | 0.4 fF | 259.0 | 2.14 | 1.88 | 258.9 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| GG | tt | 0.8 fF | 201.7 | 2.58 | 2.29 | 187.9 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 |
| GG | tt | 0.4 fF | 200.9 | 2.57 | 2.28 | 187.4 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 |
| GG | ss | 0.8 fF | 329.7 | 2.72 | 2.40 | 308.8 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| GG | ss | 0.4 fF | 328.5 | 2.71 | 2.39 | 308.0 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |

Designed critical vectors: GP: a0=0 b0=1 a1=0 b1=1 a2=1 b2=0 a3=0 b3=1; GG: a0=0 b0=0 a1=0 b1=1 a2=1 b2=1 a3=1 b3=0

### LEV2_DOM (paper: Conv_Dom)

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|---|
| GGP | tt | 0.8 fF | 410.7 | 5.25 | 4.66 | 404.9 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 | 31.37 | 2.92 |
| GGP | tt | 0.4 fF | 401.0 | 5.13 | 4.55 | 395.0 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 | | |
| GGP | ss | 0.8 fF | 634.5 | 5.23 | 4.62 | 623.8 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 | | |
| GGP | ss | 0.4 fF | 620.1 | 5.11 | 4.51 | 609.3 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 | | |
| GGG | tt | 0.8 fF | 386.3 | 4.94 | 4.38 | 386.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | 37.89 | 3.26 |
| GGG | tt | 0.4 fF | 375.5 | 4.80 | 4.26 | 375.5 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| GGG | ss | 0.8 fF | 594.4 | 4.90 | 4.32 | 594.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| GGG | ss | 0.4 fF | 578.3 | 4.77 | 4.21 | 578.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |

Designed critical vectors: GGP: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; GGG: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0

### LEV2_DOM_X4

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector |
|---|---|---|---|---|---|---|---|
| GGP | tt | 0.8 fF | 163.8 | 2.09 | 1.86 | 159.8 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| GGP | tt | 0.4 fF | 163.2 | 2.09 | 1.85 | 159.2 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| GGP | ss | 0.8 fF | 262.9 | 2.17 | 1.91 | 256.4 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| GGP | ss | 0.4 fF | 262.0 | 2.16 | 1.91 | 255.4 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| GGG | tt | 0.8 fF | 167.2 | 2.14 | 1.90 | 167.2 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| GGG | tt | 0.4 fF | 166.5 | 2.13 | 1.89 | 166.5 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| GGG | ss | 0.8 fF | 268.9 | 2.22 | 1.96 | 268.9 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| GGG | ss | 0.4 fF | 267.9 | 2.21 | 1.95 | 267.9 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |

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
| c12 | ss | 0.8 fF | 597.3 | 4.92 | 4.35 | 597.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c12 | ss | 0.4 fF | 585.6 | 4.83 | 4.26 | 585.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | tt | 0.8 fF | 396.0 | 5.06 | 4.49 | 396.0 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | 70.22 | 5.47 |
| c16 | tt | 0.4 fF | 385.6 | 4.93 | 4.38 | 385.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | ss | 0.8 fF | 608.3 | 5.02 | 4.43 | 608.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | ss | 0.4 fF | 592.6 | 4.89 | 4.31 | 592.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |

Designed critical vectors: PP: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; c8: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; c12: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; c16: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0

### LEV3_DOM_X4

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector |
|---|---|---|---|---|---|---|---|
| PP | tt | 0.8 fF | 199.0 | 2.54 | 2.26 | 191.6 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| PP | tt | 0.4 fF | 198.4 | 2.54 | 2.25 | 191.0 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| PP | ss | 0.8 fF | 322.4 | 2.66 | 2.35 | 308.9 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| PP | ss | 0.4 fF | 321.4 | 2.65 | 2.34 | 307.9 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| c8 | tt | 0.8 fF | 105.6 | 1.35 | 1.20 | 105.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| c8 | tt | 0.4 fF | 105.2 | 1.35 | 1.19 | 104.7 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| c8 | ss | 0.8 fF | 170.5 | 1.41 | 1.24 | 169.7 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| c8 | ss | 0.4 fF | 169.8 | 1.40 | 1.24 | 169.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| c12 | tt | 0.8 fF | 143.4 | 1.83 | 1.63 | 143.2 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| c12 | tt | 0.4 fF | 142.9 | 1.83 | 1.62 | 142.7 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| c12 | ss | 0.8 fF | 231.3 | 1.91 | 1.68 | 231.0 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| c12 | ss | 0.4 fF | 230.5 | 1.90 | 1.68 | 230.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| c16 | tt | 0.8 fF | 189.2 | 2.42 | 2.15 | 189.2 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| c16 | tt | 0.4 fF | 188.5 | 2.41 | 2.14 | 188.5 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| c16 | ss | 0.8 fF | 307.4 | 2.53 | 2.24 | 307.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| c16 | ss | 0.4 fF | 306.4 | 2.53 | 2.23 | 306.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |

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
| c8 | ss | 0.8 fF | 605.1 | 4.99 | 4.40 | 605.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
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

### LEV3_CD_X4

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector |
|---|---|---|---|---|---|---|---|
| PP | tt | 0.8 fF | 150.2 | 1.92 | 1.70 | 136.7 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| PP | tt | 0.4 fF | 149.5 | 1.91 | 1.70 | 135.9 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| PP | ss | 0.8 fF | 242.4 | 2.00 | 1.76 | 219.7 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| PP | ss | 0.4 fF | 241.3 | 1.99 | 1.76 | 218.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| c8 | tt | 0.8 fF | 116.0 | 1.48 | 1.32 | 116.0 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| c8 | tt | 0.4 fF | 115.6 | 1.48 | 1.31 | 115.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| c8 | ss | 0.8 fF | 187.6 | 1.55 | 1.36 | 187.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| c8 | ss | 0.4 fF | 186.9 | 1.54 | 1.36 | 186.9 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| c12 | tt | 0.8 fF | 137.7 | 1.76 | 1.56 | 137.7 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| c12 | tt | 0.4 fF | 137.1 | 1.75 | 1.56 | 137.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| c12 | ss | 0.8 fF | 221.5 | 1.83 | 1.61 | 221.5 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| c12 | ss | 0.4 fF | 220.6 | 1.82 | 1.61 | 220.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| c16 | tt | 0.8 fF | 157.2 | 2.01 | 1.78 | 156.6 | P0=0 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| c16 | tt | 0.4 fF | 156.6 | 2.00 | 1.78 | 156.0 | P0=0 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| c16 | ss | 0.8 fF | 253.3 | 2.09 | 1.84 | 251.4 | P0=0 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| c16 | ss | 0.4 fF | 252.3 | 2.08 | 1.84 | 250.4 | P0=0 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |

Designed critical vectors: PP: P0=1 G0=0 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; c8: P0=1 G0=1 P1=1 G1=0 P2=1 G2=1 P3=1 G3=1; c12: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=1; c16: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0

## Domino cells: energy per cycle and area (as the paper's Table II, Section 4)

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
| LEV1_DOM_X4 | tt | 0.8 fF | 748.58 | 285.39 | 1033.97 | 131.42 | 579.99 | 256 | 626.0 |  |  |
| LEV1_DOM_X4 | tt | 0.4 fF | 748.08 | 285.40 | 1033.47 | 131.42 | 580.00 | 256 | 626.0 |  |  |
| LEV1_DOM_X4 | ss | 0.8 fF | 602.73 | 223.62 | 826.35 | 126.26 | 451.53 | 256 | 626.0 |  |  |
| LEV1_DOM_X4 | ss | 0.4 fF | 602.32 | 223.62 | 825.94 | 126.26 | 451.53 | 256 | 626.0 |  |  |
| LEV1_CD | tt | 0.8 fF | 74.73 | 31.29 | 106.03 | 14.35 | 145.63 | 256 | 107.0 | 13.78 | 14.6 |
| LEV1_CD | tt | 0.4 fF | 74.29 | 31.29 | 105.58 | 14.35 | 145.62 | 256 | 107.0 |  |  |
| LEV1_CD | ss | 0.8 fF | 59.07 | 24.79 | 83.86 | 13.91 | 113.59 | 256 | 107.0 |  |  |
| LEV1_CD | ss | 0.4 fF | 58.70 | 24.79 | 83.49 | 13.91 | 113.59 | 256 | 107.0 |  |  |
| LEV1_CD_X4 | tt | 0.8 fF | 282.06 | 211.55 | 493.61 | 96.62 | 584.75 | 256 | 547.9 |  |  |
| LEV1_CD_X4 | tt | 0.4 fF | 281.54 | 211.55 | 493.08 | 96.62 | 584.75 | 256 | 547.9 |  |  |
| LEV1_CD_X4 | ss | 0.8 fF | 220.86 | 164.65 | 385.51 | 92.17 | 455.41 | 256 | 547.9 |  |  |
| LEV1_CD_X4 | ss | 0.4 fF | 220.43 | 164.65 | 385.08 | 92.17 | 455.41 | 256 | 547.9 |  |  |
| LEV2_DOM | tt | 0.8 fF | 14.11 | 7.39 | 21.49 | 3.45 | 143.14 | 81 | 52.6 | 7.68 | 6.6 |
| LEV2_DOM | tt | 0.4 fF | 13.51 | 7.39 | 20.90 | 3.45 | 143.12 | 81 | 52.6 |  |  |
| LEV2_DOM | ss | 0.8 fF | 10.87 | 5.92 | 16.80 | 3.38 | 111.71 | 81 | 52.6 |  |  |
| LEV2_DOM | ss | 0.4 fF | 10.43 | 5.92 | 16.35 | 3.38 | 111.69 | 81 | 52.6 |  |  |
| LEV2_DOM_X4 | tt | 0.8 fF | 48.22 | 20.35 | 68.57 | 9.56 | 568.72 | 81 | 208.7 |  |  |
| LEV2_DOM_X4 | tt | 0.4 fF | 47.79 | 20.35 | 68.15 | 9.56 | 568.70 | 81 | 208.7 |  |  |
| LEV2_DOM_X4 | ss | 0.8 fF | 38.37 | 16.39 | 54.77 | 9.42 | 443.50 | 81 | 208.7 |  |  |
| LEV2_DOM_X4 | ss | 0.4 fF | 38.02 | 16.39 | 54.42 | 9.42 | 443.51 | 81 | 208.7 |  |  |
| LEV3_DOM | tt | 0.8 fF | 35.95 | 15.82 | 51.77 | 7.37 | 143.32 | 81 | 87.1 | 15.16 | 12.2 |
| LEV3_DOM | tt | 0.4 fF | 34.62 | 15.82 | 50.44 | 7.37 | 143.31 | 81 | 87.1 |  |  |
| LEV3_DOM | ss | 0.8 fF | 28.11 | 12.69 | 40.80 | 7.23 | 111.84 | 81 | 87.1 |  |  |
| LEV3_DOM | ss | 0.4 fF | 27.10 | 12.69 | 39.79 | 7.23 | 111.83 | 81 | 87.1 |  |  |
| LEV3_DOM_X4 | tt | 0.8 fF | 141.03 | 45.16 | 186.18 | 21.17 | 569.66 | 81 | 353.8 |  |  |
| LEV3_DOM_X4 | tt | 0.4 fF | 140.02 | 45.16 | 185.18 | 21.17 | 569.66 | 81 | 353.8 |  |  |
| LEV3_DOM_X4 | ss | 0.8 fF | 113.25 | 36.20 | 149.45 | 20.78 | 444.24 | 81 | 353.8 |  |  |
| LEV3_DOM_X4 | ss | 0.4 fF | 112.43 | 36.20 | 148.63 | 20.78 | 444.24 | 81 | 353.8 |  |  |
| LEV3_CD | tt | 0.8 fF | 71.35 | 24.05 | 95.40 | 11.20 | 143.41 | 81 | 101.6 | 17.49 | 13.3 |
| LEV3_CD | tt | 0.4 fF | 70.26 | 24.05 | 94.31 | 11.20 | 143.40 | 81 | 101.6 |  |  |
| LEV3_CD | ss | 0.8 fF | 57.59 | 19.29 | 76.88 | 10.99 | 111.91 | 81 | 101.6 |  |  |
| LEV3_CD | ss | 0.4 fF | 56.72 | 19.29 | 76.01 | 10.99 | 111.91 | 81 | 101.6 |  |  |
| LEV3_CD_X4 | tt | 0.8 fF | 250.90 | 65.18 | 316.08 | 30.32 | 574.14 | 81 | 395.5 |  |  |
| LEV3_CD_X4 | tt | 0.4 fF | 249.86 | 65.18 | 315.04 | 30.32 | 574.14 | 81 | 395.5 |  |  |
| LEV3_CD_X4 | ss | 0.8 fF | 201.75 | 52.10 | 253.86 | 29.65 | 447.92 | 81 | 395.5 |  |  |
| LEV3_CD_X4 | ss | 0.4 fF | 200.92 | 52.10 | 253.02 | 29.65 | 447.92 | 81 | 395.5 |  |  |

## Leaf timing tables (every drive, 5 to 40 fF and its rated load, two input edges)

Each tree leaf drive on each output's worst vector at the first load above (every vector there) and its designed vector, each after its predecessor; `delay` is the slower. Cycle: 2 x the rated one (2 ns precharge, 4 ns evaluate after the input edge; an X1 leaf at 40 fF does not settle in the rated cycle at ss). Loads: 5, 10, 20, 40 fF and the drive's rated load (shapt.sizing.rated_load_ff). Input edges of the footless leaves (LEV2, LEV3): `fast` = each 1-input a copy of the cell's clk pin (clock through CLKBUF at its rated load; delay from clk 50 %); `tree slew` = each 1-input a linear ramp with the 10-90 % rise the slowest footless-leaf data input has in the extracted BK32_MIX (TREE_SLEW: tt 1323.5 ps, ss 2079.1 ps; c16 on its trunk, tests/cases/tree_slew/, `make tree-slew`), starting 200 ps after the ideal clock edge, delay from the 1-inputs' 50 % rise. Footed leaves (LEV1) take their operands in precharge: their input edge is the clock's. `edge 10-90` is measured in the run at the pin (the clk pin, or the slowest 1-input; the tree edge is held within 10 % of TREE_SLEW). [FO4] = the kit inverter's FO4 at the corner. `make timing-ci` measures the tt rows at the rated load; `-`: not measured in this run.

| cell | output | corner | load | input edge | edge 10-90 [ps] | delay [ps] | delay [FO4] | worst vector |
|---|---|---|---|---|---|---|---|---|
| LEV1_DOM | GP | tt | 3.04 fF (rated) | clock (operands in precharge) | 131.3 | 788.1 | 10.08 | a0=0 a1=1 a2=1 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GP | tt | 5 fF | clock (operands in precharge) | 131.4 | 829.6 | 10.61 | a0=0 a1=1 a2=1 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GP | tt | 10 fF | clock (operands in precharge) | 131.4 | 923.8 | 11.81 | a0=0 a1=1 a2=1 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GP | tt | 20 fF | clock (operands in precharge) | 131.3 | 1089.1 | 13.92 | a0=0 a1=1 a2=1 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GP | tt | 40 fF | clock (operands in precharge) | 131.4 | 1385.3 | 17.71 | a0=0 a1=1 a2=1 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GP | ss | 3.04 fF (rated) | clock (operands in precharge) | 194.9 | 1241.2 | 10.23 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GP | ss | 5 fF | clock (operands in precharge) | 194.9 | 1301.9 | 10.73 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GP | ss | 10 fF | clock (operands in precharge) | 194.9 | 1435.9 | 11.84 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GP | ss | 20 fF | clock (operands in precharge) | 194.9 | 1664.3 | 13.72 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GP | ss | 40 fF | clock (operands in precharge) | 194.9 | 2072.1 | 17.08 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GG | tt | 3.04 fF (rated) | clock (operands in precharge) | 131.3 | 761.4 | 9.73 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GG | tt | 5 fF | clock (operands in precharge) | 131.4 | 802.8 | 10.26 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GG | tt | 10 fF | clock (operands in precharge) | 131.4 | 896.4 | 11.46 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GG | tt | 20 fF | clock (operands in precharge) | 131.3 | 1060.3 | 13.56 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GG | tt | 40 fF | clock (operands in precharge) | 131.4 | 1356.9 | 17.35 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GG | ss | 3.04 fF (rated) | clock (operands in precharge) | 194.9 | 1193.7 | 9.84 | a0=1 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM | GG | ss | 5 fF | clock (operands in precharge) | 194.9 | 1254.0 | 10.34 | a0=1 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM | GG | ss | 10 fF | clock (operands in precharge) | 194.9 | 1387.7 | 11.44 | a0=1 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM | GG | ss | 20 fF | clock (operands in precharge) | 194.9 | 1618.3 | 13.34 | a0=1 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM | GG | ss | 40 fF | clock (operands in precharge) | 194.9 | 2032.9 | 16.76 | a0=1 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GP | tt | 5 fF | clock (operands in precharge) | 133.7 | 371.4 | 4.75 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GP | tt | 10 fF | clock (operands in precharge) | 133.7 | 377.6 | 4.83 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GP | tt | 20 fF | clock (operands in precharge) | 133.7 | 388.1 | 4.96 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GP | tt | 30 fF (rated) | clock (operands in precharge) | 133.7 | 397.4 | 5.08 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GP | tt | 40 fF | clock (operands in precharge) | 133.7 | 405.9 | 5.19 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GP | ss | 5 fF | clock (operands in precharge) | 200.5 | 604.7 | 4.99 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GP | ss | 10 fF | clock (operands in precharge) | 200.5 | 614.3 | 5.06 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GP | ss | 20 fF | clock (operands in precharge) | 200.5 | 630.8 | 5.20 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GP | ss | 30 fF (rated) | clock (operands in precharge) | 200.5 | 645.2 | 5.32 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GP | ss | 40 fF | clock (operands in precharge) | 200.5 | 658.4 | 5.43 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GG | tt | 5 fF | clock (operands in precharge) | 133.7 | 380.3 | 4.86 | a0=1 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GG | tt | 10 fF | clock (operands in precharge) | 133.7 | 386.6 | 4.94 | a0=1 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GG | tt | 20 fF | clock (operands in precharge) | 133.7 | 397.4 | 5.08 | a0=1 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GG | tt | 30 fF (rated) | clock (operands in precharge) | 133.7 | 406.7 | 5.20 | a0=1 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GG | tt | 40 fF | clock (operands in precharge) | 133.7 | 415.2 | 5.31 | a0=1 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GG | ss | 5 fF | clock (operands in precharge) | 200.5 | 620.7 | 5.12 | a0=1 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GG | ss | 10 fF | clock (operands in precharge) | 200.5 | 630.6 | 5.20 | a0=1 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GG | ss | 20 fF | clock (operands in precharge) | 200.5 | 647.4 | 5.34 | a0=1 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GG | ss | 30 fF (rated) | clock (operands in precharge) | 200.5 | 662.0 | 5.46 | a0=1 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GG | ss | 40 fF | clock (operands in precharge) | 200.5 | 675.2 | 5.57 | a0=1 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=1 |
| LEV1_CD | GP | tt | 3.26 fF (rated) | clock (operands in precharge) | 129.0 | 546.1 | 6.98 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD | GP | tt | 5 fF | clock (operands in precharge) | 129.0 | 574.8 | 7.35 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 |
| LEV1_CD | GP | tt | 10 fF | clock (operands in precharge) | 129.0 | 650.5 | 8.32 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 |
| LEV1_CD | GP | tt | 20 fF | clock (operands in precharge) | 129.0 | 794.8 | 10.16 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD | GP | tt | 40 fF | clock (operands in precharge) | 129.0 | 1079.7 | 13.80 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 |
| LEV1_CD | GP | ss | 3.26 fF (rated) | clock (operands in precharge) | 191.1 | 912.5 | 7.52 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 |
| LEV1_CD | GP | ss | 5 fF | clock (operands in precharge) | 191.1 | 959.4 | 7.91 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 |
| LEV1_CD | GP | ss | 10 fF | clock (operands in precharge) | 191.0 | 1081.9 | 8.92 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 |
| LEV1_CD | GP | ss | 20 fF | clock (operands in precharge) | 191.0 | 1312.8 | 10.82 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 |
| LEV1_CD | GP | ss | 40 fF | clock (operands in precharge) | 191.1 | 1767.2 | 14.57 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 |
| LEV1_CD | GG | tt | 3.26 fF (rated) | clock (operands in precharge) | 129.0 | 728.8 | 9.32 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 |
| LEV1_CD | GG | tt | 5 fF | clock (operands in precharge) | 129.0 | 754.6 | 9.65 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 |
| LEV1_CD | GG | tt | 10 fF | clock (operands in precharge) | 129.0 | 826.4 | 10.56 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 |
| LEV1_CD | GG | tt | 20 fF | clock (operands in precharge) | 129.0 | 968.6 | 12.38 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 |
| LEV1_CD | GG | tt | 40 fF | clock (operands in precharge) | 129.0 | 1253.4 | 16.02 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 |
| LEV1_CD | GG | ss | 3.26 fF (rated) | clock (operands in precharge) | 191.1 | 1178.2 | 9.71 | a0=1 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=0 |
| LEV1_CD | GG | ss | 5 fF | clock (operands in precharge) | 191.1 | 1222.5 | 10.08 | a0=1 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=0 |
| LEV1_CD | GG | ss | 10 fF | clock (operands in precharge) | 191.0 | 1342.8 | 11.07 | a0=1 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=0 |
| LEV1_CD | GG | ss | 20 fF | clock (operands in precharge) | 191.0 | 1573.0 | 12.97 | a0=1 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=0 |
| LEV1_CD | GG | ss | 40 fF | clock (operands in precharge) | 191.1 | 2028.3 | 16.72 | a0=1 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=0 |
| LEV1_CD_X4 | GP | tt | 5 fF | clock (operands in precharge) | 136.1 | 167.8 | 2.14 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD_X4 | GP | tt | 10 fF | clock (operands in precharge) | 136.1 | 176.0 | 2.25 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD_X4 | GP | tt | 20 fF | clock (operands in precharge) | 136.1 | 191.0 | 2.44 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD_X4 | GP | tt | 30 fF (rated) | clock (operands in precharge) | 136.1 | 204.7 | 2.62 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD_X4 | GP | tt | 40 fF | clock (operands in precharge) | 136.1 | 217.8 | 2.78 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD_X4 | GP | ss | 5 fF | clock (operands in precharge) | 199.8 | 275.0 | 2.27 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD_X4 | GP | ss | 10 fF | clock (operands in precharge) | 199.8 | 287.9 | 2.37 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD_X4 | GP | ss | 20 fF | clock (operands in precharge) | 199.8 | 311.2 | 2.57 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD_X4 | GP | ss | 30 fF (rated) | clock (operands in precharge) | 199.7 | 332.6 | 2.74 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD_X4 | GP | ss | 40 fF | clock (operands in precharge) | 199.7 | 353.1 | 2.91 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD_X4 | GG | tt | 5 fF | clock (operands in precharge) | 136.1 | 211.7 | 2.71 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 |
| LEV1_CD_X4 | GG | tt | 10 fF | clock (operands in precharge) | 136.1 | 220.7 | 2.82 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 |
| LEV1_CD_X4 | GG | tt | 20 fF | clock (operands in precharge) | 136.1 | 237.2 | 3.03 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 |
| LEV1_CD_X4 | GG | tt | 30 fF (rated) | clock (operands in precharge) | 136.1 | 252.3 | 3.23 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 |
| LEV1_CD_X4 | GG | tt | 40 fF | clock (operands in precharge) | 136.1 | 266.4 | 3.41 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 |
| LEV1_CD_X4 | GG | ss | 5 fF | clock (operands in precharge) | 199.8 | 346.2 | 2.85 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_CD_X4 | GG | ss | 10 fF | clock (operands in precharge) | 199.8 | 360.3 | 2.97 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_CD_X4 | GG | ss | 20 fF | clock (operands in precharge) | 199.8 | 386.1 | 3.18 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_CD_X4 | GG | ss | 30 fF (rated) | clock (operands in precharge) | 199.7 | 409.6 | 3.38 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_CD_X4 | GG | ss | 40 fF | clock (operands in precharge) | 199.7 | 431.8 | 3.56 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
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
| LEV2_DOM_X4 | GGP | tt | 5 fF | fast (clk copy) | 125.0 | 170.6 | 2.18 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | tt | 5 fF | tree slew | 1323.5 | 499.2 | 6.38 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | tt | 10 fF | fast (clk copy) | 125.0 | 176.5 | 2.26 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | tt | 10 fF | tree slew | 1323.5 | 508.0 | 6.50 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | tt | 20 fF | fast (clk copy) | 125.0 | 186.7 | 2.39 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | tt | 20 fF | tree slew | 1323.5 | 522.3 | 6.68 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | tt | 30 fF (rated) | fast (clk copy) | 125.0 | 195.4 | 2.50 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | tt | 30 fF (rated) | tree slew | 1323.5 | 534.0 | 6.83 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | tt | 40 fF | fast (clk copy) | 125.0 | 203.4 | 2.60 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | tt | 40 fF | tree slew | 1323.5 | 544.3 | 6.96 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | ss | 5 fF | fast (clk copy) | 186.3 | 274.1 | 2.26 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | ss | 5 fF | tree slew | 2079.1 | 842.5 | 6.95 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | ss | 10 fF | fast (clk copy) | 186.2 | 283.3 | 2.34 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | ss | 10 fF | tree slew | 2079.1 | 856.3 | 7.06 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | ss | 20 fF | fast (clk copy) | 186.3 | 299.0 | 2.47 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | ss | 20 fF | tree slew | 2079.1 | 878.3 | 7.24 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | ss | 30 fF (rated) | fast (clk copy) | 186.3 | 312.5 | 2.58 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | ss | 30 fF (rated) | tree slew | 2079.1 | 896.3 | 7.39 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | ss | 40 fF | fast (clk copy) | 186.2 | 324.9 | 2.68 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | ss | 40 fF | tree slew | 2079.1 | 912.1 | 7.52 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | tt | 5 fF | fast (clk copy) | 125.0 | 175.8 | 2.25 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | tt | 5 fF | tree slew | 1323.5 | 509.1 | 6.51 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | tt | 10 fF | fast (clk copy) | 125.0 | 181.9 | 2.33 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | tt | 10 fF | tree slew | 1323.5 | 518.0 | 6.62 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | tt | 20 fF | fast (clk copy) | 125.0 | 192.3 | 2.46 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | tt | 20 fF | tree slew | 1323.5 | 532.3 | 6.80 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | tt | 30 fF (rated) | fast (clk copy) | 125.0 | 201.2 | 2.57 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | tt | 30 fF (rated) | tree slew | 1323.5 | 544.0 | 6.95 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | tt | 40 fF | fast (clk copy) | 125.0 | 209.4 | 2.68 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | tt | 40 fF | tree slew | 1323.5 | 554.3 | 7.09 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | ss | 5 fF | fast (clk copy) | 186.3 | 283.3 | 2.34 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | ss | 5 fF | tree slew | 2079.1 | 858.9 | 7.08 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | ss | 10 fF | fast (clk copy) | 186.2 | 292.8 | 2.41 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | ss | 10 fF | tree slew | 2079.1 | 872.7 | 7.20 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | ss | 20 fF | fast (clk copy) | 186.3 | 308.9 | 2.55 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | ss | 20 fF | tree slew | 2079.1 | 894.8 | 7.38 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | ss | 30 fF (rated) | fast (clk copy) | 186.3 | 322.8 | 2.66 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | ss | 30 fF (rated) | tree slew | 2079.1 | 912.8 | 7.53 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | ss | 40 fF | fast (clk copy) | 186.2 | 335.4 | 2.77 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | ss | 40 fF | tree slew | 2079.1 | 928.7 | 7.66 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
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
| LEV3_DOM | c8 | ss | 5 fF | tree slew | 2079.5 | 1422.3 | 11.73 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM | c8 | ss | 10 fF | fast (clk copy) | 188.5 | 605.7 | 4.99 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | c8 | ss | 10 fF | tree slew | 2079.5 | 1508.4 | 12.44 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM | c8 | ss | 20 fF | fast (clk copy) | 188.4 | 759.5 | 6.26 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM | c8 | ss | 20 fF | tree slew | 2079.5 | 1669.4 | 13.76 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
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
| LEV3_DOM | c12 | ss | 40 fF | fast (clk copy) | 188.4 | 1330.3 | 10.97 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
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
| LEV3_DOM | c16 | ss | 40 fF | tree slew | 2079.5 | 2453.8 | 20.23 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | tt | 5 fF | fast (clk copy) | 125.9 | 205.7 | 2.63 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | tt | 5 fF | tree slew | 1324.0 | 572.5 | 7.32 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | tt | 10 fF | fast (clk copy) | 125.9 | 211.8 | 2.71 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | tt | 10 fF | tree slew | 1324.0 | 580.3 | 7.42 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | tt | 20 fF | fast (clk copy) | 126.0 | 222.2 | 2.84 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | tt | 20 fF | tree slew | 1324.0 | 593.1 | 7.58 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | tt | 30 fF (rated) | fast (clk copy) | 126.1 | 231.2 | 2.96 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | tt | 30 fF (rated) | tree slew | 1324.0 | 603.9 | 7.72 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | tt | 40 fF | fast (clk copy) | 126.2 | 239.4 | 3.06 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | tt | 40 fF | tree slew | 1324.0 | 613.5 | 7.84 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | ss | 5 fF | fast (clk copy) | 187.6 | 333.3 | 2.75 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | ss | 5 fF | tree slew | 2079.5 | 961.3 | 7.93 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | ss | 10 fF | fast (clk copy) | 187.7 | 342.8 | 2.83 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | ss | 10 fF | tree slew | 2079.5 | 973.4 | 8.03 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | ss | 20 fF | fast (clk copy) | 187.8 | 358.9 | 2.96 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | ss | 20 fF | tree slew | 2079.5 | 993.1 | 8.19 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | ss | 30 fF (rated) | fast (clk copy) | 187.9 | 372.8 | 3.07 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | ss | 30 fF (rated) | tree slew | 2079.5 | 1009.7 | 8.32 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | ss | 40 fF | fast (clk copy) | 187.9 | 385.5 | 3.18 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | ss | 40 fF | tree slew | 2079.5 | 1024.5 | 8.45 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c8 | tt | 5 fF | fast (clk copy) | 125.9 | 109.7 | 1.40 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM_X4 | c8 | tt | 5 fF | tree slew | 1324.0 | 329.7 | 4.22 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c8 | tt | 10 fF | fast (clk copy) | 125.9 | 114.0 | 1.46 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM_X4 | c8 | tt | 10 fF | tree slew | 1324.0 | 337.8 | 4.32 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c8 | tt | 20 fF | fast (clk copy) | 126.0 | 121.5 | 1.55 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM_X4 | c8 | tt | 20 fF | tree slew | 1324.0 | 350.9 | 4.49 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c8 | tt | 30 fF (rated) | fast (clk copy) | 126.1 | 128.2 | 1.64 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM_X4 | c8 | tt | 30 fF (rated) | tree slew | 1324.0 | 361.6 | 4.62 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c8 | tt | 40 fF | fast (clk copy) | 126.2 | 134.6 | 1.72 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM_X4 | c8 | tt | 40 fF | tree slew | 1324.0 | 370.8 | 4.74 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c8 | ss | 5 fF | fast (clk copy) | 187.6 | 176.8 | 1.46 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM_X4 | c8 | ss | 5 fF | tree slew | 2079.5 | 574.4 | 4.74 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c8 | ss | 10 fF | fast (clk copy) | 187.7 | 183.3 | 1.51 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM_X4 | c8 | ss | 10 fF | tree slew | 2079.5 | 587.2 | 4.84 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c8 | ss | 20 fF | fast (clk copy) | 187.8 | 194.8 | 1.61 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM_X4 | c8 | ss | 20 fF | tree slew | 2079.5 | 607.6 | 5.01 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c8 | ss | 30 fF (rated) | fast (clk copy) | 187.9 | 205.2 | 1.69 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM_X4 | c8 | ss | 30 fF (rated) | tree slew | 2079.5 | 624.0 | 5.15 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c8 | ss | 40 fF | fast (clk copy) | 187.9 | 215.1 | 1.77 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM_X4 | c8 | ss | 40 fF | tree slew | 2079.5 | 638.3 | 5.26 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c12 | tt | 5 fF | fast (clk copy) | 125.9 | 148.8 | 1.90 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c12 | tt | 5 fF | tree slew | 1324.0 | 442.7 | 5.66 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c12 | tt | 10 fF | fast (clk copy) | 125.9 | 154.0 | 1.97 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c12 | tt | 10 fF | tree slew | 1324.0 | 451.3 | 5.77 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c12 | tt | 20 fF | fast (clk copy) | 126.0 | 163.0 | 2.08 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c12 | tt | 20 fF | tree slew | 1324.0 | 465.1 | 5.95 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c12 | tt | 30 fF (rated) | fast (clk copy) | 126.1 | 170.8 | 2.18 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c12 | tt | 30 fF (rated) | tree slew | 1324.0 | 476.5 | 6.09 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c12 | tt | 40 fF | fast (clk copy) | 126.2 | 178.0 | 2.28 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c12 | tt | 40 fF | tree slew | 1324.0 | 486.3 | 6.22 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c12 | ss | 5 fF | fast (clk copy) | 187.6 | 239.8 | 1.98 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c12 | ss | 5 fF | tree slew | 2079.5 | 754.8 | 6.22 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c12 | ss | 10 fF | fast (clk copy) | 187.7 | 247.9 | 2.04 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c12 | ss | 10 fF | tree slew | 2079.5 | 768.2 | 6.33 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c12 | ss | 20 fF | fast (clk copy) | 187.8 | 261.7 | 2.16 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c12 | ss | 20 fF | tree slew | 2079.5 | 789.7 | 6.51 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c12 | ss | 30 fF (rated) | fast (clk copy) | 187.9 | 273.8 | 2.26 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c12 | ss | 30 fF (rated) | tree slew | 2079.5 | 807.1 | 6.65 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c12 | ss | 40 fF | fast (clk copy) | 187.9 | 285.0 | 2.35 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c12 | ss | 40 fF | tree slew | 2079.5 | 822.2 | 6.78 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | tt | 5 fF | fast (clk copy) | 125.9 | 195.2 | 2.50 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | tt | 5 fF | tree slew | 1324.0 | 550.2 | 7.03 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | tt | 10 fF | fast (clk copy) | 125.9 | 201.4 | 2.57 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | tt | 10 fF | tree slew | 1324.0 | 558.5 | 7.14 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | tt | 20 fF | fast (clk copy) | 126.0 | 211.7 | 2.71 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | tt | 20 fF | tree slew | 1324.0 | 571.9 | 7.31 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | tt | 30 fF (rated) | fast (clk copy) | 126.1 | 220.7 | 2.82 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | tt | 30 fF (rated) | tree slew | 1324.0 | 583.1 | 7.45 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | tt | 40 fF | fast (clk copy) | 126.2 | 228.8 | 2.93 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | tt | 40 fF | tree slew | 1324.0 | 593.0 | 7.58 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | ss | 5 fF | fast (clk copy) | 187.6 | 317.0 | 2.61 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | ss | 5 fF | tree slew | 2079.5 | 926.9 | 7.64 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | ss | 10 fF | fast (clk copy) | 187.7 | 326.5 | 2.69 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | ss | 10 fF | tree slew | 2079.5 | 939.6 | 7.75 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | ss | 20 fF | fast (clk copy) | 187.8 | 342.6 | 2.82 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | ss | 20 fF | tree slew | 2079.5 | 960.2 | 7.92 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | ss | 30 fF (rated) | fast (clk copy) | 187.9 | 356.5 | 2.94 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | ss | 30 fF (rated) | tree slew | 2079.5 | 977.4 | 8.06 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | ss | 40 fF | fast (clk copy) | 187.9 | 369.1 | 3.04 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | ss | 40 fF | tree slew | 2079.5 | 992.5 | 8.18 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | PP | tt | 3.26 fF (rated) | fast (clk copy) | 128.4 | 401.7 | 5.14 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | tt | 3.26 fF (rated) | tree slew | 1324.0 | 962.5 | 12.31 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | tt | 5 fF | fast (clk copy) | 128.3 | 429.1 | 5.49 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | tt | 5 fF | tree slew | 1324.0 | 989.7 | 12.65 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | tt | 10 fF | fast (clk copy) | 128.3 | 503.3 | 6.43 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | tt | 10 fF | tree slew | 1324.0 | 1062.9 | 13.59 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | tt | 20 fF | fast (clk copy) | 128.3 | 646.9 | 8.27 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | tt | 20 fF | tree slew | 1324.0 | 1205.1 | 15.41 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | tt | 40 fF | fast (clk copy) | 128.3 | 930.6 | 11.90 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | tt | 40 fF | tree slew | 1324.0 | 1487.7 | 19.02 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | ss | 3.26 fF (rated) | fast (clk copy) | 190.6 | 667.5 | 5.50 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | ss | 3.26 fF (rated) | tree slew | 2079.5 | 1561.2 | 12.87 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | ss | 5 fF | fast (clk copy) | 190.7 | 712.0 | 5.87 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | ss | 5 fF | tree slew | 2079.5 | 1605.1 | 13.23 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | ss | 10 fF | fast (clk copy) | 190.6 | 831.1 | 6.85 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | ss | 10 fF | tree slew | 2079.5 | 1722.7 | 14.20 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | ss | 20 fF | fast (clk copy) | 190.5 | 1060.1 | 8.74 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | ss | 20 fF | tree slew | 2079.5 | 1949.7 | 16.07 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | ss | 40 fF | fast (clk copy) | 190.4 | 1512.0 | 12.47 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | ss | 40 fF | tree slew | 2079.5 | 2400.3 | 19.79 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | c8 | tt | 3.26 fF (rated) | fast (clk copy) | 128.4 | 415.0 | 5.31 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | tt | 3.26 fF (rated) | tree slew | 1324.0 | 954.4 | 12.20 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | tt | 5 fF | fast (clk copy) | 128.3 | 438.8 | 5.61 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | tt | 5 fF | tree slew | 1324.0 | 981.2 | 12.54 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | tt | 10 fF | fast (clk copy) | 128.3 | 498.1 | 6.37 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | tt | 10 fF | tree slew | 1324.0 | 1047.9 | 13.40 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | tt | 20 fF | fast (clk copy) | 128.3 | 602.2 | 7.70 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | tt | 20 fF | tree slew | 1324.0 | 1161.7 | 14.85 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | tt | 40 fF | fast (clk copy) | 128.3 | 801.2 | 10.24 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | tt | 40 fF | tree slew | 1324.0 | 1367.2 | 17.48 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | ss | 3.26 fF (rated) | fast (clk copy) | 190.6 | 667.0 | 5.50 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | ss | 3.26 fF (rated) | tree slew | 2079.5 | 1534.6 | 12.65 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | ss | 5 fF | fast (clk copy) | 190.7 | 703.9 | 5.80 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | ss | 5 fF | tree slew | 2079.5 | 1574.9 | 12.98 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | ss | 10 fF | fast (clk copy) | 190.6 | 794.1 | 6.55 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | ss | 10 fF | tree slew | 2079.5 | 1675.0 | 13.81 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | ss | 20 fF | fast (clk copy) | 190.5 | 950.5 | 7.84 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | ss | 20 fF | tree slew | 2079.5 | 1845.0 | 15.21 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | ss | 40 fF | fast (clk copy) | 190.4 | 1249.9 | 10.31 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | ss | 40 fF | tree slew | 2079.5 | 2154.4 | 17.76 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c12 | tt | 3.26 fF (rated) | fast (clk copy) | 128.4 | 434.8 | 5.56 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 3.26 fF (rated) | tree slew | 1324.0 | 989.8 | 12.65 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 5 fF | fast (clk copy) | 128.3 | 467.7 | 5.98 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 5 fF | tree slew | 1324.0 | 1023.2 | 13.08 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 10 fF | fast (clk copy) | 128.3 | 555.9 | 7.11 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 10 fF | tree slew | 1324.0 | 1111.7 | 14.21 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 20 fF | fast (clk copy) | 128.3 | 721.8 | 9.23 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 20 fF | tree slew | 1324.0 | 1278.0 | 16.34 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 40 fF | fast (clk copy) | 128.3 | 1043.3 | 13.34 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 40 fF | tree slew | 1324.0 | 1602.3 | 20.48 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 3.26 fF (rated) | fast (clk copy) | 190.6 | 697.3 | 5.75 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 3.26 fF (rated) | tree slew | 2079.5 | 1582.4 | 13.05 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 5 fF | fast (clk copy) | 190.7 | 748.6 | 6.17 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 5 fF | tree slew | 2079.5 | 1633.5 | 13.47 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 10 fF | fast (clk copy) | 190.6 | 885.0 | 7.30 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 10 fF | tree slew | 2079.5 | 1769.8 | 14.59 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 20 fF | fast (clk copy) | 190.5 | 1140.7 | 9.40 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 20 fF | tree slew | 2079.5 | 2027.3 | 16.71 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 40 fF | fast (clk copy) | 190.4 | 1637.8 | 13.50 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 40 fF | tree slew | 2079.5 | 2530.7 | 20.86 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c16 | tt | 3.26 fF (rated) | fast (clk copy) | 128.4 | 446.6 | 5.71 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 3.26 fF (rated) | tree slew | 1324.0 | 1001.9 | 12.81 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 5 fF | fast (clk copy) | 128.3 | 478.9 | 6.12 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 5 fF | tree slew | 1324.0 | 1033.8 | 13.22 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 10 fF | fast (clk copy) | 128.3 | 566.7 | 7.25 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 10 fF | tree slew | 1324.0 | 1121.2 | 14.33 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 20 fF | fast (clk copy) | 128.3 | 733.2 | 9.37 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 20 fF | tree slew | 1324.0 | 1288.9 | 16.48 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 40 fF | fast (clk copy) | 128.3 | 1055.3 | 13.49 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 40 fF | tree slew | 1324.0 | 1615.5 | 20.65 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 3.26 fF (rated) | fast (clk copy) | 190.6 | 725.0 | 5.98 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 3.26 fF (rated) | tree slew | 2079.5 | 1609.3 | 13.27 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 5 fF | fast (clk copy) | 190.7 | 774.9 | 6.39 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 5 fF | tree slew | 2079.5 | 1658.9 | 13.68 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 10 fF | fast (clk copy) | 190.6 | 910.1 | 7.50 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 10 fF | tree slew | 2079.5 | 1793.7 | 14.79 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 20 fF | fast (clk copy) | 190.5 | 1166.3 | 9.62 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 20 fF | tree slew | 2079.5 | 2052.7 | 16.92 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 40 fF | fast (clk copy) | 190.4 | 1664.8 | 13.73 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 40 fF | tree slew | 2079.5 | 2558.8 | 21.10 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD_X4 | PP | tt | 5 fF | fast (clk copy) | 129.6 | 157.2 | 2.01 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | tt | 5 fF | tree slew | 1324.0 | 396.7 | 5.07 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | tt | 10 fF | fast (clk copy) | 129.8 | 164.6 | 2.10 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | tt | 10 fF | tree slew | 1324.0 | 405.7 | 5.19 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | tt | 20 fF | fast (clk copy) | 130.0 | 178.2 | 2.28 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | tt | 20 fF | tree slew | 1324.0 | 421.3 | 5.39 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | tt | 30 fF (rated) | fast (clk copy) | 130.1 | 191.0 | 2.44 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | tt | 30 fF (rated) | tree slew | 1324.0 | 435.1 | 5.56 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | tt | 40 fF | fast (clk copy) | 130.1 | 203.5 | 2.60 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | tt | 40 fF | tree slew | 1324.0 | 447.9 | 5.73 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | ss | 5 fF | fast (clk copy) | 193.0 | 253.7 | 2.09 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | ss | 5 fF | tree slew | 2079.5 | 686.1 | 5.66 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | ss | 10 fF | fast (clk copy) | 193.1 | 265.2 | 2.19 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | ss | 10 fF | tree slew | 2079.5 | 700.3 | 5.77 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | ss | 20 fF | fast (clk copy) | 193.3 | 286.3 | 2.36 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | ss | 20 fF | tree slew | 2079.5 | 724.8 | 5.98 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | ss | 30 fF (rated) | fast (clk copy) | 193.4 | 306.3 | 2.53 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | ss | 30 fF (rated) | tree slew | 2079.5 | 746.7 | 6.16 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | ss | 40 fF | fast (clk copy) | 193.4 | 325.8 | 2.69 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | ss | 40 fF | tree slew | 2079.5 | 767.0 | 6.32 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | c8 | tt | 5 fF | fast (clk copy) | 129.6 | 120.1 | 1.54 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | tt | 5 fF | tree slew | 1324.0 | 346.0 | 4.42 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | tt | 10 fF | fast (clk copy) | 129.8 | 124.3 | 1.59 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | tt | 10 fF | tree slew | 1324.0 | 354.7 | 4.54 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | tt | 20 fF | fast (clk copy) | 130.0 | 131.5 | 1.68 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | tt | 20 fF | tree slew | 1324.0 | 368.5 | 4.71 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | tt | 30 fF (rated) | fast (clk copy) | 130.1 | 137.9 | 1.76 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | tt | 30 fF (rated) | tree slew | 1324.0 | 379.4 | 4.85 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | tt | 40 fF | fast (clk copy) | 130.1 | 144.0 | 1.84 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | tt | 40 fF | tree slew | 1324.0 | 388.6 | 4.97 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | ss | 5 fF | fast (clk copy) | 193.0 | 194.3 | 1.60 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | ss | 5 fF | tree slew | 2079.5 | 605.7 | 4.99 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | ss | 10 fF | fast (clk copy) | 193.1 | 200.7 | 1.66 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | ss | 10 fF | tree slew | 2079.5 | 619.5 | 5.11 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | ss | 20 fF | fast (clk copy) | 193.3 | 211.9 | 1.75 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | ss | 20 fF | tree slew | 2079.5 | 641.0 | 5.28 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | ss | 30 fF (rated) | fast (clk copy) | 193.4 | 221.8 | 1.83 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | ss | 30 fF (rated) | tree slew | 2079.5 | 658.0 | 5.43 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | ss | 40 fF | fast (clk copy) | 193.4 | 231.2 | 1.91 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | ss | 40 fF | tree slew | 2079.5 | 672.4 | 5.54 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c12 | tt | 5 fF | fast (clk copy) | 129.6 | 143.6 | 1.84 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | tt | 5 fF | tree slew | 1324.0 | 369.2 | 4.72 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | tt | 10 fF | fast (clk copy) | 129.8 | 150.3 | 1.92 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | tt | 10 fF | tree slew | 1324.0 | 377.8 | 4.83 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | tt | 20 fF | fast (clk copy) | 130.0 | 163.2 | 2.09 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | tt | 20 fF | tree slew | 1324.0 | 393.0 | 5.02 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | tt | 30 fF (rated) | fast (clk copy) | 130.1 | 175.6 | 2.24 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | tt | 30 fF (rated) | tree slew | 1324.0 | 406.6 | 5.20 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | tt | 40 fF | fast (clk copy) | 130.1 | 187.7 | 2.40 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | tt | 40 fF | tree slew | 1324.0 | 419.3 | 5.36 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | ss | 5 fF | fast (clk copy) | 193.0 | 230.7 | 1.90 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | ss | 5 fF | tree slew | 2079.5 | 642.5 | 5.30 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | ss | 10 fF | fast (clk copy) | 193.1 | 241.1 | 1.99 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | ss | 10 fF | tree slew | 2079.5 | 655.9 | 5.41 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | ss | 20 fF | fast (clk copy) | 193.3 | 261.0 | 2.15 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | ss | 20 fF | tree slew | 2079.5 | 679.8 | 5.61 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | ss | 30 fF (rated) | fast (clk copy) | 193.4 | 280.2 | 2.31 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | ss | 30 fF (rated) | tree slew | 2079.5 | 701.2 | 5.78 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | ss | 40 fF | fast (clk copy) | 193.4 | 299.1 | 2.47 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | ss | 40 fF | tree slew | 2079.5 | 721.1 | 5.95 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c16 | tt | 5 fF | fast (clk copy) | 129.6 | 164.2 | 2.10 | P0=0 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | tt | 5 fF | tree slew | 1324.0 | 391.8 | 5.01 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | tt | 10 fF | fast (clk copy) | 129.8 | 171.7 | 2.19 | P0=0 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | tt | 10 fF | tree slew | 1324.0 | 399.6 | 5.11 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | tt | 20 fF | fast (clk copy) | 130.0 | 185.9 | 2.38 | P0=0 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | tt | 20 fF | tree slew | 1324.0 | 413.9 | 5.29 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | tt | 30 fF (rated) | fast (clk copy) | 130.1 | 199.3 | 2.55 | P0=0 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | tt | 30 fF (rated) | tree slew | 1324.0 | 427.2 | 5.46 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | tt | 40 fF | fast (clk copy) | 130.1 | 212.3 | 2.71 | P0=0 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | tt | 40 fF | tree slew | 1324.0 | 440.1 | 5.63 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | ss | 5 fF | fast (clk copy) | 193.0 | 264.4 | 2.18 | P0=0 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | ss | 5 fF | tree slew | 2079.5 | 678.9 | 5.60 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | ss | 10 fF | fast (clk copy) | 193.1 | 276.1 | 2.28 | P0=0 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | ss | 10 fF | tree slew | 2079.5 | 691.1 | 5.70 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | ss | 20 fF | fast (clk copy) | 193.3 | 298.2 | 2.46 | P0=0 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | ss | 20 fF | tree slew | 2079.5 | 713.4 | 5.88 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | ss | 30 fF (rated) | fast (clk copy) | 193.4 | 319.1 | 2.63 | P0=0 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | ss | 30 fF (rated) | tree slew | 2079.5 | 734.3 | 6.05 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | ss | 40 fF | fast (clk copy) | 193.4 | 339.3 | 2.80 | P0=0 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | ss | 40 fF | tree slew | 2079.5 | 754.4 | 6.22 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |

### Slowest output at the rated load (tt)

| cell | load | input edge | slowest output | delay [ps] | delay [FO4] |
|---|---|---|---|---|---|
| LEV1_DOM | 3.04 fF (rated) | clock (operands in precharge) | GP | 788.1 | 10.08 |
| LEV1_DOM_X4 | 30 fF (rated) | clock (operands in precharge) | GG | 406.7 | 5.20 |
| LEV1_CD | 3.26 fF (rated) | clock (operands in precharge) | GG | 728.8 | 9.32 |
| LEV1_CD_X4 | 30 fF (rated) | clock (operands in precharge) | GG | 252.3 | 3.23 |
| LEV2_DOM | 3.04 fF (rated) | fast (clk copy) | GGP | 459.7 | 5.88 |
| LEV2_DOM | 3.04 fF (rated) | tree slew | GGP | 1057.8 | 13.52 |
| LEV2_DOM_X4 | 30 fF (rated) | fast (clk copy) | GGG | 201.2 | 2.57 |
| LEV2_DOM_X4 | 30 fF (rated) | tree slew | GGG | 544.0 | 6.95 |
| LEV3_DOM | 3.04 fF (rated) | fast (clk copy) | PP | 468.0 | 5.98 |
| LEV3_DOM | 3.04 fF (rated) | tree slew | c16 | 1057.8 | 13.52 |
| LEV3_DOM_X4 | 30 fF (rated) | fast (clk copy) | PP | 231.2 | 2.96 |
| LEV3_DOM_X4 | 30 fF (rated) | tree slew | PP | 603.9 | 7.72 |
| LEV3_CD | 3.26 fF (rated) | fast (clk copy) | c16 | 446.6 | 5.71 |
| LEV3_CD | 3.26 fF (rated) | tree slew | c16 | 1001.9 | 12.81 |
| LEV3_CD_X4 | 30 fF (rated) | fast (clk copy) | c16 | 199.3 | 2.55 |
| LEV3_CD_X4 | 30 fF (rated) | tree slew | PP | 435.1 | 5.56 |

## Ratios against the paper

The paper's figures are for its 45 nm 1 V CMOS process (Section 3.3; post-layout, 27 C, 0.8 fF: Section 4); this kit is IHP SG13G2 130 nm at 1.2 V, so absolute ps, fJ and um2 do not compare: compare ratios (new / reference; ours at tt, 0.8 fF; the paper's delays are Monte Carlo means, Section 3.3).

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

- DOM_OR2: slowest output Z (147.8 ps = 1.9 FO4, 1.7 FO4x at tt)
- DOM_AND2: slowest output Z (184.4 ps = 2.4 FO4, 2.1 FO4x at tt)
- LEV1_DOM: slowest output GP (731.5 ps = 9.4 FO4, 8.3 FO4x at tt)
- LEV1_DOM_X4: slowest output GG (373.6 ps = 4.8 FO4, 4.2 FO4x at tt)
- LEV1_CD: slowest output GG (689.5 ps = 8.8 FO4, 7.8 FO4x at tt); designed vector of GG 6.8 % faster than the worst vector
- LEV1_CD_X4: slowest output GG (201.7 ps = 2.6 FO4, 2.3 FO4x at tt); designed vector of GG 6.8 % faster than the worst vector
- LEV2_DOM: slowest output GGP (410.7 ps = 5.3 FO4, 4.7 FO4x at tt)
- LEV2_DOM_X4: slowest output GGG (167.2 ps = 2.1 FO4, 1.9 FO4x at tt); designed vector of GGP 2.4 % faster than the worst vector
- LEV3_DOM: slowest output PP (412.2 ps = 5.3 FO4, 4.7 FO4x at tt); designed vector of PP 2.7 % faster than the worst vector
- LEV3_DOM_X4: slowest output PP (199.0 ps = 2.5 FO4, 2.3 FO4x at tt); designed vector of PP 3.7 % faster than the worst vector
- LEV3_CD: slowest output c16 (397.3 ps = 5.1 FO4, 4.5 FO4x at tt); designed vector of PP 3.5 % faster than the worst vector
- LEV3_CD_X4: slowest output c16 (157.2 ps = 2.0 FO4, 1.8 FO4x at tt); designed vector of PP 9.0 % faster than the worst vector
- area = width x 3.78 um, width from the prBoundary of out/gds/CELL.gds (the extracted layout; `--area-from-generator` asks shapt.cells.get)

