# klayout-pex beside Magic

Written by `python3 -m shapt.sim.kpex_compare` (`make kpex`, shapt/sim/kpex_compare.py; method in its docstring) in 182 s with 4 parallel jobs. kpex 0.6.12, 2.5D engine, `--mode CC` (ground and coupling C, no R), one thread; Magic: the flow's C-only `pex` netlist (shapt.verify.magic, cthresh 0). Both from the same `out/gds/CELL_frame.gds`; kpex's own kit LVS against `out/cdl/CELL_frame.cdl` matched for every cell below (a mismatch is an error, not a row).

Function: shapt.sim.func.check on the kpex netlist (every input vector, precharge and evaluate, 0.8 fF), tt (1.2 V, 27 C, 2 ns) and ss (1.08 V, 125 C, 4 ns). C: total capacitance (every capacitor on the net, ground and coupling) summed over the outputs and the dynamic nodes; per net below. Delay at tt, 0.8 fF, clk 50 % at the pin -> output 50 % rising on the output's designed critical vector (shapt.sim.timing.CRITICAL), clk through Magic's CLKBUF at its rated load; the slowest output (by Magic) in this table, every output below. ratio = kpex / Magic.

| cell | kpex function tt | kpex function ss | key nets | C Magic [fF] | C kpex [fF] | C ratio | delay of | delay Magic [ps] | delay kpex [ps] | delay ratio | kpex [s] | Magic [s] |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| LEV1_DOM | pass (256 vectors) | pass (256 vectors) | 12 | 28.18 | 17.65 | 0.626 | GP | 778.1 | 608.8 | 0.782 | 52.5 | 1.1 |
| LEV1_CD | pass (256 vectors) | pass (256 vectors) | 6 | 30.33 | 18.54 | 0.611 | GG | 739.8 | 569.1 | 0.769 | 35.1 | 0.8 |
| LEV2_DOM | pass (256 vectors) | pass (256 vectors) | 4 | 7.64 | 4.92 | 0.643 | GGP | 491.6 | 416.4 | 0.847 | 14.9 | 0.4 |
| LEV3_DOM | pass (256 vectors) | pass (256 vectors) | 8 | 19.60 | 12.28 | 0.626 | PP | 500.2 | 423.1 | 0.846 | 23.3 | 1.1 |
| LEV3_CD | pass (256 vectors) | pass (256 vectors) | 8 | 35.33 | 22.01 | 0.623 | c12 | 758.4 | 592.4 | 0.781 | 35.7 | 1.0 |
| DOM_OR2 | pass (4 vectors) | pass (4 vectors) | 2 | 3.95 | 2.58 | 0.653 | Z | 176.7 | 158.7 | 0.898 | 12.5 | 0.5 |
| DOM_AND2 | pass (4 vectors) | pass (4 vectors) | 2 | 3.88 | 2.57 | 0.663 | Z | 214.3 | 191.6 | 0.894 | 12.0 | 0.4 |
| INV_X1 | pass (2 vectors) | pass (2 vectors) | 1 | 1.13 | 0.70 | 0.626 | Y fall | 33.2 | 28.5 | 0.859 | 5.9 | 0.4 |

kpex / Magic, key-net capacitance: 0.61 to 0.66; delay: 0.77 to 0.90 (every output below). Split by net pair (all capacitors of the cell except VDD-VSS): a transistor's gate net with its own source/drain net (gate-S/D) against every other pair:

| cell | gate-S/D Magic [fF] | gate-S/D kpex [fF] | ratio | other Magic [fF] | other kpex [fF] | ratio |
|---|---|---|---|---|---|---|
| LEV1_DOM | 37.09 | 25.49 | 0.687 | 35.19 | 23.03 | 0.654 |
| LEV1_CD | 27.57 | 18.13 | 0.657 | 28.69 | 18.71 | 0.652 |
| LEV2_DOM | 9.68 | 6.54 | 0.676 | 9.04 | 6.48 | 0.716 |
| LEV3_DOM | 19.26 | 12.99 | 0.674 | 27.85 | 18.00 | 0.646 |
| LEV3_CD | 24.35 | 17.18 | 0.705 | 19.63 | 12.67 | 0.645 |
| DOM_OR2 | 4.01 | 2.68 | 0.667 | 1.53 | 1.19 | 0.781 |
| DOM_AND2 | 3.29 | 2.33 | 0.707 | 1.54 | 1.16 | 0.752 |
| INV_X1 | 1.56 | 0.98 | 0.630 | 0.27 | 0.23 | 0.849 |

Source: git fe581d8-dirty. Frame GDS (sha1): LEV1_DOM f97bdfa54e, LEV1_CD 218daeb17d, LEV2_DOM 888c498f5d, LEV3_DOM 62e215d382, LEV3_CD 783fe9d605, DOM_OR2 8fbd404fac, DOM_AND2 984a1978ea, INV_X1 eb8f7c9d8c.

