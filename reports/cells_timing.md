# Cell timing and energy (post-layout, Magic C-only extraction)

Written by `python3 -m shapt.sim.timing --full-loads` (shapt/sim/timing.py, method in its docstring) in 137 s. Corners: tt (mos_tt, 1.2 V, 27 C), ss (mos_ss, 1.08 V, 125 C); every output loaded with 0.8 fF or 0.4 fF.

- Domino cells, one vector per 3 ns cycle (1 ns precharge, 2 ns evaluate): delay = clk 50 % rising at the cell pin (clock through an extracted CLKBUF at its rated load) to output 50 % rising. `delay` is the worst over every input vector that raises the output (`worst vector`; LEV2/LEV3: only vectors with G_i -> P_i, 81 of 256); `designed` is the designed critical vector of shapt.sim.timing.CRITICAL (the one shapt.sim.mc uses). Footed cells get their operands in precharge; footless cells (LEV2_DOM, LEV3_*) get each 1-input as a copy of their own clk pin voltage, so clk->out = input->out.
- Energy per cycle = VDD x the cell's supply charge over one evaluate + the following precharge, mean over all vectors; clk share = E_CLKBUF x C_clk / C_rated with E_CLKBUF the buffer's energy per cycle at its rated load C_rated = 16 x C_in(INV_X1) and C_clk the charge into the cell's clk pin on a rising edge / VDD. E total = cell + clk share. `-`: not measured (a load run on the worst vectors only; `--full-loads` measures all).
- Static cells: input from an ideal ramp through an extracted INV_X1; rise/fall = output edge.
- FO4 = INV_X1 driving 4 INV_X1, its input from an INV_X1 with fan-out 4 (mean of rise and fall).
- ngspice: Gear, reltol=1e-6 (the default 1e-3 put keeper-fought delays 16 % early).

## FO4 of INV_X1

| corner | FO4 [ps] | rise [ps] | fall [ps] |
|---|---|---|---|
| tt | 119.8 | 113.6 | 125.9 |
| ss | 189.0 | 180.3 | 197.7 |

## Static cells

| cell | corner | load | rise [ps] | fall [ps] | rise [FO4] | fall [FO4] | E/cycle [fJ] | area [um2] |
|---|---|---|---|---|---|---|---|---|
| INV_X1 | tt | 0.8 fF | 29.0 | 31.5 | 0.24 | 0.26 | 6.21 | 5.4 |
| INV_X1 | tt | 0.4 fF | 27.5 | 30.0 | 0.23 | 0.25 | 5.52 | 5.4 |
| INV_X1 | ss | 0.8 fF | 47.6 | 51.5 | 0.25 | 0.27 | 5.16 | 5.4 |
| INV_X1 | ss | 0.4 fF | 45.2 | 49.1 | 0.24 | 0.26 | 4.60 | 5.4 |
| INV_X2 | tt | 0.8 fF | 33.2 | 37.5 | 0.28 | 0.31 | 10.59 | 9.1 |
| INV_X2 | tt | 0.4 fF | 32.3 | 36.6 | 0.27 | 0.31 | 9.93 | 9.1 |
| INV_X2 | ss | 0.8 fF | 55.1 | 61.3 | 0.29 | 0.32 | 8.82 | 9.1 |
| INV_X2 | ss | 0.4 fF | 53.8 | 59.8 | 0.28 | 0.32 | 8.28 | 9.1 |
| INV_X4 | tt | 0.8 fF | 41.3 | 48.5 | 0.34 | 0.40 | 18.55 | 14.5 |
| INV_X4 | tt | 0.4 fF | 40.6 | 47.8 | 0.34 | 0.40 | 17.96 | 14.5 |
| INV_X4 | ss | 0.8 fF | 69.8 | 79.6 | 0.37 | 0.42 | 15.13 | 14.5 |
| INV_X4 | ss | 0.4 fF | 68.9 | 78.5 | 0.36 | 0.42 | 14.63 | 14.5 |
| CLKBUF | tt | 0.8 fF | 95.8 | 103.8 | 0.80 | 0.87 | 46.16 | 16.3 |
| CLKBUF | tt | 0.4 fF | 95.2 | 103.2 | 0.79 | 0.86 | 45.57 | 16.3 |
| CLKBUF | ss | 0.8 fF | 155.2 | 164.0 | 0.82 | 0.87 | 36.57 | 16.3 |
| CLKBUF | ss | 0.4 fF | 154.2 | 163.0 | 0.82 | 0.86 | 36.08 | 16.3 |

