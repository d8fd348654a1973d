# klayout-pex beside Magic

Written by `python3 -m shapt.sim.kpex_compare` (`make kpex`, shapt/sim/kpex_compare.py; method in its docstring) in 361 s with 2 parallel jobs. kpex 0.6.12, 2.5D engine, `--mode CC` (ground and coupling C, no R), one thread; Magic: the flow's C-only `pex` netlist (shapt.verify.magic, cthresh 0). Both from the same `out/gds/CELL_frame.gds`; kpex's own kit LVS against `out/cdl/CELL_frame.cdl` matched for every cell below (a mismatch is an error, not a row).

Function: shapt.sim.func.check on the kpex netlist (every input vector, precharge and evaluate, 0.8 fF), tt (1.2 V, 27 C, 2 ns) and ss (1.08 V, 125 C, 4 ns). C: total capacitance (every capacitor on the net, ground and coupling) summed over the outputs and the dynamic nodes; per net below. Delay at tt, 0.8 fF, clk 50 % at the pin -> output 50 % rising on the output's designed critical vector (shapt.sim.timing.CRITICAL), clk through Magic's CLKBUF at its rated load; the slowest output (by Magic) in this table, every output below. ratio = kpex / Magic.

| cell | kpex function tt | kpex function ss | key nets | C Magic [fF] | C kpex [fF] | C ratio | delay of | delay Magic [ps] | delay kpex [ps] | delay ratio | kpex [s] | Magic [s] |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| LEV1_DOM | pass (256 vectors) | pass (256 vectors) | 12 | 22.36 | 14.79 | 0.662 | GG | 681.7 | 572.2 | 0.839 | 84.9 | 0.9 |
| LEV1_CD | pass (256 vectors) | pass (256 vectors) | 6 | 24.58 | 16.20 | 0.659 | GG | 579.1 | 478.6 | 0.826 | 56.8 | 0.9 |
| LEV2_DOM | pass (256 vectors) | pass (256 vectors) | 4 | 5.88 | 4.00 | 0.680 | GGP | 395.6 | 346.9 | 0.877 | 26.7 | 0.8 |
| LEV3_DOM | pass (256 vectors) | pass (256 vectors) | 8 | 14.43 | 9.64 | 0.668 | c16 | 398.3 | 351.5 | 0.882 | 35.9 | 0.8 |
| LEV3_CD | pass (256 vectors) | pass (256 vectors) | 10 | 25.70 | 17.51 | 0.681 | c16 | 396.8 | 344.5 | 0.868 | 44.3 | 0.8 |
| DOM_OR2 | pass (4 vectors) | pass (4 vectors) | 2 | 3.02 | 2.10 | 0.695 | Z | 147.7 | 136.5 | 0.924 | 18.1 | 0.7 |
| DOM_AND2 | pass (4 vectors) | pass (4 vectors) | 2 | 3.02 | 2.14 | 0.709 | Z | 184.4 | 169.5 | 0.919 | 16.3 | 0.7 |
| INV_X1 | pass (2 vectors) | pass (2 vectors) | 1 | 0.42 | 0.32 | 0.755 | Y fall | 24.5 | 23.7 | 0.968 | 14.3 | 0.8 |

kpex / Magic, key-net capacitance: 0.66 to 0.75; delay: 0.81 to 0.97 (every output below). Split by net pair (all capacitors of the cell except VDD-VSS): a transistor's gate net with its own source/drain net (gate-S/D) against every other pair:

| cell | gate-S/D Magic [fF] | gate-S/D kpex [fF] | ratio | other Magic [fF] | other kpex [fF] | ratio |
|---|---|---|---|---|---|---|
| LEV1_DOM | 34.21 | 24.92 | 0.728 | 28.67 | 18.80 | 0.656 |
| LEV1_CD | 21.43 | 15.71 | 0.733 | 23.29 | 15.56 | 0.668 |
| LEV2_DOM | 5.91 | 4.52 | 0.765 | 8.47 | 5.93 | 0.700 |
| LEV3_DOM | 13.80 | 10.01 | 0.725 | 20.00 | 13.35 | 0.668 |
| LEV3_CD | 21.36 | 15.97 | 0.748 | 16.55 | 10.97 | 0.663 |
| DOM_OR2 | 2.88 | 2.08 | 0.722 | 1.34 | 1.05 | 0.781 |
| DOM_AND2 | 2.39 | 1.84 | 0.767 | 1.37 | 1.04 | 0.760 |
| INV_X1 | 0.35 | 0.29 | 0.819 | 0.31 | 0.24 | 0.789 |

Source: git 2323fd3-dirty. Frame GDS (sha1): LEV1_DOM 0172f80a9d, LEV1_CD ff99fe7065, LEV2_DOM c89fc98e3c, LEV3_DOM 289f4609f3, LEV3_CD d026d27d53, DOM_OR2 8868cc5346, DOM_AND2 c25fd0f5a5, INV_X1 299e34c6da.

