# Parasitics per node: wire against gate + diffusion

Written by `python3 -m shapt.parasitics` (shapt/parasitics.py; method in its docstring) in 78 s with 3 parallel jobs. Layout: git 61e807f; before: `tests/cases/parasitics/before.json` (git 9e10305). Corner tt (1.2 V, 27 C). All C in fF.

- **wire**: Magic's C-only netlist of `out/gds/CELL_frame.gds` (the flow's `_pex.spice`, cthresh 0): every capacitor on the net, to ground and every coupling (a coupling counts on both of its nets); *to rails* is the part of it to VDD and VSS. Magic leaves gate and junction capacitance to the models. Nets named as in the hand CDL through KLayout's netlist comparer (a mismatch stops the run).
- **gate + diffusion**: ngspice, tt models, the hand CDL's devices alone, every net held by a source: the net swept 0 to VDD (7 points), every other signal net at 0 V and again at VDD; C = -Im(I)/(2 pi f) of a 1 MHz AC analysis at each point, averaged over the sweep (= charge swing / VDD) and over the two neighbour levels (a rail: at its own level). The hand CDL gives no AS/AD/PS/PD, so the kit models compute the diffusion: as = ad = w x 0.34 um, ps = pd = 2 (w + 0.34 um) (ng = 1; `sg13g2_moslv_mod.lib`, z1). The layout's own diffusion (Magic's AS + AD, used by the extracted simulations) is set beside it per cell.
- **total** = wire + gate/diffusion. **dyn**: a dynamic node (the x of `shapt.cells.gates.domino`, recorded from each cell's `spec()`); tree leaves: LEV1_CD, LEV1_DOM, LEV2_DOM, LEV3_CD, LEV3_DOM.
- **Tolerance**: `make parasitics-ci` (CI) writes `out/regen/reports/parasitics.md`; every fF figure in it must lie within 2% or 0.05 fF (the larger) of this report's (tests/test_parasitics.py).

## Sanity: INV_X1 against the kit inverter (same Magic flow)

- INV_X1: A-Y 0.11 fF, A to the rails 0.24 fF, Y to the rails 0.31 fF; gate C of A 2.66 fF.
- kit sg13g2_inv_1: A-Y 0.07 fF, A to the rails 0.29 fF, Y to the rails 0.39 fF.
- Check of the split: the same sweep on Magic's whole netlist of INV_X1 (its devices with the layout's AS/AD, every capacitor) gives A 3.01 fF (wire + gate/diffusion 3.01), Y 2.25 fF (wire + gate/diffusion 2.08); an input touches no diffusion and agrees, an output differs by the layout's diffusion (1.66 um2 AS + AD against the model default's 1.25).

## Dynamic nodes of the tree leaves: wire C before / now

Worst now / before: **1.026** (LEV1_CD nP32: 6.01 fF / 5.86 fF); drawn after the before layout, no ratio: LEV3_CD nG2, LEV3_CD nP2; the goal (docs/goals.yaml, `leaf_dyn_wire`) is at most 0.5.

| cell | node | wire before | wire now | ratio | gate+diff | total now |
|---|---|---|---|---|---|---|
| LEV1_CD | nG10 | 5.80 | 5.81 | 1.002 | 2.83 | 8.63 |
| LEV1_CD | nG32 | 7.51 | 4.35 | 0.579 | 2.93 | 7.28 |
| LEV1_CD | nP10 | 6.50 | 5.28 | 0.813 | 2.56 | 7.84 |
| LEV1_CD | nP32 | 5.86 | 6.01 | 1.026 | 3.66 | 9.67 |
| LEV1_DOM | xGG | 1.79 | 1.73 | 0.969 | 2.12 | 3.85 |
| LEV1_DOM | xGP | 2.25 | 1.61 | 0.715 | 1.80 | 3.41 |
| LEV1_DOM | xg0 | 2.62 | 2.16 | 0.824 | 1.80 | 3.96 |
| LEV1_DOM | xg1 | 2.48 | 1.90 | 0.766 | 1.80 | 3.70 |
| LEV1_DOM | xg2 | 2.88 | 2.01 | 0.698 | 1.80 | 3.81 |
| LEV1_DOM | xg3 | 2.25 | 1.99 | 0.884 | 1.80 | 3.79 |
| LEV1_DOM | xp0 | 2.18 | 1.80 | 0.827 | 2.12 | 3.92 |
| LEV1_DOM | xp1 | 2.59 | 2.22 | 0.860 | 2.12 | 4.34 |
| LEV1_DOM | xp2 | 2.39 | 2.00 | 0.838 | 2.12 | 4.12 |
| LEV1_DOM | xp3 | 2.49 | 1.92 | 0.771 | 2.12 | 4.04 |
| LEV2_DOM | xGGG | 2.05 | 1.47 | 0.716 | 2.12 | 3.59 |
| LEV2_DOM | xGGP | 2.07 | 1.46 | 0.704 | 1.80 | 3.26 |
| LEV3_CD | nG10 | 5.84 | 4.03 | 0.691 | 4.06 | 8.09 |
| LEV3_CD | nG2 | - | 3.11 | - | 2.31 | 5.43 |
| LEV3_CD | nG32 | 5.34 | 3.16 | 0.592 | 2.62 | 5.78 |
| LEV3_CD | nP10 | 6.54 | 2.60 | 0.398 | 2.24 | 4.84 |
| LEV3_CD | nP2 | - | 2.67 | - | 2.27 | 4.94 |
| LEV3_CD | nP32 | 5.58 | 4.25 | 0.763 | 3.34 | 7.60 |
| LEV3_DOM | X1 | 2.87 | 2.00 | 0.696 | 2.12 | 4.12 |
| LEV3_DOM | X2 | 3.49 | 2.70 | 0.773 | 2.12 | 4.82 |
| LEV3_DOM | X3 | 2.07 | 1.50 | 0.726 | 2.12 | 3.62 |
| LEV3_DOM | xPP | 2.12 | 1.47 | 0.694 | 1.80 | 3.27 |

Mean over each leaf's dynamic nodes, now:

| cell | dynamic nodes | mean wire | mean gate+diff | mean total | wire share |
|---|---|---|---|---|---|
| LEV1_CD | 4 | 5.36 | 2.99 | 8.35 | 64% |
| LEV1_DOM | 10 | 1.94 | 1.96 | 3.89 | 50% |
| LEV2_DOM | 2 | 1.46 | 1.96 | 3.43 | 43% |
| LEV3_CD | 6 | 3.30 | 2.81 | 6.11 | 54% |
| LEV3_DOM | 4 | 1.92 | 2.04 | 3.96 | 48% |

## Every node of every cell

Per cell: the diffusion AS + AD of the layout (Magic) and of the model's default for the hand CDL, and the three largest couplings between two signal nets, now and before.

### INV_X1

Diffusion AS + AD: layout 1.656 um2, model default 1.251 um2. Largest couplings now: A-Y 0.11; before: A-Y 0.85.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| A | pin | 1.56 | 0.35 | 0.24 | 2.66 | 4.22 | 3.01 |
| Y | pin | 1.13 | 0.42 | 0.31 | 1.66 | 2.79 | 2.08 |
| VDD | rail | 0.67 | 0.46 | 0.23 | 1.14 | 1.80 | 1.60 |
| VSS | rail | 0.80 | 0.54 | 0.23 | 0.85 | 1.65 | 1.39 |

### INV_X2

Diffusion AS + AD: layout 2.760 um2, model default 2.502 um2. Largest couplings now: A-Y 0.61; before: A-Y 1.63.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| A | pin | 2.88 | 1.10 | 0.50 | 5.32 | 8.20 | 6.42 |
| Y | pin | 2.19 | 1.34 | 0.73 | 3.33 | 5.51 | 4.66 |
| VDD | rail | 1.08 | 0.74 | 0.24 | 2.28 | 3.36 | 3.02 |
| VSS | rail | 1.23 | 0.97 | 0.24 | 1.70 | 2.94 | 2.67 |

### INV_X4

Diffusion AS + AD: layout 4.968 um2, model default 5.005 um2. Largest couplings now: A-Y 0.80; before: A-Y 3.32.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| A | pin | 5.74 | 1.68 | 0.88 | 10.63 | 16.38 | 12.32 |
| Y | pin | 4.04 | 1.91 | 1.11 | 6.65 | 10.69 | 8.57 |
| VDD | rail | 1.81 | 1.13 | 0.27 | 4.55 | 6.36 | 5.69 |
| VSS | rail | 1.94 | 1.41 | 0.27 | 3.41 | 5.35 | 4.81 |

### CLKBUF

Diffusion AS + AD: layout 6.072 um2, model default 6.256 um2. Largest couplings now: CK-nA 0.74, A-nA 0.38, A-CK 0.02; before: A-nA 0.82, CK-nA 0.68, A-CK 0.06.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| A | pin | 1.52 | 0.69 | 0.30 | 2.66 | 4.18 | 3.35 |
| CK | pin | 1.74 | 1.71 | 0.95 | 6.65 | 8.39 | 8.36 |
| nA | inner | 2.57 | 2.26 | 1.15 | 12.30 | 14.86 | 14.56 |
| VDD | rail | 1.60 | 1.45 | 0.30 | 5.69 | 7.30 | 7.14 |
| VSS | rail | 1.71 | 1.54 | 0.30 | 4.26 | 5.97 | 5.80 |

### CLKBUF_X4

