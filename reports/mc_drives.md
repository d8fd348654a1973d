# Mismatch Monte Carlo of the carry-tree leaves

Written by `python3 -m shapt.sim.mc --n 50 --seed 1` (shapt/sim/mc.py, method in its docstring) in 1542 s on 2 parallel ngspice processes.
Samples: 50 (sample k: `setseed 1+k; mc_source`), `.lib cornerMOSlv.lib mos_tt_mismatch` (1.2 V, 27 C), Magic C-only extraction of CELL_frame, clk through an extracted CLKBUF (CLKBUF_X4 for a sized drive) at its rated load, every output loaded with 0.8 fF.
Delay: designed critical vector of each output (shapt.sim.timing.CRITICAL), clk 50 % at the cell pin -> output 50 % rising. Energy per cycle: mean over the run's cycles (the critical vectors + 4 fixed random vectors) of VDD x cell supply charge (evaluate + following precharge) + clock buffer energy x C_clk / C_rated (C_rated = 16 x C_in(INV_X1), X4: 64 x).
Paper: *Design of high-speed low-power parallel-prefix adder trees in nanometer technologies*, Tables I/II (Section 4), its 45 nm 1 V CMOS process, 1000 Monte Carlo runs for delay (Section 3.3); their energy sigma is from a corner analysis (Section 3.3), ours from mismatch only. Compare ratios (sigma/mu, CD/Dom), not absolute ps/fJ. fails = samples whose output did not rise in evaluate or whose simulation failed (excluded from the statistics).
Extracted netlists (sha1): LEV1_DOM_X4 677464c98a, LEV1_CD_X4 ca2105ad9b, LEV2_DOM_X4 c41979b278, LEV3_DOM_X4 f2f86904a2, LEV3_CD_X4 3f4b5e903a, CLKBUF_X4 16640d0b80.

## Delay

| cell | impl | output | n | fails | mu [ps] | sigma [ps] | mu+3sigma [ps] | sigma/mu [%] | paper mu [ps] | paper sigma [ps] | paper sigma/mu [%] |
|---|---|---|---|---|---|---|---|---|---|---|---|
| LEV1_DOM_X4 |  | GP | 50 | 0 | 362.60 | 2.28 | 369.46 | 0.63 | | | |
| LEV1_DOM_X4 |  | GG | 50 | 0 | 374.06 | 2.27 | 380.86 | 0.61 | | | |
| LEV1_CD_X4 |  | GP | 50 | 0 | 150.21 | 0.77 | 152.53 | 0.51 | | | |
| LEV1_CD_X4 |  | GG | 50 | 0 | 186.62 | 1.43 | 190.93 | 0.77 | | | |
| LEV2_DOM_X4 |  | GGP | 50 | 0 | 154.41 | 0.72 | 156.57 | 0.47 | | | |
| LEV2_DOM_X4 |  | GGG | 50 | 0 | 154.08 | 0.94 | 156.91 | 0.61 | | | |
| LEV3_DOM_X4 |  | PP | 50 | 0 | 175.87 | 1.27 | 179.69 | 0.72 | | | |
| LEV3_DOM_X4 |  | c8 | 50 | 0 | 106.66 | 0.88 | 109.30 | 0.83 | | | |
| LEV3_DOM_X4 |  | c12 | 50 | 0 | 135.27 | 1.27 | 139.07 | 0.94 | | | |
| LEV3_DOM_X4 |  | c16 | 50 | 0 | 187.84 | 1.26 | 191.63 | 0.67 | | | |
| LEV3_CD_X4 |  | PP | 50 | 0 | 140.44 | 0.75 | 142.69 | 0.53 | | | |
| LEV3_CD_X4 |  | c8 | 50 | 0 | 118.96 | 1.04 | 122.09 | 0.88 | | | |
| LEV3_CD_X4 |  | c12 | 50 | 0 | 137.58 | 0.81 | 140.00 | 0.59 | | | |
| LEV3_CD_X4 |  | c16 | 50 | 0 | 156.08 | 0.84 | 158.61 | 0.54 | | | |

## Energy per cycle

| cell | impl | n | fails | mu [fJ] | sigma [fJ] | sigma/mu [%] | C_clk [fF] | paper mu [fJ] | paper sigma [fJ] | paper sigma/mu [%] |
|---|---|---|---|---|---|---|---|---|---|---|
| LEV1_DOM_X4 |  | 50 | 0 | 904.851 | 2.6624 | 0.29 | 131.42 | | | |
| LEV1_CD_X4 |  | 50 | 0 | 547.788 | 0.5331 | 0.10 | 96.62 | | | |
| LEV2_DOM_X4 |  | 50 | 0 | 88.919 | 0.1128 | 0.13 | 9.56 | | | |
| LEV3_DOM_X4 |  | 50 | 0 | 235.700 | 0.1872 | 0.08 | 21.17 | | | |
| LEV3_CD_X4 |  | 50 | 0 | 407.680 | 0.4975 | 0.12 | 30.32 | | | |

## Ratios (new / reference)

| ratio | quantity | ours | paper |
|---|---|---|---|