## Total capacitance per net

out = output pin (plus its 0.8 fF load in the benches, not counted here); dyn = dynamic node (hand CDL name).

| cell | net | kind | Magic [fF] | kpex [fF] | ratio |
|---|---|---|---|---|---|
| LEV1_DOM | GP | out | 1.84 | 1.17 | 0.639 |
| LEV1_DOM | GG | out | 1.17 | 0.81 | 0.696 |
| LEV1_DOM | xGG | dyn | 1.73 | 1.16 | 0.668 |
| LEV1_DOM | xGP | dyn | 1.61 | 1.07 | 0.662 |
| LEV1_DOM | xg0 | dyn | 2.16 | 1.41 | 0.653 |
| LEV1_DOM | xg1 | dyn | 1.90 | 1.32 | 0.696 |
| LEV1_DOM | xg2 | dyn | 2.01 | 1.34 | 0.664 |
| LEV1_DOM | xg3 | dyn | 1.99 | 1.32 | 0.665 |
| LEV1_DOM | xp0 | dyn | 1.80 | 1.19 | 0.663 |
| LEV1_DOM | xp1 | dyn | 2.22 | 1.42 | 0.641 |
| LEV1_DOM | xp2 | dyn | 2.00 | 1.31 | 0.654 |
| LEV1_DOM | xp3 | dyn | 1.92 | 1.26 | 0.658 |
| LEV1_CD | GP | out | 1.37 | 0.85 | 0.616 |
| LEV1_CD | GG | out | 1.77 | 1.13 | 0.639 |
| LEV1_CD | nG10 | dyn | 5.81 | 3.87 | 0.666 |
| LEV1_CD | nG32 | dyn | 4.35 | 2.89 | 0.664 |
| LEV1_CD | nP10 | dyn | 5.28 | 3.41 | 0.646 |
| LEV1_CD | nP32 | dyn | 6.01 | 4.06 | 0.675 |
| LEV2_DOM | GGP | out | 1.85 | 1.19 | 0.643 |
| LEV2_DOM | GGG | out | 1.10 | 0.79 | 0.713 |
| LEV2_DOM | xGGG | dyn | 1.47 | 1.01 | 0.690 |
| LEV2_DOM | xGGP | dyn | 1.46 | 1.01 | 0.691 |
| LEV3_DOM | PP | out | 1.15 | 0.86 | 0.746 |
| LEV3_DOM | c8 | out | 1.96 | 1.23 | 0.629 |
| LEV3_DOM | c12 | out | 2.07 | 1.29 | 0.625 |
| LEV3_DOM | c16 | out | 1.58 | 0.98 | 0.624 |
| LEV3_DOM | X1 | dyn | 2.00 | 1.42 | 0.708 |
| LEV3_DOM | X2 | dyn | 2.70 | 1.77 | 0.658 |
| LEV3_DOM | X3 | dyn | 1.50 | 1.05 | 0.699 |
| LEV3_DOM | xPP | dyn | 1.47 | 1.03 | 0.699 |
| LEV3_CD | PP | out | 1.05 | 0.67 | 0.641 |
| LEV3_CD | c8 | out | 1.58 | 1.07 | 0.678 |
| LEV3_CD | c12 | out | 1.52 | 0.97 | 0.636 |
| LEV3_CD | c16 | out | 1.74 | 1.10 | 0.633 |
| LEV3_CD | nG10 | dyn | 4.03 | 2.83 | 0.702 |
| LEV3_CD | nG2 | dyn | 3.11 | 2.13 | 0.684 |
| LEV3_CD | nG32 | dyn | 3.16 | 2.12 | 0.671 |
| LEV3_CD | nP10 | dyn | 2.60 | 1.80 | 0.692 |
| LEV3_CD | nP2 | dyn | 2.67 | 1.84 | 0.691 |
| LEV3_CD | nP32 | dyn | 4.25 | 2.98 | 0.701 |
| DOM_OR2 | Z | out | 1.26 | 0.91 | 0.723 |
| DOM_OR2 | X | dyn | 1.76 | 1.19 | 0.674 |
| DOM_AND2 | Z | out | 1.22 | 0.89 | 0.731 |
| DOM_AND2 | X | dyn | 1.80 | 1.25 | 0.694 |
| INV_X1 | Y | out | 0.42 | 0.32 | 0.755 |

## Delay per output (tt, 0.8 fF)

