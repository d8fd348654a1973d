# klayout-pex beside Magic

Written by `python3 -m shapt.sim.kpex_compare` (`make kpex`, shapt/sim/kpex_compare.py; method in its docstring) in 96 s with 3 parallel jobs. kpex 0.6.12, 2.5D engine, `--mode CC` (ground and coupling C, no R), one thread; Magic: the flow's C-only `pex` netlist (shapt.verify.magic, cthresh 0). Both from the same `out/gds/CELL_frame.gds`; kpex's own kit LVS against `out/cdl/CELL_frame.cdl` matched for every cell below (a mismatch is an error, not a row).

Function: shapt.sim.func.check on the kpex netlist (every input vector, precharge and evaluate, 0.8 fF), tt (1.2 V, 27 C, 2 ns) and ss (1.08 V, 125 C, 4 ns). C: total capacitance (every capacitor on the net, ground and coupling) summed over the outputs and the dynamic nodes; per net below. Delay at tt, 0.8 fF, clk 50 % at the pin -> output 50 % rising on the output's designed critical vector (shapt.sim.timing.CRITICAL), clk through Magic's CLKBUF at its rated load; the slowest output (by Magic) in this table, every output below. ratio = kpex / Magic.

| cell | kpex function tt | kpex function ss | key nets | C Magic [fF] | C kpex [fF] | C ratio | delay of | delay Magic [ps] | delay kpex [ps] | delay ratio | kpex [s] | Magic [s] |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| LEV1_DOM | pass (256 vectors) | pass (256 vectors) | 12 | 23.85 | 15.57 | 0.653 | GP | 690.4 | 556.0 | 0.805 | 23.5 | 0.5 |
| LEV1_CD | pass (256 vectors) | pass (256 vectors) | 6 | 24.53 | 15.98 | 0.651 | GG | 639.0 | 521.3 | 0.816 | 18.0 | 0.5 |
| LEV2_DOM | pass (256 vectors) | pass (256 vectors) | 4 | 5.88 | 4.00 | 0.679 | GGP | 395.8 | 346.8 | 0.876 | 8.5 | 0.3 |
| LEV3_DOM | pass (256 vectors) | pass (256 vectors) | 8 | 15.55 | 10.16 | 0.654 | c16 | 394.2 | 349.8 | 0.887 | 13.1 | 0.3 |
| LEV3_CD | pass (256 vectors) | pass (256 vectors) | 10 | 25.70 | 17.50 | 0.681 | c16 | 396.8 | 344.5 | 0.868 | 15.9 | 0.4 |
| DOM_OR2 | pass (4 vectors) | pass (4 vectors) | 2 | 3.02 | 2.10 | 0.695 | Z | 147.7 | 136.5 | 0.924 | 6.2 | 0.3 |
| DOM_AND2 | pass (4 vectors) | pass (4 vectors) | 2 | 3.02 | 2.14 | 0.709 | Z | 184.4 | 169.5 | 0.920 | 6.6 | 0.3 |
| INV_X1 | pass (2 vectors) | pass (2 vectors) | 1 | 0.42 | 0.32 | 0.755 | Y fall | 24.5 | 23.7 | 0.968 | 7.0 | 0.4 |

kpex / Magic, key-net capacitance: 0.65 to 0.75; delay: 0.81 to 0.97 (every output below). Split by net pair (all capacitors of the cell except VDD-VSS): a transistor's gate net with its own source/drain net (gate-S/D) against every other pair:

| cell | gate-S/D Magic [fF] | gate-S/D kpex [fF] | ratio | other Magic [fF] | other kpex [fF] | ratio |
|---|---|---|---|---|---|---|
| LEV1_DOM | 30.29 | 22.14 | 0.731 | 33.69 | 21.72 | 0.645 |
| LEV1_CD | 23.29 | 16.37 | 0.703 | 21.49 | 14.48 | 0.674 |
| LEV2_DOM | 5.99 | 4.55 | 0.759 | 8.37 | 5.87 | 0.702 |
| LEV3_DOM | 12.18 | 9.06 | 0.744 | 21.90 | 14.29 | 0.653 |
| LEV3_CD | 21.29 | 15.88 | 0.746 | 16.46 | 10.89 | 0.662 |
| DOM_OR2 | 2.90 | 2.10 | 0.724 | 1.34 | 1.05 | 0.781 |
| DOM_AND2 | 2.41 | 1.85 | 0.769 | 1.37 | 1.04 | 0.760 |
| INV_X1 | 0.35 | 0.29 | 0.819 | 0.31 | 0.24 | 0.789 |