## Domino cells: critical delay per output (Table I style)

### DOM_OR2

| output | corner | load | delay [ps] | delay [FO4] | designed [ps] | worst vector |
|---|---|---|---|---|---|---|
| Z | tt | 0.8 fF | 182.7 | 1.53 | 182.7 | A=0 B=1 |
| Z | tt | 0.4 fF | 179.7 | 1.50 | 179.7 | A=0 B=1 |
| Z | ss | 0.8 fF | 297.7 | 1.57 | 297.6 | A=0 B=1 |
| Z | ss | 0.4 fF | 293.0 | 1.55 | 293.0 | A=1 B=0 |

Designed critical vectors: Z: A=1 B=0

### DOM_AND2

| output | corner | load | delay [ps] | delay [FO4] | designed [ps] | worst vector |
|---|---|---|---|---|---|---|
| Z | tt | 0.8 fF | 219.8 | 1.84 | 219.8 | A=1 B=1 |
| Z | tt | 0.4 fF | 216.0 | 1.80 | 216.0 | A=1 B=1 |
| Z | ss | 0.8 fF | 356.5 | 1.89 | 356.5 | A=1 B=1 |
| Z | ss | 0.4 fF | 350.6 | 1.86 | 350.6 | A=1 B=1 |

Designed critical vectors: Z: A=1 B=1

### LEV1_DOM (paper: Conv_Dom)

| output | corner | load | delay [ps] | delay [FO4] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|
| GP | tt | 0.8 fF | 825.9 | 6.90 | 825.9 | a0=0 a1=1 a2=1 a3=0 b0=1 b1=0 b2=0 b3=1 | 49.36 | 3.89 |
| GP | tt | 0.4 fF | 819.6 | 6.84 | 813.5 | a0=0 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 | | |
| GP | ss | 0.8 fF | 1308.7 | 6.92 | 1308.7 | a0=0 a1=1 a2=1 a3=0 b0=1 b1=0 b2=0 b3=1 | | |
| GP | ss | 0.4 fF | 1293.5 | 6.84 | 1293.5 | a0=0 a1=1 a2=1 a3=0 b0=1 b1=0 b2=0 b3=1 | | |
| GG | tt | 0.8 fF | 751.9 | 6.28 | 748.7 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 | 66.91 | 5.14 |
| GG | tt | 0.4 fF | 741.0 | 6.19 | 737.6 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 | | |
| GG | ss | 0.8 fF | 1182.1 | 6.25 | 1178.3 | a0=1 a1=1 a2=0 a3=1 b0=1 b1=0 b2=1 b3=0 | | |
| GG | ss | 0.4 fF | 1169.4 | 6.19 | 1162.1 | a0=1 a1=1 a2=1 a3=1 b0=1 b1=0 b2=0 b3=0 | | |

Designed critical vectors: GP: a0=0 b0=1 a1=1 b1=0 a2=1 b2=0 a3=0 b3=1; GG: a0=1 b0=1 a1=0 b1=1 a2=0 b2=1 a3=0 b3=1

### LEV1_CD (paper: New_CD)

| output | corner | load | delay [ps] | delay [FO4] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|
| GP | tt | 0.8 fF | 565.9 | 4.73 | 565.9 | a0=0 a1=0 a2=1 a3=0 b0=1 b1=1 b2=0 b3=1 | 37.2 | 2.81 |
| GP | tt | 0.4 fF | 556.6 | 4.65 | 556.6 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 | | |
| GP | ss | 0.8 fF | 939.5 | 4.97 | 939.5 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 | | |
| GP | ss | 0.4 fF | 924.0 | 4.89 | 923.9 | a0=0 a1=0 a2=1 a3=1 b0=1 b1=1 b2=0 b3=0 | | |
| GG | tt | 0.8 fF | 728.5 | 6.08 | 728.5 | a0=0 a1=0 a2=1 a3=1 b0=0 b1=1 b2=1 b3=0 | 51.1 | 3.84 |
| GG | tt | 0.4 fF | 722.7 | 6.03 | 722.7 | a0=0 a1=0 a2=1 a3=1 b0=0 b1=1 b2=1 b3=0 | | |
| GG | ss | 0.8 fF | 1169.4 | 6.19 | 1169.4 | a0=0 a1=0 a2=1 a3=1 b0=0 b1=1 b2=1 b3=0 | | |
| GG | ss | 0.4 fF | 1158.8 | 6.13 | 1158.8 | a0=0 a1=0 a2=1 a3=1 b0=0 b1=1 b2=1 b3=0 | | |

