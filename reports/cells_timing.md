# Cell timing and energy (post-layout, Magic C-only extraction)

Written by `python3 -m shapt.sim.timing --full-loads -j 6` (shapt/sim/timing.py, method in its docstring) in 4364 s. Corners: tt (mos_tt, 1.2 V, 27 C), ss (mos_ss, 1.08 V, 125 C); every output loaded with 0.8 fF or 0.4 fF.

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
| CLKBUF | tt | 0.8 fF | 87.7 | 96.6 | 1.12 | 1.24 | 1.00 | 1.10 | 44.61 | 16.3 |
| CLKBUF | tt | 0.4 fF | 87.1 | 96.0 | 1.11 | 1.23 | 0.99 | 1.09 | 44.02 | 16.3 |
| CLKBUF | ss | 0.8 fF | 141.9 | 152.1 | 1.17 | 1.25 | 1.03 | 1.11 | 35.32 | 16.3 |
| CLKBUF | ss | 0.4 fF | 141.0 | 151.1 | 1.16 | 1.25 | 1.03 | 1.10 | 34.83 | 16.3 |

## Domino cells: critical delay per output (as the paper's Table I, Section 4)

### DOM_OR2

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector |
|---|---|---|---|---|---|---|---|
| Z | tt | 0.8 fF | 147.8 | 1.89 | 1.68 | 147.7 | A=0 B=1 |
| Z | tt | 0.4 fF | 144.8 | 1.85 | 1.64 | 144.7 | A=0 B=1 |
| Z | ss | 0.8 fF | 239.5 | 1.97 | 1.74 | 239.4 | A=0 B=1 |
| Z | ss | 0.4 fF | 235.0 | 1.94 | 1.71 | 234.9 | A=0 B=1 |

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
| GP | tt | 0.8 fF | 701.0 | 8.96 | 7.96 | 689.8 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=1 b3=0 | 49.36 | 3.89 |
| GP | tt | 0.4 fF | 691.0 | 8.83 | 7.84 | 680.0 | a0=0 a1=1 a2=1 a3=0 b0=1 b1=0 b2=1 b3=1 | | |
| GP | ss | 0.8 fF | 1105.4 | 9.11 | 8.04 | 1090.0 | a0=0 a1=1 a2=1 a3=0 b0=1 b1=0 b2=1 b3=1 | | |
| GP | ss | 0.4 fF | 1090.4 | 8.99 | 7.93 | 1075.4 | a0=0 a1=1 a2=1 a3=0 b0=1 b1=0 b2=1 b3=1 | | |
| GG | tt | 0.8 fF | 706.3 | 9.03 | 8.02 | 702.3 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 | 66.91 | 5.14 |
| GG | tt | 0.4 fF | 695.5 | 8.89 | 7.89 | 691.1 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 | | |
| GG | ss | 0.8 fF | 1112.5 | 9.17 | 8.09 | 1101.5 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 | | |
| GG | ss | 0.4 fF | 1095.7 | 9.03 | 7.97 | 1085.2 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 | | |

Designed critical vectors: GP: a0=0 b0=1 a1=1 b1=0 a2=1 b2=0 a3=0 b3=1; GG: a0=1 b0=1 a1=0 b1=1 a2=0 b2=1 a3=0 b3=1

### LEV1_DOM_X4

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector |
|---|---|---|---|---|---|---|---|
| GP | tt | 0.8 fF | 364.9 | 4.67 | 4.14 | 362.5 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| GP | tt | 0.4 fF | 364.3 | 4.66 | 4.13 | 361.8 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| GP | ss | 0.8 fF | 594.1 | 4.90 | 4.32 | 592.1 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| GP | ss | 0.4 fF | 593.1 | 4.89 | 4.32 | 591.1 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| GG | tt | 0.8 fF | 373.6 | 4.78 | 4.24 | 373.6 | a0=1 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=1 |
| GG | tt | 0.4 fF | 372.9 | 4.77 | 4.23 | 372.9 | a0=1 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=1 |
| GG | ss | 0.8 fF | 609.7 | 5.03 | 4.44 | 609.7 | a0=1 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=1 |
| GG | ss | 0.4 fF | 608.7 | 5.02 | 4.43 | 608.7 | a0=1 a1=0 a2=0 a3=0 b0=1 b1=1 b2=1 b3=1 |

Designed critical vectors: GP: a0=0 b0=1 a1=1 b1=0 a2=1 b2=0 a3=0 b3=1; GG: a0=1 b0=1 a1=0 b1=1 a2=0 b2=1 a3=0 b3=1

### LEV1_CD (paper: New_CD)

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|---|
| GP | tt | 0.8 fF | 516.9 | 6.61 | 5.87 | 516.9 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 | 37.2 | 2.81 |
| GP | tt | 0.4 fF | 507.9 | 6.49 | 5.76 | 507.9 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 | | |
| GP | ss | 0.8 fF | 862.0 | 7.11 | 6.27 | 861.9 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 | | |
| GP | ss | 0.4 fF | 846.9 | 6.98 | 6.16 | 846.9 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 | | |
| GG | tt | 0.8 fF | 581.4 | 7.43 | 6.60 | 581.4 | a0=0 a1=0 a2=1 a3=1 b0=0 b1=1 b2=1 b3=0 | 51.1 | 3.84 |
| GG | tt | 0.4 fF | 575.3 | 7.35 | 6.53 | 575.3 | a0=0 a1=0 a2=1 a3=1 b0=0 b1=1 b2=1 b3=0 | | |
| GG | ss | 0.8 fF | 949.6 | 7.83 | 6.91 | 946.6 | a0=1 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=0 | | |
| GG | ss | 0.4 fF | 935.9 | 7.72 | 6.81 | 934.6 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 | | |

Designed critical vectors: GP: a0=0 b0=1 a1=0 b1=1 a2=1 b2=0 a3=0 b3=1; GG: a0=0 b0=0 a1=0 b1=1 a2=1 b2=1 a3=1 b3=0

### LEV1_CD_X4

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector |
|---|---|---|---|---|---|---|---|
| GP | tt | 0.8 fF | 158.7 | 2.03 | 1.80 | 158.7 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| GP | tt | 0.4 fF | 158.0 | 2.02 | 1.79 | 157.9 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| GP | ss | 0.8 fF | 260.2 | 2.15 | 1.89 | 260.1 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| GP | ss | 0.4 fF | 259.0 | 2.14 | 1.88 | 258.9 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| GG | tt | 0.8 fF | 201.7 | 2.58 | 2.29 | 187.9 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 |
| GG | tt | 0.4 fF | 200.9 | 2.57 | 2.28 | 187.4 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 |
| GG | ss | 0.8 fF | 329.7 | 2.72 | 2.40 | 308.8 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| GG | ss | 0.4 fF | 328.5 | 2.71 | 2.39 | 307.7 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |

Designed critical vectors: GP: a0=0 b0=1 a1=0 b1=1 a2=1 b2=0 a3=0 b3=1; GG: a0=0 b0=0 a1=0 b1=1 a2=1 b2=1 a3=1 b3=0