## Total capacitance per net

out = output pin (plus its 0.8 fF load in the benches, not counted here); dyn = dynamic node (hand CDL name).

| cell | net | kind | Magic [fF] | kpex [fF] | ratio |
|---|---|---|---|---|---|
| LEV1_DOM | GP | out | 2.47 | 1.53 | 0.619 |
| LEV1_DOM | GG | out | 1.37 | 0.92 | 0.676 |
| LEV1_DOM | xGG | dyn | 1.86 | 1.23 | 0.662 |
| LEV1_DOM | xGP | dyn | 2.21 | 1.38 | 0.623 |
| LEV1_DOM | xg0 | dyn | 2.66 | 1.64 | 0.618 |
| LEV1_DOM | xg1 | dyn | 2.88 | 1.76 | 0.610 |
| LEV1_DOM | xg2 | dyn | 2.48 | 1.56 | 0.628 |
| LEV1_DOM | xg3 | dyn | 2.58 | 1.62 | 0.630 |
| LEV1_DOM | xp0 | dyn | 2.46 | 1.52 | 0.619 |
| LEV1_DOM | xp1 | dyn | 2.39 | 1.49 | 0.624 |
| LEV1_DOM | xp2 | dyn | 2.59 | 1.58 | 0.611 |
| LEV1_DOM | xp3 | dyn | 2.24 | 1.42 | 0.633 |
| LEV1_CD | GP | out | 2.05 | 1.24 | 0.607 |
| LEV1_CD | GG | out | 2.62 | 1.59 | 0.605 |
| LEV1_CD | nG10 | dyn | 5.80 | 3.64 | 0.628 |
| LEV1_CD | nG32 | dyn | 7.51 | 4.52 | 0.602 |
| LEV1_CD | nP10 | dyn | 6.50 | 3.95 | 0.607 |
| LEV1_CD | nP32 | dyn | 5.86 | 3.61 | 0.616 |
| LEV2_DOM | GGP | out | 2.09 | 1.34 | 0.640 |
| LEV2_DOM | GGG | out | 1.43 | 0.96 | 0.672 |
| LEV2_DOM | xGGG | dyn | 2.05 | 1.31 | 0.637 |
| LEV2_DOM | xGGP | dyn | 2.07 | 1.31 | 0.632 |
| LEV3_DOM | PP | out | 2.10 | 1.34 | 0.638 |
| LEV3_DOM | c8 | out | 2.58 | 1.63 | 0.631 |
| LEV3_DOM | c12 | out | 2.54 | 1.61 | 0.635 |
| LEV3_DOM | c16 | out | 1.41 | 0.95 | 0.674 |
| LEV3_DOM | X1 | dyn | 3.62 | 2.16 | 0.599 |
| LEV3_DOM | X2 | dyn | 3.25 | 1.98 | 0.607 |
| LEV3_DOM | X3 | dyn | 2.03 | 1.30 | 0.638 |
| LEV3_DOM | xPP | dyn | 2.08 | 1.31 | 0.632 |
| LEV3_CD | PP | out | 2.15 | 1.27 | 0.592 |
| LEV3_CD | c8 | out | 5.71 | 3.47 | 0.608 |
| LEV3_CD | c12 | out | 1.18 | 0.70 | 0.596 |
| LEV3_CD | c16 | out | 3.00 | 1.79 | 0.598 |
| LEV3_CD | nG10 | dyn | 5.84 | 3.80 | 0.651 |
| LEV3_CD | nG32 | dyn | 5.34 | 3.43 | 0.642 |
| LEV3_CD | nP10 | dyn | 6.54 | 3.99 | 0.610 |
| LEV3_CD | nP32 | dyn | 5.58 | 3.55 | 0.637 |
| DOM_OR2 | Z | out | 1.64 | 1.12 | 0.682 |
| DOM_OR2 | X | dyn | 2.31 | 1.46 | 0.632 |
| DOM_AND2 | Z | out | 1.63 | 1.11 | 0.683 |
| DOM_AND2 | X | dyn | 2.25 | 1.46 | 0.648 |
| INV_X1 | Y | out | 1.13 | 0.70 | 0.626 |

## Delay per output (tt, 0.8 fF)