Designed critical vectors: GP: a0=0 b0=1 a1=0 b1=1 a2=1 b2=0 a3=0 b3=1; GG: a0=0 b0=0 a1=0 b1=1 a2=1 b2=1 a3=1 b3=0

### LEV2_DOM (paper: Conv_Dom)

| output | corner | load | delay [ps] | delay [FO4] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|
| GGP | tt | 0.8 fF | 505.8 | 4.22 | 502.4 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 | 31.37 | 2.92 |
| GGP | tt | 0.4 fF | 495.5 | 4.14 | 492.3 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 | | |
| GGP | ss | 0.8 fF | 784.3 | 4.15 | 778.1 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 | | |
| GGP | ss | 0.4 fF | 769.1 | 4.07 | 763.0 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=1 G2=0 G3=0 | | |
| GGG | tt | 0.8 fF | 464.6 | 3.88 | 464.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | 37.89 | 3.26 |
| GGG | tt | 0.4 fF | 453.8 | 3.79 | 453.8 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| GGG | ss | 0.8 fF | 716.7 | 3.79 | 716.7 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| GGG | ss | 0.4 fF | 700.7 | 3.71 | 700.7 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |

Designed critical vectors: GGP: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; GGG: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0

### LEV3_DOM (paper: Conv_Dom)

| output | corner | load | delay [ps] | delay [FO4] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|
| PP | tt | 0.8 fF | 520.6 | 4.35 | 517.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | 29.69 | 2.73 |
| PP | tt | 0.4 fF | 510.3 | 4.26 | 507.0 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
| PP | ss | 0.8 fF | 808.9 | 4.28 | 803.0 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
| PP | ss | 0.4 fF | 793.3 | 4.20 | 787.5 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
| c8 | tt | 0.8 fF | 321.5 | 2.68 | 320.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | 30.75 | 2.77 |
| c8 | tt | 0.4 fF | 315.4 | 2.63 | 314.0 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=0 | | |
| c8 | ss | 0.8 fF | 519.5 | 2.75 | 517.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
| c8 | ss | 0.4 fF | 510.2 | 2.70 | 507.9 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
| c12 | tt | 0.8 fF | 430.0 | 3.59 | 429.9 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | 51.03 | 4.3 |
| c12 | tt | 0.4 fF | 422.3 | 3.53 | 422.2 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c12 | ss | 0.8 fF | 687.6 | 3.64 | 687.2 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c12 | ss | 0.4 fF | 675.8 | 3.58 | 675.6 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c16 | tt | 0.8 fF | 495.9 | 4.14 | 495.9 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | 70.22 | 5.47 |
| c16 | tt | 0.4 fF | 485.0 | 4.05 | 485.0 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | ss | 0.8 fF | 768.4 | 4.07 | 768.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | ss | 0.4 fF | 752.0 | 3.98 | 752.0 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |

Designed critical vectors: PP: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; c8: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; c12: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; c16: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0

### LEV3_CD (paper: Conv_CD)