Source: git bd0e4c7. Frame GDS (sha1): LEV1_DOM 955c2183ea, LEV1_CD bb92dc4459, LEV2_DOM 19c8323286, LEV3_DOM 31bece3940, LEV3_CD bd0af7f273, DOM_OR2 adb9392e82, DOM_AND2 a8f2ea1770, INV_X1 91527ed1f9.

## Total capacitance per net

out = output pin (plus its 0.8 fF load in the benches, not counted here); dyn = dynamic node (hand CDL name).

| cell | net | kind | Magic [fF] | kpex [fF] | ratio |
|---|---|---|---|---|---|
| LEV1_DOM | GP | out | 1.57 | 1.03 | 0.661 |
| LEV1_DOM | GG | out | 1.16 | 0.81 | 0.697 |
| LEV1_DOM | xGG | dyn | 1.74 | 1.16 | 0.666 |
| LEV1_DOM | xGP | dyn | 1.91 | 1.24 | 0.649 |
| LEV1_DOM | xg0 | dyn | 2.40 | 1.52 | 0.632 |
| LEV1_DOM | xg1 | dyn | 2.06 | 1.39 | 0.672 |
| LEV1_DOM | xg2 | dyn | 2.49 | 1.57 | 0.629 |
| LEV1_DOM | xg3 | dyn | 1.98 | 1.34 | 0.679 |
| LEV1_DOM | xp0 | dyn | 2.15 | 1.37 | 0.637 |
| LEV1_DOM | xp1 | dyn | 1.95 | 1.29 | 0.660 |
| LEV1_DOM | xp2 | dyn | 2.26 | 1.44 | 0.639 |
| LEV1_DOM | xp3 | dyn | 2.17 | 1.41 | 0.648 |
| LEV1_CD | GP | out | 1.48 | 0.90 | 0.604 |
| LEV1_CD | GG | out | 2.52 | 1.48 | 0.585 |
| LEV1_CD | nG10 | dyn | 5.10 | 3.30 | 0.646 |
| LEV1_CD | nG32 | dyn | 5.54 | 3.77 | 0.680 |
| LEV1_CD | nP10 | dyn | 4.89 | 3.33 | 0.682 |
| LEV1_CD | nP32 | dyn | 4.98 | 3.21 | 0.644 |
| LEV2_DOM | GGP | out | 1.85 | 1.19 | 0.643 |
| LEV2_DOM | GGG | out | 1.10 | 0.78 | 0.710 |
| LEV2_DOM | xGGG | dyn | 1.47 | 1.01 | 0.689 |
| LEV2_DOM | xGGP | dyn | 1.46 | 1.01 | 0.691 |
| LEV3_DOM | PP | out | 1.24 | 0.92 | 0.746 |
| LEV3_DOM | c8 | out | 2.36 | 1.44 | 0.611 |
| LEV3_DOM | c12 | out | 2.40 | 1.46 | 0.611 |
| LEV3_DOM | c16 | out | 1.24 | 0.82 | 0.663 |
| LEV3_DOM | X1 | dyn | 2.19 | 1.48 | 0.678 |
| LEV3_DOM | X2 | dyn | 2.97 | 1.90 | 0.639 |
| LEV3_DOM | X3 | dyn | 1.68 | 1.13 | 0.669 |
| LEV3_DOM | xPP | dyn | 1.47 | 1.01 | 0.684 |
| LEV3_CD | PP | out | 1.05 | 0.67 | 0.641 |
| LEV3_CD | c8 | out | 1.58 | 1.07 | 0.678 |
| LEV3_CD | c12 | out | 1.52 | 0.97 | 0.636 |
| LEV3_CD | c16 | out | 1.74 | 1.10 | 0.632 |
| LEV3_CD | nG10 | dyn | 4.03 | 2.83 | 0.702 |
| LEV3_CD | nG2 | dyn | 3.11 | 2.13 | 0.684 |
| LEV3_CD | nG32 | dyn | 3.16 | 2.12 | 0.671 |
| LEV3_CD | nP10 | dyn | 2.60 | 1.80 | 0.692 |
| LEV3_CD | nP2 | dyn | 2.67 | 1.84 | 0.691 |
| LEV3_CD | nP32 | dyn | 4.25 | 2.98 | 0.700 |
| DOM_OR2 | Z | out | 1.26 | 0.92 | 0.724 |
| DOM_OR2 | X | dyn | 1.76 | 1.19 | 0.674 |
| DOM_AND2 | Z | out | 1.22 | 0.89 | 0.731 |
| DOM_AND2 | X | dyn | 1.80 | 1.25 | 0.694 |
| INV_X1 | Y | out | 0.42 | 0.32 | 0.755 |