### LEV2_DOM (paper: Conv_Dom)

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|---|
| GGP | tt | 0.8 fF | 411.1 | 5.26 | 4.67 | 405.4 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 | 31.37 | 2.92 |
| GGP | tt | 0.4 fF | 401.4 | 5.13 | 4.55 | 395.5 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 | | |
| GGP | ss | 0.8 fF | 635.1 | 5.24 | 4.62 | 624.7 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 | | |
| GGP | ss | 0.4 fF | 620.8 | 5.12 | 4.52 | 610.1 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 | | |
| GGG | tt | 0.8 fF | 385.3 | 4.93 | 4.37 | 385.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | 37.89 | 3.26 |
| GGG | tt | 0.4 fF | 374.5 | 4.79 | 4.25 | 374.5 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| GGG | ss | 0.8 fF | 592.8 | 4.89 | 4.31 | 592.8 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| GGG | ss | 0.4 fF | 576.6 | 4.75 | 4.20 | 576.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |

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
| PP | tt | 0.8 fF | 429.2 | 5.49 | 4.87 | 404.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | 29.69 | 2.73 |
| PP | tt | 0.4 fF | 418.2 | 5.35 | 4.75 | 393.8 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | | |
| PP | ss | 0.8 fF | 659.5 | 5.44 | 4.80 | 623.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | | |
| PP | ss | 0.4 fF | 643.4 | 5.30 | 4.68 | 607.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | | |
| c8 | tt | 0.8 fF | 254.7 | 3.26 | 2.89 | 254.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | 30.75 | 2.77 |
| c8 | tt | 0.4 fF | 248.8 | 3.18 | 2.82 | 248.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | | |
| c8 | ss | 0.8 fF | 409.3 | 3.37 | 2.98 | 408.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | | |
| c8 | ss | 0.4 fF | 400.5 | 3.30 | 2.91 | 399.8 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | | |
| c12 | tt | 0.8 fF | 346.1 | 4.43 | 3.93 | 346.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | 51.03 | 4.3 |
| c12 | tt | 0.4 fF | 338.6 | 4.33 | 3.84 | 338.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c12 | ss | 0.8 fF | 551.9 | 4.55 | 4.02 | 551.9 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c12 | ss | 0.4 fF | 540.2 | 4.45 | 3.93 | 540.2 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | tt | 0.8 fF | 402.1 | 5.14 | 4.56 | 402.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | 70.22 | 5.47 |
| c16 | tt | 0.4 fF | 392.0 | 5.01 | 4.45 | 392.0 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | ss | 0.8 fF | 618.9 | 5.10 | 4.50 | 618.9 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | ss | 0.4 fF | 603.6 | 4.98 | 4.39 | 603.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |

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
| c8 | ss | 0.4 fF | 169.8 | 1.40 | 1.24 | 169.0 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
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
| PP | tt | 0.4 fF | 349.1 | 4.46 | 3.96 | 336.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 | | |
| PP | ss | 0.8 fF | 594.8 | 4.90 | 4.33 | 572.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 | | |
| PP | ss | 0.4 fF | 581.0 | 4.79 | 4.23 | 558.2 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 | | |
| c8 | tt | 0.8 fF | 374.8 | 4.79 | 4.25 | 374.8 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | 32.2 | 2.56 |
| c8 | tt | 0.4 fF | 367.0 | 4.69 | 4.17 | 367.0 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
| c8 | ss | 0.8 fF | 605.1 | 4.99 | 4.40 | 605.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
| c8 | ss | 0.4 fF | 593.1 | 4.89 | 4.31 | 593.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
| c12 | tt | 0.8 fF | 383.9 | 4.91 | 4.36 | 383.9 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | 57.17 | 4.27 |
| c12 | tt | 0.4 fF | 374.8 | 4.79 | 4.25 | 374.8 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c12 | ss | 0.8 fF | 616.8 | 5.09 | 4.49 | 616.8 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c12 | ss | 0.4 fF | 602.3 | 4.97 | 4.38 | 602.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c16 | tt | 0.8 fF | 397.3 | 5.08 | 4.51 | 397.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | 40.62 | 2.84 |
| c16 | tt | 0.4 fF | 388.6 | 4.97 | 4.41 | 388.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | ss | 0.8 fF | 648.0 | 5.34 | 4.72 | 648.0 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | ss | 0.4 fF | 634.6 | 5.23 | 4.62 | 634.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |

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
| DOM_OR2 | tt | 0.8 fF | 16.27 | 7.68 | 23.95 | 3.55 | 144.23 | 4 | 14.5 |  |  |
| DOM_OR2 | tt | 0.4 fF | 15.72 | 7.68 | 23.40 | 3.55 | 144.23 | 4 | 14.5 |  |  |
| DOM_OR2 | ss | 0.8 fF | 12.88 | 6.04 | 18.93 | 3.42 | 112.53 | 4 | 14.5 |  |  |
| DOM_OR2 | ss | 0.4 fF | 12.46 | 6.04 | 18.50 | 3.42 | 112.53 | 4 | 14.5 |  |  |
| DOM_AND2 | tt | 0.8 fF | 5.79 | 7.38 | 13.17 | 3.43 | 143.66 | 4 | 14.5 |  |  |
| DOM_AND2 | tt | 0.4 fF | 5.60 | 7.38 | 12.98 | 3.43 | 143.66 | 4 | 14.5 |  |  |
| DOM_AND2 | ss | 0.8 fF | 4.53 | 5.80 | 10.33 | 3.30 | 112.09 | 4 | 14.5 |  |  |
| DOM_AND2 | ss | 0.4 fF | 4.38 | 5.80 | 10.18 | 3.30 | 112.09 | 4 | 14.5 |  |  |
| LEV1_DOM | tt | 0.8 fF | 126.36 | 65.99 | 192.34 | 30.36 | 145.13 | 256 | 217.7 | 32.37 | 28.6 |
| LEV1_DOM | tt | 0.4 fF | 125.63 | 65.99 | 191.62 | 30.36 | 145.13 | 256 | 217.7 |  |  |
| LEV1_DOM | ss | 0.8 fF | 98.10 | 52.45 | 150.55 | 29.53 | 113.18 | 256 | 217.7 |  |  |
| LEV1_DOM | ss | 0.4 fF | 97.55 | 52.45 | 149.99 | 29.53 | 113.18 | 256 | 217.7 |  |  |
| LEV1_DOM_X4 | tt | 0.8 fF | 748.58 | 285.34 | 1033.92 | 131.40 | 579.97 | 256 | 626.0 |  |  |
| LEV1_DOM_X4 | tt | 0.4 fF | 748.08 | 285.34 | 1033.42 | 131.40 | 579.97 | 256 | 626.0 |  |  |
| LEV1_DOM_X4 | ss | 0.8 fF | 602.72 | 223.58 | 826.30 | 126.24 | 451.51 | 256 | 626.0 |  |  |
| LEV1_DOM_X4 | ss | 0.4 fF | 602.32 | 223.58 | 825.90 | 126.24 | 451.52 | 256 | 626.0 |  |  |
| LEV1_CD | tt | 0.8 fF | 70.45 | 31.79 | 102.24 | 14.61 | 145.27 | 256 | 145.2 | 13.78 | 14.6 |
| LEV1_CD | tt | 0.4 fF | 70.01 | 31.79 | 101.79 | 14.61 | 145.27 | 256 | 145.2 |  |  |
| LEV1_CD | ss | 0.8 fF | 55.71 | 25.19 | 80.90 | 14.17 | 113.31 | 256 | 145.2 |  |  |
| LEV1_CD | ss | 0.4 fF | 55.34 | 25.19 | 80.53 | 14.17 | 113.31 | 256 | 145.2 |  |  |
| LEV1_CD_X4 | tt | 0.8 fF | 282.06 | 211.48 | 493.54 | 96.60 | 584.72 | 256 | 547.9 |  |  |
| LEV1_CD_X4 | tt | 0.4 fF | 281.54 | 211.48 | 493.02 | 96.60 | 584.73 | 256 | 547.9 |  |  |
| LEV1_CD_X4 | ss | 0.8 fF | 220.86 | 164.59 | 385.45 | 92.14 | 455.39 | 256 | 547.9 |  |  |
| LEV1_CD_X4 | ss | 0.4 fF | 220.43 | 164.59 | 385.02 | 92.14 | 455.39 | 256 | 547.9 |  |  |
| LEV2_DOM | tt | 0.8 fF | 14.10 | 7.44 | 21.54 | 3.47 | 143.11 | 81 | 54.4 | 7.68 | 6.6 |
| LEV2_DOM | tt | 0.4 fF | 13.50 | 7.44 | 20.95 | 3.47 | 143.09 | 81 | 54.4 |  |  |
| LEV2_DOM | ss | 0.8 fF | 10.87 | 5.97 | 16.83 | 3.40 | 111.68 | 81 | 54.4 |  |  |
| LEV2_DOM | ss | 0.4 fF | 10.42 | 5.96 | 16.39 | 3.40 | 111.66 | 81 | 54.4 |  |  |
| LEV2_DOM_X4 | tt | 0.8 fF | 48.22 | 20.31 | 68.53 | 9.54 | 568.68 | 81 | 208.7 |  |  |
| LEV2_DOM_X4 | tt | 0.4 fF | 47.79 | 20.31 | 68.11 | 9.54 | 568.69 | 81 | 208.7 |  |  |
| LEV2_DOM_X4 | ss | 0.8 fF | 38.37 | 16.36 | 54.73 | 9.40 | 443.47 | 81 | 208.7 |  |  |
| LEV2_DOM_X4 | ss | 0.4 fF | 38.02 | 16.36 | 54.38 | 9.40 | 443.48 | 81 | 208.7 |  |  |
| LEV3_DOM | tt | 0.8 fF | 34.25 | 16.05 | 50.29 | 7.48 | 143.22 | 81 | 90.7 | 15.16 | 12.2 |
| LEV3_DOM | tt | 0.4 fF | 32.94 | 16.05 | 48.98 | 7.48 | 143.20 | 81 | 90.7 |  |  |
| LEV3_DOM | ss | 0.8 fF | 26.68 | 12.88 | 39.56 | 7.34 | 111.76 | 81 | 90.7 |  |  |
| LEV3_DOM | ss | 0.4 fF | 25.69 | 12.88 | 38.56 | 7.34 | 111.74 | 81 | 90.7 |  |  |
| LEV3_DOM_X4 | tt | 0.8 fF | 141.03 | 45.11 | 186.14 | 21.15 | 569.63 | 81 | 353.8 |  |  |
| LEV3_DOM_X4 | tt | 0.4 fF | 140.03 | 45.11 | 185.14 | 21.15 | 569.63 | 81 | 353.8 |  |  |
| LEV3_DOM_X4 | ss | 0.8 fF | 113.25 | 36.17 | 149.42 | 20.76 | 444.21 | 81 | 353.8 |  |  |
| LEV3_DOM_X4 | ss | 0.4 fF | 112.43 | 36.17 | 148.59 | 20.76 | 444.21 | 81 | 353.8 |  |  |
| LEV3_CD | tt | 0.8 fF | 71.36 | 24.36 | 95.72 | 11.35 | 143.38 | 81 | 108.9 | 17.49 | 13.3 |
| LEV3_CD | tt | 0.4 fF | 70.27 | 24.36 | 94.63 | 11.35 | 143.37 | 81 | 108.9 |  |  |
| LEV3_CD | ss | 0.8 fF | 57.60 | 19.55 | 77.15 | 11.14 | 111.88 | 81 | 108.9 |  |  |
| LEV3_CD | ss | 0.4 fF | 56.72 | 19.55 | 76.27 | 11.14 | 111.88 | 81 | 108.9 |  |  |
| LEV3_CD_X4 | tt | 0.8 fF | 250.89 | 65.14 | 316.03 | 30.30 | 574.11 | 81 | 395.5 |  |  |
| LEV3_CD_X4 | tt | 0.4 fF | 249.86 | 65.14 | 315.00 | 30.30 | 574.12 | 81 | 395.5 |  |  |
| LEV3_CD_X4 | ss | 0.8 fF | 201.76 | 52.06 | 253.82 | 29.63 | 447.89 | 81 | 395.5 |  |  |
| LEV3_CD_X4 | ss | 0.4 fF | 200.92 | 52.07 | 252.98 | 29.63 | 447.89 | 81 | 395.5 |  |  |

