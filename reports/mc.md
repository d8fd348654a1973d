# Mismatch Monte Carlo of the carry-tree leaves

Written by `python3 -m shapt.sim.mc --n 1000 --seed 1` (shapt/sim/mc.py, method in its docstring) in 7891 s on 8 parallel ngspice processes.
Samples: 1000 (sample k: `setseed 1+k; mc_source`), `.lib cornerMOSlv.lib mos_tt_mismatch` (1.2 V, 27 C), Magic C-only extraction of CELL_frame, clk through an extracted CLKBUF at its rated load, every output loaded with 0.8 fF.
Delay: designed critical vector of each output (shapt.sim.timing.CRITICAL), clk 50 % at the cell pin -> output 50 % rising. Energy per cycle: mean over the run's cycles (the critical vectors + 4 fixed random vectors) of VDD x cell supply charge (evaluate + following precharge) + CLKBUF energy x C_clk / C_rated (C_rated = 16 x C_in(INV_X1)).
Paper: Perri, Lanuzza, Corsonello, Tables I/II, ST 45 nm 1 V, 1000 Monte Carlo runs for delay; their energy sigma is from a corner analysis, ours from mismatch only. Compare ratios (sigma/mu, CD/Dom), not absolute ps/fJ. fails = samples whose output did not rise in evaluate or whose simulation failed (excluded from the statistics).
Extracted netlists (sha1): LEV1_DOM e44b740bdc, LEV1_CD c82fc64dcc, LEV2_DOM 951a4276bb, LEV3_DOM 2b091efee6, LEV3_CD b5150f5d38, CLKBUF 09f8cfe9d3.

## Delay

| cell | impl | output | n | fails | mu [ps] | sigma [ps] | mu+3sigma [ps] | sigma/mu [%] | paper mu [ps] | paper sigma [ps] | paper sigma/mu [%] |
|---|---|---|---|---|---|---|---|---|---|---|---|
| LEV1_DOM | Conv_Dom | GP | 1000 | 0 | 785.28 | 56.01 | 953.31 | 7.13 | 49.36 | 3.89 | 7.88 |
| LEV1_DOM | Conv_Dom | GG | 1000 | 0 | 737.95 | 56.20 | 906.56 | 7.62 | 66.91 | 5.14 | 7.68 |
| LEV1_CD | New_CD | GP | 1000 | 0 | 580.92 | 34.12 | 683.27 | 5.87 | 37.2 | 2.81 | 7.55 |
| LEV1_CD | New_CD | GG | 997 | 3 | 769.03 | 132.34 | 1166.06 | 17.21 | 51.1 | 3.84 | 7.51 |
| LEV2_DOM | Conv_Dom | GGP | 1000 | 0 | 508.08 | 62.40 | 695.29 | 12.28 | 31.37 | 2.92 | 9.31 |
| LEV2_DOM | Conv_Dom | GGG | 1000 | 0 | 477.57 | 58.94 | 654.41 | 12.34 | 37.89 | 3.26 | 8.60 |
| LEV3_DOM | Conv_Dom | PP | 1000 | 0 | 536.22 | 65.13 | 731.60 | 12.15 | 29.69 | 2.73 | 9.20 |
| LEV3_DOM | Conv_Dom | c8 | 1000 | 0 | 333.23 | 17.11 | 384.55 | 5.13 | 30.75 | 2.77 | 9.01 |
| LEV3_DOM | Conv_Dom | c12 | 1000 | 0 | 451.63 | 34.03 | 553.72 | 7.53 | 51.03 | 4.3 | 8.43 |
| LEV3_DOM | Conv_Dom | c16 | 1000 | 0 | 492.27 | 59.02 | 669.33 | 11.99 | 70.22 | 5.47 | 7.79 |
| LEV3_CD | Conv_CD | PP | 1000 | 0 | 470.86 | 17.73 | 524.04 | 3.76 | 35.92 | 2.75 | 7.66 |
| LEV3_CD | Conv_CD | c8 | 1000 | 0 | 556.11 | 31.31 | 650.04 | 5.63 | 32.2 | 2.56 | 7.95 |
| LEV3_CD | Conv_CD | c12 | 1000 | 0 | 760.94 | 37.02 | 871.99 | 4.86 | 57.17 | 4.27 | 7.47 |
| LEV3_CD | Conv_CD | c16 | 1000 | 0 | 512.53 | 22.20 | 579.13 | 4.33 | 40.62 | 2.84 | 6.99 |

## Energy per cycle

| cell | impl | n | fails | mu [fJ] | sigma [fJ] | sigma/mu [%] | C_clk [fF] | paper mu [fJ] | paper sigma [fJ] | paper sigma/mu [%] |
|---|---|---|---|---|---|---|---|---|---|---|
| LEV1_DOM | Conv_Dom | 1000 | 0 | 230.230 | 2.1628 | 0.94 | 30.23 | 32.37 | 0.96 | 2.97 |
| LEV1_CD | New_CD | 1000 | 0 | 114.539 | 2.2759 | 1.99 | 16.68 | 13.78 | 0.57 | 4.14 |
| LEV2_DOM | Conv_Dom | 1000 | 0 | 31.488 | 0.9898 | 3.14 | 3.56 | 7.68 | 0.24 | 3.12 |
| LEV3_DOM | Conv_Dom | 1000 | 0 | 86.503 | 1.4946 | 1.73 | 8.34 | 15.16 | 0.45 | 2.97 |
| LEV3_CD | Conv_CD | 1000 | 0 | 112.897 | 1.2266 | 1.09 | 9.69 | 17.49 | 0.63 | 3.60 |

## Ratios (new / reference)

| ratio | quantity | ours | paper |
|---|---|---|---|
| LEV1_CD/LEV1_DOM | worst mu+3sigma | 1.22 | 0.76 |
| LEV1_CD/LEV1_DOM | energy mu | 0.50 | 0.43 |
| LEV1_CD/LEV1_DOM | energy sigma | 1.05 | 0.59 |
| LEV3_CD/LEV3_DOM | worst mu+3sigma | 1.19 | 0.81 |
| LEV3_CD/LEV3_DOM | energy mu | 1.31 | 1.15 |
| LEV3_CD/LEV3_DOM | energy sigma | 0.82 | 1.40 |
