# Cell timing and energy (post-layout, Magic C-only extraction)

Written by `python3 -m shapt.sim.timing --full-loads -j 2` (shapt/sim/timing.py, method in its docstring) in 463 s. Corners: tt (mos_tt, 1.2 V, 27 C), ss (mos_ss, 1.08 V, 125 C); every output loaded with 0.8 fF or 0.4 fF.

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
| tt | 129.9 | 125.8 | 134.0 | 78.2 | 88.1 | 1.47 |
| ss | 205.4 | 199.7 | 211.1 | 121.3 | 137.4 | 1.49 |

## Static cells

| cell | corner | load | rise [ps] | fall [ps] | rise [FO4] | fall [FO4] | rise [FO4x] | fall [FO4x] | E/cycle [fJ] | area [um2] |
|---|---|---|---|---|---|---|---|---|---|---|
| INV_X1 | tt | 0.8 fF | 30.6 | 33.2 | 0.39 | 0.42 | 0.35 | 0.38 | 6.51 | 5.4 |
| INV_X1 | tt | 0.4 fF | 29.0 | 31.7 | 0.37 | 0.40 | 0.33 | 0.36 | 5.82 | 5.4 |
| INV_X1 | ss | 0.8 fF | 50.1 | 54.2 | 0.41 | 0.45 | 0.36 | 0.39 | 5.41 | 5.4 |
| INV_X1 | ss | 0.4 fF | 47.7 | 51.8 | 0.39 | 0.43 | 0.35 | 0.38 | 4.85 | 5.4 |
| INV_X2 | tt | 0.8 fF | 34.8 | 39.3 | 0.44 | 0.50 | 0.39 | 0.45 | 11.08 | 9.1 |
| INV_X2 | tt | 0.4 fF | 33.9 | 38.4 | 0.43 | 0.49 | 0.38 | 0.44 | 10.42 | 9.1 |
| INV_X2 | ss | 0.8 fF | 57.8 | 64.3 | 0.48 | 0.53 | 0.42 | 0.47 | 9.22 | 9.1 |
| INV_X2 | ss | 0.4 fF | 56.4 | 62.8 | 0.47 | 0.52 | 0.41 | 0.46 | 8.68 | 9.1 |
| INV_X4 | tt | 0.8 fF | 43.0 | 50.6 | 0.55 | 0.65 | 0.49 | 0.57 | 19.34 | 14.5 |
| INV_X4 | tt | 0.4 fF | 42.4 | 50.0 | 0.54 | 0.64 | 0.48 | 0.57 | 18.74 | 14.5 |
| INV_X4 | ss | 0.8 fF | 72.9 | 83.1 | 0.60 | 0.68 | 0.53 | 0.60 | 15.76 | 14.5 |
| INV_X4 | ss | 0.4 fF | 72.0 | 82.0 | 0.59 | 0.68 | 0.52 | 0.60 | 15.26 | 14.5 |
| CLKBUF | tt | 0.8 fF | 95.3 | 102.9 | 1.22 | 1.32 | 1.08 | 1.17 | 45.57 | 16.3 |
| CLKBUF | tt | 0.4 fF | 94.7 | 102.3 | 1.21 | 1.31 | 1.07 | 1.16 | 44.98 | 16.3 |
| CLKBUF | ss | 0.8 fF | 154.4 | 162.7 | 1.27 | 1.34 | 1.12 | 1.18 | 36.09 | 16.3 |
| CLKBUF | ss | 0.4 fF | 153.4 | 161.6 | 1.26 | 1.33 | 1.12 | 1.18 | 35.60 | 16.3 |

## Domino cells: critical delay per output (as the paper's Table I, Section 4)

### DOM_OR2

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector |
|---|---|---|---|---|---|---|---|
| Z | tt | 0.8 fF | 176.7 | 2.26 | 2.01 | 176.7 | A=0 B=1 |
| Z | tt | 0.4 fF | 173.7 | 2.22 | 1.97 | 173.6 | A=0 B=1 |
| Z | ss | 0.8 fF | 287.7 | 2.37 | 2.09 | 287.7 | A=1 B=0 |
| Z | ss | 0.4 fF | 282.9 | 2.33 | 2.06 | 282.9 | A=0 B=1 |

