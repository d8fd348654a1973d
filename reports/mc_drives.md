# Mismatch Monte Carlo of the carry-tree leaves

Written by `python3 -m shapt.sim.mc --n 50 --seed 1` (shapt/sim/mc.py, method in its docstring) in 1565 s on 2 parallel ngspice processes.
Samples: 50 (sample k: `setseed 1+k; mc_source`), `.lib cornerMOSlv.lib mos_tt_mismatch` (1.2 V, 27 C), Magic C-only extraction of CELL_frame, clk through an extracted CLKBUF (CLKBUF_X4 for a sized drive) at its rated load, every output loaded with 0.8 fF.
Delay: designed critical vector of each output (shapt.sim.timing.CRITICAL), clk 50 % at the cell pin -> output 50 % rising. Energy per cycle: mean over the run's cycles (the critical vectors + 4 fixed random vectors) of VDD x cell supply charge (evaluate + following precharge) + clock buffer energy x C_clk / C_rated (C_rated = 16 x C_in(INV_X1), X4: 64 x).
Paper: Perri, Lanuzza, Corsonello, Tables I/II, ST 45 nm 1 V, 1000 Monte Carlo runs for delay; their energy sigma is from a corner analysis, ours from mismatch only. Compare ratios (sigma/mu, CD/Dom), not absolute ps/fJ. fails = samples whose output did not rise in evaluate or whose simulation failed (excluded from the statistics).
Extracted netlists (sha1): LEV1_DOM_X4 774f3fd0be, LEV2_DOM_X4 73793f7957, LEV3_DOM_X4 a72a93f352, LEV3_CD_X4 eb94881fd1, CLKBUF_X4 16640d0b80.
LEV1_CD_X4's rows (built later, on two rows): the same command with `--cells LEV1_CD_X4` (`make mc-drives` now runs all five) in 368 s; extracted netlists (sha1) LEV1_CD_X4 34b86233e5, CLKBUF_X4 730808016d.

## Delay

| cell | impl | output | n | fails | mu [ps] | sigma [ps] | mu+3sigma [ps] | sigma/mu [%] | paper mu [ps] | paper sigma [ps] | paper sigma/mu [%] |
|---|---|---|---|---|---|---|---|---|---|---|---|
| LEV1_DOM_X4 |  | GP | 50 | 0 | 351.45 | 2.05 | 357.59 | 0.58 | | | |
| LEV1_DOM_X4 |  | GG | 50 | 0 | 363.93 | 2.05 | 370.08 | 0.56 | | | |
| LEV1_CD_X4 |  | GP | 50 | 0 | 146.18 | 0.51 | 147.72 | 0.35 | | | |
| LEV1_CD_X4 |  | GG | 50 | 0 | 182.11 | 1.43 | 186.39 | 0.78 | | | |
| LEV2_DOM_X4 |  | GGP | 50 | 0 | 154.41 | 0.72 | 156.57 | 0.47 | | | |
| LEV2_DOM_X4 |  | GGG | 50 | 0 | 154.08 | 0.94 | 156.91 | 0.61 | | | |
| LEV3_DOM_X4 |  | PP | 50 | 0 | 158.51 | 0.95 | 161.35 | 0.60 | | | |
| LEV3_DOM_X4 |  | c8 | 50 | 0 | 104.49 | 0.83 | 106.99 | 0.80 | | | |
| LEV3_DOM_X4 |  | c12 | 50 | 0 | 135.21 | 0.78 | 137.55 | 0.58 | | | |
| LEV3_DOM_X4 |  | c16 | 50 | 0 | 153.98 | 0.89 | 156.65 | 0.58 | | | |
| LEV3_CD_X4 |  | PP | 50 | 0 | 140.44 | 0.75 | 142.69 | 0.53 | | | |
| LEV3_CD_X4 |  | c8 | 50 | 0 | 118.96 | 1.04 | 122.09 | 0.88 | | | |
| LEV3_CD_X4 |  | c12 | 50 | 0 | 137.58 | 0.81 | 140.00 | 0.59 | | | |
| LEV3_CD_X4 |  | c16 | 50 | 0 | 156.08 | 0.84 | 158.61 | 0.54 | | | |

## Energy per cycle

| cell | impl | n | fails | mu [fJ] | sigma [fJ] | sigma/mu [%] | C_clk [fF] | paper mu [fJ] | paper sigma [fJ] | paper sigma/mu [%] |
|---|---|---|---|---|---|---|---|---|---|---|
| LEV1_DOM_X4 |  | 50 | 0 | 891.075 | 3.6740 | 0.41 | 112.05 | | | |
| LEV1_CD_X4 |  | 50 | 0 | 505.224 | 0.5661 | 0.11 | 83.98 | | | |
| LEV2_DOM_X4 |  | 50 | 0 | 88.919 | 0.1127 | 0.13 | 9.56 | | | |
| LEV3_DOM_X4 |  | 50 | 0 | 203.701 | 0.2524 | 0.12 | 18.37 | | | |
| LEV3_CD_X4 |  | 50 | 0 | 407.680 | 0.4975 | 0.12 | 30.32 | | | |

## Ratios (new / reference)

| ratio | quantity | ours | paper |
|---|---|---|---|
