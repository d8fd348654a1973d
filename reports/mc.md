# Mismatch Monte Carlo of the carry-tree leaves

Written by `python3 -m shapt.sim.mc --n 200 --seed 1` (shapt/sim/mc.py, method in its docstring) in 911 s on 3 parallel ngspice processes.
Samples: 200 (sample k: `setseed 1+k; mc_source`), `.lib cornerMOSlv.lib mos_tt_mismatch` (1.2 V, 27 C), Magic C-only extraction of CELL_frame, clk through an extracted CLKBUF at its rated load, every output loaded with 0.8 fF.
Delay: designed critical vector of each output (shapt.sim.timing.CRITICAL), clk 50 % at the cell pin -> output 50 % rising. Energy per cycle: mean over the run's cycles (the critical vectors + 4 fixed random vectors) of VDD x cell supply charge (evaluate + following precharge) + CLKBUF energy x C_clk / C_rated (C_rated = 16 x C_in(INV_X1)).
Paper: *Design of high-speed low-power parallel-prefix adder trees in nanometer technologies*, Tables I/II (Section 4), its 45 nm 1 V CMOS process, 1000 Monte Carlo runs for delay (Section 3.3); their energy sigma is from a corner analysis (Section 3.3), ours from mismatch only. Compare ratios (sigma/mu, CD/Dom), not absolute ps/fJ. fails = samples whose output did not rise in evaluate or whose simulation failed (excluded from the statistics).
Extracted netlists (sha1): LEV1_DOM 270f18d55b, LEV1_CD 692d648562, LEV2_DOM 93ea4bd6a7, LEV3_DOM c31553ee61, LEV3_CD 5515c43249, CLKBUF 812e2a2228.

## Delay

| cell | impl | output | n | fails | mu [ps] | sigma [ps] | mu+3sigma [ps] | sigma/mu [%] | paper mu [ps] | paper sigma [ps] | paper sigma/mu [%] |
|---|---|---|---|---|---|---|---|---|---|---|---|
| LEV1_DOM | Conv_Dom | GP | 200 | 0 | 708.05 | 51.55 | 862.69 | 7.28 | 49.36 | 3.89 | 7.88 |
| LEV1_DOM | Conv_Dom | GG | 200 | 0 | 690.77 | 48.27 | 835.59 | 6.99 | 66.91 | 5.14 | 7.68 |
| LEV1_CD | New_CD | GP | 200 | 0 | 495.76 | 28.36 | 580.84 | 5.72 | 37.2 | 2.81 | 7.55 |
| LEV1_CD | New_CD | GG | 200 | 0 | 655.10 | 83.95 | 906.96 | 12.82 | 51.1 | 3.84 | 7.51 |
| LEV2_DOM | Conv_Dom | GGP | 200 | 0 | 407.86 | 44.26 | 540.64 | 10.85 | 31.37 | 2.92 | 9.31 |
| LEV2_DOM | Conv_Dom | GGG | 200 | 0 | 395.55 | 55.26 | 561.32 | 13.97 | 37.89 | 3.26 | 8.60 |
| LEV3_DOM | Conv_Dom | PP | 200 | 0 | 399.33 | 52.14 | 555.76 | 13.06 | 29.69 | 2.73 | 9.20 |
| LEV3_DOM | Conv_Dom | c8 | 200 | 0 | 276.09 | 12.97 | 315.00 | 4.70 | 30.75 | 2.77 | 9.01 |
| LEV3_DOM | Conv_Dom | c12 | 200 | 0 | 378.50 | 34.07 | 480.72 | 9.00 | 51.03 | 4.3 | 8.43 |
| LEV3_DOM | Conv_Dom | c16 | 200 | 0 | 410.83 | 54.28 | 573.66 | 13.21 | 70.22 | 5.47 | 7.79 |
| LEV3_CD | Conv_CD | PP | 200 | 0 | 353.47 | 15.65 | 400.43 | 4.43 | 35.92 | 2.75 | 7.66 |
| LEV3_CD | Conv_CD | c8 | 200 | 0 | 377.49 | 21.92 | 443.25 | 5.81 | 32.2 | 2.56 | 7.95 |
| LEV3_CD | Conv_CD | c12 | 200 | 0 | 385.32 | 21.30 | 449.22 | 5.53 | 57.17 | 4.27 | 7.47 |
| LEV3_CD | Conv_CD | c16 | 200 | 0 | 401.02 | 15.47 | 447.43 | 3.86 | 40.62 | 2.84 | 6.99 |

## Energy per cycle

| cell | impl | n | fails | mu [fJ] | sigma [fJ] | sigma/mu [%] | C_clk [fF] | paper mu [fJ] | paper sigma [fJ] | paper sigma/mu [%] |
|---|---|---|---|---|---|---|---|---|---|---|
| LEV1_DOM | Conv_Dom | 200 | 0 | 220.870 | 1.9046 | 0.86 | 27.39 | 32.37 | 0.96 | 2.97 |
| LEV1_CD | New_CD | 200 | 0 | 106.585 | 1.9611 | 1.84 | 14.35 | 13.78 | 0.57 | 4.14 |
| LEV2_DOM | Conv_Dom | 200 | 0 | 28.493 | 0.7592 | 2.66 | 3.45 | 7.68 | 0.24 | 3.12 |
| LEV3_DOM | Conv_Dom | 200 | 0 | 76.453 | 1.3604 | 1.78 | 7.37 | 15.16 | 0.45 | 2.97 |
| LEV3_CD | Conv_CD | 200 | 0 | 111.741 | 1.0104 | 0.90 | 11.20 | 17.49 | 0.63 | 3.60 |

## Ratios (new / reference)

| ratio | quantity | ours | paper |
|---|---|---|---|
| LEV1_CD/LEV1_DOM | worst mu+3sigma | 1.05 | 0.76 |
| LEV1_CD/LEV1_DOM | energy mu | 0.48 | 0.43 |
| LEV1_CD/LEV1_DOM | energy sigma | 1.03 | 0.59 |
| LEV3_CD/LEV3_DOM | worst mu+3sigma | 0.78 | 0.81 |
| LEV3_CD/LEV3_DOM | energy mu | 1.46 | 1.15 |
| LEV3_CD/LEV3_DOM | energy sigma | 0.74 | 1.40 |