Designed critical vectors: Z: A=1 B=0

### DOM_AND2

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector |
|---|---|---|---|---|---|---|---|
| Z | tt | 0.8 fF | 214.4 | 2.74 | 2.43 | 214.4 | A=1 B=1 |
| Z | tt | 0.4 fF | 210.6 | 2.69 | 2.39 | 210.6 | A=1 B=1 |
| Z | ss | 0.8 fF | 347.5 | 2.87 | 2.53 | 347.5 | A=1 B=1 |
| Z | ss | 0.4 fF | 341.7 | 2.82 | 2.49 | 341.7 | A=1 B=1 |

Designed critical vectors: Z: A=1 B=1

### LEV1_DOM (paper: Conv_Dom)

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|---|
| GP | tt | 0.8 fF | 820.6 | 10.49 | 9.31 | 807.8 | a0=0 a1=1 a2=1 a3=0 b0=1 b1=0 b2=1 b3=1 | 49.36 | 3.89 |
| GP | tt | 0.4 fF | 810.1 | 10.36 | 9.19 | 797.7 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=1 b3=0 | | |
| GP | ss | 0.8 fF | 1293.5 | 10.66 | 9.41 | 1276.5 | a0=0 a1=1 a2=1 a3=0 b0=1 b1=0 b2=1 b3=1 | | |
| GP | ss | 0.4 fF | 1277.7 | 10.53 | 9.30 | 1261.1 | a0=0 a1=1 a2=1 a3=0 b0=1 b1=0 b2=1 b3=1 | | |
| GG | tt | 0.8 fF | 750.0 | 9.59 | 8.51 | 746.4 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 | 66.91 | 5.14 |
| GG | tt | 0.4 fF | 745.5 | 9.53 | 8.46 | 735.5 | a0=1 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=0 | | |
| GG | ss | 0.8 fF | 1181.1 | 9.74 | 8.59 | 1174.1 | a0=1 a1=1 a2=1 a3=0 b0=1 b1=0 b2=0 b3=1 | | |
| GG | ss | 0.4 fF | 1165.2 | 9.61 | 8.48 | 1157.6 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 | | |

Designed critical vectors: GP: a0=0 b0=1 a1=1 b1=0 a2=1 b2=0 a3=0 b3=1; GG: a0=1 b0=1 a1=0 b1=1 a2=0 b2=1 a3=0 b3=1

### LEV1_CD (paper: New_CD)

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|---|
| GP | tt | 0.8 fF | 580.1 | 7.42 | 6.58 | 580.1 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 | 37.2 | 2.81 |
| GP | tt | 0.4 fF | 571.6 | 7.31 | 6.49 | 571.6 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 | | |
| GP | ss | 0.8 fF | 962.1 | 7.93 | 7.00 | 962.1 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 | | |
| GP | ss | 0.4 fF | 948.0 | 7.82 | 6.90 | 948.0 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 | | |
| GG | tt | 0.8 fF | 740.6 | 9.47 | 8.40 | 740.6 | a0=0 a1=0 a2=1 a3=1 b0=0 b1=1 b2=1 b3=0 | 51.1 | 3.84 |
| GG | tt | 0.4 fF | 734.7 | 9.39 | 8.34 | 734.7 | a0=0 a1=0 a2=1 a3=1 b0=0 b1=1 b2=1 b3=0 | | |
| GG | ss | 0.8 fF | 1194.7 | 9.85 | 8.69 | 1194.4 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=0 b2=1 b3=0 | | |
| GG | ss | 0.4 fF | 1183.6 | 9.76 | 8.61 | 1183.2 | a0=0 a1=0 a2=1 a3=1 b0=0 b1=0 b2=1 b3=0 | | |

Designed critical vectors: GP: a0=0 b0=1 a1=0 b1=1 a2=1 b2=0 a3=0 b3=1; GG: a0=0 b0=0 a1=0 b1=1 a2=1 b2=1 a3=1 b3=0