| output | corner | load | delay [ps] | delay [FO4] | designed [ps] | worst vector | paper mu [ps] | paper sigma [ps] |
|---|---|---|---|---|---|---|---|---|
| PP | tt | 0.8 fF | 429.9 | 3.59 | 429.9 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 | 35.92 | 2.75 |
| PP | tt | 0.4 fF | 421.6 | 3.52 | 421.6 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 | | |
| PP | ss | 0.8 fF | 711.5 | 3.76 | 711.5 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 | | |
| PP | ss | 0.4 fF | 697.8 | 3.69 | 697.8 | P0=1 P1=1 P2=1 P3=1 G0=0 G1=0 G2=0 G3=0 | | |
| c8 | tt | 0.8 fF | 489.5 | 4.09 | 489.5 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | 32.2 | 2.56 |
| c8 | tt | 0.4 fF | 482.9 | 4.03 | 482.9 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
| c8 | ss | 0.8 fF | 804.8 | 4.26 | 804.8 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
| c8 | ss | 0.4 fF | 794.3 | 4.20 | 794.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=1 G3=1 | | |
| c12 | tt | 0.8 fF | 669.2 | 5.59 | 669.2 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | 57.17 | 4.27 |
| c12 | tt | 0.4 fF | 656.7 | 5.48 | 656.7 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c12 | ss | 0.8 fF | 1098.4 | 5.81 | 1098.4 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c12 | ss | 0.4 fF | 1078.5 | 5.71 | 1078.5 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=1 | | |
| c16 | tt | 0.8 fF | 453.3 | 3.79 | 453.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | 40.62 | 2.84 |
| c16 | tt | 0.4 fF | 444.1 | 3.71 | 444.1 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | ss | 0.8 fF | 739.3 | 3.91 | 739.3 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |
| c16 | ss | 0.4 fF | 724.8 | 3.83 | 724.8 | P0=1 P1=1 P2=1 P3=1 G0=1 G1=0 G2=0 G3=0 | | |

Designed critical vectors: PP: P0=1 G0=0 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0; c8: P0=1 G0=1 P1=1 G1=0 P2=1 G2=1 P3=1 G3=1; c12: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=1; c16: P0=1 G0=1 P1=1 G1=0 P2=1 G2=0 P3=1 G3=0

## Domino cells: energy per cycle and area (Table II style)

| cell | corner | load | E cell [fJ] | clk share [fJ] | E total [fJ] | C_clk [fF] | E CLKBUF [fJ] | vectors | area [um2] | paper mu_E [fJ] | paper area [um2] |
|---|---|---|---|---|---|---|---|---|---|---|---|
| DOM_OR2 | tt | 0.8 fF | 19.57 | 7.37 | 26.94 | 3.72 | 184.70 | 4 | 14.5 |  |  |
| DOM_OR2 | tt | 0.4 fF | 19.01 | 7.37 | 26.38 | 3.72 | 184.70 | 4 | 14.5 |  |  |
| DOM_OR2 | ss | 0.8 fF | 15.51 | 5.79 | 21.29 | 3.59 | 145.32 | 4 | 14.5 |  |  |
| DOM_OR2 | ss | 0.4 fF | 15.07 | 5.79 | 20.85 | 3.59 | 145.32 | 4 | 14.5 |  |  |
| DOM_AND2 | tt | 0.8 fF | 6.63 | 7.17 | 13.80 | 3.63 | 183.93 | 4 | 14.5 |  |  |
| DOM_AND2 | tt | 0.4 fF | 6.44 | 7.17 | 13.61 | 3.63 | 183.93 | 4 | 14.5 |  |  |
| DOM_AND2 | ss | 0.8 fF | 5.19 | 5.62 | 10.81 | 3.50 | 144.73 | 4 | 14.5 |  |  |
| DOM_AND2 | ss | 0.4 fF | 5.04 | 5.62 | 10.66 | 3.50 | 144.73 | 4 | 14.5 |  |  |
| LEV1_DOM | tt | 0.8 fF | 137.35 | 59.04 | 196.39 | 29.40 | 187.33 | 256 | 156.0 | 32.37 | 28.6 |
| LEV1_DOM | tt | 0.4 fF | 136.64 | 59.04 | 195.67 | 29.40 | 187.32 | 256 | 156.0 |  |  |
| LEV1_DOM | ss | 0.8 fF | 106.43 | 46.64 | 153.07 | 28.58 | 147.30 | 256 | 156.0 |  |  |
| LEV1_DOM | ss | 0.4 fF | 105.88 | 46.64 | 152.51 | 28.58 | 147.30 | 256 | 156.0 |  |  |
| LEV1_CD | tt | 0.8 fF | 79.78 | 31.70 | 111.49 | 15.94 | 185.53 | 256 | 107.0 | 13.78 | 14.6 |
| LEV1_CD | tt | 0.4 fF | 79.34 | 31.70 | 111.05 | 15.94 | 185.53 | 256 | 107.0 |  |  |
| LEV1_CD | ss | 0.8 fF | 62.59 | 25.05 | 87.64 | 15.50 | 145.85 | 256 | 107.0 |  |  |
| LEV1_CD | ss | 0.4 fF | 62.22 | 25.05 | 87.27 | 15.50 | 145.85 | 256 | 107.0 |  |  |
| LEV2_DOM | tt | 0.8 fF | 16.47 | 6.91 | 23.39 | 3.52 | 183.26 | 81 | 52.6 | 7.68 | 6.6 |
| LEV2_DOM | tt | 0.4 fF | 15.87 | 6.91 | 22.78 | 3.52 | 183.25 | 81 | 52.6 |  |  |
| LEV2_DOM | ss | 0.8 fF | 12.69 | 5.52 | 18.20 | 3.45 | 144.22 | 81 | 52.6 |  |  |
| LEV2_DOM | ss | 0.4 fF | 12.22 | 5.52 | 17.73 | 3.45 | 144.21 | 81 | 52.6 |  |  |
| LEV3_DOM | tt | 0.8 fF | 40.75 | 16.15 | 56.89 | 8.21 | 183.49 | 81 | 90.7 | 15.16 | 12.2 |
| LEV3_DOM | tt | 0.4 fF | 39.39 | 16.14 | 55.54 | 8.21 | 183.47 | 81 | 90.7 |  |  |
| LEV3_DOM | ss | 0.8 fF | 31.80 | 12.92 | 44.72 | 8.07 | 144.38 | 81 | 90.7 |  |  |
| LEV3_DOM | ss | 0.4 fF | 30.76 | 12.92 | 43.68 | 8.07 | 144.37 | 81 | 90.7 |  |  |
| LEV3_CD | tt | 0.8 fF | 68.26 | 18.65 | 86.91 | 9.46 | 183.95 | 81 | 94.3 | 17.49 | 13.3 |
| LEV3_CD | tt | 0.4 fF | 67.19 | 18.64 | 85.83 | 9.46 | 183.93 | 81 | 94.3 |  |  |
| LEV3_CD | ss | 0.8 fF | 54.88 | 14.95 | 69.83 | 9.32 | 144.75 | 81 | 94.3 |  |  |
| LEV3_CD | ss | 0.4 fF | 54.01 | 14.95 | 68.96 | 9.32 | 144.74 | 81 | 94.3 |  |  |