Diffusion AS + AD: layout 22.632 um2, model default 25.024 um2. Largest couplings now: CK-nA 2.90, A-nA 1.22, A-CK 0.04; before: -.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| A | pin | - | 2.28 | 1.01 | 10.63 | - | 12.91 |
| CK | pin | - | 6.54 | 3.60 | 26.61 | - | 33.16 |
| nA | inner | - | 8.01 | 3.88 | 49.19 | - | 57.20 |
| VDD | rail | - | 4.90 | 0.59 | 22.77 | - | 27.67 |
| VSS | rail | - | 4.78 | 0.59 | 17.04 | - | 21.82 |

### BUF_X1

Diffusion AS + AD: layout 2.760 um2, model default 2.502 um2. Largest couplings now: A-nA 0.38, Y-nA 0.18, A-Y 0.01; before: -.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| A | pin | - | 0.69 | 0.30 | 2.66 | - | 3.34 |
| Y | pin | - | 0.59 | 0.40 | 1.66 | - | 2.26 |
| nA | inner | - | 1.13 | 0.57 | 4.32 | - | 5.45 |
| VDD | rail | - | 0.75 | 0.24 | 2.28 | - | 3.03 |
| VSS | rail | - | 0.99 | 0.24 | 1.70 | - | 2.70 |

### BUF_X2

Diffusion AS + AD: layout 3.864 um2, model default 3.754 um2. Largest couplings now: A-nA 0.38, Y-nA 0.35, A-Y 0.01; before: -.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| A | pin | - | 0.69 | 0.30 | 2.66 | - | 3.34 |
| Y | pin | - | 0.79 | 0.42 | 3.33 | - | 4.11 |
| nA | inner | - | 1.52 | 0.79 | 6.98 | - | 8.50 |
| VDD | rail | - | 0.89 | 0.26 | 3.42 | - | 4.31 |
| VSS | rail | - | 1.14 | 0.26 | 2.56 | - | 3.69 |

### BUF_X4

Diffusion AS + AD: layout 7.176 um2, model default 7.507 um2. Largest couplings now: Y-nA 0.99, A-nA 0.50, A-Y 0.03; before: -.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| A | pin | - | 1.02 | 0.49 | 5.32 | - | 6.34 |
| Y | pin | - | 1.78 | 0.76 | 6.65 | - | 8.43 |
| nA | inner | - | 2.72 | 1.22 | 13.96 | - | 16.68 |
| VDD | rail | - | 1.49 | 0.35 | 6.83 | - | 8.32 |
| VSS | rail | - | 1.68 | 0.35 | 5.11 | - | 6.79 |

### BUF_X8

Diffusion AS + AD: layout 12.696 um2, model default 13.763 um2. Largest couplings now: Y-nA 1.38, A-nA 0.92, A-Y 0.01; before: -.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| A | pin | - | 1.60 | 0.67 | 7.98 | - | 9.57 |
| Y | pin | - | 2.98 | 1.58 | 13.31 | - | 16.28 |
| nA | inner | - | 4.65 | 2.36 | 26.26 | - | 30.91 |
| VDD | rail | - | 2.63 | 0.40 | 12.52 | - | 15.15 |
| VSS | rail | - | 2.78 | 0.40 | 9.37 | - | 12.15 |

### DOM_OR2

Diffusion AS + AD: layout 2.799 um2, model default 2.645 um2. Largest couplings now: X-clk 0.47, X-Z 0.38, Z-clk 0.25; before: X-Z 0.66, X-clk 0.47, A-X 0.41.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| A | pin | 1.02 | 0.62 | 0.15 | 0.87 | 1.89 | 1.49 |
| B | pin | 1.07 | 0.51 | 0.24 | 0.87 | 1.94 | 1.38 |
| Z | pin | 1.64 | 1.26 | 0.59 | 1.22 | 2.86 | 2.49 |
| clk | pin | 1.59 | 1.38 | 0.62 | 2.03 | 3.62 | 3.41 |
| F | inner | 0.86 | 0.63 | 0.24 | 1.83 | 2.69 | 2.46 |
| X | inner | 2.31 | 1.76 | 0.46 | 3.65 | 5.97 | 5.41 |
| VDD | rail | 1.48 | 1.30 | 0.32 | 1.77 | 3.25 | 3.07 |
| VSS | rail | 1.75 | 1.62 | 0.32 | 2.15 | 3.90 | 3.77 |

### DOM_AND2

Diffusion AS + AD: layout 2.799 um2, model default 2.645 um2. Largest couplings now: X-clk 0.45, X-Z 0.37, A-X 0.30; before: X-Z 0.65, X-clk 0.50, B-X 0.50.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| A | pin | 0.59 | 0.61 | 0.16 | 0.87 | 1.47 | 1.48 |
| B | pin | 1.10 | 0.39 | 0.25 | 0.87 | 1.98 | 1.26 |
| Z | pin | 1.63 | 1.22 | 0.58 | 1.22 | 2.86 | 2.44 |
| clk | pin | 1.52 | 1.27 | 0.62 | 2.03 | 3.55 | 3.30 |
| X | inner | 2.25 | 1.80 | 0.57 | 3.04 | 5.29 | 4.84 |
| n1 | inner | 0.04 | 0.03 | 0.01 | 1.22 | 1.26 | 1.25 |
| n2 | inner | 0.04 | 0.03 | 0.01 | 1.22 | 1.26 | 1.25 |
| VDD | rail | 1.48 | 1.30 | 0.32 | 1.77 | 3.25 | 3.07 |
| VSS | rail | 1.66 | 1.54 | 0.32 | 2.15 | 3.81 | 3.68 |

### LEV1_DOM

Diffusion AS + AD: layout 21.060 um2, model default 19.169 um2. Largest couplings now: n2-xGP_2 2.46, n3-p1 2.13, clk-p0 1.03; before: g1-p1 1.34, clk-p1 1.19, clk-p0 1.04.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| GG | pin | 1.35 | 1.17 | 0.45 | 0.85 | 2.20 | 2.01 |
| GP | pin | 2.22 | 1.84 | 0.44 | 0.85 | 3.07 | 2.69 |
| a0 | pin | 2.57 | 1.79 | 0.40 | 1.09 | 3.66 | 2.88 |
| a1 | pin | 3.21 | 2.69 | 0.26 | 1.09 | 4.31 | 3.78 |
| a2 | pin | 3.27 | 1.82 | 0.28 | 1.09 | 4.36 | 2.91 |
| a3 | pin | 3.38 | 1.63 | 0.27 | 1.09 | 4.48 | 2.72 |
| b0 | pin | 3.05 | 2.02 | 0.39 | 0.88 | 3.93 | 2.90 |
| b1 | pin | 3.53 | 2.18 | 0.47 | 0.88 | 4.41 | 3.06 |
| b2 | pin | 3.39 | 2.05 | 0.36 | 0.88 | 4.27 | 2.93 |
| b3 | pin | 2.77 | 1.75 | 0.52 | 0.88 | 3.65 | 2.63 |
| clk | pin | 16.89 | 17.05 | 7.90 | 12.51 | 29.40 | 29.56 |
| F_xg0 | inner | 0.29 | 0.17 | 0.07 | 1.16 | 1.45 | 1.33 |
| F_xg1 | inner | 0.31 | 0.18 | 0.07 | 1.16 | 1.46 | 1.33 |
| F_xg2 | inner | 0.29 | 0.18 | 0.07 | 1.16 | 1.44 | 1.33 |
| F_xg3 | inner | 0.30 | 0.19 | 0.07 | 1.16 | 1.46 | 1.34 |
| F_xp0 | inner | 0.89 | 0.66 | 0.22 | 1.09 | 1.99 | 1.75 |
| F_xp1 | inner | 1.45 | 0.67 | 0.22 | 1.09 | 2.54 | 1.76 |
| F_xp2 | inner | 1.28 | 0.68 | 0.18 | 1.09 | 2.38 | 1.77 |
| F_xp3 | inner | 0.90 | 0.68 | 0.17 | 1.09 | 1.99 | 1.77 |
| g0 | inner | 3.01 | 2.32 | 0.61 | 2.03 | 5.04 | 4.35 |
| g1 | inner | 3.15 | 2.49 | 0.64 | 1.93 | 5.08 | 4.42 |
| g2 | inner | 3.03 | 2.65 | 0.64 | 1.57 | 4.60 | 4.22 |
| g3 | inner | 3.72 | 3.25 | 0.82 | 1.33 | 5.05 | 4.58 |
| n1 | inner | 2.31 | 0.79 | 0.37 | 1.24 | 3.55 | 2.04 |
| n2 | inner | 2.02 | 3.74 | 0.83 | 1.84 | 3.87 | 5.59 |
| n3 | inner | 3.11 | 4.04 | 0.28 | 1.44 | 4.55 | 5.48 |
| p0 | inner | 3.34 | 2.88 | 0.63 | 2.03 | 5.37 | 4.91 |
| p1 | inner | 4.51 | 5.17 | 0.77 | 2.82 | 7.33 | 7.99 |
| p2 | inner | 3.40 | 3.01 | 0.93 | 2.16 | 5.56 | 5.17 |
| p3 | inner | 3.96 | 3.53 | 0.62 | 1.73 | 5.69 | 5.26 |
| s_g0 | inner | 0.02 | 0.02 | 0.01 | 0.78 | 0.80 | 0.80 |
| s_g1 | inner | 0.02 | 0.02 | 0.01 | 0.78 | 0.80 | 0.80 |
| s_g2 | inner | 0.02 | 0.02 | 0.01 | 0.78 | 0.80 | 0.80 |
| s_g3 | inner | 0.02 | 0.02 | 0.01 | 0.78 | 0.80 | 0.80 |
| xGG | inner, dyn | 1.79 | 1.73 | 0.46 | 2.12 | 3.91 | 3.85 |
| xGP | inner, dyn | 2.25 | 1.61 | 0.42 | 1.80 | 4.06 | 3.41 |
| xGP_1 | inner | 3.25 | 0.81 | 0.22 | 0.78 | 4.02 | 1.58 |
| xGP_2 | inner | 2.98 | 4.05 | 0.59 | 1.15 | 4.13 | 5.20 |
| xGP_3 | inner | 2.02 | 2.30 | 0.60 | 1.44 | 3.46 | 3.75 |
| xg0 | inner, dyn | 2.62 | 2.16 | 0.45 | 1.80 | 4.42 | 3.96 |
| xg1 | inner, dyn | 2.48 | 1.90 | 0.49 | 1.80 | 4.28 | 3.70 |
| xg2 | inner, dyn | 2.88 | 2.01 | 0.44 | 1.80 | 4.68 | 3.81 |
| xg3 | inner, dyn | 2.25 | 1.99 | 0.48 | 1.80 | 4.06 | 3.79 |
| xp0 | inner, dyn | 2.18 | 1.80 | 0.46 | 2.12 | 4.30 | 3.92 |
| xp1 | inner, dyn | 2.59 | 2.22 | 0.46 | 2.12 | 4.70 | 4.34 |
| xp2 | inner, dyn | 2.39 | 2.00 | 0.45 | 2.12 | 4.50 | 4.12 |
| xp3 | inner, dyn | 2.49 | 1.92 | 0.41 | 2.12 | 4.61 | 4.04 |
| VDD | rail | 12.86 | 15.06 | 1.81 | 10.18 | 23.04 | 25.24 |
| VSS | rail | 16.63 | 14.52 | 1.81 | 19.23 | 35.87 | 33.75 |