| cell | output | Magic [ps] | kpex [ps] | ratio |
|---|---|---|---|---|
| LEV1_DOM | GG | 713.8 | 595.0 | 0.833 |
| LEV1_DOM | GP | 778.1 | 608.8 | 0.782 |
| LEV1_CD | GG | 739.8 | 569.1 | 0.769 |
| LEV1_CD | GP | 569.6 | 437.4 | 0.768 |
| LEV2_DOM | GGG | 462.4 | 404.2 | 0.874 |
| LEV2_DOM | GGP | 491.6 | 416.4 | 0.847 |
| LEV3_DOM | PP | 500.2 | 423.1 | 0.846 |
| LEV3_DOM | c8 | 337.5 | 281.2 | 0.833 |
| LEV3_DOM | c12 | 424.2 | 352.4 | 0.831 |
| LEV3_DOM | c16 | 450.1 | 398.5 | 0.885 |
| LEV3_CD | PP | 465.8 | 375.2 | 0.805 |
| LEV3_CD | c8 | 553.2 | 432.0 | 0.781 |
| LEV3_CD | c12 | 758.4 | 592.4 | 0.781 |
| LEV3_CD | c16 | 507.1 | 410.0 | 0.808 |
| DOM_OR2 | Z | 176.7 | 158.7 | 0.898 |
| DOM_AND2 | Z | 214.3 | 191.6 | 0.894 |
| INV_X1 | Y rise | 30.6 | 26.2 | 0.859 |
| INV_X1 | Y fall | 33.2 | 28.5 | 0.859 |

## Where the two differ

The four net pairs of each cell with the largest |Magic - kpex| capacitance (coupling, or to VDD/VSS = ground).

| cell | net pair | Magic [fF] | kpex [fF] | kpex - Magic [fF] |
|---|---|---|---|---|
| LEV1_DOM | n1 - xGP_1 | 1.88 | 0.98 | -0.90 |
| LEV1_DOM | VSS - clk | 2.97 | 2.30 | -0.67 |
| LEV1_DOM | g2 - p2 | 1.34 | 0.72 | -0.62 |
| LEV1_DOM | clk - p2 | 1.19 | 0.63 | -0.56 |
| LEV1_CD | a1 - b1 | 2.10 | 1.11 | -0.99 |
| LEV1_CD | clk - nP10 | 1.91 | 1.00 | -0.90 |
| LEV1_CD | a2 - a3 | 1.85 | 0.98 | -0.87 |
| LEV1_CD | a0 - b0 | 1.42 | 0.75 | -0.67 |
| LEV2_DOM | GGP - xGGP | 0.99 | 0.55 | -0.43 |
| LEV2_DOM | GGG - xGGG | 0.63 | 0.36 | -0.27 |
| LEV2_DOM | c3 - s2 | 0.43 | 0.23 | -0.20 |
| LEV2_DOM | c3 - s3 | 0.43 | 0.23 | -0.20 |
| LEV3_DOM | G0 - P1 | 3.97 | 2.08 | -1.88 |
| LEV3_DOM | G0 - G1 | 2.87 | 1.50 | -1.37 |
| LEV3_DOM | n1 - s1 | 1.66 | 0.85 | -0.81 |
| LEV3_DOM | P2 - X2 | 1.04 | 0.55 | -0.49 |
| LEV3_CD | nG32 - nP32 | 1.51 | 0.79 | -0.72 |
| LEV3_CD | c8 - nP10 | 1.36 | 0.72 | -0.64 |
| LEV3_CD | c16 - nG10 | 1.20 | 0.66 | -0.54 |
| LEV3_CD | clk - nP10 | 1.12 | 0.60 | -0.52 |
| DOM_OR2 | X - Z | 0.66 | 0.38 | -0.28 |
| DOM_OR2 | X - clk | 0.47 | 0.29 | -0.19 |
| DOM_OR2 | A - X | 0.41 | 0.23 | -0.18 |
| DOM_OR2 | B - X | 0.35 | 0.19 | -0.15 |
| DOM_AND2 | X - Z | 0.65 | 0.38 | -0.28 |
| DOM_AND2 | B - X | 0.50 | 0.28 | -0.22 |
| DOM_AND2 | X - clk | 0.50 | 0.30 | -0.20 |
| DOM_AND2 | VDD - Z | 0.39 | 0.30 | -0.08 |
| INV_X1 | A - Y | 0.85 | 0.47 | -0.38 |
| INV_X1 | A - VDD | 0.33 | 0.23 | -0.11 |
| INV_X1 | A - VSS | 0.38 | 0.29 | -0.09 |
| INV_X1 | VSS - Y | 0.18 | 0.15 | -0.03 |

## Capacitor count

| cell | Magic | kpex |
|---|---|---|
| LEV1_DOM | 451 | 442 |
| LEV1_CD | 305 | 299 |
| LEV2_DOM | 141 | 149 |
| LEV3_DOM | 223 | 234 |
| LEV3_CD | 250 | 252 |
| DOM_OR2 | 28 | 35 |
| DOM_AND2 | 32 | 37 |
| INV_X1 | 6 | 9 |