## Delay per output (tt, 0.8 fF)

| cell | output | Magic [ps] | kpex [ps] | ratio |
|---|---|---|---|---|
| LEV1_DOM | GG | 675.2 | 568.1 | 0.841 |
| LEV1_DOM | GP | 690.4 | 556.0 | 0.805 |
| LEV1_CD | GG | 639.0 | 521.3 | 0.816 |
| LEV1_CD | GP | 485.4 | 392.2 | 0.808 |
| LEV2_DOM | GGG | 377.1 | 341.7 | 0.906 |
| LEV2_DOM | GGP | 395.8 | 346.8 | 0.876 |
| LEV3_DOM | PP | 386.2 | 344.7 | 0.893 |
| LEV3_DOM | c8 | 274.3 | 233.4 | 0.851 |
| LEV3_DOM | c12 | 369.1 | 306.8 | 0.831 |
| LEV3_DOM | c16 | 394.2 | 349.8 | 0.887 |
| LEV3_CD | PP | 349.6 | 303.0 | 0.867 |
| LEV3_CD | c8 | 375.8 | 331.3 | 0.882 |
| LEV3_CD | c12 | 383.4 | 338.5 | 0.883 |
| LEV3_CD | c16 | 396.8 | 344.5 | 0.868 |
| DOM_OR2 | Z | 147.7 | 136.5 | 0.924 |
| DOM_AND2 | Z | 184.4 | 169.5 | 0.920 |
| INV_X1 | Y rise | 22.6 | 21.8 | 0.967 |
| INV_X1 | Y fall | 24.5 | 23.7 | 0.968 |

## Where the two differ

The four net pairs of each cell with the largest |Magic - kpex| capacitance (coupling, or to VDD/VSS = ground).

| cell | net pair | Magic [fF] | kpex [fF] | kpex - Magic [fF] |
|---|---|---|---|---|
| LEV1_DOM | g1 - p1 | 1.32 | 0.69 | -0.63 |
| LEV1_DOM | g0 - p0 | 1.03 | 0.55 | -0.49 |
| LEV1_DOM | g2 - xg2 | 0.97 | 0.52 | -0.45 |
| LEV1_DOM | VDD - clk | 3.56 | 3.12 | -0.44 |
| LEV1_CD | a2 - a3 | 1.67 | 0.88 | -0.79 |
| LEV1_CD | a0 - b0 | 1.27 | 0.67 | -0.60 |
| LEV1_CD | kP32 - nP32 | 0.81 | 0.44 | -0.37 |
| LEV1_CD | a3 - nG32 | 0.76 | 0.41 | -0.35 |
| LEV2_DOM | GGP - xGGP | 0.50 | 0.29 | -0.21 |
| LEV2_DOM | c3 - s3 | 0.44 | 0.24 | -0.20 |
| LEV2_DOM | GGP - c1 | 0.41 | 0.22 | -0.19 |
| LEV2_DOM | c1 - s1 | 0.37 | 0.20 | -0.17 |
| LEV3_DOM | n3 - s2 | 2.40 | 1.25 | -1.15 |
| LEV3_DOM | G0 - P1 | 2.20 | 1.16 | -1.04 |
| LEV3_DOM | G1 - P1 | 1.85 | 0.98 | -0.87 |
| LEV3_DOM | X1 - c8 | 0.95 | 0.53 | -0.42 |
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
| DOM_AND2 | VDD - clk | 0.41 | 0.33 | -0.08 |
| INV_X1 | A - Y | 0.11 | 0.07 | -0.04 |
| INV_X1 | VDD - Y | 0.14 | 0.10 | -0.03 |
| INV_X1 | VSS - Y | 0.17 | 0.14 | -0.03 |
| INV_X1 | A - VSS | 0.14 | 0.13 | -0.01 |

## Capacitor count

| cell | Magic | kpex |
|---|---|---|
| LEV1_DOM | 459 | 451 |
| LEV1_CD | 312 | 301 |
| LEV2_DOM | 138 | 143 |
| LEV3_DOM | 234 | 234 |
| LEV3_CD | 303 | 282 |
| DOM_OR2 | 28 | 35 |
| DOM_AND2 | 33 | 39 |
| INV_X1 | 6 | 9 |