### LEV1_DOM_X4

Diffusion AS + AD: layout 106.143 um2, model default 109.160 um2. Largest couplings now: n2-xGP_2 9.01, g1-n3 4.83, clk-p1 4.66; before: -.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| GG | pin | - | 3.29 | 1.08 | 6.27 | - | 9.56 |
| GP | pin | - | 3.39 | 1.43 | 6.27 | - | 9.66 |
| a0 | pin | - | 6.85 | 1.24 | 5.57 | - | 12.42 |
| a1 | pin | - | 10.43 | 0.98 | 6.15 | - | 16.59 |
| a2 | pin | - | 10.31 | 1.09 | 6.15 | - | 16.47 |
| a3 | pin | - | 9.32 | 1.13 | 6.15 | - | 15.47 |
| b0 | pin | - | 7.45 | 1.30 | 5.57 | - | 13.02 |
| b1 | pin | - | 7.60 | 1.56 | 6.15 | - | 13.75 |
| b2 | pin | - | 7.09 | 1.80 | 6.15 | - | 13.24 |
| b3 | pin | - | 8.20 | 1.29 | 6.15 | - | 14.36 |
| clk | pin | - | 48.38 | 22.99 | 78.45 | - | 126.83 |
| F_xg0 | inner | - | 1.78 | 0.96 | 5.87 | - | 7.65 |
| F_xg1 | inner | - | 1.99 | 0.90 | 5.87 | - | 7.86 |
| F_xg2 | inner | - | 3.32 | 0.59 | 5.87 | - | 9.20 |
| F_xg3 | inner | - | 2.98 | 0.89 | 5.87 | - | 8.85 |
| F_xp0 | inner | - | 2.66 | 1.16 | 7.82 | - | 10.48 |
| F_xp1 | inner | - | 2.89 | 1.35 | 9.44 | - | 12.33 |
| F_xp2 | inner | - | 4.15 | 1.03 | 9.44 | - | 13.59 |
| F_xp3 | inner | - | 3.75 | 1.37 | 9.44 | - | 13.18 |
| g0 | inner | - | 9.90 | 1.71 | 7.73 | - | 17.63 |
| g1 | inner | - | 14.31 | 1.86 | 7.73 | - | 22.03 |
| g2 | inner | - | 8.72 | 2.46 | 7.73 | - | 16.45 |
| g3 | inner | - | 9.97 | 1.87 | 7.73 | - | 17.69 |
| n1 | inner | - | 9.02 | 2.91 | 11.76 | - | 20.78 |
| n160_ | inner | - | 0.02 | 0.01 | 1.30 | - | 1.32 |
| n164_ | inner | - | 0.02 | 0.01 | 1.30 | - | 1.32 |
| n168_ | inner | - | 0.02 | 0.01 | 1.30 | - | 1.32 |
| n2 | inner | - | 17.39 | 1.56 | 11.76 | - | 29.14 |
| n276_ | inner | - | 0.02 | 0.01 | 1.30 | - | 1.32 |
| n280_ | inner | - | 0.02 | 0.00 | 1.30 | - | 1.32 |
| n284_ | inner | - | 0.02 | 0.00 | 1.30 | - | 1.32 |
| n3 | inner | - | 10.56 | 2.65 | 8.26 | - | 18.82 |
| n392_ | inner | - | 0.02 | 0.00 | 1.30 | - | 1.32 |
| n396_ | inner | - | 0.02 | 0.01 | 1.30 | - | 1.32 |
| n400_ | inner | - | 0.02 | 0.00 | 1.30 | - | 1.32 |
| n56_ | inner | - | 0.02 | 0.01 | 1.30 | - | 1.32 |
| n60_ | inner | - | 0.02 | 0.00 | 1.30 | - | 1.32 |
| n64_ | inner | - | 0.02 | 0.01 | 1.30 | - | 1.32 |
| p0 | inner | - | 11.77 | 1.93 | 7.73 | - | 19.50 |
| p1 | inner | - | 11.86 | 2.69 | 13.23 | - | 25.09 |
| p2 | inner | - | 12.30 | 3.56 | 13.23 | - | 25.53 |
| p3 | inner | - | 12.80 | 2.53 | 13.23 | - | 26.03 |
| xGG | inner, dyn | - | 6.79 | 2.68 | 18.11 | - | 24.90 |
| xGP | inner, dyn | - | 7.29 | 1.58 | 14.59 | - | 21.89 |
| xGP_1 | inner | - | 14.60 | 1.29 | 8.24 | - | 22.84 |
| xGP_2 | inner | - | 19.10 | 1.32 | 8.24 | - | 27.34 |
| xGP_3 | inner | - | 13.48 | 1.67 | 8.26 | - | 21.74 |
| xg0 | inner, dyn | - | 5.92 | 0.90 | 5.99 | - | 11.91 |
| xg1 | inner, dyn | - | 4.25 | 0.97 | 5.99 | - | 10.23 |
| xg2 | inner, dyn | - | 5.06 | 0.97 | 5.99 | - | 11.04 |
| xg3 | inner, dyn | - | 5.85 | 0.85 | 5.99 | - | 11.84 |
| xp0 | inner, dyn | - | 5.00 | 0.99 | 7.94 | - | 12.94 |
| xp1 | inner, dyn | - | 5.27 | 1.27 | 10.50 | - | 15.78 |
| xp2 | inner, dyn | - | 6.48 | 1.25 | 10.50 | - | 16.98 |
| xp3 | inner, dyn | - | 8.16 | 1.85 | 10.50 | - | 18.67 |
| VDD | rail | - | 40.65 | 7.63 | 51.24 | - | 91.89 |
| VSS | rail | - | 62.12 | 7.63 | 110.60 | - | 172.72 |

### LEV1_CD