## Ratios against the paper

The paper is ST 45 nm at 1 V (post-layout, 27 C, 0.8 fF); this kit is IHP SG13G2 130 nm at 1.2 V, so absolute ps, fJ and um2 do not compare: compare ratios (new / reference; ours at tt, 0.8 fF; the paper's delays are Monte Carlo means).

| ratio | quantity | ours | paper |
|---|---|---|---|
| LEV1_CD/LEV1_DOM | delay GP | 0.69 | 0.75 |
| LEV1_CD/LEV1_DOM | delay GG | 0.97 | 0.76 |
| LEV1_CD/LEV1_DOM | slowest output | 0.88 | 0.76 |
| LEV1_CD/LEV1_DOM | energy (total) | 0.57 | 0.43 |
| LEV1_CD/LEV1_DOM | area | 0.69 | 0.51 |
| LEV3_CD/LEV3_DOM | delay PP | 0.83 | 1.21 |
| LEV3_CD/LEV3_DOM | delay c8 | 1.52 | 1.05 |
| LEV3_CD/LEV3_DOM | delay c12 | 1.56 | 1.12 |
| LEV3_CD/LEV3_DOM | delay c16 | 0.91 | 0.58 |
| LEV3_CD/LEV3_DOM | slowest output | 1.29 | 0.81 |
| LEV3_CD/LEV3_DOM | energy (total) | 1.53 | 1.15 |
| LEV3_CD/LEV3_DOM | area | 1.04 | 1.09 |

## Observations

- DOM_OR2: slowest output Z (182.7 ps = 1.5 FO4 at tt)
- DOM_AND2: slowest output Z (219.8 ps = 1.8 FO4 at tt)
- LEV1_DOM: slowest output GP (825.9 ps = 6.9 FO4 at tt)
- LEV1_CD: slowest output GG (728.5 ps = 6.1 FO4 at tt)
- LEV2_DOM: slowest output GGP (505.8 ps = 4.2 FO4 at tt)
- LEV3_DOM: slowest output PP (520.6 ps = 4.3 FO4 at tt)
- LEV3_CD: slowest output c12 (669.2 ps = 5.6 FO4 at tt)
- area = width x 3.78 um, width from the prBoundary of out/gds/CELL.gds (the extracted layout; `--area-from-generator` asks shapt.cells.get)

