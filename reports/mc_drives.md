# Mismatch Monte Carlo of the carry-tree leaves

Written by `python3 -m shapt.sim.mc --n 50 --seed 1` (shapt/sim/mc.py, method in its docstring) in 1038 s on 2 parallel ngspice processes.
Samples: 50 (sample k: `setseed 1+k; mc_source`), `.lib cornerMOSlv.lib mos_tt_mismatch` (1.2 V, 27 C), Magic C-only extraction of CELL_frame, clk through an extracted CLKBUF at its rated load, every output loaded with 0.8 fF.
Delay: designed critical vector of each output (shapt.sim.timing.CRITICAL), clk 50 % at the cell pin -> output 50 % rising. Energy per cycle: mean over the run's cycles (the critical vectors + 4 fixed random vectors) of VDD x cell supply charge (evaluate + following precharge) + CLKBUF energy x C_clk / C_rated (C_rated = 16 x C_in(INV_X1)).
Paper: Perri, Lanuzza, Corsonello, Tables I/II, ST 45 nm 1 V, 1000 Monte Carlo runs for delay; their energy sigma is from a corner analysis, ours from mismatch only. Compare ratios (sigma/mu, CD/Dom), not absolute ps/fJ. fails = samples whose output did not rise in evaluate or whose simulation failed (excluded from the statistics).
Extracted netlists (sha1): LEV1_DOM_X4 774f3fd0be, LEV2_DOM_X4 73793f7957, LEV3_DOM_X4 a72a93f352, LEV3_CD_X4 23bfa07c0c, CLKBUF 52020c3b09.

## Delay

| cell | impl | output | n | fails | mu [ps] | sigma [ps] | mu+3sigma [ps] | sigma/mu [%] | paper mu [ps] | paper sigma [ps] | paper sigma/mu [%] |
|---|---|---|---|---|---|---|---|---|---|---|---|
| LEV1_DOM_X4 |  | GP | 50 | 0 | 371.53 | 2.61 | 379.36 | 0.70 | | | |
| LEV1_DOM_X4 |  | GG | 50 | 0 | 383.29 | 2.05 | 389.45 | 0.54 | | | |
| LEV2_DOM_X4 |  | GGP | 50 | 0 | 154.77 | 0.98 | 157.72 | 0.63 | | | |
| LEV2_DOM_X4 |  | GGG | 50 | 0 | 154.65 | 1.15 | 158.09 | 0.74 | | | |
| LEV3_DOM_X4 |  | PP | 50 | 0 | 159.25 | 1.16 | 162.74 | 0.73 | | | |
| LEV3_DOM_X4 |  | c8 | 50 | 0 | 104.53 | 1.09 | 107.81 | 1.05 | | | |
| LEV3_DOM_X4 |  | c12 | 50 | 0 | 135.57 | 1.12 | 138.93 | 0.83 | | | |
| LEV3_DOM_X4 |  | c16 | 50 | 0 | 154.64 | 1.05 | 157.78 | 0.68 | | | |
| LEV3_CD_X4 |  | PP | 50 | 0 | 144.37 | 0.79 | 146.75 | 0.55 | | | |
| LEV3_CD_X4 |  | c8 | 50 | 0 | 125.18 | 0.90 | 127.89 | 0.72 | | | |
| LEV3_CD_X4 |  | c12 | 50 | 0 | 142.55 | 0.98 | 145.48 | 0.69 | | | |
| LEV3_CD_X4 |  | c16 | 50 | 0 | 161.34 | 0.85 | 163.89 | 0.53 | | | |

## Energy per cycle

| cell | impl | n | fails | mu [fJ] | sigma [fJ] | sigma/mu [%] | C_clk [fF] | paper mu [fJ] | paper sigma [fJ] | paper sigma/mu [%] |
|---|---|---|---|---|---|---|---|---|---|---|
| LEV1_DOM_X4 |  | 50 | 0 | 1025.881 | 4.2963 | 0.42 | 112.05 | | | |
| LEV2_DOM_X4 |  | 50 | 0 | 89.022 | 0.1606 | 0.18 | 9.56 | | | |
| LEV3_DOM_X4 |  | 50 | 0 | 203.736 | 0.2353 | 0.12 | 18.37 | | | |
| LEV3_CD_X4 |  | 50 | 0 | 409.523 | 0.5013 | 0.12 | 30.32 | | | |

## Ratios (new / reference)

| ratio | quantity | ours | paper |
|---|---|---|---|
