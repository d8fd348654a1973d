# Cell timing and energy (post-layout, Magic C-only extraction)

Written by `python3 -m shapt.sim.timing --full-loads` (shapt/sim/timing.py, method in its docstring) in 470 s. Corners: tt (mos_tt, 1.2 V, 27 C), ss (mos_ss, 1.08 V, 125 C); every output loaded with 0.8 fF or 0.4 fF.

- Domino cells, one vector per 3 ns cycle (1 ns precharge, 2 ns evaluate): delay = clk 50 % rising at the cell pin (clock through an extracted CLKBUF at its rated load) to output 50 % rising. `delay` is the worst over every input vector that raises the output (`worst vector`; LEV2/LEV3: only vectors with G_i -> P_i, 81 of 256); `designed` is the designed critical vector of shapt.sim.timing.CRITICAL (the one shapt.sim.mc uses). Footed cells get their operands in precharge; footless cells (LEV2_DOM, LEV3_*) get each 1-input as a copy of their own clk pin voltage, so clk->out = input->out.
- Energy per cycle = VDD x the cell's supply charge over one evaluate + the following precharge, mean over all vectors; clk share = E_CLKBUF x C_clk / C_rated with E_CLKBUF the buffer's energy per cycle at its rated load C_rated = 16 x C_in(INV_X1) and C_clk the charge into the cell's clk pin on a rising edge / VDD. E total = cell + clk share. `-`: not measured (a load run on the worst vectors only; `--full-loads` measures all).
- Static cells: input from an ideal ramp through an extracted INV_X1; rise/fall = output edge.
- FO4 = INV_X1 driving 4 INV_X1, its input from an INV_X1 with fan-out 4 (mean of rise and fall).
- ngspice: Gear, reltol=1e-6 (the default 1e-3 put keeper-fought delays 16 % early).

## FO4 of INV_X1

| corner | FO4 [ps] | rise [ps] | fall [ps] |
|---|---|---|---|
| tt | 125.8 | 119.2 | 132.4 |
| ss | 198.8 | 189.5 | 208.2 |

## Static cells

| cell | corner | load | rise [ps] | fall [ps] | rise [FO4] | fall [FO4] | E/cycle [fJ] | area [um2] |
|---|---|---|---|---|---|---|---|---|
| INV_X1 | tt | 0.8 fF | 30.6 | 33.2 | 0.24 | 0.26 | 6.51 | 5.4 |
| INV_X1 | tt | 0.4 fF | 29.0 | 31.7 | 0.23 | 0.25 | 5.82 | 5.4 |
| INV_X1 | ss | 0.8 fF | 50.1 | 54.2 | 0.25 | 0.27 | 5.41 | 5.4 |
| INV_X1 | ss | 0.4 fF | 47.7 | 51.8 | 0.24 | 0.26 | 4.85 | 5.4 |
| INV_X2 | tt | 0.8 fF | 34.8 | 39.3 | 0.28 | 0.31 | 11.08 | 9.1 |
| INV_X2 | tt | 0.4 fF | 33.9 | 38.4 | 0.27 | 0.31 | 10.42 | 9.1 |
| INV_X2 | ss | 0.8 fF | 57.8 | 64.3 | 0.29 | 0.32 | 9.22 | 9.1 |
| INV_X2 | ss | 0.4 fF | 56.4 | 62.8 | 0.28 | 0.32 | 8.68 | 9.1 |
| INV_X4 | tt | 0.8 fF | 43.0 | 50.6 | 0.34 | 0.40 | 19.34 | 14.5 |
| INV_X4 | tt | 0.4 fF | 42.4 | 50.0 | 0.34 | 0.40 | 18.74 | 14.5 |
| INV_X4 | ss | 0.8 fF | 72.9 | 83.1 | 0.37 | 0.42 | 15.76 | 14.5 |
| INV_X4 | ss | 0.4 fF | 72.0 | 82.0 | 0.36 | 0.41 | 15.26 | 14.5 |
| CLKBUF | tt | 0.8 fF | 95.3 | 102.9 | 0.76 | 0.82 | 45.57 | 16.3 |
| CLKBUF | tt | 0.4 fF | 94.7 | 102.3 | 0.75 | 0.81 | 44.98 | 16.3 |
| CLKBUF | ss | 0.8 fF | 154.4 | 162.7 | 0.78 | 0.82 | 36.09 | 16.3 |
| CLKBUF | ss | 0.4 fF | 153.4 | 161.6 | 0.77 | 0.81 | 35.60 | 16.3 |

