# Mismatch Monte Carlo of the carry-tree leaves

Written by `python3 -m shapt.sim.mc --n 200 --seed 1` (shapt/sim/mc.py, method in its docstring) in 3801 s on 2 parallel ngspice processes.
Samples: 200 (sample k: `setseed 1+k; mc_source`), `.lib cornerMOSlv.lib mos_tt_mismatch` (1.2 V, 27 C), Magic C-only extraction of CELL_frame, clk through an extracted CLKBUF (CLKBUF_X4 for a sized drive) at its rated load, every output loaded with 0.8 fF.
Delay: designed critical vector of each output (shapt.sim.timing.CRITICAL), clk 50 % at the cell pin -> output 50 % rising. Energy per cycle: mean over the run's cycles (the critical vectors + 4 fixed random vectors) of VDD x cell supply charge (evaluate + following precharge) + clock buffer energy x C_clk / C_rated (C_rated = 16 x C_in(INV_X1), X4: 64 x).
Paper: *Design of high-speed low-power parallel-prefix adder trees in nanometer technologies*, Tables I/II (Section 4), its 45 nm 1 V CMOS process, 1000 Monte Carlo runs for delay (Section 3.3); their energy sigma is from a corner analysis (Section 3.3), ours from mismatch only. Compare ratios (sigma/mu, CD/Dom), not absolute ps/fJ. fails = samples whose output did not rise in evaluate or whose simulation failed (excluded from the statistics).
Extracted netlists (sha1): LEV1_DOM 49564b6955, LEV1_CD 593e73a4cc, LEV2_DOM e52276c8d2, LEV3_DOM 0c08ff362b, LEV3_CD 78459d8ea1, CLKBUF 4d50fc2a2f.

## Delay

| cell | impl | output | n | fails | mu [ps] | sigma [ps] | mu+3sigma [ps] | sigma/mu [%] | paper mu [ps] | paper sigma [ps] | paper sigma/mu [%] |
|---|---|---|---|---|---|---|---|---|---|---|---|
| LEV1_DOM | Conv_Dom | GP | 200 | 0 | 685.24 | 58.77 | 861.54 | 8.58 | 49.36 | 3.89 | 7.88 |
| LEV1_DOM | Conv_Dom | GG | 200 | 0 | 697.63 | 54.29 | 860.50 | 7.78 | 66.91 | 5.14 | 7.68 |
| LEV1_CD | New_CD | GP | 200 | 0 | 515.20 | 33.53 | 615.79 | 6.51 | 37.2 | 2.81 | 7.55 |
| LEV1_CD | New_CD | GG | 199 | 1 | 599.01 | 95.22 | 884.69 | 15.90 | 51.1 | 3.84 | 7.51 |
| LEV2_DOM | Conv_Dom | GGP | 200 | 0 | 407.63 | 44.22 | 540.30 | 10.85 | 31.37 | 2.92 | 9.31 |
| LEV2_DOM | Conv_Dom | GGG | 200 | 0 | 395.06 | 55.02 | 560.11 | 13.93 | 37.89 | 3.26 | 8.60 |
| LEV3_DOM | Conv_Dom | PP | 200 | 0 | 406.02 | 64.73 | 600.21 | 15.94 | 29.69 | 2.73 | 9.20 |
| LEV3_DOM | Conv_Dom | c8 | 200 | 0 | 255.87 | 11.86 | 291.45 | 4.64 | 30.75 | 2.77 | 9.01 |
| LEV3_DOM | Conv_Dom | c12 | 200 | 0 | 350.73 | 30.77 | 443.03 | 8.77 | 51.03 | 4.3 | 8.43 |
| LEV3_DOM | Conv_Dom | c16 | 200 | 0 | 417.79 | 54.70 | 581.89 | 13.09 | 70.22 | 5.47 | 7.79 |
| LEV3_CD | Conv_CD | PP | 200 | 0 | 353.46 | 15.65 | 400.41 | 4.43 | 35.92 | 2.75 | 7.66 |
| LEV3_CD | Conv_CD | c8 | 200 | 0 | 377.47 | 21.92 | 443.24 | 5.81 | 32.2 | 2.56 | 7.95 |
| LEV3_CD | Conv_CD | c12 | 200 | 0 | 385.30 | 21.30 | 449.19 | 5.53 | 57.17 | 4.27 | 7.47 |
| LEV3_CD | Conv_CD | c16 | 200 | 0 | 401.01 | 15.47 | 447.41 | 3.86 | 40.62 | 2.84 | 6.99 |

## Energy per cycle

| cell | impl | n | fails | mu [fJ] | sigma [fJ] | sigma/mu [%] | C_clk [fF] | paper mu [fJ] | paper sigma [fJ] | paper sigma/mu [%] |
|---|---|---|---|---|---|---|---|---|---|---|
| LEV1_DOM | Conv_Dom | 200 | 0 | 220.495 | 2.1423 | 0.97 | 30.36 | 32.37 | 0.96 | 2.97 |
| LEV1_CD | New_CD | 200 | 0 | 102.878 | 2.1171 | 2.06 | 14.61 | 13.78 | 0.57 | 4.14 |
| LEV2_DOM | Conv_Dom | 200 | 0 | 28.561 | 0.7571 | 2.65 | 3.47 | 7.68 | 0.24 | 3.12 |
| LEV3_DOM | Conv_Dom | 200 | 0 | 73.321 | 1.3318 | 1.82 | 7.48 | 15.16 | 0.45 | 2.97 |
| LEV3_CD | Conv_CD | 200 | 0 | 112.063 | 1.0104 | 0.90 | 11.35 | 17.49 | 0.63 | 3.60 |

## Ratios (new / reference)

| ratio | quantity | ours | paper |
|---|---|---|---|
| LEV1_CD/LEV1_DOM | worst mu+3sigma | 1.03 | 0.76 |
| LEV1_CD/LEV1_DOM | energy mu | 0.47 | 0.43 |
| LEV1_CD/LEV1_DOM | energy sigma | 0.99 | 0.59 |
| LEV3_CD/LEV3_DOM | worst mu+3sigma | 0.75 | 0.81 |
| LEV3_CD/LEV3_DOM | energy mu | 1.53 | 1.15 |
| LEV3_CD/LEV3_DOM | energy sigma | 0.76 | 1.40 |