## Leaf timing tables (every drive, 5 to 40 fF and its rated load, two input edges)

Each tree leaf drive on each output's worst vector at the first load above (every vector there) and its designed vector, each after its predecessor; `delay` is the slower. Cycle: 2 x the rated one (2 ns precharge, 4 ns evaluate after the input edge; an X1 leaf at 40 fF does not settle in the rated cycle at ss). Loads: 5, 10, 20, 40 fF and the drive's rated load (shapt.sizing.rated_load_ff). Input edges of the footless leaves (LEV2, LEV3): `fast` = each 1-input a copy of the cell's clk pin (clock through CLKBUF at its rated load; delay from clk 50 %); `tree slew` = each 1-input a linear ramp with the 10-90 % rise the slowest footless-leaf data input has in the extracted BK32_MIX (TREE_SLEW: tt 512.6 ps, ss 806.7 ps; c16 on its trunk, tests/cases/tree_slew/, `make tree-slew`), starting 200 ps after the ideal clock edge, delay from the 1-inputs' 50 % rise. Footed leaves (LEV1) take their operands in precharge: their input edge is the clock's. `edge 10-90` is measured in the run at the pin (the clk pin, or the slowest 1-input; the tree edge is held within 10 % of TREE_SLEW). [FO4] = the kit inverter's FO4 at the corner. `make timing-ci` measures the tt rows at the rated load; `-`: not measured in this run.