## Domino cells: critical delay per output (Table I style)

### DOM_OR2

| output | corner | load | delay [ps] | delay [FO4] | designed [ps] | worst vector |
|---|---|---|---|---|---|---|
| Z | tt | 0.8 fF | 176.7 | 1.40 | 176.7 | A=0 B=1 |
| Z | tt | 0.4 fF | 173.7 | 1.38 | 173.6 | A=0 B=1 |
| Z | ss | 0.8 fF | 287.7 | 1.45 | 287.7 | A=1 B=0 |
| Z | ss | 0.4 fF | 282.9 | 1.42 | 282.9 | A=0 B=1 |

Designed critical vectors: Z: A=1 B=0

### DOM_AND2

| output | corner | load | delay [ps] | delay [FO4] | designed [ps] | worst vector |
|---|---|---|---|---|---|---|
| Z | tt | 0.8 fF | 214.4 | 1.70 | 214.4 | A=1 B=1 |
| Z | tt | 0.4 fF | 210.6 | 1.67 | 210.6 | A=1 B=1 |
| Z | ss | 0.8 fF | 347.5 | 1.75 | 347.5 | A=1 B=1 |
| Z | ss | 0.4 fF | 341.7 | 1.72 | 341.7 | A=1 B=1 |

Designed critical vectors: Z: A=1 B=1

### LEV1_DOM (paper: Conv_Dom)

| output | corner | load | delay [ps] | delay [FO4] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|
| GP | tt | 0.8 fF | 820.6 | 6.52 | 808.1 | a0=0 a1=1 a2=1 a3=0 b0=1 b1=0 b2=1 b3=1 | 49.36 | 3.89 |
| GP | tt | 0.4 fF | 810.0 | 6.44 | 797.8 | a0=0 a1=1 a2=1 a3=0 b0=1 b1=0 b2=1 b3=1 | | |
| GP | ss | 0.8 fF | 1294.0 | 6.51 | 1276.2 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=1 b3=0 | | |
| GP | ss | 0.4 fF | 1278.1 | 6.43 | 1261.1 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=1 b3=0 | | |
| GG | tt | 0.8 fF | 756.6 | 6.01 | 746.5 | a0=1 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 | 66.91 | 5.14 |
| GG | tt | 0.4 fF | 739.2 | 5.88 | 735.5 | a0=1 a1=1 a2=0 a3=0 b0=1 b1=0 b2=1 b3=1 | | |
| GG | ss | 0.8 fF | 1189.2 | 5.98 | 1173.8 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 | | |
| GG | ss | 0.4 fF | 1164.3 | 5.86 | 1157.5 | a0=1 a1=1 a2=1 a3=0 b0=1 b1=0 b2=0 b3=1 | | |

Designed critical vectors: GP: a0=0 b0=1 a1=1 b1=0 a2=1 b2=0 a3=0 b3=1; GG: a0=1 b0=1 a1=0 b1=1 a2=0 b2=1 a3=0 b3=1

### LEV1_CD (paper: New_CD)

| output | corner | load | delay [ps] | delay [FO4] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|
| GP | tt | 0.8 fF | 580.1 | 4.61 | 580.1 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 | 37.2 | 2.81 |
| GP | tt | 0.4 fF | 571.6 | 4.54 | 571.6 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 | | |
| GP | ss | 0.8 fF | 962.1 | 4.84 | 962.1 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 | | |
| GP | ss | 0.4 fF | 948.1 | 4.77 | 948.1 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 | | |
| GG | tt | 0.8 fF | 740.5 | 5.89 | 740.5 | a0=0 a1=0 a2=1 a3=1 b0=0 b1=1 b2=1 b3=0 | 51.1 | 3.84 |
| GG | tt | 0.4 fF | 734.6 | 5.84 | 734.5 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=1 b3=0 | | |
| GG | ss | 0.8 fF | 1194.8 | 6.01 | 1194.8 | a0=0 a1=0 a2=1 a3=1 b0=0 b1=1 b2=1 b3=0 | | |
| GG | ss | 0.4 fF | 1183.7 | 5.95 | 1183.1 | a0=0 a1=0 a2=1 a3=1 b0=0 b1=0 b2=1 b3=0 | | |