### LEV2_DOM (paper: Conv_Dom)

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|---|
| GGP | tt | 0.8 fF | 502.5 | 6.42 | 5.70 | 498.6 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 | 31.37 | 2.92 |
| GGP | tt | 0.4 fF | 492.4 | 6.30 | 5.59 | 488.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
| GGP | ss | 0.8 fF | 777.5 | 6.41 | 5.66 | 769.9 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
| GGP | ss | 0.4 fF | 762.1 | 6.28 | 5.54 | 755.5 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
| GGG | tt | 0.8 fF | 468.4 | 5.99 | 5.32 | 468.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | 37.89 | 3.26 |
| GGG | tt | 0.4 fF | 457.4 | 5.85 | 5.19 | 457.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| GGG | ss | 0.8 fF | 720.4 | 5.94 | 5.24 | 720.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| GGG | ss | 0.4 fF | 705.1 | 5.81 | 5.13 | 705.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |

Designed critical vectors: GGP: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; GGG: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0

### LEV3_DOM (paper: Conv_Dom)

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|---|
| PP | tt | 0.8 fF | 528.5 | 6.76 | 6.00 | 524.0 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | 29.69 | 2.73 |
| PP | tt | 0.4 fF | 518.0 | 6.62 | 5.88 | 513.8 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | | |
| PP | ss | 0.8 fF | 820.4 | 6.76 | 5.97 | 811.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | | |
| PP | ss | 0.4 fF | 804.6 | 6.63 | 5.85 | 795.9 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | | |
| c8 | tt | 0.8 fF | 332.3 | 4.25 | 3.77 | 330.8 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | 30.75 | 2.77 |
| c8 | tt | 0.4 fF | 326.5 | 4.17 | 3.71 | 325.0 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | | |
| c8 | ss | 0.8 fF | 536.1 | 4.42 | 3.90 | 533.8 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
| c8 | ss | 0.4 fF | 527.4 | 4.35 | 3.84 | 525.0 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
| c12 | tt | 0.8 fF | 448.9 | 5.74 | 5.09 | 448.9 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | 51.03 | 4.3 |
| c12 | tt | 0.4 fF | 441.4 | 5.64 | 5.01 | 441.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c12 | ss | 0.8 fF | 718.0 | 5.92 | 5.22 | 717.8 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c12 | ss | 0.4 fF | 706.5 | 5.82 | 5.14 | 706.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c16 | tt | 0.8 fF | 481.6 | 6.16 | 5.47 | 481.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | 70.22 | 5.47 |
| c16 | tt | 0.4 fF | 471.1 | 6.02 | 5.35 | 471.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | ss | 0.8 fF | 742.5 | 6.12 | 5.40 | 742.5 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | ss | 0.4 fF | 726.5 | 5.99 | 5.29 | 726.5 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |

Designed critical vectors: PP: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; c8: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; c12: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; c16: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0

### LEV3_CD (paper: Conv_CD)

| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|---|
| PP | tt | 0.8 fF | 487.3 | 6.23 | 5.53 | 462.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=1 | 35.92 | 2.75 |
| PP | tt | 0.4 fF | 480.7 | 6.14 | 5.45 | 454.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=1 | | |
| PP | ss | 0.8 fF | 805.6 | 6.64 | 5.86 | 766.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 | | |
| PP | ss | 0.4 fF | 792.9 | 6.54 | 5.77 | 753.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 | | |
| c8 | tt | 0.8 fF | 563.2 | 7.20 | 6.39 | 552.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | 32.2 | 2.56 |
| c8 | tt | 0.4 fF | 558.1 | 7.14 | 6.33 | 545.8 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | | |
| c8 | ss | 0.8 fF | 929.5 | 7.66 | 6.76 | 905.8 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | | |
| c8 | ss | 0.4 fF | 921.5 | 7.60 | 6.70 | 895.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | | |
| c12 | tt | 0.8 fF | 758.8 | 9.70 | 8.61 | 758.8 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | 57.17 | 4.27 |
| c12 | tt | 0.4 fF | 746.4 | 9.54 | 8.47 | 746.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c12 | ss | 0.8 fF | 1249.7 | 10.30 | 9.09 | 1249.7 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c12 | ss | 0.4 fF | 1229.6 | 10.14 | 8.95 | 1229.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c16 | tt | 0.8 fF | 507.5 | 6.49 | 5.76 | 507.5 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | 40.62 | 2.84 |
| c16 | tt | 0.4 fF | 498.6 | 6.37 | 5.66 | 498.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | ss | 0.8 fF | 829.4 | 6.84 | 6.03 | 829.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | ss | 0.4 fF | 815.5 | 6.72 | 5.93 | 815.5 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |

Designed critical vectors: PP: P0=1 G0=0 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; c8: P0=1 G0=1 P1=1 G1=0 P2=1 G2=1 P3=1 G3=1; c12: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=1; c16: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0

## Domino cells: energy per cycle and area (as the paper's Table II, Section 4)

| cell | corner | load | E cell [fJ] | clk share [fJ] | E total [fJ] | C_clk [fF] | E CLKBUF [fJ] | vectors | area [um2] | paper mu_E [fJ] | paper area [um2] |
|---|---|---|---|---|---|---|---|---|---|---|---|
| DOM_OR2 | tt | 0.8 fF | 18.28 | 7.34 | 25.62 | 3.77 | 190.74 | 4 | 14.5 |  |  |
| DOM_OR2 | tt | 0.4 fF | 17.73 | 7.34 | 25.07 | 3.77 | 190.74 | 4 | 14.5 |  |  |
| DOM_OR2 | ss | 0.8 fF | 14.45 | 5.76 | 20.21 | 3.64 | 150.23 | 4 | 14.5 |  |  |
| DOM_OR2 | ss | 0.4 fF | 14.01 | 5.76 | 19.77 | 3.64 | 150.23 | 4 | 14.5 |  |  |
| DOM_AND2 | tt | 0.8 fF | 6.35 | 7.13 | 13.47 | 3.67 | 190.01 | 4 | 14.5 |  |  |
| DOM_AND2 | tt | 0.4 fF | 6.16 | 7.13 | 13.28 | 3.67 | 190.01 | 4 | 14.5 |  |  |
| DOM_AND2 | ss | 0.8 fF | 4.96 | 5.59 | 10.55 | 3.54 | 149.67 | 4 | 14.5 |  |  |
| DOM_AND2 | ss | 0.4 fF | 4.81 | 5.59 | 10.40 | 3.54 | 149.67 | 4 | 14.5 |  |  |
| LEV1_DOM | tt | 0.8 fF | 140.45 | 58.89 | 199.33 | 30.23 | 190.80 | 256 | 156.0 | 32.37 | 28.6 |
| LEV1_DOM | tt | 0.4 fF | 139.72 | 58.89 | 198.61 | 30.23 | 190.80 | 256 | 156.0 |  |  |
| LEV1_DOM | ss | 0.8 fF | 108.94 | 46.50 | 155.45 | 29.40 | 150.09 | 256 | 156.0 |  |  |
| LEV1_DOM | ss | 0.4 fF | 108.39 | 46.50 | 154.89 | 29.40 | 150.09 | 256 | 156.0 |  |  |
| LEV1_CD | tt | 0.8 fF | 80.65 | 32.80 | 113.45 | 16.68 | 192.56 | 256 | 107.0 | 13.78 | 14.6 |
| LEV1_CD | tt | 0.4 fF | 80.20 | 32.80 | 113.00 | 16.68 | 192.55 | 256 | 107.0 |  |  |
| LEV1_CD | ss | 0.8 fF | 63.39 | 25.93 | 89.33 | 16.24 | 151.55 | 256 | 107.0 |  |  |
| LEV1_CD | ss | 0.4 fF | 63.02 | 25.93 | 88.96 | 16.24 | 151.55 | 256 | 107.0 |  |  |
| LEV2_DOM | tt | 0.8 fF | 16.56 | 6.89 | 23.44 | 3.56 | 189.27 | 81 | 52.6 | 7.68 | 6.6 |
| LEV2_DOM | tt | 0.4 fF | 15.95 | 6.89 | 22.84 | 3.56 | 189.26 | 81 | 52.6 |  |  |
| LEV2_DOM | ss | 0.8 fF | 12.75 | 5.49 | 18.24 | 3.50 | 149.09 | 81 | 52.6 |  |  |
| LEV2_DOM | ss | 0.4 fF | 12.28 | 5.49 | 17.77 | 3.50 | 149.09 | 81 | 52.6 |  |  |
| LEV3_DOM | tt | 0.8 fF | 42.33 | 16.12 | 58.45 | 8.34 | 189.28 | 81 | 87.1 | 15.16 | 12.2 |
| LEV3_DOM | tt | 0.4 fF | 41.01 | 16.11 | 57.12 | 8.34 | 189.27 | 81 | 87.1 |  |  |
| LEV3_DOM | ss | 0.8 fF | 33.04 | 12.88 | 45.92 | 8.20 | 149.08 | 81 | 87.1 |  |  |
| LEV3_DOM | ss | 0.4 fF | 32.02 | 12.88 | 44.90 | 8.20 | 149.08 | 81 | 87.1 |  |  |
| LEV3_CD | tt | 0.8 fF | 72.95 | 18.90 | 91.85 | 9.69 | 191.11 | 81 | 94.3 | 17.49 | 13.3 |
| LEV3_CD | tt | 0.4 fF | 71.88 | 18.90 | 90.78 | 9.69 | 191.09 | 81 | 94.3 |  |  |
| LEV3_CD | ss | 0.8 fF | 58.71 | 15.14 | 73.85 | 9.55 | 150.56 | 81 | 94.3 |  |  |
| LEV3_CD | ss | 0.4 fF | 57.85 | 15.14 | 72.99 | 9.55 | 150.54 | 81 | 94.3 |  |  |