| cell | output | corner | load | input edge | edge 10-90 [ps] | delay [ps] | delay [FO4] | worst vector |
|---|---|---|---|---|---|---|---|---|
| LEV1_DOM | GP | tt | 3.04 fF (rated) | clock (operands in precharge) | 131.6 | 754.0 | 9.64 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=1 b3=0 |
| LEV1_DOM | GP | tt | 5 fF | clock (operands in precharge) | 131.6 | 793.3 | 10.14 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=1 b3=0 |
| LEV1_DOM | GP | tt | 10 fF | clock (operands in precharge) | 131.6 | 882.9 | 11.29 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=1 b3=0 |
| LEV1_DOM | GP | tt | 20 fF | clock (operands in precharge) | 131.6 | 1041.3 | 13.31 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=1 b3=0 |
| LEV1_DOM | GP | tt | 40 fF | clock (operands in precharge) | 131.6 | 1328.7 | 16.99 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=1 b3=0 |
| LEV1_DOM | GP | ss | 3.04 fF (rated) | clock (operands in precharge) | 195.0 | 1185.4 | 9.77 | a0=0 a1=1 a2=1 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GP | ss | 5 fF | clock (operands in precharge) | 195.1 | 1242.1 | 10.24 | a0=0 a1=1 a2=1 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GP | ss | 10 fF | clock (operands in precharge) | 195.0 | 1369.2 | 11.29 | a0=0 a1=1 a2=1 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GP | ss | 20 fF | clock (operands in precharge) | 195.0 | 1589.4 | 13.10 | a0=0 a1=1 a2=1 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GP | ss | 40 fF | clock (operands in precharge) | 195.0 | 1988.4 | 16.39 | a0=0 a1=1 a2=1 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GG | tt | 3.04 fF (rated) | clock (operands in precharge) | 131.6 | 764.3 | 9.77 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GG | tt | 5 fF | clock (operands in precharge) | 131.6 | 805.3 | 10.30 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GG | tt | 10 fF | clock (operands in precharge) | 131.6 | 897.8 | 11.48 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GG | tt | 20 fF | clock (operands in precharge) | 131.6 | 1060.3 | 13.55 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GG | tt | 40 fF | clock (operands in precharge) | 131.6 | 1355.5 | 17.33 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GG | ss | 3.04 fF (rated) | clock (operands in precharge) | 195.0 | 1199.9 | 9.89 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GG | ss | 5 fF | clock (operands in precharge) | 195.1 | 1259.6 | 10.38 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GG | ss | 10 fF | clock (operands in precharge) | 195.0 | 1391.6 | 11.47 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GG | ss | 20 fF | clock (operands in precharge) | 195.0 | 1619.6 | 13.35 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM | GG | ss | 40 fF | clock (operands in precharge) | 195.0 | 2032.1 | 16.75 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_DOM_X4 | GP | tt | 5 fF | clock (operands in precharge) | 133.7 | 371.4 | 4.75 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GP | tt | 10 fF | clock (operands in precharge) | 133.7 | 377.6 | 4.83 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GP | tt | 20 fF | clock (operands in precharge) | 133.7 | 388.1 | 4.96 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GP | tt | 30 fF (rated) | clock (operands in precharge) | 133.7 | 397.4 | 5.08 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GP | tt | 40 fF | clock (operands in precharge) | 133.7 | 405.9 | 5.19 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GP | ss | 5 fF | clock (operands in precharge) | 200.5 | 604.7 | 4.99 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GP | ss | 10 fF | clock (operands in precharge) | 200.5 | 614.3 | 5.06 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GP | ss | 20 fF | clock (operands in precharge) | 200.5 | 630.8 | 5.20 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GP | ss | 30 fF (rated) | clock (operands in precharge) | 200.5 | 645.2 | 5.32 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
| LEV1_DOM_X4 | GP | ss | 40 fF | clock (operands in precharge) | 200.5 | 658.3 | 5.43 | a0=0 a1=1 a2=0 a3=1 b0=1 b1=1 b2=1 b3=1 |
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
| LEV1_CD | GP | tt | 3.26 fF (rated) | clock (operands in precharge) | 129.2 | 565.9 | 7.23 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 |
| LEV1_CD | GP | tt | 5 fF | clock (operands in precharge) | 129.2 | 595.2 | 7.61 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 |
| LEV1_CD | GP | tt | 10 fF | clock (operands in precharge) | 129.2 | 672.0 | 8.59 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 |
| LEV1_CD | GP | tt | 20 fF | clock (operands in precharge) | 129.2 | 817.2 | 10.45 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 |
| LEV1_CD | GP | tt | 40 fF | clock (operands in precharge) | 129.2 | 1102.4 | 14.09 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 |
| LEV1_CD | GP | ss | 3.26 fF (rated) | clock (operands in precharge) | 191.1 | 942.8 | 7.77 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD | GP | ss | 5 fF | clock (operands in precharge) | 191.1 | 990.6 | 8.17 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 |
| LEV1_CD | GP | ss | 10 fF | clock (operands in precharge) | 191.1 | 1114.8 | 9.19 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD | GP | ss | 20 fF | clock (operands in precharge) | 191.1 | 1346.9 | 11.11 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD | GP | ss | 40 fF | clock (operands in precharge) | 191.1 | 1802.0 | 14.86 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 |
| LEV1_CD | GG | tt | 3.26 fF (rated) | clock (operands in precharge) | 129.2 | 615.5 | 7.87 | a0=0 a1=0 a2=1 a3=1 b0=0 b1=1 b2=1 b3=0 |
| LEV1_CD | GG | tt | 5 fF | clock (operands in precharge) | 129.2 | 634.1 | 8.11 | a0=0 a1=0 a2=1 a3=1 b0=0 b1=1 b2=1 b3=0 |
| LEV1_CD | GG | tt | 10 fF | clock (operands in precharge) | 129.2 | 679.9 | 8.69 | a0=0 a1=0 a2=1 a3=1 b0=0 b1=1 b2=1 b3=0 |
| LEV1_CD | GG | tt | 20 fF | clock (operands in precharge) | 129.2 | 819.6 | 10.48 | a0=1 a1=1 a2=0 a3=1 b0=0 b1=1 b2=1 b3=0 |
| LEV1_CD | GG | tt | 40 fF | clock (operands in precharge) | 129.2 | 1105.3 | 14.13 | a0=1 a1=1 a2=0 a3=1 b0=0 b1=1 b2=1 b3=0 |
| LEV1_CD | GG | ss | 3.26 fF (rated) | clock (operands in precharge) | 191.1 | 1031.2 | 8.50 | a0=1 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=0 |
| LEV1_CD | GG | ss | 5 fF | clock (operands in precharge) | 191.1 | 1079.2 | 8.90 | a0=1 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=0 |
| LEV1_CD | GG | ss | 10 fF | clock (operands in precharge) | 191.1 | 1203.9 | 9.93 | a0=1 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=0 |
| LEV1_CD | GG | ss | 20 fF | clock (operands in precharge) | 191.1 | 1437.5 | 11.85 | a0=1 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=0 |
| LEV1_CD | GG | ss | 40 fF | clock (operands in precharge) | 191.1 | 1893.1 | 15.61 | a0=1 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=0 |
| LEV1_CD_X4 | GP | tt | 5 fF | clock (operands in precharge) | 136.1 | 167.8 | 2.14 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD_X4 | GP | tt | 10 fF | clock (operands in precharge) | 136.1 | 176.0 | 2.25 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD_X4 | GP | tt | 20 fF | clock (operands in precharge) | 136.1 | 191.0 | 2.44 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD_X4 | GP | tt | 30 fF (rated) | clock (operands in precharge) | 136.1 | 204.7 | 2.62 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD_X4 | GP | tt | 40 fF | clock (operands in precharge) | 136.1 | 217.8 | 2.78 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD_X4 | GP | ss | 5 fF | clock (operands in precharge) | 199.9 | 275.0 | 2.27 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD_X4 | GP | ss | 10 fF | clock (operands in precharge) | 199.8 | 287.9 | 2.37 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD_X4 | GP | ss | 20 fF | clock (operands in precharge) | 199.8 | 311.2 | 2.57 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD_X4 | GP | ss | 30 fF (rated) | clock (operands in precharge) | 199.7 | 332.6 | 2.74 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD_X4 | GP | ss | 40 fF | clock (operands in precharge) | 199.7 | 353.1 | 2.91 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 |
| LEV1_CD_X4 | GG | tt | 5 fF | clock (operands in precharge) | 136.1 | 211.7 | 2.71 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 |
| LEV1_CD_X4 | GG | tt | 10 fF | clock (operands in precharge) | 136.1 | 220.7 | 2.82 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 |
| LEV1_CD_X4 | GG | tt | 20 fF | clock (operands in precharge) | 136.1 | 237.2 | 3.03 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 |
| LEV1_CD_X4 | GG | tt | 30 fF (rated) | clock (operands in precharge) | 136.1 | 252.3 | 3.23 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 |
| LEV1_CD_X4 | GG | tt | 40 fF | clock (operands in precharge) | 136.1 | 266.4 | 3.41 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 |
| LEV1_CD_X4 | GG | ss | 5 fF | clock (operands in precharge) | 199.9 | 346.2 | 2.85 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_CD_X4 | GG | ss | 10 fF | clock (operands in precharge) | 199.8 | 360.3 | 2.97 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_CD_X4 | GG | ss | 20 fF | clock (operands in precharge) | 199.8 | 386.0 | 3.18 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_CD_X4 | GG | ss | 30 fF (rated) | clock (operands in precharge) | 199.7 | 409.6 | 3.38 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV1_CD_X4 | GG | ss | 40 fF | clock (operands in precharge) | 199.7 | 431.8 | 3.56 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 |
| LEV2_DOM | GGP | tt | 3.04 fF (rated) | fast (clk copy) | 125.5 | 460.0 | 5.88 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | tt | 3.04 fF (rated) | tree slew | 512.6 | 609.4 | 7.79 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | tt | 5 fF | fast (clk copy) | 125.5 | 498.2 | 6.37 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | tt | 5 fF | tree slew | 512.6 | 646.6 | 8.27 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | tt | 10 fF | fast (clk copy) | 125.5 | 585.7 | 7.49 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | tt | 10 fF | tree slew | 512.6 | 732.4 | 9.36 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | tt | 20 fF | fast (clk copy) | 125.5 | 741.9 | 9.48 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGP | tt | 20 fF | tree slew | 512.6 | 887.5 | 11.35 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGP | tt | 40 fF | fast (clk copy) | 125.5 | 1027.9 | 13.14 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGP | tt | 40 fF | tree slew | 512.6 | 1178.9 | 15.07 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGP | ss | 3.04 fF (rated) | fast (clk copy) | 187.0 | 707.1 | 5.83 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | ss | 3.04 fF (rated) | tree slew | 806.7 | 949.7 | 7.83 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | ss | 5 fF | fast (clk copy) | 187.0 | 762.0 | 6.28 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | ss | 5 fF | tree slew | 806.7 | 1002.7 | 8.27 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | ss | 10 fF | fast (clk copy) | 187.0 | 885.0 | 7.30 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | ss | 10 fF | tree slew | 806.7 | 1123.7 | 9.26 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | ss | 20 fF | fast (clk copy) | 187.0 | 1101.2 | 9.08 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGP | ss | 20 fF | tree slew | 806.7 | 1339.3 | 11.04 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV2_DOM | GGP | ss | 40 fF | fast (clk copy) | 187.0 | 1496.4 | 12.34 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGP | ss | 40 fF | tree slew | 806.7 | 1744.7 | 14.38 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | tt | 3.04 fF (rated) | fast (clk copy) | 125.5 | 439.0 | 5.61 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | tt | 3.04 fF (rated) | tree slew | 512.6 | 591.6 | 7.56 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | tt | 5 fF | fast (clk copy) | 125.5 | 479.2 | 6.13 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | tt | 5 fF | tree slew | 512.6 | 630.9 | 8.07 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | tt | 10 fF | fast (clk copy) | 125.5 | 569.7 | 7.28 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | tt | 10 fF | tree slew | 512.6 | 720.4 | 9.21 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | tt | 20 fF | fast (clk copy) | 125.5 | 728.1 | 9.31 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | tt | 20 fF | tree slew | 512.6 | 879.6 | 11.25 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | tt | 40 fF | fast (clk copy) | 125.5 | 1016.9 | 13.00 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | tt | 40 fF | tree slew | 512.6 | 1172.6 | 14.99 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | ss | 3.04 fF (rated) | fast (clk copy) | 187.0 | 673.2 | 5.55 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | ss | 3.04 fF (rated) | tree slew | 806.7 | 921.3 | 7.60 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | ss | 5 fF | fast (clk copy) | 187.0 | 731.2 | 6.03 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | ss | 5 fF | tree slew | 806.7 | 978.2 | 8.06 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | ss | 10 fF | fast (clk copy) | 187.0 | 859.6 | 7.09 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | ss | 10 fF | tree slew | 806.7 | 1104.9 | 9.11 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | ss | 20 fF | fast (clk copy) | 187.0 | 1080.3 | 8.91 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | ss | 20 fF | tree slew | 806.7 | 1328.2 | 10.95 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | ss | 40 fF | fast (clk copy) | 187.0 | 1481.8 | 12.22 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM | GGG | ss | 40 fF | tree slew | 806.7 | 1736.4 | 14.32 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | tt | 5 fF | fast (clk copy) | 125.0 | 170.6 | 2.18 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | tt | 5 fF | tree slew | 512.6 | 296.5 | 3.79 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | tt | 10 fF | fast (clk copy) | 125.0 | 176.5 | 2.26 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | tt | 10 fF | tree slew | 512.6 | 303.0 | 3.87 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | tt | 20 fF | fast (clk copy) | 125.0 | 186.7 | 2.39 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | tt | 20 fF | tree slew | 512.6 | 313.8 | 4.01 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | tt | 30 fF (rated) | fast (clk copy) | 125.0 | 195.4 | 2.50 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | tt | 30 fF (rated) | tree slew | 512.6 | 323.2 | 4.13 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | tt | 40 fF | fast (clk copy) | 125.0 | 203.4 | 2.60 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | tt | 40 fF | tree slew | 512.6 | 331.7 | 4.24 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | ss | 5 fF | fast (clk copy) | 186.2 | 274.1 | 2.26 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | ss | 5 fF | tree slew | 806.7 | 489.2 | 4.03 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | ss | 10 fF | fast (clk copy) | 186.2 | 283.3 | 2.34 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | ss | 10 fF | tree slew | 806.7 | 499.0 | 4.11 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | ss | 20 fF | fast (clk copy) | 186.2 | 299.0 | 2.47 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | ss | 20 fF | tree slew | 806.7 | 515.7 | 4.25 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | ss | 30 fF (rated) | fast (clk copy) | 186.2 | 312.5 | 2.58 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | ss | 30 fF (rated) | tree slew | 806.7 | 529.8 | 4.37 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | ss | 40 fF | fast (clk copy) | 186.2 | 324.9 | 2.68 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGP | ss | 40 fF | tree slew | 806.7 | 542.6 | 4.47 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | tt | 5 fF | fast (clk copy) | 125.0 | 175.8 | 2.25 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | tt | 5 fF | tree slew | 512.6 | 301.8 | 3.86 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | tt | 10 fF | fast (clk copy) | 125.0 | 181.9 | 2.33 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | tt | 10 fF | tree slew | 512.6 | 308.3 | 3.94 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | tt | 20 fF | fast (clk copy) | 125.0 | 192.3 | 2.46 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | tt | 20 fF | tree slew | 512.6 | 319.3 | 4.08 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | tt | 30 fF (rated) | fast (clk copy) | 125.0 | 201.2 | 2.57 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | tt | 30 fF (rated) | tree slew | 512.6 | 328.7 | 4.20 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | tt | 40 fF | fast (clk copy) | 125.0 | 209.4 | 2.68 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | tt | 40 fF | tree slew | 512.6 | 337.2 | 4.31 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | ss | 5 fF | fast (clk copy) | 186.2 | 283.3 | 2.34 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | ss | 5 fF | tree slew | 806.7 | 497.6 | 4.10 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | ss | 10 fF | fast (clk copy) | 186.2 | 292.8 | 2.41 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | ss | 10 fF | tree slew | 806.7 | 507.6 | 4.19 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | ss | 20 fF | fast (clk copy) | 186.2 | 308.9 | 2.55 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | ss | 20 fF | tree slew | 806.7 | 524.3 | 4.32 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | ss | 30 fF (rated) | fast (clk copy) | 186.2 | 322.8 | 2.66 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | ss | 30 fF (rated) | tree slew | 806.7 | 538.6 | 4.44 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | ss | 40 fF | fast (clk copy) | 186.2 | 335.4 | 2.77 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV2_DOM_X4 | GGG | ss | 40 fF | tree slew | 806.7 | 551.5 | 4.55 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | PP | tt | 3.04 fF (rated) | fast (clk copy) | 126.4 | 483.3 | 6.18 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | PP | tt | 3.04 fF (rated) | tree slew | 512.8 | 628.6 | 8.04 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | PP | tt | 5 fF | fast (clk copy) | 126.3 | 522.8 | 6.68 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | PP | tt | 5 fF | tree slew | 512.8 | 666.7 | 8.52 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | PP | tt | 10 fF | fast (clk copy) | 126.3 | 611.2 | 7.81 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | PP | tt | 10 fF | tree slew | 512.8 | 753.0 | 9.63 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | PP | tt | 20 fF | fast (clk copy) | 126.3 | 767.1 | 9.81 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | PP | tt | 20 fF | tree slew | 512.8 | 908.0 | 11.61 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | PP | tt | 40 fF | fast (clk copy) | 126.3 | 1054.0 | 13.47 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | PP | tt | 40 fF | tree slew | 512.8 | 1196.5 | 15.30 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | PP | ss | 3.04 fF (rated) | fast (clk copy) | 187.9 | 739.5 | 6.10 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | PP | ss | 3.04 fF (rated) | tree slew | 807.2 | 976.7 | 8.05 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | PP | ss | 5 fF | fast (clk copy) | 187.9 | 796.4 | 6.57 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | PP | ss | 5 fF | tree slew | 807.2 | 1031.7 | 8.51 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | PP | ss | 10 fF | fast (clk copy) | 187.8 | 921.5 | 7.60 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | PP | ss | 10 fF | tree slew | 807.2 | 1153.7 | 9.51 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | PP | ss | 20 fF | fast (clk copy) | 187.8 | 1137.4 | 9.38 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | PP | ss | 20 fF | tree slew | 807.2 | 1369.0 | 11.29 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | PP | ss | 40 fF | fast (clk copy) | 187.8 | 1535.0 | 12.66 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | PP | ss | 40 fF | tree slew | 807.2 | 1769.8 | 14.59 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | c8 | tt | 3.04 fF (rated) | fast (clk copy) | 126.4 | 283.8 | 3.63 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | c8 | tt | 3.04 fF (rated) | tree slew | 512.8 | 442.4 | 5.66 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c8 | tt | 5 fF | fast (clk copy) | 126.3 | 306.8 | 3.92 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | c8 | tt | 5 fF | tree slew | 512.8 | 465.2 | 5.95 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c8 | tt | 10 fF | fast (clk copy) | 126.3 | 360.8 | 4.61 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | c8 | tt | 10 fF | tree slew | 512.8 | 520.0 | 6.65 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c8 | tt | 20 fF | fast (clk copy) | 126.3 | 462.1 | 5.91 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | c8 | tt | 20 fF | tree slew | 512.8 | 623.8 | 7.97 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c8 | tt | 40 fF | fast (clk copy) | 126.3 | 660.4 | 8.44 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | c8 | tt | 40 fF | tree slew | 512.8 | 825.7 | 10.56 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c8 | ss | 3.04 fF (rated) | fast (clk copy) | 187.9 | 453.4 | 3.74 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | c8 | ss | 3.04 fF (rated) | tree slew | 807.2 | 710.2 | 5.86 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | c8 | ss | 5 fF | fast (clk copy) | 187.9 | 487.8 | 4.02 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | c8 | ss | 5 fF | tree slew | 807.2 | 744.8 | 6.14 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | c8 | ss | 10 fF | fast (clk copy) | 187.8 | 568.4 | 4.69 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | c8 | ss | 10 fF | tree slew | 807.2 | 827.5 | 6.82 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | c8 | ss | 20 fF | fast (clk copy) | 187.8 | 720.6 | 5.94 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | c8 | ss | 20 fF | tree slew | 807.2 | 984.9 | 8.12 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | c8 | ss | 40 fF | fast (clk copy) | 187.8 | 1021.1 | 8.42 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | c8 | ss | 40 fF | tree slew | 807.2 | 1291.5 | 10.65 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 |
| LEV3_DOM | c12 | tt | 3.04 fF (rated) | fast (clk copy) | 126.4 | 384.8 | 4.92 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | tt | 3.04 fF (rated) | tree slew | 512.8 | 538.4 | 6.88 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | tt | 5 fF | fast (clk copy) | 126.3 | 414.6 | 5.30 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | tt | 5 fF | tree slew | 512.8 | 567.6 | 7.26 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | tt | 10 fF | fast (clk copy) | 126.3 | 483.0 | 6.17 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | tt | 10 fF | tree slew | 512.8 | 635.3 | 8.12 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | tt | 20 fF | fast (clk copy) | 126.3 | 605.3 | 7.74 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | tt | 20 fF | tree slew | 512.8 | 759.4 | 9.71 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | tt | 40 fF | fast (clk copy) | 126.3 | 835.0 | 10.68 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | tt | 40 fF | tree slew | 512.8 | 993.7 | 12.70 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | ss | 3.04 fF (rated) | fast (clk copy) | 187.9 | 610.4 | 5.03 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | ss | 3.04 fF (rated) | tree slew | 807.2 | 858.6 | 7.08 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | ss | 5 fF | fast (clk copy) | 187.9 | 654.7 | 5.40 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | ss | 5 fF | tree slew | 807.2 | 901.7 | 7.43 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | ss | 10 fF | fast (clk copy) | 187.8 | 754.8 | 6.22 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | ss | 10 fF | tree slew | 807.2 | 1001.3 | 8.26 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | ss | 20 fF | fast (clk copy) | 187.8 | 932.7 | 7.69 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | ss | 20 fF | tree slew | 807.2 | 1183.9 | 9.76 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | ss | 40 fF | fast (clk copy) | 187.8 | 1270.0 | 10.47 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c12 | ss | 40 fF | tree slew | 807.2 | 1529.2 | 12.61 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | tt | 3.04 fF (rated) | fast (clk copy) | 126.4 | 453.9 | 5.80 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | tt | 3.04 fF (rated) | tree slew | 512.8 | 607.8 | 7.77 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | tt | 5 fF | fast (clk copy) | 126.3 | 494.0 | 6.32 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | tt | 5 fF | tree slew | 512.8 | 646.3 | 8.26 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | tt | 10 fF | fast (clk copy) | 126.3 | 585.8 | 7.49 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | tt | 10 fF | tree slew | 512.8 | 735.1 | 9.40 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | tt | 20 fF | fast (clk copy) | 126.3 | 746.5 | 9.54 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | tt | 20 fF | tree slew | 512.8 | 895.3 | 11.45 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | tt | 40 fF | fast (clk copy) | 126.3 | 1034.9 | 13.23 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | tt | 40 fF | tree slew | 512.8 | 1190.4 | 15.22 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | ss | 3.04 fF (rated) | fast (clk copy) | 187.9 | 696.4 | 5.74 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | ss | 3.04 fF (rated) | tree slew | 807.2 | 945.2 | 7.79 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | ss | 5 fF | fast (clk copy) | 187.9 | 754.9 | 6.22 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | ss | 5 fF | tree slew | 807.2 | 1000.6 | 8.25 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | ss | 10 fF | fast (clk copy) | 187.8 | 886.1 | 7.31 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | ss | 10 fF | tree slew | 807.2 | 1127.0 | 9.29 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | ss | 20 fF | fast (clk copy) | 187.8 | 1109.4 | 9.15 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | ss | 20 fF | tree slew | 807.2 | 1352.5 | 11.15 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | ss | 40 fF | fast (clk copy) | 187.8 | 1509.0 | 12.44 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM | c16 | ss | 40 fF | tree slew | 807.2 | 1764.3 | 14.55 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | tt | 5 fF | fast (clk copy) | 125.9 | 205.7 | 2.63 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | tt | 5 fF | tree slew | 512.8 | 340.6 | 4.35 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | tt | 10 fF | fast (clk copy) | 125.9 | 211.8 | 2.71 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | tt | 10 fF | tree slew | 512.8 | 346.8 | 4.43 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | tt | 20 fF | fast (clk copy) | 126.0 | 222.2 | 2.84 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | tt | 20 fF | tree slew | 512.8 | 357.2 | 4.57 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | tt | 30 fF (rated) | fast (clk copy) | 126.1 | 231.2 | 2.96 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | tt | 30 fF (rated) | tree slew | 512.8 | 366.2 | 4.68 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | tt | 40 fF | fast (clk copy) | 126.1 | 239.4 | 3.06 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | tt | 40 fF | tree slew | 512.8 | 374.4 | 4.79 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | ss | 5 fF | fast (clk copy) | 187.6 | 333.3 | 2.75 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | ss | 5 fF | tree slew | 807.2 | 558.5 | 4.60 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | ss | 10 fF | fast (clk copy) | 187.7 | 342.8 | 2.83 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | ss | 10 fF | tree slew | 807.2 | 568.0 | 4.68 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | ss | 20 fF | fast (clk copy) | 187.8 | 358.9 | 2.96 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | ss | 20 fF | tree slew | 807.2 | 584.0 | 4.81 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | ss | 30 fF (rated) | fast (clk copy) | 187.9 | 372.8 | 3.07 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | ss | 30 fF (rated) | tree slew | 807.2 | 597.9 | 4.93 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | ss | 40 fF | fast (clk copy) | 187.9 | 385.5 | 3.18 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | PP | ss | 40 fF | tree slew | 807.2 | 610.6 | 5.03 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c8 | tt | 5 fF | fast (clk copy) | 125.9 | 109.7 | 1.40 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM_X4 | c8 | tt | 5 fF | tree slew | 512.8 | 205.8 | 2.63 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c8 | tt | 10 fF | fast (clk copy) | 125.9 | 114.0 | 1.46 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM_X4 | c8 | tt | 10 fF | tree slew | 512.8 | 211.2 | 2.70 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c8 | tt | 20 fF | fast (clk copy) | 126.0 | 121.5 | 1.55 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM_X4 | c8 | tt | 20 fF | tree slew | 512.8 | 220.1 | 2.81 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c8 | tt | 30 fF (rated) | fast (clk copy) | 126.1 | 128.2 | 1.64 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM_X4 | c8 | tt | 30 fF (rated) | tree slew | 512.8 | 227.8 | 2.91 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c8 | tt | 40 fF | fast (clk copy) | 126.1 | 134.6 | 1.72 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM_X4 | c8 | tt | 40 fF | tree slew | 512.8 | 234.8 | 3.00 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c8 | ss | 5 fF | fast (clk copy) | 187.6 | 176.8 | 1.46 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM_X4 | c8 | ss | 5 fF | tree slew | 807.2 | 347.5 | 2.86 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c8 | ss | 10 fF | fast (clk copy) | 187.7 | 183.3 | 1.51 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM_X4 | c8 | ss | 10 fF | tree slew | 807.2 | 355.7 | 2.93 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c8 | ss | 20 fF | fast (clk copy) | 187.8 | 194.8 | 1.61 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM_X4 | c8 | ss | 20 fF | tree slew | 807.2 | 369.3 | 3.05 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c8 | ss | 30 fF (rated) | fast (clk copy) | 187.9 | 205.2 | 1.69 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM_X4 | c8 | ss | 30 fF (rated) | tree slew | 807.2 | 381.1 | 3.14 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c8 | ss | 40 fF | fast (clk copy) | 187.9 | 215.1 | 1.77 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_DOM_X4 | c8 | ss | 40 fF | tree slew | 807.2 | 391.9 | 3.23 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c12 | tt | 5 fF | fast (clk copy) | 125.9 | 148.8 | 1.90 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c12 | tt | 5 fF | tree slew | 512.8 | 266.7 | 3.41 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c12 | tt | 10 fF | fast (clk copy) | 125.9 | 154.0 | 1.97 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c12 | tt | 10 fF | tree slew | 512.8 | 272.6 | 3.49 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c12 | tt | 20 fF | fast (clk copy) | 126.0 | 163.0 | 2.08 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c12 | tt | 20 fF | tree slew | 512.8 | 282.5 | 3.61 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c12 | tt | 30 fF (rated) | fast (clk copy) | 126.1 | 170.8 | 2.18 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c12 | tt | 30 fF (rated) | tree slew | 512.8 | 291.1 | 3.72 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c12 | tt | 40 fF | fast (clk copy) | 126.1 | 178.0 | 2.28 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c12 | tt | 40 fF | tree slew | 512.8 | 298.8 | 3.82 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c12 | ss | 5 fF | fast (clk copy) | 187.6 | 239.8 | 1.98 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c12 | ss | 5 fF | tree slew | 807.2 | 443.3 | 3.66 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c12 | ss | 10 fF | fast (clk copy) | 187.7 | 247.9 | 2.04 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c12 | ss | 10 fF | tree slew | 807.2 | 452.3 | 3.73 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c12 | ss | 20 fF | fast (clk copy) | 187.8 | 261.7 | 2.16 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c12 | ss | 20 fF | tree slew | 807.2 | 467.5 | 3.85 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c12 | ss | 30 fF (rated) | fast (clk copy) | 187.9 | 273.8 | 2.26 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c12 | ss | 30 fF (rated) | tree slew | 807.2 | 480.6 | 3.96 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c12 | ss | 40 fF | fast (clk copy) | 187.9 | 285.0 | 2.35 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_DOM_X4 | c12 | ss | 40 fF | tree slew | 807.2 | 492.5 | 4.06 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | tt | 5 fF | fast (clk copy) | 125.9 | 195.2 | 2.50 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | tt | 5 fF | tree slew | 512.8 | 326.2 | 4.17 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | tt | 10 fF | fast (clk copy) | 125.9 | 201.4 | 2.57 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | tt | 10 fF | tree slew | 512.8 | 332.5 | 4.25 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | tt | 20 fF | fast (clk copy) | 126.0 | 211.7 | 2.71 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | tt | 20 fF | tree slew | 512.8 | 343.0 | 4.39 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | tt | 30 fF (rated) | fast (clk copy) | 126.1 | 220.7 | 2.82 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | tt | 30 fF (rated) | tree slew | 512.8 | 352.0 | 4.50 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | tt | 40 fF | fast (clk copy) | 126.1 | 228.8 | 2.93 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | tt | 40 fF | tree slew | 512.8 | 360.2 | 4.61 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | ss | 5 fF | fast (clk copy) | 187.6 | 316.9 | 2.61 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | ss | 5 fF | tree slew | 807.2 | 536.4 | 4.42 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | ss | 10 fF | fast (clk copy) | 187.7 | 326.5 | 2.69 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | ss | 10 fF | tree slew | 807.2 | 545.9 | 4.50 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | ss | 20 fF | fast (clk copy) | 187.8 | 342.6 | 2.82 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | ss | 20 fF | tree slew | 807.2 | 562.0 | 4.63 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | ss | 30 fF (rated) | fast (clk copy) | 187.9 | 356.5 | 2.94 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | ss | 30 fF (rated) | tree slew | 807.2 | 575.9 | 4.75 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | ss | 40 fF | fast (clk copy) | 187.9 | 369.1 | 3.04 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_DOM_X4 | c16 | ss | 40 fF | tree slew | 807.2 | 588.5 | 4.85 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | PP | tt | 3.26 fF (rated) | fast (clk copy) | 128.4 | 401.7 | 5.13 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | tt | 3.26 fF (rated) | tree slew | 512.8 | 556.2 | 7.11 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | tt | 5 fF | fast (clk copy) | 128.3 | 429.1 | 5.49 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | tt | 5 fF | tree slew | 512.8 | 583.5 | 7.46 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | tt | 10 fF | fast (clk copy) | 128.3 | 503.3 | 6.43 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | tt | 10 fF | tree slew | 512.8 | 657.3 | 8.40 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | tt | 20 fF | fast (clk copy) | 128.3 | 646.9 | 8.27 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | tt | 20 fF | tree slew | 512.8 | 800.2 | 10.23 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | tt | 40 fF | fast (clk copy) | 128.2 | 930.6 | 11.90 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | tt | 40 fF | tree slew | 512.8 | 1083.5 | 13.85 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | ss | 3.26 fF (rated) | fast (clk copy) | 190.6 | 667.5 | 5.50 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | ss | 3.26 fF (rated) | tree slew | 807.2 | 919.5 | 7.58 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | ss | 5 fF | fast (clk copy) | 190.6 | 712.0 | 5.87 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | ss | 5 fF | tree slew | 807.2 | 963.8 | 7.95 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | ss | 10 fF | fast (clk copy) | 190.5 | 831.1 | 6.85 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | ss | 10 fF | tree slew | 807.2 | 1082.0 | 8.92 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | ss | 20 fF | fast (clk copy) | 190.5 | 1060.1 | 8.74 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | ss | 20 fF | tree slew | 807.2 | 1310.0 | 10.80 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | ss | 40 fF | fast (clk copy) | 190.4 | 1512.0 | 12.47 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | PP | ss | 40 fF | tree slew | 807.2 | 1761.4 | 14.52 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 |
| LEV3_CD | c8 | tt | 3.26 fF (rated) | fast (clk copy) | 128.4 | 415.0 | 5.31 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | tt | 3.26 fF (rated) | tree slew | 512.8 | 564.2 | 7.21 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | tt | 5 fF | fast (clk copy) | 128.3 | 438.8 | 5.61 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | tt | 5 fF | tree slew | 512.8 | 588.6 | 7.53 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | tt | 10 fF | fast (clk copy) | 128.3 | 498.0 | 6.37 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | tt | 10 fF | tree slew | 512.8 | 648.9 | 8.30 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | tt | 20 fF | fast (clk copy) | 128.3 | 602.2 | 7.70 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | tt | 20 fF | tree slew | 512.8 | 754.5 | 9.65 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | tt | 40 fF | fast (clk copy) | 128.2 | 801.2 | 10.24 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | tt | 40 fF | tree slew | 512.8 | 955.9 | 12.22 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | ss | 3.26 fF (rated) | fast (clk copy) | 190.6 | 667.0 | 5.50 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | ss | 3.26 fF (rated) | tree slew | 807.2 | 912.2 | 7.52 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | ss | 5 fF | fast (clk copy) | 190.6 | 703.8 | 5.80 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | ss | 5 fF | tree slew | 807.2 | 949.4 | 7.83 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | ss | 10 fF | fast (clk copy) | 190.5 | 794.1 | 6.55 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | ss | 10 fF | tree slew | 807.2 | 1040.5 | 8.58 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | ss | 20 fF | fast (clk copy) | 190.5 | 950.4 | 7.84 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | ss | 20 fF | tree slew | 807.2 | 1199.3 | 9.89 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | ss | 40 fF | fast (clk copy) | 190.4 | 1249.9 | 10.30 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c8 | ss | 40 fF | tree slew | 807.2 | 1503.8 | 12.40 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD | c12 | tt | 3.26 fF (rated) | fast (clk copy) | 128.4 | 434.8 | 5.56 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 3.26 fF (rated) | tree slew | 512.8 | 585.1 | 7.48 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 5 fF | fast (clk copy) | 128.3 | 467.6 | 5.98 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 5 fF | tree slew | 512.8 | 617.7 | 7.90 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 10 fF | fast (clk copy) | 128.3 | 555.9 | 7.11 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 10 fF | tree slew | 512.8 | 705.6 | 9.02 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 20 fF | fast (clk copy) | 128.3 | 721.8 | 9.23 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 20 fF | tree slew | 512.8 | 872.7 | 11.16 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 40 fF | fast (clk copy) | 128.2 | 1043.3 | 13.34 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | tt | 40 fF | tree slew | 512.8 | 1197.5 | 15.31 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 3.26 fF (rated) | fast (clk copy) | 190.6 | 697.3 | 5.75 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 3.26 fF (rated) | tree slew | 807.2 | 942.1 | 7.77 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 5 fF | fast (clk copy) | 190.6 | 748.5 | 6.17 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 5 fF | tree slew | 807.2 | 992.8 | 8.19 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 10 fF | fast (clk copy) | 190.5 | 885.0 | 7.30 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 10 fF | tree slew | 807.2 | 1128.9 | 9.31 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 20 fF | fast (clk copy) | 190.5 | 1140.6 | 9.40 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 20 fF | tree slew | 807.2 | 1387.3 | 11.44 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 40 fF | fast (clk copy) | 190.4 | 1637.8 | 13.50 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c12 | ss | 40 fF | tree slew | 807.2 | 1890.7 | 15.59 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD | c16 | tt | 3.26 fF (rated) | fast (clk copy) | 128.4 | 446.6 | 5.71 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 3.26 fF (rated) | tree slew | 512.8 | 597.8 | 7.64 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 5 fF | fast (clk copy) | 128.3 | 478.9 | 6.12 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 5 fF | tree slew | 512.8 | 629.9 | 8.05 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 10 fF | fast (clk copy) | 128.3 | 566.7 | 7.25 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 10 fF | tree slew | 512.8 | 717.5 | 9.17 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 20 fF | fast (clk copy) | 128.3 | 733.1 | 9.37 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 20 fF | tree slew | 512.8 | 885.2 | 11.32 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 40 fF | fast (clk copy) | 128.2 | 1055.3 | 13.49 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | tt | 40 fF | tree slew | 512.8 | 1210.9 | 15.48 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 3.26 fF (rated) | fast (clk copy) | 190.6 | 724.9 | 5.98 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 3.26 fF (rated) | tree slew | 807.2 | 971.6 | 8.01 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 5 fF | fast (clk copy) | 190.6 | 774.9 | 6.39 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 5 fF | tree slew | 807.2 | 1021.2 | 8.42 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 10 fF | fast (clk copy) | 190.5 | 910.1 | 7.50 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 10 fF | tree slew | 807.2 | 1156.1 | 9.53 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 20 fF | fast (clk copy) | 190.5 | 1166.3 | 9.62 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 20 fF | tree slew | 807.2 | 1414.9 | 11.67 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 40 fF | fast (clk copy) | 190.4 | 1664.7 | 13.73 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD | c16 | ss | 40 fF | tree slew | 807.2 | 1919.2 | 15.82 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD_X4 | PP | tt | 5 fF | fast (clk copy) | 129.6 | 157.2 | 2.01 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | tt | 5 fF | tree slew | 512.8 | 259.6 | 3.32 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | tt | 10 fF | fast (clk copy) | 129.8 | 164.6 | 2.10 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | tt | 10 fF | tree slew | 512.8 | 267.1 | 3.41 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | tt | 20 fF | fast (clk copy) | 129.9 | 178.2 | 2.28 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | tt | 20 fF | tree slew | 512.8 | 280.6 | 3.59 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | tt | 30 fF (rated) | fast (clk copy) | 130.1 | 191.0 | 2.44 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | tt | 30 fF (rated) | tree slew | 512.8 | 293.1 | 3.75 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | tt | 40 fF | fast (clk copy) | 130.1 | 203.5 | 2.60 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | tt | 40 fF | tree slew | 512.8 | 305.2 | 3.90 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | ss | 5 fF | fast (clk copy) | 193.0 | 253.7 | 2.09 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | ss | 5 fF | tree slew | 807.2 | 434.6 | 3.58 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | ss | 10 fF | fast (clk copy) | 193.1 | 265.2 | 2.19 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | ss | 10 fF | tree slew | 807.2 | 446.3 | 3.68 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | ss | 20 fF | fast (clk copy) | 193.3 | 286.3 | 2.36 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | ss | 20 fF | tree slew | 807.2 | 467.4 | 3.85 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | ss | 30 fF (rated) | fast (clk copy) | 193.4 | 306.3 | 2.53 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | ss | 30 fF (rated) | tree slew | 807.2 | 487.0 | 4.02 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | ss | 40 fF | fast (clk copy) | 193.4 | 325.8 | 2.69 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | PP | ss | 40 fF | tree slew | 807.2 | 506.0 | 4.17 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=1 |
| LEV3_CD_X4 | c8 | tt | 5 fF | fast (clk copy) | 129.6 | 120.1 | 1.54 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | tt | 5 fF | tree slew | 512.8 | 223.0 | 2.85 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | tt | 10 fF | fast (clk copy) | 129.8 | 124.3 | 1.59 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | tt | 10 fF | tree slew | 512.8 | 228.5 | 2.92 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | tt | 20 fF | fast (clk copy) | 129.9 | 131.5 | 1.68 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | tt | 20 fF | tree slew | 512.8 | 237.1 | 3.03 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | tt | 30 fF (rated) | fast (clk copy) | 130.1 | 137.9 | 1.76 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | tt | 30 fF (rated) | tree slew | 512.8 | 244.2 | 3.12 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | tt | 40 fF | fast (clk copy) | 130.1 | 144.0 | 1.84 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | tt | 40 fF | tree slew | 512.8 | 250.5 | 3.20 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | ss | 5 fF | fast (clk copy) | 193.0 | 194.3 | 1.60 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | ss | 5 fF | tree slew | 807.2 | 375.2 | 3.09 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | ss | 10 fF | fast (clk copy) | 193.1 | 200.7 | 1.66 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | ss | 10 fF | tree slew | 807.2 | 383.7 | 3.16 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | ss | 20 fF | fast (clk copy) | 193.3 | 211.8 | 1.75 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | ss | 20 fF | tree slew | 807.2 | 397.2 | 3.27 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | ss | 30 fF (rated) | fast (clk copy) | 193.4 | 221.8 | 1.83 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | ss | 30 fF (rated) | tree slew | 807.2 | 408.4 | 3.37 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | ss | 40 fF | fast (clk copy) | 193.4 | 231.2 | 1.91 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c8 | ss | 40 fF | tree slew | 807.2 | 418.2 | 3.45 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 |
| LEV3_CD_X4 | c12 | tt | 5 fF | fast (clk copy) | 129.6 | 143.6 | 1.84 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | tt | 5 fF | tree slew | 512.8 | 243.7 | 3.12 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | tt | 10 fF | fast (clk copy) | 129.8 | 150.3 | 1.92 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | tt | 10 fF | tree slew | 512.8 | 250.5 | 3.20 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | tt | 20 fF | fast (clk copy) | 129.9 | 163.2 | 2.09 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | tt | 20 fF | tree slew | 512.8 | 263.3 | 3.37 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | tt | 30 fF (rated) | fast (clk copy) | 130.1 | 175.6 | 2.24 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | tt | 30 fF (rated) | tree slew | 512.8 | 275.5 | 3.52 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | tt | 40 fF | fast (clk copy) | 130.1 | 187.7 | 2.40 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | tt | 40 fF | tree slew | 512.8 | 287.5 | 3.68 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | ss | 5 fF | fast (clk copy) | 193.0 | 230.7 | 1.90 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | ss | 5 fF | tree slew | 807.2 | 407.7 | 3.36 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | ss | 10 fF | fast (clk copy) | 193.1 | 241.1 | 1.99 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | ss | 10 fF | tree slew | 807.2 | 418.3 | 3.45 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | ss | 20 fF | fast (clk copy) | 193.3 | 261.0 | 2.15 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | ss | 20 fF | tree slew | 807.2 | 438.2 | 3.61 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | ss | 30 fF (rated) | fast (clk copy) | 193.4 | 280.2 | 2.31 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | ss | 30 fF (rated) | tree slew | 807.2 | 457.3 | 3.77 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | ss | 40 fF | fast (clk copy) | 193.4 | 299.1 | 2.47 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c12 | ss | 40 fF | tree slew | 807.2 | 476.0 | 3.92 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 |
| LEV3_CD_X4 | c16 | tt | 5 fF | fast (clk copy) | 129.6 | 164.2 | 2.10 | P0=0 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | tt | 5 fF | tree slew | 512.8 | 262.1 | 3.35 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | tt | 10 fF | fast (clk copy) | 129.8 | 171.7 | 2.19 | P0=0 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | tt | 10 fF | tree slew | 512.8 | 269.2 | 3.44 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | tt | 20 fF | fast (clk copy) | 129.9 | 185.9 | 2.38 | P0=0 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | tt | 20 fF | tree slew | 512.8 | 282.7 | 3.61 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | tt | 30 fF (rated) | fast (clk copy) | 130.1 | 199.3 | 2.55 | P0=0 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | tt | 30 fF (rated) | tree slew | 512.8 | 295.8 | 3.78 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | tt | 40 fF | fast (clk copy) | 130.1 | 212.3 | 2.71 | P0=0 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | tt | 40 fF | tree slew | 512.8 | 308.5 | 3.94 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | ss | 5 fF | fast (clk copy) | 193.0 | 264.4 | 2.18 | P0=0 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | ss | 5 fF | tree slew | 807.2 | 437.0 | 3.60 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | ss | 10 fF | fast (clk copy) | 193.1 | 276.1 | 2.28 | P0=0 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | ss | 10 fF | tree slew | 807.2 | 448.0 | 3.69 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | ss | 20 fF | fast (clk copy) | 193.3 | 298.2 | 2.46 | P0=0 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | ss | 20 fF | tree slew | 807.2 | 469.1 | 3.87 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | ss | 30 fF (rated) | fast (clk copy) | 193.4 | 319.1 | 2.63 | P0=0 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | ss | 30 fF (rated) | tree slew | 807.2 | 489.8 | 4.04 | P0=0 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | ss | 40 fF | fast (clk copy) | 193.4 | 339.3 | 2.80 | P0=0 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |
| LEV3_CD_X4 | c16 | ss | 40 fF | tree slew | 807.2 | 510.4 | 4.21 | P0=0 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 |