Diffusion AS + AD: layout 13.213 um2, model default 12.206 um2. Largest couplings now: a1-b1 1.84, nG10-nP10 1.32, a2-b2 1.27; before: a1-b1 2.10, clk-nP10 1.91, a2-a3 1.85.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| GG | pin | 2.62 | 1.77 | 0.33 | 1.40 | 4.03 | 3.17 |
| GP | pin | 2.05 | 1.37 | 0.20 | 1.03 | 3.08 | 2.40 |
| a0 | pin | 3.46 | 2.83 | 0.50 | 1.31 | 4.77 | 4.14 |
| a1 | pin | 6.26 | 4.30 | 0.56 | 1.32 | 7.58 | 5.62 |
| a2 | pin | 4.85 | 3.05 | 0.64 | 1.31 | 6.16 | 4.36 |
| a3 | pin | 6.05 | 3.54 | 0.50 | 1.32 | 7.37 | 4.86 |
| b0 | pin | 3.86 | 2.36 | 0.44 | 1.64 | 5.50 | 4.00 |
| b1 | pin | 5.55 | 3.64 | 0.58 | 1.53 | 7.08 | 5.17 |
| b2 | pin | 3.63 | 3.03 | 0.34 | 1.64 | 5.27 | 4.67 |
| b3 | pin | 4.26 | 3.25 | 0.55 | 1.53 | 5.80 | 4.79 |
| clk | pin | 9.61 | 7.55 | 3.10 | 6.65 | 16.26 | 14.20 |
| F_nG10 | inner | 1.00 | 0.65 | 0.26 | 1.90 | 2.91 | 2.55 |
| F_nG32 | inner | 1.01 | 0.74 | 0.26 | 1.90 | 2.91 | 2.65 |
| F_nP10 | inner | 2.11 | 1.47 | 0.34 | 1.62 | 3.73 | 3.09 |
| F_nP32 | inner | 1.52 | 1.94 | 0.20 | 1.62 | 3.14 | 3.56 |
| j10 | inner | 1.10 | 0.51 | 0.22 | 1.09 | 2.19 | 1.60 |
| j32 | inner | 0.82 | 0.92 | 0.19 | 1.09 | 1.91 | 2.01 |
| kG10 | inner | 1.70 | 1.42 | 0.41 | 0.50 | 2.19 | 1.92 |
| kG32 | inner | 1.71 | 1.99 | 0.40 | 0.50 | 2.20 | 2.49 |
| kP10 | inner | 1.47 | 1.16 | 0.42 | 0.50 | 1.96 | 1.66 |
| kP32 | inner | 1.82 | 1.39 | 0.43 | 0.50 | 2.32 | 1.88 |
| m10 | inner | 1.46 | 0.65 | 0.19 | 1.55 | 3.01 | 2.20 |
| m32 | inner | 1.03 | 1.13 | 0.15 | 1.55 | 2.58 | 2.68 |
| mgg | inner | 0.55 | 0.43 | 0.25 | 0.94 | 1.49 | 1.37 |
| nG10 | inner, dyn | 5.80 | 5.81 | 1.43 | 2.83 | 8.62 | 8.63 |
| nG32 | inner, dyn | 7.51 | 4.35 | 0.95 | 2.93 | 10.44 | 7.28 |
| nP10 | inner, dyn | 6.50 | 5.28 | 1.45 | 2.56 | 9.05 | 7.84 |
| nP32 | inner, dyn | 5.86 | 6.01 | 1.45 | 3.66 | 9.51 | 9.67 |
| q10 | inner | 0.02 | 0.02 | 0.00 | 0.78 | 0.79 | 0.79 |
| q32 | inner | 0.02 | 0.02 | 0.00 | 0.78 | 0.79 | 0.79 |
| r10 | inner | 0.03 | 0.03 | 0.01 | 1.15 | 1.18 | 1.18 |
| r32 | inner | 0.03 | 0.03 | 0.01 | 1.15 | 1.18 | 1.18 |
| sgg | inner | 0.03 | 0.03 | 0.01 | 0.78 | 0.80 | 0.81 |
| sgp | inner | 0.03 | 0.03 | 0.01 | 0.78 | 0.80 | 0.80 |
| VDD | rail | 8.53 | 7.95 | 0.60 | 5.21 | 13.74 | 13.16 |
| VSS | rail | 11.50 | 10.01 | 0.60 | 12.37 | 23.87 | 22.37 |

### LEV1_CD_X4

Diffusion AS + AD: layout 96.621 um2, model default 107.168 um2. Largest couplings now: F_nP32-m32 6.36, a3-b3 4.20, F_nP10-m10 4.01; before: -.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| GG | pin | - | 10.92 | 1.39 | 12.31 | - | 23.22 |
| GP | pin | - | 5.82 | 0.96 | 7.75 | - | 13.57 |
| a0 | pin | - | 4.83 | 1.59 | 10.00 | - | 14.83 |
| a1 | pin | - | 16.05 | 2.05 | 15.01 | - | 31.06 |
| a2 | pin | - | 5.74 | 2.02 | 13.35 | - | 19.09 |
| a3 | pin | - | 16.44 | 2.56 | 18.35 | - | 34.80 |
| b0 | pin | - | 6.73 | 1.45 | 10.00 | - | 16.74 |
| b1 | pin | - | 14.80 | 2.18 | 15.01 | - | 29.81 |
| b2 | pin | - | 6.93 | 1.87 | 13.35 | - | 20.28 |
| b3 | pin | - | 15.64 | 3.57 | 18.35 | - | 33.99 |
| clk | pin | - | 26.99 | 14.59 | 65.62 | - | 92.61 |
| F_nG10 | inner | - | 8.70 | 2.39 | 14.02 | - | 22.72 |
| F_nG32 | inner | - | 7.26 | 2.42 | 14.02 | - | 21.28 |
| F_nP10 | inner | - | 8.67 | 2.60 | 14.02 | - | 22.70 |
| F_nP32 | inner | - | 11.31 | 3.42 | 23.39 | - | 34.70 |
| j10 | inner | - | 7.19 | 0.34 | 10.49 | - | 17.67 |
| j32 | inner | - | 5.78 | 0.36 | 10.49 | - | 16.27 |
| kG10 | inner | - | 3.69 | 0.69 | 0.50 | - | 4.18 |
| kG32 | inner | - | 2.11 | 0.72 | 0.50 | - | 2.60 |
| kP10 | inner | - | 3.06 | 1.23 | 0.50 | - | 3.56 |
| kP32 | inner | - | 2.62 | 0.75 | 0.56 | - | 3.19 |
| m10 | inner | - | 8.59 | 0.48 | 13.98 | - | 22.57 |
| m32 | inner | - | 11.08 | 0.78 | 23.32 | - | 34.40 |
| m_GG | inner | - | 3.24 | 1.09 | 4.42 | - | 7.66 |
| n100_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n104_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n108_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n112_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n116_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n120_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n124_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n128_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n336_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n340_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n344_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n348_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n352_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n356_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n360_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n364_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n368_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n372_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n92_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n96_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| nG10 | inner, dyn | - | 13.19 | 2.38 | 21.62 | - | 34.80 |
| nG32 | inner, dyn | - | 14.74 | 3.17 | 22.64 | - | 37.38 |
| nP10 | inner, dyn | - | 10.17 | 2.10 | 18.33 | - | 28.50 |
| nP32 | inner, dyn | - | 27.91 | 6.42 | 34.61 | - | 62.52 |
| p154_ | inner | - | 0.07 | 0.03 | 1.87 | - | 1.94 |
| p158_ | inner | - | 0.07 | 0.03 | 1.87 | - | 1.94 |
| p162_ | inner | - | 0.07 | 0.03 | 1.87 | - | 1.94 |
| p166_ | inner | - | 0.07 | 0.03 | 1.87 | - | 1.94 |
| p170_ | inner | - | 0.07 | 0.03 | 1.87 | - | 1.94 |
| p178_ | inner | - | 0.07 | 0.03 | 1.87 | - | 1.94 |
| p182_ | inner | - | 0.07 | 0.03 | 1.87 | - | 1.94 |
| p190_ | inner | - | 0.06 | 0.03 | 1.87 | - | 1.94 |
| p194_ | inner | - | 0.07 | 0.03 | 1.87 | - | 1.94 |
| p202_ | inner | - | 0.07 | 0.03 | 1.87 | - | 1.94 |
| VDD | rail | - | 27.29 | 1.35 | 37.98 | - | 65.27 |
| VSS | rail | - | 41.33 | 1.35 | 108.81 | - | 150.14 |

### LEV2_DOM

Diffusion AS + AD: layout 6.522 um2, model default 5.624 um2. Largest couplings now: GGP-xGGP 0.50, c3-s3 0.44, c3-s2 0.43; before: GGP-xGGP 0.99, GGG-xGGG 0.63, P3-xGGP 0.45.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| G0 | pin | 0.94 | 0.42 | 0.21 | 1.18 | 2.12 | 1.60 |
| G1 | pin | 1.04 | 0.57 | 0.19 | 1.09 | 2.13 | 1.66 |
| G2 | pin | 1.01 | 0.53 | 0.21 | 0.72 | 1.73 | 1.25 |
| G3 | pin | 0.77 | 0.45 | 0.17 | 0.48 | 1.25 | 0.93 |
| GGG | pin | 1.43 | 1.10 | 0.48 | 0.85 | 2.27 | 1.95 |
| GGP | pin | 2.09 | 1.85 | 0.45 | 0.85 | 2.94 | 2.70 |
| P0 | pin | 0.86 | 0.36 | 0.23 | 1.18 | 2.04 | 1.54 |
| P1 | pin | 1.72 | 0.94 | 0.34 | 1.97 | 3.69 | 2.91 |
| P2 | pin | 1.85 | 0.87 | 0.43 | 1.31 | 3.16 | 2.18 |
| P3 | pin | 2.10 | 1.47 | 0.40 | 0.88 | 2.98 | 2.35 |
| clk | pin | 2.44 | 2.35 | 1.32 | 1.06 | 3.50 | 3.41 |
| c1 | inner | 1.34 | 1.38 | 0.37 | 1.24 | 2.58 | 2.62 |
| c2 | inner | 1.22 | 0.96 | 0.30 | 1.84 | 3.06 | 2.80 |
| c3 | inner | 1.31 | 1.14 | 0.16 | 1.44 | 2.75 | 2.58 |
| s1 | inner | 1.80 | 1.67 | 0.23 | 0.78 | 2.58 | 2.44 |
| s2 | inner | 2.04 | 1.94 | 0.18 | 1.15 | 3.19 | 3.09 |
| s3 | inner | 1.13 | 0.94 | 0.34 | 1.44 | 2.57 | 2.38 |
| xGGG | inner, dyn | 2.05 | 1.47 | 0.47 | 2.12 | 4.17 | 3.59 |
| xGGP | inner, dyn | 2.07 | 1.46 | 0.44 | 1.80 | 3.88 | 3.26 |
| VDD | rail | 3.90 | 3.28 | 0.83 | 2.04 | 5.93 | 5.32 |
| VSS | rail | 5.94 | 5.29 | 0.83 | 6.47 | 12.41 | 11.76 |