Designed critical vectors: GP: a0=0 b0=1 a1=0 b1=1 a2=1 b2=0 a3=0 b3=1; GG: a0=0 b0=0 a1=0 b1=1 a2=1 b2=1 a3=1 b3=0

### LEV2_DOM (paper: Conv_Dom)

| output | corner | load | delay [ps] | delay [FO4] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|
| GGP | tt | 0.8 fF | 502.7 | 4.00 | 498.6 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 | 31.37 | 2.92 |
| GGP | tt | 0.4 fF | 492.4 | 3.91 | 488.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
| GGP | ss | 0.8 fF | 777.4 | 3.91 | 770.5 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
| GGP | ss | 0.4 fF | 762.1 | 3.83 | 755.5 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
| GGG | tt | 0.8 fF | 468.4 | 3.72 | 468.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | 37.89 | 3.26 |
| GGG | tt | 0.4 fF | 457.4 | 3.64 | 457.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| GGG | ss | 0.8 fF | 721.0 | 3.63 | 721.0 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| GGG | ss | 0.4 fF | 705.1 | 3.55 | 705.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |

Designed critical vectors: GGP: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; GGG: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0

### LEV3_DOM (paper: Conv_Dom)

| output | corner | load | delay [ps] | delay [FO4] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|
| PP | tt | 0.8 fF | 528.5 | 4.20 | 524.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | 29.69 | 2.73 |
| PP | tt | 0.4 fF | 518.0 | 4.12 | 513.8 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | | |
| PP | ss | 0.8 fF | 820.4 | 4.13 | 811.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | | |
| PP | ss | 0.4 fF | 804.6 | 4.05 | 795.9 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | | |
| c8 | tt | 0.8 fF | 332.3 | 2.64 | 330.8 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | 30.75 | 2.77 |
| c8 | tt | 0.4 fF | 326.5 | 2.60 | 325.0 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | | |
| c8 | ss | 0.8 fF | 536.1 | 2.70 | 533.9 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
| c8 | ss | 0.4 fF | 527.4 | 2.65 | 525.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | | |
| c12 | tt | 0.8 fF | 448.9 | 3.57 | 448.9 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | 51.03 | 4.3 |
| c12 | tt | 0.4 fF | 441.4 | 3.51 | 441.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c12 | ss | 0.8 fF | 718.0 | 3.61 | 717.8 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c12 | ss | 0.4 fF | 706.5 | 3.55 | 706.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c16 | tt | 0.8 fF | 481.6 | 3.83 | 481.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | 70.22 | 5.47 |
| c16 | tt | 0.4 fF | 471.1 | 3.74 | 471.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | ss | 0.8 fF | 742.5 | 3.73 | 742.5 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | ss | 0.4 fF | 726.5 | 3.65 | 726.5 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |

Designed critical vectors: PP: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; c8: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; c12: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; c16: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0

### LEV3_CD (paper: Conv_CD)

| output | corner | load | delay [ps] | delay [FO4] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|
| PP | tt | 0.8 fF | 487.3 | 3.87 | 462.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=1 | 35.92 | 2.75 |
| PP | tt | 0.4 fF | 480.7 | 3.82 | 454.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=1 G3=1 | | |
| PP | ss | 0.8 fF | 805.6 | 4.05 | 766.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 | | |
| PP | ss | 0.4 fF | 792.8 | 3.99 | 753.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=1 G2=0 G3=0 | | |
| c8 | tt | 0.8 fF | 563.2 | 4.48 | 552.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | 32.2 | 2.56 |
| c8 | tt | 0.4 fF | 558.1 | 4.44 | 545.8 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | | |
| c8 | ss | 0.8 fF | 929.5 | 4.67 | 905.8 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | | |
| c8 | ss | 0.4 fF | 921.5 | 4.63 | 895.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | | |
| c12 | tt | 0.8 fF | 758.9 | 6.03 | 758.9 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | 57.17 | 4.27 |
| c12 | tt | 0.4 fF | 746.4 | 5.93 | 746.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c12 | ss | 0.8 fF | 1249.7 | 6.28 | 1249.7 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c12 | ss | 0.4 fF | 1229.6 | 6.18 | 1229.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c16 | tt | 0.8 fF | 507.5 | 4.03 | 507.5 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | 40.62 | 2.84 |
| c16 | tt | 0.4 fF | 498.6 | 3.96 | 498.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | ss | 0.8 fF | 829.4 | 4.17 | 829.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | ss | 0.4 fF | 815.5 | 4.10 | 815.5 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |

Designed critical vectors: PP: P0=1 G0=0 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; c8: P0=1 G0=1 P1=1 G1=0 P2=1 G2=1 P3=1 G3=1; c12: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=1; c16: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0

## Domino cells: energy per cycle and area (Table II style)

| cell | corner | load | E cell [fJ] | clk share [fJ] | E total [fJ] | C_clk [fF] | E CLKBUF [fJ] | vectors | area [um2] | paper mu_E [fJ] | paper area [um2] |
|---|---|---|---|---|---|---|---|---|---|---|---|
| DOM_OR2 | tt | 0.8 fF | 18.28 | 7.34 | 25.62 | 3.77 | 190.74 | 4 | 14.5 |  |  |
| DOM_OR2 | tt | 0.4 fF | 17.73 | 7.34 | 25.07 | 3.77 | 190.74 | 4 | 14.5 |  |  |
| DOM_OR2 | ss | 0.8 fF | 14.45 | 5.76 | 20.21 | 3.64 | 150.23 | 4 | 14.5 |  |  |
| DOM_OR2 | ss | 0.4 fF | 14.01 | 5.76 | 19.77 | 3.64 | 150.23 | 4 | 14.5 |  |  |
| DOM_AND2 | tt | 0.8 fF | 6.35 | 7.13 | 13.47 | 3.67 | 190.01 | 4 | 14.5 |  |  |
| DOM_AND2 | tt | 0.4 fF | 6.16 | 7.13 | 13.28 | 3.67 | 190.02 | 4 | 14.5 |  |  |
| DOM_AND2 | ss | 0.8 fF | 4.96 | 5.59 | 10.55 | 3.54 | 149.67 | 4 | 14.5 |  |  |
| DOM_AND2 | ss | 0.4 fF | 4.81 | 5.59 | 10.40 | 3.54 | 149.67 | 4 | 14.5 |  |  |
| LEV1_DOM | tt | 0.8 fF | 140.45 | 58.89 | 199.33 | 30.23 | 190.80 | 256 | 156.0 | 32.37 | 28.6 |
| LEV1_DOM | tt | 0.4 fF | 139.73 | 58.89 | 198.61 | 30.23 | 190.79 | 256 | 156.0 |  |  |
| LEV1_DOM | ss | 0.8 fF | 108.95 | 46.50 | 155.45 | 29.40 | 150.09 | 256 | 156.0 |  |  |
| LEV1_DOM | ss | 0.4 fF | 108.39 | 46.50 | 154.89 | 29.40 | 150.09 | 256 | 156.0 |  |  |
| LEV1_CD | tt | 0.8 fF | 80.65 | 32.80 | 113.45 | 16.68 | 192.56 | 256 | 107.0 | 13.78 | 14.6 |
| LEV1_CD | tt | 0.4 fF | 80.20 | 32.80 | 113.00 | 16.68 | 192.55 | 256 | 107.0 |  |  |
| LEV1_CD | ss | 0.8 fF | 63.39 | 25.93 | 89.33 | 16.24 | 151.55 | 256 | 107.0 |  |  |
| LEV1_CD | ss | 0.4 fF | 63.02 | 25.94 | 88.96 | 16.24 | 151.55 | 256 | 107.0 |  |  |
| LEV2_DOM | tt | 0.8 fF | 16.56 | 6.89 | 23.44 | 3.56 | 189.27 | 81 | 52.6 | 7.68 | 6.6 |
| LEV2_DOM | tt | 0.4 fF | 15.95 | 6.89 | 22.84 | 3.56 | 189.26 | 81 | 52.6 |  |  |
| LEV2_DOM | ss | 0.8 fF | 12.74 | 5.49 | 18.24 | 3.50 | 149.09 | 81 | 52.6 |  |  |
| LEV2_DOM | ss | 0.4 fF | 12.28 | 5.49 | 17.77 | 3.50 | 149.09 | 81 | 52.6 |  |  |
| LEV3_DOM | tt | 0.8 fF | 42.34 | 16.12 | 58.45 | 8.34 | 189.28 | 81 | 87.1 | 15.16 | 12.2 |
| LEV3_DOM | tt | 0.4 fF | 41.01 | 16.11 | 57.12 | 8.34 | 189.27 | 81 | 87.1 |  |  |
| LEV3_DOM | ss | 0.8 fF | 33.04 | 12.88 | 45.93 | 8.20 | 149.08 | 81 | 87.1 |  |  |
| LEV3_DOM | ss | 0.4 fF | 32.02 | 12.88 | 44.90 | 8.20 | 149.08 | 81 | 87.1 |  |  |
| LEV3_CD | tt | 0.8 fF | 72.95 | 18.90 | 91.85 | 9.69 | 191.11 | 81 | 94.3 | 17.49 | 13.3 |
| LEV3_CD | tt | 0.4 fF | 71.88 | 18.90 | 90.78 | 9.69 | 191.09 | 81 | 94.3 |  |  |
| LEV3_CD | ss | 0.8 fF | 58.71 | 15.14 | 73.85 | 9.55 | 150.56 | 81 | 94.3 |  |  |
| LEV3_CD | ss | 0.4 fF | 57.85 | 15.14 | 72.99 | 9.55 | 150.55 | 81 | 94.3 |  |  |