### Slowest output at the rated load (tt)

| cell | load | input edge | slowest output | delay [ps] | delay [FO4] |
|---|---|---|---|---|---|
| LEV1_DOM | 3.04 fF (rated) | clock (operands in precharge) | GG | 764.3 | 9.77 |
| LEV1_DOM_X4 | 30 fF (rated) | clock (operands in precharge) | GG | 406.7 | 5.20 |
| LEV1_CD | 3.26 fF (rated) | clock (operands in precharge) | GG | 615.5 | 7.87 |
| LEV1_CD_X4 | 30 fF (rated) | clock (operands in precharge) | GG | 252.3 | 3.23 |
| LEV2_DOM | 3.04 fF (rated) | fast (clk copy) | GGP | 460.0 | 5.88 |
| LEV2_DOM | 3.04 fF (rated) | tree slew | GGP | 609.4 | 7.79 |
| LEV2_DOM_X4 | 30 fF (rated) | fast (clk copy) | GGG | 201.2 | 2.57 |
| LEV2_DOM_X4 | 30 fF (rated) | tree slew | GGG | 328.7 | 4.20 |
| LEV3_DOM | 3.04 fF (rated) | fast (clk copy) | PP | 483.3 | 6.18 |
| LEV3_DOM | 3.04 fF (rated) | tree slew | PP | 628.6 | 8.04 |
| LEV3_DOM_X4 | 30 fF (rated) | fast (clk copy) | PP | 231.2 | 2.96 |
| LEV3_DOM_X4 | 30 fF (rated) | tree slew | PP | 366.2 | 4.68 |
| LEV3_CD | 3.26 fF (rated) | fast (clk copy) | c16 | 446.6 | 5.71 |
| LEV3_CD | 3.26 fF (rated) | tree slew | c16 | 597.8 | 7.64 |
| LEV3_CD_X4 | 30 fF (rated) | fast (clk copy) | c16 | 199.3 | 2.55 |
| LEV3_CD_X4 | 30 fF (rated) | tree slew | c16 | 295.8 | 3.78 |