### LEV2_DOM_X4

Diffusion AS + AD: layout 34.905 um2, model default 36.482 um2. Largest couplings now: n2-xGGP_2 2.67, n3-xGGP_2 2.46, GGP-xGGP 1.62; before: -.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| G0 | pin | - | 2.96 | 0.91 | 5.51 | - | 8.47 |
| G1 | pin | - | 2.84 | 0.90 | 5.51 | - | 8.35 |
| G2 | pin | - | 3.13 | 0.75 | 5.51 | - | 8.64 |
| G3 | pin | - | 2.76 | 0.97 | 5.51 | - | 8.27 |
| GGG | pin | - | 2.91 | 1.40 | 6.27 | - | 9.18 |
| GGP | pin | - | 3.54 | 1.18 | 6.27 | - | 9.81 |
| P0 | pin | - | 2.71 | 1.06 | 5.51 | - | 8.23 |
| P1 | pin | - | 3.86 | 1.86 | 10.00 | - | 13.87 |
| P2 | pin | - | 3.89 | 1.84 | 10.00 | - | 13.90 |
| P3 | pin | - | 4.42 | 1.54 | 10.00 | - | 14.43 |
| clk | pin | - | 7.42 | 4.08 | 2.00 | - | 9.42 |
| n1 | inner | - | 5.71 | 1.26 | 10.51 | - | 16.21 |
| n2 | inner | - | 5.89 | 1.54 | 10.51 | - | 16.39 |
| n3 | inner | - | 5.78 | 0.78 | 7.01 | - | 12.79 |
| xGGG | inner, dyn | - | 6.33 | 1.97 | 17.48 | - | 23.81 |
| xGGP | inner, dyn | - | 6.96 | 2.76 | 13.97 | - | 20.92 |
| xGGP_1 | inner | - | 4.99 | 0.70 | 6.99 | - | 11.98 |
| xGGP_2 | inner | - | 8.06 | 0.36 | 6.99 | - | 15.05 |
| xGGP_3 | inner | - | 3.11 | 1.21 | 7.01 | - | 10.12 |
| VDD | rail | - | 11.48 | 2.71 | 13.39 | - | 24.86 |
| VSS | rail | - | 20.99 | 2.71 | 40.04 | - | 61.03 |

### LEV3_DOM

Diffusion AS + AD: layout 10.161 um2, model default 9.520 um2. Largest couplings now: n3-s2 2.40, G0-n3 1.96, G1-P1 1.85; before: n3-s2 2.40, G1-P1 2.05, G0-s2 1.96.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| G0 | pin | 6.00 | 4.34 | 0.49 | 2.99 | 8.99 | 7.33 |
| G1 | pin | 6.15 | 3.68 | 0.85 | 2.29 | 8.44 | 5.97 |
| G2 | pin | 3.46 | 2.05 | 0.36 | 1.20 | 4.67 | 3.25 |
| G3 | pin | 1.06 | 0.59 | 0.16 | 0.48 | 1.54 | 1.07 |
| P0 | pin | 0.95 | 0.51 | 0.17 | 1.18 | 2.13 | 1.69 |
| P1 | pin | 6.54 | 5.18 | 0.92 | 3.07 | 9.60 | 8.25 |
| P2 | pin | 4.71 | 2.70 | 0.55 | 1.75 | 6.46 | 4.45 |
| P3 | pin | 2.39 | 1.50 | 0.35 | 0.88 | 3.27 | 2.38 |
| PP | pin | 1.94 | 1.15 | 0.55 | 0.85 | 2.79 | 2.00 |
| c12 | pin | 3.10 | 2.07 | 0.39 | 0.85 | 3.95 | 2.92 |
| c16 | pin | 1.59 | 1.58 | 0.37 | 0.85 | 2.43 | 2.42 |
| c8 | pin | 2.86 | 1.96 | 0.38 | 0.85 | 3.71 | 2.81 |
| clk | pin | 6.11 | 5.24 | 2.53 | 2.11 | 8.22 | 7.35 |
| X1 | inner, dyn | 2.87 | 2.00 | 0.65 | 2.12 | 4.99 | 4.12 |
| X2 | inner, dyn | 3.49 | 2.70 | 0.60 | 2.12 | 5.61 | 4.82 |
| X3 | inner, dyn | 2.07 | 1.50 | 0.46 | 2.12 | 4.19 | 3.62 |
| j0 | inner | 0.02 | 0.02 | 0.01 | 0.78 | 0.80 | 0.80 |
| k0 | inner | 0.03 | 0.02 | 0.01 | 1.16 | 1.18 | 1.18 |
| k1 | inner | 1.69 | 1.12 | 0.32 | 1.24 | 2.93 | 2.36 |
| n1 | inner | 1.88 | 1.31 | 0.19 | 1.24 | 3.12 | 2.55 |
| n2 | inner | 0.99 | 0.83 | 0.29 | 1.84 | 2.83 | 2.67 |
| n3 | inner | 3.72 | 5.31 | 0.24 | 1.44 | 5.16 | 6.75 |
| s1 | inner | 1.31 | 1.85 | 0.34 | 0.78 | 2.08 | 2.62 |
| s2 | inner | 6.91 | 4.18 | 0.86 | 1.15 | 8.06 | 5.33 |
| s3 | inner | 0.28 | 0.14 | 0.07 | 1.44 | 1.73 | 1.58 |
| xPP | inner, dyn | 2.12 | 1.47 | 0.51 | 1.80 | 3.92 | 3.27 |
| VDD | rail | 7.13 | 6.19 | 1.26 | 4.07 | 11.20 | 10.27 |
| VSS | rail | 10.24 | 8.94 | 1.26 | 10.64 | 20.88 | 19.58 |

### LEV3_DOM_X4

Diffusion AS + AD: layout 61.281 um2, model default 66.946 um2. Largest couplings now: n3-xPP_2 11.21, G0-P1 9.79, G1-n3 8.32; before: -.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| G0 | pin | - | 21.01 | 2.12 | 16.54 | - | 37.55 |
| G1 | pin | - | 22.47 | 2.30 | 16.54 | - | 39.01 |
| G2 | pin | - | 7.74 | 2.50 | 11.02 | - | 18.77 |
| G3 | pin | - | 2.84 | 0.95 | 5.51 | - | 8.35 |
| P0 | pin | - | 3.26 | 1.08 | 5.51 | - | 8.77 |
| P1 | pin | - | 24.81 | 4.03 | 20.01 | - | 44.82 |
| P2 | pin | - | 10.54 | 2.25 | 15.01 | - | 25.55 |
| P3 | pin | - | 4.33 | 1.52 | 10.00 | - | 14.33 |
| PP | pin | - | 3.34 | 1.14 | 6.27 | - | 9.61 |
| c12 | pin | - | 4.43 | 1.25 | 6.27 | - | 10.70 |
| c16 | pin | - | 3.47 | 1.01 | 6.27 | - | 9.74 |
| c8 | pin | - | 5.55 | 1.00 | 6.27 | - | 11.82 |
| clk | pin | - | 14.86 | 7.75 | 6.01 | - | 20.87 |
| X1 | inner, dyn | - | 6.31 | 2.36 | 17.48 | - | 23.80 |
| X2 | inner, dyn | - | 10.20 | 2.12 | 17.48 | - | 27.68 |
| X3 | inner, dyn | - | 7.62 | 2.91 | 17.48 | - | 25.10 |
| k1 | inner | - | 6.17 | 1.65 | 10.51 | - | 16.68 |
| n1 | inner | - | 11.29 | 0.98 | 11.13 | - | 22.42 |
| n102_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n108_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n114_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n120_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n2 | inner | - | 4.60 | 1.42 | 10.51 | - | 15.10 |
| n3 | inner | - | 23.91 | 0.71 | 7.01 | - | 30.93 |
| n48_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n54_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n60_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n66_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n72_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n96_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| xPP | inner, dyn | - | 7.41 | 3.16 | 13.97 | - | 21.37 |
| xPP_1 | inner | - | 6.93 | 0.68 | 7.62 | - | 14.54 |
| xPP_2 | inner | - | 17.07 | 3.13 | 6.99 | - | 24.06 |
| xPP_3 | inner | - | 2.49 | 0.81 | 7.01 | - | 9.51 |
| VDD | rail | - | 20.86 | 4.38 | 28.33 | - | 49.20 |
| VSS | rail | - | 36.84 | 4.38 | 71.68 | - | 108.52 |

### LEV3_CD