## Ratios against the paper

The paper is ST 45 nm at 1 V (post-layout, 27 C, 0.8 fF); this kit is IHP SG13G2 130 nm at 1.2 V, so absolute ps, fJ and um2 do not compare: compare ratios (new / reference; ours at tt, 0.8 fF; the paper's delays are Monte Carlo means).

| ratio | quantity | ours | paper |
|---|---|---|---|
| LEV1_CD/LEV1_DOM | delay GP | 0.71 | 0.75 |
| LEV1_CD/LEV1_DOM | delay GG | 0.98 | 0.76 |
| LEV1_CD/LEV1_DOM | slowest output | 0.90 | 0.76 |
| LEV1_CD/LEV1_DOM | energy (total) | 0.57 | 0.43 |
| LEV1_CD/LEV1_DOM | area | 0.69 | 0.51 |
| LEV3_CD/LEV3_DOM | delay PP | 0.92 | 1.21 |
| LEV3_CD/LEV3_DOM | delay c8 | 1.69 | 1.05 |
| LEV3_CD/LEV3_DOM | delay c12 | 1.69 | 1.12 |
| LEV3_CD/LEV3_DOM | delay c16 | 1.05 | 0.58 |
| LEV3_CD/LEV3_DOM | slowest output | 1.44 | 0.81 |
| LEV3_CD/LEV3_DOM | energy (total) | 1.57 | 1.15 |
| LEV3_CD/LEV3_DOM | area | 1.08 | 1.09 |

## Observations

- DOM_OR2: slowest output Z (176.7 ps = 1.4 FO4 at tt)
- DOM_AND2: slowest output Z (214.4 ps = 1.7 FO4 at tt)
- LEV1_DOM: slowest output GP (820.6 ps = 6.5 FO4 at tt)
- LEV1_CD: slowest output GG (740.5 ps = 5.9 FO4 at tt)
- LEV2_DOM: slowest output GGP (502.7 ps = 4.0 FO4 at tt)
- LEV3_DOM: slowest output PP (528.5 ps = 4.2 FO4 at tt)
- LEV3_CD: slowest output c12 (758.9 ps = 6.0 FO4 at tt); designed vector of PP 5.1 % faster than the worst vector
- area = width x 3.78 um, width from the prBoundary of out/gds/CELL.gds (the extracted layout; `--area-from-generator` asks shapt.cells.get)