## Ratios against the paper

The paper's figures are for its 45 nm 1 V CMOS process (Section 3.3; post-layout, 27 C, 0.8 fF: Section 4); this kit is IHP SG13G2 130 nm at 1.2 V, so absolute ps, fJ and um2 do not compare: compare ratios (new / reference; ours at tt, 0.8 fF; the paper's delays are Monte Carlo means, Section 3.3).

| ratio | quantity | ours | paper |
|---|---|---|---|
| LEV1_CD/LEV1_DOM | delay GP | 0.74 | 0.75 |
| LEV1_CD/LEV1_DOM | delay GG | 0.82 | 0.76 |
| LEV1_CD/LEV1_DOM | slowest output | 0.82 | 0.76 |
| LEV1_CD/LEV1_DOM | energy (total) | 0.53 | 0.43 |
| LEV1_CD/LEV1_DOM | area | 0.67 | 0.51 |
| LEV3_CD/LEV3_DOM | delay PP | 0.83 | 1.21 |
| LEV3_CD/LEV3_DOM | delay c8 | 1.47 | 1.05 |
| LEV3_CD/LEV3_DOM | delay c12 | 1.11 | 1.12 |
| LEV3_CD/LEV3_DOM | delay c16 | 0.99 | 0.58 |
| LEV3_CD/LEV3_DOM | slowest output | 0.93 | 0.81 |
| LEV3_CD/LEV3_DOM | energy (total) | 1.90 | 1.15 |
| LEV3_CD/LEV3_DOM | area | 1.20 | 1.09 |