Diffusion AS + AD: layout 11.932 um2, model default 10.676 um2. Largest couplings now: P1-P2 1.23, P1-P3 0.95, kG32-nG32 0.88; before: nG32-nP32 1.51, c8-nP10 1.36, c16-nG10 1.20.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| G0 | pin | 1.53 | 0.79 | 0.18 | 0.72 | 2.25 | 1.51 |
| G1 | pin | 1.39 | 0.80 | 0.19 | 0.48 | 1.88 | 1.28 |
| G2 | pin | 5.30 | 2.85 | 1.06 | 1.20 | 7.10 | 4.05 |
| G3 | pin | 0.87 | 0.68 | 0.27 | 0.48 | 1.35 | 1.16 |
| P0 | pin | 1.14 | 0.49 | 0.17 | 0.72 | 1.86 | 1.21 |
| P1 | pin | 2.70 | 4.82 | 0.69 | 0.88 | 3.57 | 5.70 |
| P2 | pin | 3.87 | 4.57 | 0.61 | 1.20 | 5.60 | 5.78 |
| P3 | pin | 2.98 | 2.14 | 0.41 | 0.88 | 3.86 | 3.02 |
| PP | pin | 2.15 | 1.05 | 0.27 | 1.03 | 3.18 | 2.08 |
| c12 | pin | 1.18 | 1.52 | 0.29 | 1.40 | 1.84 | 2.92 |
| c16 | pin | 3.00 | 1.74 | 0.37 | 1.40 | 4.40 | 3.14 |
| c8 | pin | 5.71 | 1.58 | 0.47 | 0.85 | 7.53 | 2.42 |
| clk | pin | 7.44 | 7.98 | 3.17 | 3.17 | 9.55 | 11.15 |
| kG2 | inner | - | 0.96 | 0.38 | 0.50 | - | 1.45 |
| kG32 | inner | 1.46 | 2.21 | 0.46 | 0.50 | 1.96 | 2.71 |
| kP10 | inner | 1.56 | 1.70 | 0.36 | 0.50 | 2.05 | 2.19 |
| kP2 | inner | - | 1.22 | 0.28 | 0.50 | - | 1.71 |
| kP32 | inner | 1.59 | 1.60 | 0.37 | 0.50 | 2.08 | 2.10 |
| m12 | inner | - | 0.60 | 0.22 | 0.94 | - | 1.55 |
| m16 | inner | 0.87 | 0.48 | 0.24 | 0.94 | 1.81 | 1.43 |
| nG10 | inner, dyn | 5.84 | 4.03 | 1.05 | 4.06 | 8.93 | 8.09 |
| nG2 | inner, dyn | - | 3.11 | 0.91 | 2.31 | - | 5.43 |
| nG32 | inner, dyn | 5.34 | 3.16 | 0.79 | 2.62 | 7.96 | 5.78 |
| nP10 | inner, dyn | 6.54 | 2.60 | 0.85 | 2.24 | 8.78 | 4.84 |
| nP2 | inner, dyn | - | 2.67 | 0.74 | 2.27 | - | 4.94 |
| nP32 | inner, dyn | 5.58 | 4.25 | 1.20 | 3.34 | 8.92 | 7.60 |
| s12 | inner | - | 0.03 | 0.01 | 0.78 | - | 0.80 |
| s16 | inner | 0.03 | 0.03 | 0.01 | 0.78 | 0.80 | 0.80 |
| sg10 | inner | 0.02 | 0.02 | 0.01 | 0.78 | 0.80 | 0.79 |
| sg32 | inner | 0.02 | 0.02 | 0.01 | 0.78 | 0.80 | 0.80 |
| sp10 | inner | 0.02 | 0.02 | 0.01 | 0.78 | 0.80 | 0.80 |
| sp32 | inner | 0.02 | 0.02 | 0.01 | 0.78 | 0.80 | 0.80 |
| spp | inner | 0.02 | 0.03 | 0.01 | 0.78 | 0.80 | 0.80 |
| VDD | rail | 8.10 | 8.61 | 1.40 | 8.31 | 15.20 | 16.92 |
| VSS | rail | 9.88 | 10.25 | 1.40 | 8.37 | 17.61 | 18.62 |

### LEV3_CD_X4

Diffusion AS + AD: layout 78.794 um2, model default 89.236 um2. Largest couplings now: G2-P1 9.49, clk-nP32 5.50, P2-P3 5.33; before: -.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| G0 | pin | - | 13.66 | 1.60 | 13.00 | - | 26.66 |
| G1 | pin | - | 10.59 | 2.51 | 13.00 | - | 23.59 |
| G2 | pin | - | 19.84 | 5.14 | 11.02 | - | 30.86 |
| G3 | pin | - | 4.49 | 1.07 | 5.51 | - | 10.00 |
| P0 | pin | - | 2.34 | 0.87 | 5.51 | - | 7.85 |
| P1 | pin | - | 27.54 | 4.02 | 16.80 | - | 44.34 |
| P2 | pin | - | 22.39 | 3.20 | 14.71 | - | 37.10 |
| P3 | pin | - | 14.57 | 1.74 | 13.35 | - | 27.92 |
| PP | pin | - | 5.32 | 0.87 | 7.75 | - | 13.07 |
| c12 | pin | - | 7.80 | 1.63 | 12.31 | - | 20.11 |
| c16 | pin | - | 8.95 | 1.16 | 12.31 | - | 21.26 |
| c8 | pin | - | 3.47 | 1.29 | 6.43 | - | 9.90 |
| clk | pin | - | 21.88 | 8.20 | 8.05 | - | 29.92 |
| kG2 | inner | - | 1.33 | 0.55 | 0.50 | - | 1.82 |
| kG32 | inner | - | 1.73 | 0.39 | 0.50 | - | 2.22 |
| kP10 | inner | - | 1.70 | 0.51 | 0.50 | - | 2.19 |
| kP2 | inner | - | 1.73 | 0.42 | 0.50 | - | 2.23 |
| kP32 | inner | - | 1.34 | 0.54 | 0.56 | - | 1.90 |
| m_c12 | inner | - | 2.62 | 1.10 | 4.42 | - | 7.05 |
| m_c16 | inner | - | 4.39 | 1.07 | 4.42 | - | 8.81 |
| n104_ | inner | - | 0.02 | 0.01 | 1.50 | - | 1.53 |
| n110_ | inner | - | 0.02 | 0.01 | 1.50 | - | 1.53 |
| n116_ | inner | - | 0.02 | 0.01 | 1.50 | - | 1.53 |
| n122_ | inner | - | 0.02 | 0.01 | 1.50 | - | 1.53 |
| n128_ | inner | - | 0.02 | 0.01 | 1.50 | - | 1.53 |
| n134_ | inner | - | 0.02 | 0.01 | 1.50 | - | 1.53 |
| n140_ | inner | - | 0.02 | 0.01 | 1.50 | - | 1.53 |
| n146_ | inner | - | 0.02 | 0.01 | 1.50 | - | 1.53 |
| n190_ | inner | - | 0.02 | 0.00 | 1.40 | - | 1.43 |
| n196_ | inner | - | 0.02 | 0.00 | 1.40 | - | 1.43 |
| n202_ | inner | - | 0.02 | 0.00 | 1.40 | - | 1.43 |
| n208_ | inner | - | 0.02 | 0.00 | 1.40 | - | 1.43 |
| n214_ | inner | - | 0.02 | 0.00 | 1.40 | - | 1.43 |
| n230_ | inner | - | 0.02 | 0.01 | 1.46 | - | 1.48 |
| n234_ | inner | - | 0.02 | 0.01 | 1.46 | - | 1.48 |
| n238_ | inner | - | 0.02 | 0.01 | 1.46 | - | 1.48 |
| n242_ | inner | - | 0.02 | 0.01 | 1.46 | - | 1.48 |
| n246_ | inner | - | 0.02 | 0.01 | 1.46 | - | 1.48 |
| n250_ | inner | - | 0.02 | 0.01 | 1.46 | - | 1.48 |
| n254_ | inner | - | 0.02 | 0.01 | 1.46 | - | 1.48 |
| n258_ | inner | - | 0.02 | 0.01 | 1.46 | - | 1.48 |
| n290_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n294_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n298_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n302_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n306_ | inner | - | 0.02 | 0.01 | 1.40 | - | 1.42 |
| n86_ | inner | - | 0.02 | 0.01 | 1.50 | - | 1.53 |
| n92_ | inner | - | 0.02 | 0.01 | 1.50 | - | 1.53 |
| n98_ | inner | - | 0.02 | 0.01 | 1.50 | - | 1.53 |
| nG10 | inner, dyn | - | 20.93 | 5.08 | 45.30 | - | 66.23 |
| nG2 | inner, dyn | - | 8.91 | 2.26 | 14.43 | - | 23.33 |
| nG32 | inner, dyn | - | 10.59 | 2.44 | 17.92 | - | 28.51 |
| nP10 | inner, dyn | - | 7.35 | 2.10 | 13.59 | - | 20.93 |
| nP2 | inner, dyn | - | 8.95 | 2.13 | 14.22 | - | 23.17 |
| nP32 | inner, dyn | - | 19.87 | 4.52 | 26.71 | - | 46.59 |
| p154_ | inner | - | 0.07 | 0.02 | 1.87 | - | 1.94 |
| p158_ | inner | - | 0.07 | 0.02 | 1.87 | - | 1.94 |
| p166_ | inner | - | 0.07 | 0.02 | 1.87 | - | 1.94 |
| p170_ | inner | - | 0.07 | 0.02 | 1.87 | - | 1.94 |
| p178_ | inner | - | 0.07 | 0.02 | 1.87 | - | 1.94 |
| p262_ | inner | - | 0.07 | 0.02 | 1.87 | - | 1.94 |
| p266_ | inner | - | 0.07 | 0.02 | 1.87 | - | 1.94 |
| p270_ | inner | - | 0.07 | 0.02 | 1.87 | - | 1.94 |
| p274_ | inner | - | 0.07 | 0.02 | 1.87 | - | 1.94 |
| p278_ | inner | - | 0.07 | 0.02 | 1.87 | - | 1.94 |
| p40_ | inner | - | 0.06 | 0.02 | 1.87 | - | 1.94 |
| p44_ | inner | - | 0.06 | 0.02 | 1.87 | - | 1.94 |
| p52_ | inner | - | 0.06 | 0.02 | 1.87 | - | 1.94 |
| p56_ | inner | - | 0.06 | 0.02 | 1.87 | - | 1.94 |
| p64_ | inner | - | 0.07 | 0.02 | 1.87 | - | 1.94 |
| VDD | rail | - | 26.31 | 4.40 | 55.42 | - | 81.73 |
| VSS | rail | - | 39.47 | 4.40 | 76.37 | - | 115.84 |

