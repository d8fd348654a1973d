# Mismatch Monte Carlo of the carry-tree leaves

Written by `python3 -m shapt.sim.mc --n 1000 --seed 1` (shapt/sim/mc.py, method in its docstring) in 2044 s on 8 parallel ngspice processes.
Samples: 1000 (sample k: `setseed 1+k; mc_source`), `.lib cornerMOSlv.lib mos_tt_mismatch` (1.2 V, 27 C), Magic C-only extraction of CELL_frame, clk through an extracted CLKBUF at its rated load, every output loaded with 0.8 fF.
Delay: designed critical vector of each output (shapt.sim.timing.CRITICAL), clk 50 % at the cell pin -> output 50 % rising. Energy per cycle: mean over the run's cycles (the critical vectors + 4 fixed random vectors) of VDD x cell supply charge (evaluate + following precharge) + CLKBUF energy x C_clk / C_rated (C_rated = 16 x C_in(INV_X1)).
Paper: Perri, Lanuzza, Corsonello, Tables I/II, ST 45 nm 1 V, 1000 Monte Carlo runs for delay; their energy sigma is from a corner analysis, ours from mismatch only. Compare ratios (sigma/mu, CD/Dom), not absolute ps/fJ. fails = samples whose output did not rise in evaluate or whose simulation failed (excluded from the statistics).
Extracted netlists (sha1): LEV1_DOM d2b7b3ea5a, LEV1_CD 1629d7eb5b, LEV2_DOM a611a7428e, LEV3_DOM 317d8c6ceb, LEV3_CD be57cf0557, CLKBUF 5609c30d81.

## Delay

| cell | impl | output | n | fails | mu [ps] | sigma [ps] | mu+3sigma [ps] | sigma/mu [%] | paper mu [ps] | paper sigma [ps] | paper sigma/mu [%] |
|---|---|---|---|---|---|---|---|---|---|---|---|
| LEV1_DOM | Conv_Dom | GP | 1000 | 0 | 799.70 | 56.31 | 968.64 | 7.04 | 49.36 | 3.89 | 7.88 |
| LEV1_DOM | Conv_Dom | GG | 1000 | 0 | 751.71 | 56.24 | 920.42 | 7.48 | 66.91 | 5.14 | 7.68 |
| LEV1_CD | New_CD | GP | 1000 | 0 | 566.32 | 35.83 | 673.83 | 6.33 | 37.2 | 2.81 | 7.55 |
| LEV1_CD | New_CD | GG | 997 | 3 | 754.62 | 125.34 | 1130.63 | 16.61 | 51.1 | 3.84 | 7.51 |
| LEV2_DOM | Conv_Dom | GGP | 1000 | 0 | 512.56 | 66.26 | 711.34 | 12.93 | 31.37 | 2.92 | 9.31 |
| LEV2_DOM | Conv_Dom | GGG | 1000 | 0 | 474.99 | 61.35 | 659.04 | 12.92 | 37.89 | 3.26 | 8.60 |
| LEV3_DOM | Conv_Dom | PP | 1000 | 0 | 522.93 | 58.90 | 699.62 | 11.26 | 29.69 | 2.73 | 9.20 |
| LEV3_DOM | Conv_Dom | c8 | 1000 | 0 | 322.47 | 18.32 | 377.42 | 5.68 | 30.75 | 2.77 | 9.01 |
| LEV3_DOM | Conv_Dom | c12 | 1000 | 0 | 431.37 | 32.84 | 529.90 | 7.61 | 51.03 | 4.3 | 8.43 |
| LEV3_DOM | Conv_Dom | c16 | 1000 | 0 | 488.86 | 55.39 | 655.03 | 11.33 | 70.22 | 5.47 | 7.79 |
| LEV3_CD | Conv_CD | PP | 1000 | 0 | 438.03 | 17.11 | 489.35 | 3.91 | 35.92 | 2.75 | 7.66 |
| LEV3_CD | Conv_CD | c8 | 1000 | 0 | 493.11 | 25.37 | 569.22 | 5.14 | 32.2 | 2.56 | 7.95 |
| LEV3_CD | Conv_CD | c12 | 1000 | 0 | 671.45 | 29.21 | 759.09 | 4.35 | 57.17 | 4.27 | 7.47 |
| LEV3_CD | Conv_CD | c16 | 1000 | 0 | 457.19 | 17.09 | 508.47 | 3.74 | 40.62 | 2.84 | 6.99 |

## Energy per cycle

| cell | impl | n | fails | mu [fJ] | sigma [fJ] | sigma/mu [%] | C_clk [fF] | paper mu [fJ] | paper sigma [fJ] | paper sigma/mu [%] |
|---|---|---|---|---|---|---|---|---|---|---|
| LEV1_DOM | Conv_Dom | 1000 | 0 | 227.982 | 2.1450 | 0.94 | 29.40 | 32.37 | 0.96 | 2.97 |
| LEV1_CD | New_CD | 1000 | 0 | 112.210 | 2.2060 | 1.97 | 15.94 | 13.78 | 0.57 | 4.14 |
| LEV2_DOM | Conv_Dom | 1000 | 0 | 31.369 | 1.0114 | 3.22 | 3.52 | 7.68 | 0.24 | 3.12 |
| LEV3_DOM | Conv_Dom | 1000 | 0 | 83.515 | 1.2789 | 1.53 | 8.21 | 15.16 | 0.45 | 2.97 |
| LEV3_CD | Conv_CD | 1000 | 0 | 105.996 | 1.1008 | 1.04 | 9.46 | 17.49 | 0.63 | 3.60 |

## Ratios (new / reference)

| ratio | quantity | ours | paper |
|---|---|---|---|
| LEV1_CD/LEV1_DOM | worst mu+3sigma | 1.17 | 0.76 |
| LEV1_CD/LEV1_DOM | energy mu | 0.49 | 0.43 |
| LEV1_CD/LEV1_DOM | energy sigma | 1.03 | 0.59 |
| LEV3_CD/LEV3_DOM | worst mu+3sigma | 1.08 | 0.81 |
| LEV3_CD/LEV3_DOM | energy mu | 1.27 | 1.15 |
| LEV3_CD/LEV3_DOM | energy sigma | 0.86 | 1.40 |
