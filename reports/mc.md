# Mismatch Monte Carlo of the carry-tree leaves

Written by `python3 -m shapt.sim.mc --n 50 --seed 1` (shapt/sim/mc.py, method in its docstring) in 0 s on 0 parallel ngspice processes.
Samples: 50 (sample k: `setseed 1+k; mc_source`), `.lib cornerMOSlv.lib mos_tt_mismatch` (1.2 V, 27 C), Magic C-only extraction of CELL_frame, clk through an extracted CLKBUF at its rated load, every output loaded with 0.8 fF.
Delay: designed critical vector of each output (shapt.sim.timing.CRITICAL), clk 50 % at the cell pin -> output 50 % rising. Energy per cycle: mean over the run's cycles (the critical vectors + 4 fixed random vectors) of VDD x cell supply charge (evaluate + following precharge) + CLKBUF energy x C_clk / C_rated (C_rated = 16 x C_in(INV_X1)).
Paper: Perri, Lanuzza, Corsonello, Tables I/II, ST 45 nm 1 V, 1000 Monte Carlo runs for delay; their energy sigma is from a corner analysis, ours from mismatch only. Compare ratios (sigma/mu, CD/Dom), not absolute ps/fJ. fails = samples whose output did not rise in evaluate or whose simulation failed (excluded from the statistics).
Extracted netlists (sha1): LEV1_DOM 562a9a21c0, LEV1_CD 44ed86e9b9, LEV2_DOM df7791e3be, LEV3_DOM 0348c67a11, LEV3_CD e95353a0bb, CLKBUF 09f8cfe9d3.

## Delay

| cell | impl | output | n | fails | mu [ps] | sigma [ps] | mu+3sigma [ps] | sigma/mu [%] | paper mu [ps] | paper sigma [ps] | paper sigma/mu [%] |
|---|---|---|---|---|---|---|---|---|---|---|---|
| LEV1_DOM | Conv_Dom | GP | 50 | 0 | 780.64 | 44.33 | 913.62 | 5.68 | 49.36 | 3.89 | 7.88 |
| LEV1_DOM | Conv_Dom | GG | 50 | 0 | 750.63 | 51.71 | 905.76 | 6.89 | 66.91 | 5.14 | 7.68 |
| LEV1_CD | New_CD | GP | 50 | 0 | 581.44 | 27.96 | 665.33 | 4.81 | 37.2 | 2.81 | 7.55 |
| LEV1_CD | New_CD | GG | 50 | 0 | 758.23 | 87.66 | 1021.22 | 11.56 | 51.1 | 3.84 | 7.51 |
| LEV2_DOM | Conv_Dom | GGP | 50 | 0 | 498.75 | 51.08 | 651.99 | 10.24 | 31.37 | 2.92 | 9.31 |
| LEV2_DOM | Conv_Dom | GGG | 50 | 0 | 473.82 | 46.25 | 612.55 | 9.76 | 37.89 | 3.26 | 8.60 |
| LEV3_DOM | Conv_Dom | PP | 50 | 0 | 537.10 | 61.37 | 721.21 | 11.43 | 29.69 | 2.73 | 9.20 |
| LEV3_DOM | Conv_Dom | c8 | 50 | 0 | 335.43 | 13.52 | 375.99 | 4.03 | 30.75 | 2.77 | 9.01 |
| LEV3_DOM | Conv_Dom | c12 | 50 | 0 | 458.94 | 36.90 | 569.65 | 8.04 | 51.03 | 4.3 | 8.43 |
| LEV3_DOM | Conv_Dom | c16 | 50 | 0 | 497.68 | 48.49 | 643.16 | 9.74 | 70.22 | 5.47 | 7.79 |
| LEV3_CD | Conv_CD | PP | 50 | 0 | 466.80 | 16.58 | 516.53 | 3.55 | 35.92 | 2.75 | 7.66 |
| LEV3_CD | Conv_CD | c8 | 50 | 0 | 559.42 | 36.94 | 670.24 | 6.60 | 32.2 | 2.56 | 7.95 |
| LEV3_CD | Conv_CD | c12 | 50 | 0 | 766.58 | 46.05 | 904.72 | 6.01 | 57.17 | 4.27 | 7.47 |
| LEV3_CD | Conv_CD | c16 | 50 | 0 | 515.79 | 24.44 | 589.11 | 4.74 | 40.62 | 2.84 | 6.99 |

## Energy per cycle

| cell | impl | n | fails | mu [fJ] | sigma [fJ] | sigma/mu [%] | C_clk [fF] | paper mu [fJ] | paper sigma [fJ] | paper sigma/mu [%] |
|---|---|---|---|---|---|---|---|---|---|---|
| LEV1_DOM | Conv_Dom | 50 | 0 | 230.402 | 1.6680 | 0.72 | 30.23 | 32.37 | 0.96 | 2.97 |
| LEV1_CD | New_CD | 50 | 0 | 114.675 | 2.0271 | 1.77 | 16.68 | 13.78 | 0.57 | 4.14 |
| LEV2_DOM | Conv_Dom | 50 | 0 | 31.385 | 0.8000 | 2.55 | 3.56 | 7.68 | 0.24 | 3.12 |
| LEV3_DOM | Conv_Dom | 50 | 0 | 86.954 | 1.3226 | 1.52 | 8.34 | 15.16 | 0.45 | 2.97 |
| LEV3_CD | Conv_CD | 50 | 0 | 112.842 | 1.2697 | 1.13 | 9.69 | 17.49 | 0.63 | 3.60 |

## Ratios (new / reference)

| ratio | quantity | ours | paper |
|---|---|---|---|
| LEV1_CD/LEV1_DOM | worst mu+3sigma | 1.12 | 0.76 |
| LEV1_CD/LEV1_DOM | energy mu | 0.50 | 0.43 |
| LEV1_CD/LEV1_DOM | energy sigma | 1.22 | 0.59 |
| LEV3_CD/LEV3_DOM | worst mu+3sigma | 1.25 | 0.81 |
| LEV3_CD/LEV3_DOM | energy mu | 1.30 | 1.15 |
| LEV3_CD/LEV3_DOM | energy sigma | 0.96 | 1.40 |