### XOR2_X1

Diffusion AS + AD: layout 5.622 um2, model default 5.481 um2. Largest couplings now: B-nB 1.21, B-nA 0.65, Y-nB 0.37; before: A-Y 1.09, B-nx 0.83, B-Y 0.69.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| A | pin | 3.14 | 1.04 | 0.42 | 2.74 | 7.67 | 3.78 |
| B | pin | 3.28 | 2.93 | 0.54 | 3.76 | 7.76 | 6.69 |
| Y | pin | 2.37 | 0.91 | 0.08 | 2.84 | 5.45 | 3.75 |
| bA | inner | - | 0.75 | 0.21 | 3.46 | - | 4.21 |
| nA | inner | - | 1.91 | 0.43 | 5.55 | - | 7.46 |
| nB | inner | - | 2.94 | 0.69 | 3.01 | - | 5.94 |
| VDD | rail | 1.40 | 1.28 | 0.31 | 4.59 | 6.19 | 5.87 |
| VSS | rail | 1.96 | 1.72 | 0.31 | 3.22 | 4.89 | 4.94 |

### XOR2_X2

Diffusion AS + AD: layout 10.674 um2, model default 10.962 um2. Largest couplings now: B-nB_1 1.38, B-nB_2 1.38, B-nA_1 0.98; before: A-Y 2.09, B-Y 1.32, B-nx 1.21.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| A | pin | 5.12 | 2.85 | 0.99 | 5.48 | 12.41 | 8.33 |
| B | pin | 5.09 | 7.03 | 0.98 | 7.51 | 12.43 | 14.54 |
| Y | pin | 5.31 | 2.30 | 0.38 | 5.69 | 11.46 | 7.98 |
| bA_1 | inner | - | 0.79 | 0.19 | 3.46 | - | 4.25 |
| bA_2 | inner | - | 0.79 | 0.19 | 3.46 | - | 4.25 |
| nA_1 | inner | - | 2.22 | 0.33 | 5.55 | - | 7.77 |
| nA_2 | inner | - | 2.22 | 0.33 | 5.55 | - | 7.77 |
| nB_1 | inner | - | 3.24 | 0.64 | 3.01 | - | 6.24 |
| nB_2 | inner | - | 3.24 | 0.64 | 3.01 | - | 6.24 |
| VDD | rail | 1.97 | 2.38 | 0.41 | 9.19 | 9.67 | 11.56 |
| VSS | rail | 2.81 | 3.12 | 0.41 | 6.45 | 8.09 | 9.57 |

### CSEL4

Diffusion AS + AD: layout 44.937 um2, model default 43.296 um2. Largest couplings now: g0-p1 3.69, nc2_1-p2 3.62, cinb-nc3_1 2.32; before: nc2_0-nc2_1 4.19, cin-g0 4.14, g0-p1 3.69.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| cin | pin | 21.00 | 22.00 | 3.07 | 8.40 | 29.39 | 30.40 |
| g0 | pin | 12.86 | 8.12 | 1.59 | 4.88 | 17.74 | 13.00 |
| g1 | pin | 3.04 | 1.67 | 0.50 | 2.16 | 5.20 | 3.83 |
| g2 | pin | 3.59 | 1.97 | 0.54 | 2.16 | 5.75 | 4.12 |
| p0 | pin | 5.16 | 2.46 | 0.77 | 4.86 | 10.02 | 7.32 |
| p1 | pin | 13.09 | 10.21 | 1.42 | 6.73 | 19.82 | 16.93 |
| p2 | pin | 11.38 | 10.97 | 1.46 | 6.13 | 17.51 | 17.10 |
| p3 | pin | 7.15 | 4.06 | 0.91 | 4.10 | 11.25 | 8.16 |
| s0 | pin | 2.57 | 1.37 | 0.21 | 3.08 | 5.65 | 4.45 |
| s1 | pin | 2.04 | 1.96 | 0.26 | 1.98 | 4.02 | 3.94 |
| s2 | pin | 2.45 | 1.41 | 0.44 | 1.98 | 4.44 | 3.39 |
| s3 | pin | 1.42 | 0.97 | 0.50 | 1.98 | 3.40 | 2.95 |
| a_s1 | inner | 3.13 | 3.08 | 0.79 | 3.26 | 6.39 | 6.34 |
| a_s2 | inner | 3.37 | 3.69 | 0.47 | 3.26 | 6.63 | 6.94 |
| a_s3 | inner | 3.44 | 2.32 | 0.72 | 3.26 | 6.70 | 5.58 |
| b_s1 | inner | 2.40 | 2.88 | 0.47 | 3.37 | 5.76 | 6.25 |
| b_s2 | inner | 2.92 | 3.13 | 0.44 | 3.37 | 6.29 | 6.50 |
| b_s3 | inner | 2.42 | 1.73 | 0.60 | 3.37 | 5.78 | 5.09 |
| c1_1 | inner | 3.33 | 3.10 | 0.83 | 1.67 | 5.00 | 4.77 |
| c2_0 | inner | 1.64 | 2.06 | 0.47 | 1.67 | 3.30 | 3.73 |
| c2_1 | inner | 2.61 | 2.84 | 0.42 | 1.67 | 4.28 | 4.51 |
| cinb | inner | 9.54 | 10.59 | 3.60 | 4.32 | 13.87 | 14.91 |
| m_nc2_0 | inner | 0.88 | 0.81 | 0.23 | 1.17 | 2.06 | 1.98 |
| m_nc2_1 | inner | 0.76 | 0.78 | 0.24 | 1.17 | 1.94 | 1.95 |
| m_nc3_0 | inner | 0.81 | 0.79 | 0.20 | 1.17 | 1.98 | 1.96 |
| m_nc3_1 | inner | 0.78 | 0.77 | 0.24 | 1.17 | 1.95 | 1.95 |
| m_s0 | inner | 0.86 | 0.99 | 0.21 | 2.80 | 3.66 | 3.79 |
| m_t1_0 | inner | 0.79 | 0.84 | 0.23 | 1.55 | 2.34 | 2.39 |
| m_t1_1 | inner | 0.91 | 0.83 | 0.25 | 0.94 | 1.86 | 1.77 |
| m_t2_0 | inner | 0.96 | 0.87 | 0.21 | 0.94 | 1.90 | 1.81 |
| m_t2_1 | inner | 0.98 | 0.90 | 0.21 | 0.94 | 1.92 | 1.84 |
| m_t3_0 | inner | 0.96 | 0.94 | 0.13 | 0.94 | 1.90 | 1.89 |
| m_t3_1 | inner | 1.00 | 0.68 | 0.22 | 0.94 | 1.94 | 1.63 |
| nc1 | inner | 7.75 | 5.89 | 1.92 | 4.31 | 12.05 | 10.20 |
| nc2_0 | inner | 11.27 | 6.67 | 1.74 | 4.57 | 15.84 | 11.24 |
| nc2_1 | inner | 9.33 | 9.24 | 1.58 | 4.57 | 13.90 | 13.82 |
| nc3_0 | inner | 5.59 | 4.35 | 1.32 | 3.49 | 9.09 | 7.84 |
| nc3_1 | inner | 5.98 | 6.44 | 0.93 | 3.49 | 9.48 | 9.93 |
| nd_t1_1 | inner | 2.40 | 2.46 | 0.40 | 2.15 | 4.55 | 4.62 |
| nd_t2_0 | inner | 1.94 | 1.75 | 0.43 | 2.15 | 4.10 | 3.90 |
| nd_t2_1 | inner | 2.46 | 2.31 | 0.41 | 2.15 | 4.61 | 4.46 |
| nd_t3_0 | inner | 2.05 | 1.73 | 0.42 | 2.15 | 4.20 | 3.88 |
| nd_t3_1 | inner | 2.22 | 1.76 | 0.50 | 2.15 | 4.38 | 3.91 |
| np_s0 | inner | 0.04 | 0.03 | 0.02 | 1.03 | 1.06 | 1.06 |
| np_t1_0 | inner | 0.04 | 0.03 | 0.01 | 1.03 | 1.06 | 1.06 |
| nx_s0 | inner | 1.97 | 1.35 | 0.55 | 3.31 | 5.28 | 4.66 |
| nx_t1_0 | inner | 2.42 | 1.76 | 0.41 | 2.44 | 4.86 | 4.20 |
| q_a_s1 | inner | 0.02 | 0.02 | 0.01 | 0.87 | 0.89 | 0.89 |
| q_a_s2 | inner | 0.02 | 0.02 | 0.01 | 0.87 | 0.89 | 0.89 |
| q_a_s3 | inner | 0.02 | 0.02 | 0.01 | 0.87 | 0.89 | 0.89 |
| q_b_s1 | inner | 0.02 | 0.02 | 0.01 | 0.87 | 0.89 | 0.89 |
| q_b_s2 | inner | 0.02 | 0.02 | 0.01 | 0.87 | 0.89 | 0.89 |
| q_b_s3 | inner | 0.02 | 0.02 | 0.01 | 0.87 | 0.89 | 0.89 |
| q_nc1 | inner | 0.04 | 0.03 | 0.01 | 1.03 | 1.06 | 1.06 |
| q_nc2_0 | inner | 0.02 | 0.02 | 0.01 | 0.63 | 0.65 | 0.65 |
| q_nc2_1 | inner | 0.02 | 0.02 | 0.01 | 0.63 | 0.65 | 0.65 |
| q_nc3_0 | inner | 0.02 | 0.02 | 0.00 | 0.63 | 0.65 | 0.65 |
| q_nc3_1 | inner | 0.02 | 0.02 | 0.01 | 0.63 | 0.65 | 0.65 |
| q_s1 | inner | 0.04 | 0.04 | 0.02 | 1.50 | 1.54 | 1.54 |
| q_s2 | inner | 0.04 | 0.04 | 0.02 | 1.50 | 1.54 | 1.54 |
| q_s3 | inner | 0.04 | 0.04 | 0.02 | 1.50 | 1.54 | 1.54 |
| q_t1_1 | inner | 0.02 | 0.02 | 0.01 | 0.63 | 0.65 | 0.65 |
| q_t2_0 | inner | 0.02 | 0.02 | 0.01 | 0.63 | 0.65 | 0.65 |
| q_t2_1 | inner | 0.02 | 0.02 | 0.01 | 0.63 | 0.65 | 0.65 |
| q_t3_0 | inner | 0.02 | 0.02 | 0.01 | 0.63 | 0.65 | 0.65 |
| q_t3_1 | inner | 0.02 | 0.02 | 0.01 | 0.63 | 0.65 | 0.65 |
| r_t1_1 | inner | 0.03 | 0.03 | 0.01 | 0.78 | 0.80 | 0.80 |
| r_t2_0 | inner | 0.03 | 0.02 | 0.01 | 0.78 | 0.80 | 0.80 |
| r_t2_1 | inner | 0.03 | 0.02 | 0.01 | 0.78 | 0.80 | 0.80 |
| r_t3_0 | inner | 0.03 | 0.02 | 0.01 | 0.78 | 0.80 | 0.80 |
| r_t3_1 | inner | 0.02 | 0.02 | 0.01 | 0.78 | 0.80 | 0.80 |
| sn_s0 | inner | 0.04 | 0.04 | 0.02 | 1.50 | 1.54 | 1.54 |
| sn_t1_0 | inner | 0.03 | 0.03 | 0.01 | 0.93 | 0.96 | 0.95 |
| t1_0 | inner | 5.11 | 3.35 | 0.47 | 3.10 | 8.21 | 6.45 |
| t1_1 | inner | 3.18 | 3.16 | 0.41 | 2.67 | 5.86 | 5.83 |
| t2_0 | inner | 4.06 | 4.32 | 0.98 | 2.67 | 6.73 | 7.00 |
| t2_1 | inner | 3.31 | 3.44 | 0.42 | 2.67 | 5.98 | 6.12 |
| t3_0 | inner | 3.58 | 3.22 | 0.74 | 2.67 | 6.25 | 5.89 |
| t3_1 | inner | 3.02 | 3.05 | 0.44 | 2.67 | 5.69 | 5.73 |
| VDD | rail | 20.00 | 18.67 | 2.61 | 36.14 | 56.14 | 54.81 |
| VSS | rail | 25.45 | 23.77 | 2.61 | 27.64 | 53.08 | 51.41 |