| cell | output | Magic [ps] | kpex [ps] | ratio |
|---|---|---|---|---|
| LEV1_DOM | GG | 681.7 | 572.2 | 0.839 |
| LEV1_DOM | GP | 661.9 | 540.2 | 0.816 |
| LEV1_CD | GG | 579.1 | 478.6 | 0.826 |
| LEV1_CD | GP | 502.6 | 407.4 | 0.811 |
| LEV2_DOM | GGG | 376.7 | 341.7 | 0.907 |
| LEV2_DOM | GGP | 395.6 | 346.9 | 0.877 |
| LEV3_DOM | PP | 388.4 | 345.9 | 0.891 |
| LEV3_DOM | c8 | 254.5 | 223.8 | 0.880 |
| LEV3_DOM | c12 | 342.5 | 293.7 | 0.858 |
| LEV3_DOM | c16 | 398.3 | 351.5 | 0.882 |
| LEV3_CD | PP | 349.6 | 303.0 | 0.867 |
| LEV3_CD | c8 | 375.8 | 331.3 | 0.882 |
| LEV3_CD | c12 | 383.3 | 338.5 | 0.883 |
| LEV3_CD | c16 | 396.8 | 344.5 | 0.868 |
| DOM_OR2 | Z | 147.7 | 136.5 | 0.924 |
| DOM_AND2 | Z | 184.4 | 169.5 | 0.919 |
| INV_X1 | Y rise | 22.6 | 21.8 | 0.967 |
| INV_X1 | Y fall | 24.5 | 23.7 | 0.968 |

## Where the two differ

The four net pairs of each cell with the largest |Magic - kpex| capacitance (coupling, or to VDD/VSS = ground).

| cell | net pair | Magic [fF] | kpex [fF] | kpex - Magic [fF] |
|---|---|---|---|---|
| LEV1_DOM | n2 - xGP_2 | 2.46 | 1.24 | -1.22 |
| LEV1_DOM | VDD - clk | 6.06 | 4.85 | -1.21 |
| LEV1_DOM | n3 - p1 | 2.13 | 1.12 | -1.01 |
| LEV1_DOM | clk - p0 | 1.03 | 0.59 | -0.43 |
| LEV1_CD | a1 - b1 | 1.84 | 0.97 | -0.86 |
| LEV1_CD | nG10 - nP10 | 1.32 | 0.69 | -0.63 |
| LEV1_CD | a2 - b2 | 1.27 | 0.67 | -0.60 |
| LEV1_CD | a1 - b0 | 1.17 | 0.61 | -0.55 |
| LEV2_DOM | GGP - xGGP | 0.50 | 0.29 | -0.21 |
| LEV2_DOM | c3 - s2 | 0.43 | 0.23 | -0.20 |
| LEV2_DOM | c3 - s3 | 0.44 | 0.24 | -0.20 |
| LEV2_DOM | GGP - c1 | 0.41 | 0.22 | -0.19 |
| LEV3_DOM | n3 - s2 | 2.40 | 1.25 | -1.15 |
| LEV3_DOM | G0 - n3 | 1.96 | 1.02 | -0.94 |
| LEV3_DOM | G1 - P1 | 1.85 | 0.98 | -0.87 |
| LEV3_DOM | G2 - P2 | 0.77 | 0.41 | -0.36 |
| LEV3_CD | P1 - P2 | 1.23 | 0.63 | -0.60 |
| LEV3_CD | P1 - P3 | 0.95 | 0.50 | -0.45 |
| LEV3_CD | kG32 - nG32 | 0.88 | 0.49 | -0.38 |
| LEV3_CD | kP10 - nP10 | 0.85 | 0.47 | -0.38 |
| DOM_OR2 | X - clk | 0.47 | 0.28 | -0.19 |
| DOM_OR2 | X - Z | 0.38 | 0.23 | -0.15 |
| DOM_OR2 | A - F | 0.22 | 0.12 | -0.09 |
| DOM_OR2 | Z - clk | 0.25 | 0.16 | -0.09 |
| DOM_AND2 | X - clk | 0.45 | 0.28 | -0.17 |
| DOM_AND2 | X - Z | 0.37 | 0.23 | -0.15 |
| DOM_AND2 | A - X | 0.30 | 0.17 | -0.13 |
| DOM_AND2 | VDD - clk | 0.40 | 0.32 | -0.08 |
| INV_X1 | A - Y | 0.11 | 0.07 | -0.04 |
| INV_X1 | VDD - Y | 0.14 | 0.10 | -0.03 |
| INV_X1 | VSS - Y | 0.17 | 0.14 | -0.03 |
| INV_X1 | A - VSS | 0.14 | 0.13 | -0.01 |

## Capacitor count

| cell | Magic | kpex |
|---|---|---|
| LEV1_DOM | 535 | 500 |
| LEV1_CD | 334 | 322 |
| LEV2_DOM | 135 | 142 |
| LEV3_DOM | 238 | 239 |
| LEV3_CD | 303 | 282 |
| DOM_OR2 | 28 | 35 |
| DOM_AND2 | 33 | 39 |
| INV_X1 | 6 | 9 |