## Observations

- DOM_OR2: slowest output Z (147.8 ps = 1.9 FO4, 1.7 FO4x at tt)
- DOM_AND2: slowest output Z (184.4 ps = 2.4 FO4, 2.1 FO4x at tt)
- LEV1_DOM: slowest output GG (706.3 ps = 9.0 FO4, 8.0 FO4x at tt)
- LEV1_DOM_X4: slowest output GG (373.6 ps = 4.8 FO4, 4.2 FO4x at tt)
- LEV1_CD: slowest output GG (581.4 ps = 7.4 FO4, 6.6 FO4x at tt)
- LEV1_CD_X4: slowest output GG (201.7 ps = 2.6 FO4, 2.3 FO4x at tt); designed vector of GG 6.8 % faster than the worst vector
- LEV2_DOM: slowest output GGP (411.1 ps = 5.3 FO4, 4.7 FO4x at tt)
- LEV2_DOM_X4: slowest output GGG (167.2 ps = 2.1 FO4, 1.9 FO4x at tt); designed vector of GGP 2.4 % faster than the worst vector
- LEV3_DOM: slowest output PP (429.2 ps = 5.5 FO4, 4.9 FO4x at tt); designed vector of PP 5.8 % faster than the worst vector
- LEV3_DOM_X4: slowest output PP (199.0 ps = 2.5 FO4, 2.3 FO4x at tt); designed vector of PP 3.7 % faster than the worst vector
- LEV3_CD: slowest output c16 (397.3 ps = 5.1 FO4, 4.5 FO4x at tt); designed vector of PP 3.5 % faster than the worst vector
- LEV3_CD_X4: slowest output c16 (157.2 ps = 2.0 FO4, 1.8 FO4x at tt); designed vector of PP 9.0 % faster than the worst vector
- area = width x 3.78 um, width from the prBoundary of out/gds/CELL.gds (the extracted layout; `--area-from-generator` asks shapt.cells.get)