### FA_X1

Diffusion AS + AD: layout 19.826 um2, model default 23.977 um2. Largest couplings now: B-CI 2.59, A-B 2.40, Cob-yp 1.50; before: A-B 2.38, A-CI 1.31, A-Cob 0.83.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| A | pin | 7.30 | 4.97 | 1.04 | 15.60 | 15.52 | 20.57 |
| B | pin | 6.46 | 6.48 | 1.09 | 16.16 | 14.90 | 22.64 |
| CI | pin | 5.38 | 6.21 | 1.01 | 10.40 | 11.66 | 16.61 |
| CO | pin | 0.72 | 0.53 | 0.25 | 0.97 | 2.38 | 1.50 |
| S | pin | 0.75 | 0.48 | 0.28 | 1.71 | 2.41 | 2.19 |
| Cob | inner | 4.02 | 5.05 | 1.08 | 10.97 | 11.40 | 16.02 |
| Sb | inner | 2.35 | 2.01 | 0.44 | 6.23 | 7.78 | 8.24 |
| u1 | inner | 0.02 | 0.02 | 0.01 | 1.50 | 1.24 | 1.52 |
| u1p | inner | 0.03 | 0.03 | 0.01 | 2.00 | 1.59 | 2.03 |
| u2 | inner | 0.02 | 0.02 | 0.01 | 1.50 | 1.25 | 1.52 |
| u2p | inner | 0.03 | 0.03 | 0.02 | 1.96 | 1.56 | 1.99 |
| xn1 | inner | - | 0.02 | 0.01 | 1.50 | - | 1.52 |
| xn2 | inner | - | 0.02 | 0.01 | 1.50 | - | 1.52 |
| xp1 | inner | - | 0.04 | 0.02 | 1.96 | - | 1.99 |
| xp2 | inner | - | 0.04 | 0.02 | 1.96 | - | 1.99 |
| y | inner | 1.10 | 2.16 | 0.62 | 4.51 | 2.93 | 6.67 |
| yp | inner | 1.44 | 2.27 | 0.68 | 5.83 | 3.71 | 8.10 |
| z | inner | 0.89 | 0.88 | 0.31 | 3.01 | 3.34 | 3.89 |
| zp | inner | 0.82 | 0.71 | 0.38 | 3.88 | 3.84 | 4.58 |
| VDD | rail | 4.17 | 3.72 | 0.50 | 20.02 | 16.45 | 23.74 |
| VSS | rail | 4.72 | 4.57 | 0.50 | 14.05 | 13.75 | 18.62 |

### FA_X2

Diffusion AS + AD: layout 38.950 um2, model default 47.804 um2. Largest couplings now: B-CI 5.56, A-B 5.49, Cob-yp 3.26; before: B-CI 2.23, A-CI 1.30, A-Cob 1.27.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| A | pin | 6.61 | 11.34 | 2.07 | 31.20 | 14.83 | 42.54 |
| B | pin | 6.66 | 13.76 | 2.12 | 32.32 | 15.10 | 46.07 |
| CI | pin | 6.44 | 13.51 | 1.87 | 20.80 | 12.71 | 34.31 |
| CO | pin | 1.02 | 0.53 | 0.25 | 1.71 | 4.35 | 2.24 |
| S | pin | 1.01 | 0.70 | 0.30 | 3.42 | 4.33 | 4.13 |
| Cob | inner | 4.26 | 11.36 | 1.59 | 21.63 | 14.30 | 32.99 |
| Sb | inner | 3.14 | 5.37 | 0.83 | 12.47 | 11.24 | 17.84 |
| u1 | inner | 0.02 | 0.02 | 0.01 | 1.50 | 1.24 | 1.52 |
| u1p | inner | 0.03 | 0.03 | 0.01 | 2.00 | 1.59 | 2.03 |
| u2 | inner | 0.02 | 0.02 | 0.01 | 1.50 | 1.25 | 1.52 |
| u2p | inner | 0.03 | 0.03 | 0.02 | 1.96 | 1.56 | 1.99 |
| u3 | inner | - | 0.02 | 0.01 | 1.50 | - | 1.52 |
| u3p | inner | - | 0.03 | 0.01 | 2.00 | - | 2.03 |
| u4 | inner | - | 0.02 | 0.01 | 1.50 | - | 1.52 |
| u4p | inner | - | 0.03 | 0.02 | 1.96 | - | 1.99 |
| xn1 | inner | - | 0.02 | 0.01 | 1.50 | - | 1.52 |
| xn2 | inner | - | 0.02 | 0.01 | 1.50 | - | 1.52 |
| xn3 | inner | - | 0.02 | 0.01 | 1.50 | - | 1.53 |
| xn4 | inner | - | 0.02 | 0.01 | 1.50 | - | 1.52 |
| xp1 | inner | - | 0.04 | 0.02 | 1.96 | - | 1.99 |
| xp2 | inner | - | 0.04 | 0.02 | 1.96 | - | 1.99 |
| xp3 | inner | - | 0.04 | 0.02 | 1.96 | - | 1.99 |
| xp4 | inner | - | 0.04 | 0.02 | 1.96 | - | 1.99 |
| y | inner | 1.09 | 4.69 | 1.31 | 9.02 | 2.93 | 13.71 |
| yp | inner | 0.99 | 4.85 | 1.41 | 11.67 | 3.26 | 16.51 |
| z | inner | 0.88 | 2.58 | 0.77 | 6.01 | 3.33 | 8.59 |
| zp | inner | 1.07 | 2.50 | 0.89 | 7.75 | 4.09 | 10.25 |
| VDD | rail | 4.60 | 6.85 | 0.82 | 39.91 | 19.16 | 46.76 |
| VSS | rail | 5.01 | 8.41 | 0.82 | 27.96 | 15.74 | 36.38 |