## Ratios against the paper

The paper's figures are for its 45 nm 1 V CMOS process (Section 3.3; post-layout, 27 C, 0.8 fF: Section 4); this kit is IHP SG13G2 130 nm at 1.2 V, so absolute ps, fJ and um2 do not compare: compare ratios (new / reference; ours at tt, 0.8 fF; the paper's delays are Monte Carlo means, Section 3.3).

| ratio | quantity | ours | paper |
|---|---|---|---|
| LEV1_CD/LEV1_DOM | delay GP | 0.71 | 0.75 |
| LEV1_CD/LEV1_DOM | delay GG | 0.99 | 0.76 |
| LEV1_CD/LEV1_DOM | slowest output | 0.90 | 0.76 |
| LEV1_CD/LEV1_DOM | energy (total) | 0.57 | 0.43 |
| LEV1_CD/LEV1_DOM | area | 0.69 | 0.51 |
| LEV3_CD/LEV3_DOM | delay PP | 0.92 | 1.21 |
| LEV3_CD/LEV3_DOM | delay c8 | 1.70 | 1.05 |
| LEV3_CD/LEV3_DOM | delay c12 | 1.69 | 1.12 |
| LEV3_CD/LEV3_DOM | delay c16 | 1.05 | 0.58 |
| LEV3_CD/LEV3_DOM | slowest output | 1.44 | 0.81 |
| LEV3_CD/LEV3_DOM | energy (total) | 1.57 | 1.15 |
| LEV3_CD/LEV3_DOM | area | 1.08 | 1.09 |

## Observations

- DOM_OR2: slowest output Z (176.7 ps = 2.3 FO4, 2.0 FO4x at tt)
- DOM_AND2: slowest output Z (214.4 ps = 2.7 FO4, 2.4 FO4x at tt)
- LEV1_DOM: slowest output GP (820.6 ps = 10.5 FO4, 9.3 FO4x at tt)
- LEV1_CD: slowest output GG (740.6 ps = 9.5 FO4, 8.4 FO4x at tt)
- LEV2_DOM: slowest output GGP (502.5 ps = 6.4 FO4, 5.7 FO4x at tt)
- LEV3_DOM: slowest output PP (528.5 ps = 6.8 FO4, 6.0 FO4x at tt)
- LEV3_CD: slowest output c12 (758.8 ps = 9.7 FO4, 8.6 FO4x at tt); designed vector of PP 5.1 % faster than the worst vector
- area = width x 3.78 um, width from the prBoundary of out/gds/CELL.gds (the extracted layout; `--area-from-generator` asks shapt.cells.get)

