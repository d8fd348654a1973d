# Parasitics per node: wire against gate + diffusion

Written by `python3 -m shapt.parasitics` (shapt/parasitics.py; method in its docstring) in 53 s with 2 parallel jobs. Layout: git 9e10305; before: `tests/cases/parasitics/before.json` (git 9e10305). Corner tt (1.2 V, 27 C). All C in fF.

- **wire**: Magic's C-only netlist of `out/gds/CELL_frame.gds` (the flow's `_pex.spice`, cthresh 0): every capacitor on the net, to ground and every coupling (a coupling counts on both of its nets); *to rails* is the part of it to VDD and VSS. Magic leaves gate and junction capacitance to the models. Nets named as in the hand CDL through KLayout's netlist comparer (a mismatch stops the run).
- **gate + diffusion**: ngspice, tt models, the hand CDL's devices alone, every net held by a source: the net swept 0 to VDD (7 points), every other signal net at 0 V and again at VDD; C = -Im(I)/(2 pi f) of a 1 MHz AC analysis at each point, averaged over the sweep (= charge swing / VDD) and over the two neighbour levels (a rail: at its own level). The hand CDL gives no AS/AD/PS/PD, so the kit models compute the diffusion: as = ad = w x 0.34 um, ps = pd = 2 (w + 0.34 um) (ng = 1; `sg13g2_moslv_mod.lib`, z1). The layout's own diffusion (Magic's AS + AD, used by the extracted simulations) is set beside it per cell.
- **total** = wire + gate/diffusion. **dyn**: a dynamic node (the x of `shapt.cells.gates.domino`, recorded from each cell's `spec()`); tree leaves: LEV1_CD, LEV1_DOM, LEV2_DOM, LEV3_CD, LEV3_DOM.
- **Tolerance**: `make parasitics-ci` (CI) writes `out/regen/reports/parasitics.md`; every fF figure in it must lie within 2% or 0.05 fF (the larger) of this report's (tests/test_parasitics.py).

## Sanity: INV_X1 against the kit inverter (same Magic flow)

- INV_X1: A-Y 0.85 fF, A to the rails 0.71 fF, Y to the rails 0.27 fF; gate C of A 2.66 fF.
- kit sg13g2_inv_1: A-Y 0.07 fF, A to the rails 0.29 fF, Y to the rails 0.39 fF.
- Check of the split: the same sweep on Magic's whole netlist of INV_X1 (its devices with the layout's AS/AD, every capacitor) gives A 4.22 fF (wire + gate/diffusion 4.22), Y 2.96 fF (wire + gate/diffusion 2.79); an input touches no diffusion and agrees, an output differs by the layout's diffusion (1.66 um2 AS + AD against the model default's 1.25).

## Dynamic nodes of the tree leaves: wire C before / now

Worst now / before: **1.000** (LEV1_CD nG10: 5.80 fF / 5.80 fF); the goal (docs/goals.yaml, `leaf_dyn_wire`) is at most 0.5.

| cell | node | wire before | wire now | ratio | gate+diff | total now |
|---|---|---|---|---|---|---|
| LEV1_CD | nG10 | 5.80 | 5.80 | 1.000 | 2.83 | 8.62 |
| LEV1_CD | nG32 | 7.51 | 7.51 | 1.000 | 2.93 | 10.44 |
| LEV1_CD | nP10 | 6.50 | 6.50 | 1.000 | 2.56 | 9.05 |
| LEV1_CD | nP32 | 5.86 | 5.86 | 1.000 | 3.66 | 9.51 |
| LEV1_DOM | xGG | 1.79 | 1.79 | 1.000 | 2.12 | 3.91 |
| LEV1_DOM | xGP | 2.25 | 2.25 | 1.000 | 1.80 | 4.06 |
| LEV1_DOM | xg0 | 2.62 | 2.62 | 1.000 | 1.80 | 4.42 |
| LEV1_DOM | xg1 | 2.48 | 2.48 | 1.000 | 1.80 | 4.28 |
| LEV1_DOM | xg2 | 2.88 | 2.88 | 1.000 | 1.80 | 4.68 |
| LEV1_DOM | xg3 | 2.25 | 2.25 | 1.000 | 1.80 | 4.06 |
| LEV1_DOM | xp0 | 2.18 | 2.18 | 1.000 | 2.12 | 4.30 |
| LEV1_DOM | xp1 | 2.59 | 2.59 | 1.000 | 2.12 | 4.70 |
| LEV1_DOM | xp2 | 2.39 | 2.39 | 1.000 | 2.12 | 4.50 |
| LEV1_DOM | xp3 | 2.49 | 2.49 | 1.000 | 2.12 | 4.61 |
| LEV2_DOM | xGGG | 2.05 | 2.05 | 1.000 | 2.12 | 4.17 |
| LEV2_DOM | xGGP | 2.07 | 2.07 | 1.000 | 1.80 | 3.88 |
| LEV3_CD | nG10 | 5.84 | 5.84 | 1.000 | 3.09 | 8.93 |
| LEV3_CD | nG32 | 5.34 | 5.34 | 1.000 | 2.62 | 7.96 |
| LEV3_CD | nP10 | 6.54 | 6.54 | 1.000 | 2.24 | 8.78 |
| LEV3_CD | nP32 | 5.58 | 5.58 | 1.000 | 3.34 | 8.92 |
| LEV3_DOM | X1 | 2.87 | 2.87 | 1.000 | 2.12 | 4.99 |
| LEV3_DOM | X2 | 3.49 | 3.49 | 1.000 | 2.12 | 5.61 |
| LEV3_DOM | X3 | 2.07 | 2.07 | 1.000 | 2.12 | 4.19 |
| LEV3_DOM | xPP | 2.12 | 2.12 | 1.000 | 1.80 | 3.92 |

Mean over each leaf's dynamic nodes, now:

| cell | dynamic nodes | mean wire | mean gate+diff | mean total | wire share |
|---|---|---|---|---|---|
| LEV1_CD | 4 | 6.41 | 2.99 | 9.41 | 68% |
| LEV1_DOM | 10 | 2.39 | 1.96 | 4.35 | 55% |
| LEV2_DOM | 2 | 2.06 | 1.96 | 4.02 | 51% |
| LEV3_CD | 4 | 5.82 | 2.83 | 8.65 | 67% |
| LEV3_DOM | 4 | 2.64 | 2.04 | 4.68 | 56% |

## Every node of every cell

Per cell: the diffusion AS + AD of the layout (Magic) and of the model's default for the hand CDL, and the three largest couplings between two signal nets, now and before.

### INV_X1

Diffusion AS + AD: layout 1.656 um2, model default 1.251 um2. Largest couplings now: A-Y 0.85; before: A-Y 0.85.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| A | pin | 1.56 | 1.56 | 0.71 | 2.66 | 4.22 | 4.22 |
| Y | pin | 1.13 | 1.13 | 0.27 | 1.66 | 2.79 | 2.79 |
| VDD | rail | 0.67 | 0.67 | 0.24 | 1.14 | 1.80 | 1.80 |
| VSS | rail | 0.80 | 0.80 | 0.24 | 0.85 | 1.65 | 1.65 |

### INV_X2

Diffusion AS + AD: layout 2.760 um2, model default 2.502 um2. Largest couplings now: A-Y 1.63; before: A-Y 1.63.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| A | pin | 2.88 | 2.88 | 1.25 | 5.32 | 8.20 | 8.20 |
| Y | pin | 2.19 | 2.19 | 0.55 | 3.33 | 5.51 | 5.51 |
| VDD | rail | 1.08 | 1.08 | 0.26 | 2.28 | 3.36 | 3.36 |
| VSS | rail | 1.23 | 1.23 | 0.26 | 1.70 | 2.94 | 2.94 |

### INV_X4

Diffusion AS + AD: layout 4.968 um2, model default 5.005 um2. Largest couplings now: A-Y 3.32; before: A-Y 3.32.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| A | pin | 5.74 | 5.74 | 2.42 | 10.63 | 16.38 | 16.38 |
| Y | pin | 4.04 | 4.04 | 0.72 | 6.65 | 10.69 | 10.69 |
| VDD | rail | 1.81 | 1.81 | 0.31 | 4.55 | 6.36 | 6.36 |
| VSS | rail | 1.94 | 1.94 | 0.31 | 3.41 | 5.35 | 5.35 |

### CLKBUF

Diffusion AS + AD: layout 6.072 um2, model default 6.256 um2. Largest couplings now: A-nA 0.82, CK-nA 0.68, A-CK 0.06; before: A-nA 0.82, CK-nA 0.68, A-CK 0.06.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| A | pin | 1.52 | 1.52 | 0.64 | 2.66 | 4.18 | 4.18 |
| CK | pin | 1.74 | 1.74 | 1.00 | 6.65 | 8.39 | 8.39 |
| nA | inner | 2.57 | 2.57 | 1.07 | 12.30 | 14.86 | 14.86 |
| VDD | rail | 1.60 | 1.60 | 0.31 | 5.69 | 7.30 | 7.30 |
| VSS | rail | 1.71 | 1.71 | 0.31 | 4.26 | 5.97 | 5.97 |

### DOM_OR2

Diffusion AS + AD: layout 2.799 um2, model default 2.645 um2. Largest couplings now: X-Z 0.66, X-clk 0.47, A-X 0.41; before: X-Z 0.66, X-clk 0.47, A-X 0.41.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| A | pin | 1.02 | 1.02 | 0.16 | 0.87 | 1.89 | 1.89 |
| B | pin | 1.07 | 1.07 | 0.43 | 0.87 | 1.94 | 1.94 |
| Z | pin | 1.64 | 1.64 | 0.67 | 1.22 | 2.86 | 2.86 |
| clk | pin | 1.59 | 1.59 | 0.72 | 2.03 | 3.62 | 3.62 |
| F | inner | 0.86 | 0.86 | 0.21 | 1.83 | 2.69 | 2.69 |
| X | inner | 2.31 | 2.31 | 0.40 | 3.65 | 5.97 | 5.97 |
| VDD | rail | 1.48 | 1.48 | 0.32 | 1.77 | 3.25 | 3.25 |
| VSS | rail | 1.75 | 1.75 | 0.32 | 2.15 | 3.90 | 3.90 |

### DOM_AND2

Diffusion AS + AD: layout 2.799 um2, model default 2.645 um2. Largest couplings now: X-Z 0.65, X-clk 0.50, B-X 0.50; before: X-Z 0.65, X-clk 0.50, B-X 0.50.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| A | pin | 0.59 | 0.59 | 0.19 | 0.87 | 1.47 | 1.47 |
| B | pin | 1.10 | 1.10 | 0.42 | 0.87 | 1.98 | 1.98 |
| Z | pin | 1.63 | 1.63 | 0.67 | 1.22 | 2.86 | 2.86 |
| clk | pin | 1.52 | 1.52 | 0.72 | 2.03 | 3.55 | 3.55 |
| X | inner | 2.25 | 2.25 | 0.48 | 3.04 | 5.29 | 5.29 |
| n1 | inner | 0.04 | 0.04 | 0.01 | 1.22 | 1.26 | 1.26 |
| n2 | inner | 0.04 | 0.04 | 0.01 | 1.22 | 1.26 | 1.26 |
| VDD | rail | 1.48 | 1.48 | 0.32 | 1.77 | 3.25 | 3.25 |
| VSS | rail | 1.66 | 1.66 | 0.32 | 2.15 | 3.81 | 3.81 |

### LEV1_DOM

Diffusion AS + AD: layout 21.060 um2, model default 19.169 um2. Largest couplings now: g1-p1 1.34, clk-p1 1.19, clk-p0 1.04; before: g1-p1 1.34, clk-p1 1.19, clk-p0 1.04.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| GG | pin | 1.35 | 1.35 | 0.56 | 0.85 | 2.20 | 2.20 |
| GP | pin | 2.22 | 2.22 | 0.65 | 0.85 | 3.07 | 3.07 |
| a0 | pin | 2.57 | 2.57 | 0.46 | 1.09 | 3.66 | 3.66 |
| a1 | pin | 3.21 | 3.21 | 0.39 | 1.09 | 4.31 | 4.31 |
| a2 | pin | 3.27 | 3.27 | 0.29 | 1.09 | 4.36 | 4.36 |
| a3 | pin | 3.38 | 3.38 | 0.30 | 1.09 | 4.48 | 4.48 |
| b0 | pin | 3.05 | 3.05 | 0.78 | 0.88 | 3.93 | 3.93 |
| b1 | pin | 3.53 | 3.53 | 0.75 | 0.88 | 4.41 | 4.41 |
| b2 | pin | 3.39 | 3.39 | 0.64 | 0.88 | 4.27 | 4.27 |
| b3 | pin | 2.77 | 2.77 | 0.78 | 0.88 | 3.65 | 3.65 |
| clk | pin | 16.89 | 16.89 | 6.47 | 12.51 | 29.40 | 29.40 |
| F_xg0 | inner | 0.29 | 0.29 | 0.03 | 1.16 | 1.45 | 1.45 |
| F_xg1 | inner | 0.31 | 0.31 | 0.03 | 1.16 | 1.46 | 1.46 |
| F_xg2 | inner | 0.29 | 0.29 | 0.03 | 1.16 | 1.44 | 1.44 |
| F_xg3 | inner | 0.30 | 0.30 | 0.03 | 1.16 | 1.46 | 1.46 |
| F_xp0 | inner | 0.89 | 0.89 | 0.19 | 1.09 | 1.99 | 1.99 |
| F_xp1 | inner | 1.45 | 1.45 | 0.10 | 1.09 | 2.54 | 2.54 |
| F_xp2 | inner | 1.28 | 1.28 | 0.09 | 1.09 | 2.38 | 2.38 |
| F_xp3 | inner | 0.90 | 0.90 | 0.19 | 1.09 | 1.99 | 1.99 |
| g0 | inner | 3.01 | 3.01 | 0.49 | 2.03 | 5.04 | 5.04 |
| g1 | inner | 3.15 | 3.15 | 0.49 | 1.93 | 5.08 | 5.08 |
| g2 | inner | 3.03 | 3.03 | 0.52 | 1.57 | 4.60 | 4.60 |
| g3 | inner | 3.72 | 3.72 | 0.80 | 1.33 | 5.05 | 5.05 |
| n1 | inner | 2.31 | 2.31 | 0.64 | 1.24 | 3.55 | 3.55 |
| n2 | inner | 2.02 | 2.02 | 0.69 | 1.84 | 3.87 | 3.87 |
| n3 | inner | 3.11 | 3.11 | 0.47 | 1.44 | 4.55 | 4.55 |
| p0 | inner | 3.34 | 3.34 | 0.60 | 2.03 | 5.37 | 5.37 |
| p1 | inner | 4.51 | 4.51 | 0.68 | 2.82 | 7.33 | 7.33 |
| p2 | inner | 3.40 | 3.40 | 1.05 | 2.16 | 5.56 | 5.56 |
| p3 | inner | 3.96 | 3.96 | 0.60 | 1.73 | 5.69 | 5.69 |
| s_g0 | inner | 0.02 | 0.02 | 0.01 | 0.78 | 0.80 | 0.80 |
| s_g1 | inner | 0.02 | 0.02 | 0.01 | 0.78 | 0.80 | 0.80 |
| s_g2 | inner | 0.02 | 0.02 | 0.01 | 0.78 | 0.80 | 0.80 |
| s_g3 | inner | 0.02 | 0.02 | 0.01 | 0.78 | 0.80 | 0.80 |
| xGG | inner, dyn | 1.79 | 1.79 | 0.46 | 2.12 | 3.91 | 3.91 |
| xGP | inner, dyn | 2.25 | 2.25 | 0.37 | 1.80 | 4.06 | 4.06 |
| xGP_1 | inner | 3.25 | 3.25 | 0.26 | 0.78 | 4.02 | 4.02 |
| xGP_2 | inner | 2.98 | 2.98 | 0.54 | 1.15 | 4.13 | 4.13 |
| xGP_3 | inner | 2.02 | 2.02 | 0.69 | 1.44 | 3.46 | 3.46 |
| xg0 | inner, dyn | 2.62 | 2.62 | 0.44 | 1.80 | 4.42 | 4.42 |
| xg1 | inner, dyn | 2.48 | 2.48 | 0.40 | 1.80 | 4.28 | 4.28 |
| xg2 | inner, dyn | 2.88 | 2.88 | 0.41 | 1.80 | 4.68 | 4.68 |
| xg3 | inner, dyn | 2.25 | 2.25 | 0.48 | 1.80 | 4.06 | 4.06 |
| xp0 | inner, dyn | 2.18 | 2.18 | 0.44 | 2.12 | 4.30 | 4.30 |
| xp1 | inner, dyn | 2.59 | 2.59 | 0.39 | 2.12 | 4.70 | 4.70 |
| xp2 | inner, dyn | 2.39 | 2.39 | 0.40 | 2.12 | 4.50 | 4.50 |
| xp3 | inner, dyn | 2.49 | 2.49 | 0.41 | 2.12 | 4.61 | 4.61 |
| VDD | rail | 12.86 | 12.86 | 2.01 | 10.18 | 23.04 | 23.04 |
| VSS | rail | 16.63 | 16.63 | 2.01 | 19.23 | 35.87 | 35.87 |

### LEV1_CD

Diffusion AS + AD: layout 13.213 um2, model default 12.206 um2. Largest couplings now: a1-b1 2.10, clk-nP10 1.91, a2-a3 1.85; before: a1-b1 2.10, clk-nP10 1.91, a2-a3 1.85.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| GG | pin | 2.62 | 2.62 | 0.41 | 1.40 | 4.03 | 4.03 |
| GP | pin | 2.05 | 2.05 | 0.36 | 1.03 | 3.08 | 3.08 |
| a0 | pin | 3.46 | 3.46 | 0.69 | 1.31 | 4.77 | 4.77 |
| a1 | pin | 6.26 | 6.26 | 0.86 | 1.32 | 7.58 | 7.58 |
| a2 | pin | 4.85 | 4.85 | 0.46 | 1.31 | 6.16 | 6.16 |
| a3 | pin | 6.05 | 6.05 | 1.00 | 1.32 | 7.37 | 7.37 |
| b0 | pin | 3.86 | 3.86 | 0.49 | 1.64 | 5.50 | 5.50 |
| b1 | pin | 5.55 | 5.55 | 0.98 | 1.53 | 7.08 | 7.08 |
| b2 | pin | 3.63 | 3.63 | 0.47 | 1.64 | 5.27 | 5.27 |
| b3 | pin | 4.26 | 4.26 | 1.07 | 1.53 | 5.80 | 5.80 |
| clk | pin | 9.61 | 9.61 | 3.51 | 6.65 | 16.26 | 16.26 |
| F_nG10 | inner | 1.00 | 1.00 | 0.21 | 1.90 | 2.91 | 2.91 |
| F_nG32 | inner | 1.01 | 1.01 | 0.22 | 1.90 | 2.91 | 2.91 |
| F_nP10 | inner | 2.11 | 2.11 | 0.18 | 1.62 | 3.73 | 3.73 |
| F_nP32 | inner | 1.52 | 1.52 | 0.30 | 1.62 | 3.14 | 3.14 |
| j10 | inner | 1.10 | 1.10 | 0.18 | 1.09 | 2.19 | 2.19 |
| j32 | inner | 0.82 | 0.82 | 0.22 | 1.09 | 1.91 | 1.91 |
| kG10 | inner | 1.70 | 1.70 | 0.38 | 0.50 | 2.19 | 2.19 |
| kG32 | inner | 1.71 | 1.71 | 0.42 | 0.50 | 2.20 | 2.20 |
| kP10 | inner | 1.47 | 1.47 | 0.42 | 0.50 | 1.96 | 1.96 |
| kP32 | inner | 1.82 | 1.82 | 0.29 | 0.50 | 2.32 | 2.32 |
| m10 | inner | 1.46 | 1.46 | 0.14 | 1.55 | 3.01 | 3.01 |
| m32 | inner | 1.03 | 1.03 | 0.19 | 1.55 | 2.58 | 2.58 |
| mgg | inner | 0.55 | 0.55 | 0.22 | 0.94 | 1.49 | 1.49 |
| nG10 | inner, dyn | 5.80 | 5.80 | 0.89 | 2.83 | 8.62 | 8.62 |
| nG32 | inner, dyn | 7.51 | 7.51 | 0.83 | 2.93 | 10.44 | 10.44 |
| nP10 | inner, dyn | 6.50 | 6.50 | 0.80 | 2.56 | 9.05 | 9.05 |
| nP32 | inner, dyn | 5.86 | 5.86 | 0.92 | 3.66 | 9.51 | 9.51 |
| q10 | inner | 0.02 | 0.02 | 0.00 | 0.78 | 0.79 | 0.79 |
| q32 | inner | 0.02 | 0.02 | 0.00 | 0.78 | 0.79 | 0.79 |
| r10 | inner | 0.03 | 0.03 | 0.01 | 1.15 | 1.18 | 1.18 |
| r32 | inner | 0.03 | 0.03 | 0.01 | 1.15 | 1.18 | 1.18 |
| sgg | inner | 0.03 | 0.03 | 0.01 | 0.78 | 0.80 | 0.80 |
| sgp | inner | 0.03 | 0.03 | 0.01 | 0.78 | 0.80 | 0.80 |
| VDD | rail | 8.53 | 8.53 | 1.42 | 5.21 | 13.74 | 13.74 |
| VSS | rail | 11.50 | 11.50 | 1.42 | 12.37 | 23.87 | 23.87 |

### LEV2_DOM

Diffusion AS + AD: layout 6.522 um2, model default 5.624 um2. Largest couplings now: GGP-xGGP 0.99, GGG-xGGG 0.63, P3-xGGP 0.45; before: GGP-xGGP 0.99, GGG-xGGG 0.63, P3-xGGP 0.45.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| G0 | pin | 0.94 | 0.94 | 0.41 | 1.18 | 2.12 | 2.12 |
| G1 | pin | 1.04 | 1.04 | 0.41 | 1.09 | 2.13 | 2.13 |
| G2 | pin | 1.01 | 1.01 | 0.38 | 0.72 | 1.73 | 1.73 |
| G3 | pin | 0.77 | 0.77 | 0.26 | 0.48 | 1.25 | 1.25 |
| GGG | pin | 1.43 | 1.43 | 0.56 | 0.85 | 2.27 | 2.27 |
| GGP | pin | 2.09 | 2.09 | 0.66 | 0.85 | 2.94 | 2.94 |
| P0 | pin | 0.86 | 0.86 | 0.48 | 1.18 | 2.04 | 2.04 |
| P1 | pin | 1.72 | 1.72 | 0.59 | 1.97 | 3.69 | 3.69 |
| P2 | pin | 1.85 | 1.85 | 0.61 | 1.31 | 3.16 | 3.16 |
| P3 | pin | 2.10 | 2.10 | 0.47 | 0.88 | 2.98 | 2.98 |
| clk | pin | 2.44 | 2.44 | 1.24 | 1.06 | 3.50 | 3.50 |
| c1 | inner | 1.34 | 1.34 | 0.34 | 1.24 | 2.58 | 2.58 |
| c2 | inner | 1.22 | 1.22 | 0.25 | 1.84 | 3.06 | 3.06 |
| c3 | inner | 1.31 | 1.31 | 0.11 | 1.44 | 2.75 | 2.75 |
| s1 | inner | 1.80 | 1.80 | 0.22 | 0.78 | 2.58 | 2.58 |
| s2 | inner | 2.04 | 2.04 | 0.16 | 1.15 | 3.19 | 3.19 |
| s3 | inner | 1.13 | 1.13 | 0.29 | 1.44 | 2.57 | 2.57 |
| xGGG | inner, dyn | 2.05 | 2.05 | 0.41 | 2.12 | 4.17 | 4.17 |
| xGGP | inner, dyn | 2.07 | 2.07 | 0.36 | 1.80 | 3.88 | 3.88 |
| VDD | rail | 3.90 | 3.90 | 0.81 | 2.04 | 5.93 | 5.93 |
| VSS | rail | 5.94 | 5.94 | 0.81 | 6.47 | 12.41 | 12.41 |

### LEV3_DOM

Diffusion AS + AD: layout 10.161 um2, model default 9.520 um2. Largest couplings now: n3-s2 2.40, G1-P1 2.05, G0-s2 1.96; before: n3-s2 2.40, G1-P1 2.05, G0-s2 1.96.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| G0 | pin | 6.00 | 6.00 | 1.08 | 2.99 | 8.99 | 8.99 |
| G1 | pin | 6.15 | 6.15 | 1.05 | 2.29 | 8.44 | 8.44 |
| G2 | pin | 3.46 | 3.46 | 0.74 | 1.20 | 4.67 | 4.67 |
| G3 | pin | 1.06 | 1.06 | 0.22 | 0.48 | 1.54 | 1.54 |
| P0 | pin | 0.95 | 0.95 | 0.37 | 1.18 | 2.13 | 2.13 |
| P1 | pin | 6.54 | 6.54 | 1.46 | 3.07 | 9.60 | 9.60 |
| P2 | pin | 4.71 | 4.71 | 0.85 | 1.75 | 6.46 | 6.46 |
| P3 | pin | 2.39 | 2.39 | 0.43 | 0.88 | 3.27 | 3.27 |
| PP | pin | 1.94 | 1.94 | 0.79 | 0.85 | 2.79 | 2.79 |
| c12 | pin | 3.10 | 3.10 | 0.55 | 0.85 | 3.95 | 3.95 |
| c16 | pin | 1.59 | 1.59 | 0.46 | 0.85 | 2.43 | 2.43 |
| c8 | pin | 2.86 | 2.86 | 0.58 | 0.85 | 3.71 | 3.71 |
| clk | pin | 6.11 | 6.11 | 2.48 | 2.11 | 8.22 | 8.22 |
| X1 | inner, dyn | 2.87 | 2.87 | 0.43 | 2.12 | 4.99 | 4.99 |
| X2 | inner, dyn | 3.49 | 3.49 | 0.74 | 2.12 | 5.61 | 5.61 |
| X3 | inner, dyn | 2.07 | 2.07 | 0.37 | 2.12 | 4.19 | 4.19 |
| j0 | inner | 0.02 | 0.02 | 0.00 | 0.78 | 0.80 | 0.80 |
| k0 | inner | 0.03 | 0.03 | 0.01 | 1.16 | 1.18 | 1.18 |
| k1 | inner | 1.69 | 1.69 | 0.14 | 1.24 | 2.93 | 2.93 |
| n1 | inner | 1.88 | 1.88 | 0.17 | 1.24 | 3.12 | 3.12 |
| n2 | inner | 0.99 | 0.99 | 0.24 | 1.84 | 2.83 | 2.83 |
| n3 | inner | 3.72 | 3.72 | 0.57 | 1.44 | 5.16 | 5.16 |
| s1 | inner | 1.31 | 1.31 | 0.33 | 0.78 | 2.08 | 2.08 |
| s2 | inner | 6.91 | 6.91 | 0.43 | 1.15 | 8.06 | 8.06 |
| s3 | inner | 0.28 | 0.28 | 0.03 | 1.44 | 1.73 | 1.73 |
| xPP | inner, dyn | 2.12 | 2.12 | 0.40 | 1.80 | 3.92 | 3.92 |
| VDD | rail | 7.13 | 7.13 | 1.21 | 4.07 | 11.20 | 11.20 |
| VSS | rail | 10.24 | 10.24 | 1.21 | 10.64 | 20.88 | 20.88 |

### LEV3_CD

Diffusion AS + AD: layout 10.335 um2, model default 9.588 um2. Largest couplings now: nG32-nP32 1.51, c8-nP10 1.36, c16-nG10 1.20; before: nG32-nP32 1.51, c8-nP10 1.36, c16-nG10 1.20.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| G0 | pin | 1.53 | 1.53 | 0.28 | 0.72 | 2.25 | 2.25 |
| G1 | pin | 1.39 | 1.39 | 0.36 | 0.48 | 1.88 | 1.88 |
| G2 | pin | 5.30 | 5.30 | 1.00 | 1.80 | 7.10 | 7.10 |
| G3 | pin | 0.87 | 0.87 | 0.48 | 0.48 | 1.35 | 1.35 |
| P0 | pin | 1.14 | 1.14 | 0.35 | 0.72 | 1.86 | 1.86 |
| P1 | pin | 2.70 | 2.70 | 0.72 | 0.88 | 3.57 | 3.57 |
| P2 | pin | 3.87 | 3.87 | 1.09 | 1.74 | 5.60 | 5.60 |
| P3 | pin | 2.98 | 2.98 | 0.66 | 0.88 | 3.86 | 3.86 |
| PP | pin | 2.15 | 2.15 | 0.30 | 1.03 | 3.18 | 3.18 |
| c12 | pin | 1.18 | 1.18 | 0.18 | 0.66 | 1.84 | 1.84 |
| c16 | pin | 3.00 | 3.00 | 0.43 | 1.40 | 4.40 | 4.40 |
| c8 | pin | 5.71 | 5.71 | 0.93 | 1.82 | 7.53 | 7.53 |
| clk | pin | 7.44 | 7.44 | 2.90 | 2.11 | 9.55 | 9.55 |
| kG32 | inner | 1.46 | 1.46 | 0.35 | 0.50 | 1.96 | 1.96 |
| kP10 | inner | 1.56 | 1.56 | 0.39 | 0.50 | 2.05 | 2.05 |
| kP32 | inner | 1.59 | 1.59 | 0.35 | 0.50 | 2.08 | 2.08 |
| m12 | inner | 1.38 | 1.38 | 0.09 | 1.17 | 2.55 | 2.55 |
| m16 | inner | 0.87 | 0.87 | 0.21 | 0.94 | 1.81 | 1.81 |
| n12 | inner | 2.89 | 2.89 | 0.54 | 2.43 | 5.32 | 5.32 |
| nG10 | inner, dyn | 5.84 | 5.84 | 1.07 | 3.09 | 8.93 | 8.93 |
| nG32 | inner, dyn | 5.34 | 5.34 | 1.02 | 2.62 | 7.96 | 7.96 |
| nP10 | inner, dyn | 6.54 | 6.54 | 0.81 | 2.24 | 8.78 | 8.78 |
| nP32 | inner, dyn | 5.58 | 5.58 | 0.97 | 3.34 | 8.92 | 8.92 |
| s12 | inner | 0.02 | 0.02 | 0.00 | 0.63 | 0.65 | 0.65 |
| s16 | inner | 0.03 | 0.03 | 0.01 | 0.78 | 0.80 | 0.80 |
| sg10 | inner | 0.02 | 0.02 | 0.00 | 0.78 | 0.80 | 0.80 |
| sg32 | inner | 0.02 | 0.02 | 0.00 | 0.78 | 0.80 | 0.80 |
| sp10 | inner | 0.02 | 0.02 | 0.00 | 0.78 | 0.80 | 0.80 |
| sp32 | inner | 0.02 | 0.02 | 0.00 | 0.78 | 0.80 | 0.80 |
| spp | inner | 0.02 | 0.02 | 0.01 | 0.78 | 0.80 | 0.80 |
| VDD | rail | 8.10 | 8.10 | 1.23 | 7.10 | 15.20 | 15.20 |
| VSS | rail | 9.88 | 9.88 | 1.23 | 7.73 | 17.61 | 17.61 |

### XOR2_X1

Diffusion AS + AD: layout 5.496 um2, model default 5.603 um2. Largest couplings now: A-Y 1.09, B-nx 0.83, B-Y 0.69; before: A-Y 1.09, B-nx 0.83, B-Y 0.69.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| A | pin | 3.14 | 3.14 | 0.84 | 4.54 | 7.67 | 7.67 |
| B | pin | 3.28 | 3.28 | 0.95 | 4.49 | 7.76 | 7.76 |
| Y | pin | 2.37 | 2.37 | 0.25 | 3.08 | 5.45 | 5.45 |
| m | inner | 0.78 | 0.78 | 0.25 | 2.80 | 3.59 | 3.59 |
| np | inner | 0.07 | 0.07 | 0.01 | 1.86 | 1.92 | 1.92 |
| nx | inner | 1.93 | 1.93 | 0.44 | 3.97 | 5.90 | 5.90 |
| sn | inner | 0.04 | 0.04 | 0.01 | 1.50 | 1.54 | 1.54 |
| VDD | rail | 1.40 | 1.40 | 0.30 | 4.79 | 6.19 | 6.19 |
| VSS | rail | 1.96 | 1.96 | 0.30 | 2.93 | 4.89 | 4.89 |

### XOR2_X2

Diffusion AS + AD: layout 8.976 um2, model default 9.466 um2. Largest couplings now: A-Y 2.09, B-Y 1.32, B-nx 1.21; before: A-Y 2.09, B-Y 1.32, B-nx 1.21.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| A | pin | 5.12 | 5.12 | 1.14 | 7.29 | 12.41 | 12.41 |
| B | pin | 5.09 | 5.09 | 1.19 | 7.34 | 12.43 | 12.43 |
| Y | pin | 5.31 | 5.31 | 0.53 | 6.16 | 11.46 | 11.46 |
| m | inner | 1.44 | 1.44 | 0.36 | 5.61 | 7.05 | 7.05 |
| np | inner | 0.07 | 0.07 | 0.01 | 1.96 | 2.03 | 2.03 |
| nx | inner | 3.61 | 3.61 | 0.72 | 6.53 | 10.14 | 10.14 |
| sn1 | inner | 0.04 | 0.04 | 0.01 | 1.50 | 1.54 | 1.54 |
| sn2 | inner | 0.04 | 0.04 | 0.01 | 1.50 | 1.54 | 1.54 |
| VDD | rail | 1.97 | 1.97 | 0.41 | 7.70 | 9.67 | 9.67 |
| VSS | rail | 2.81 | 2.81 | 0.41 | 5.27 | 8.09 | 8.09 |

### CSEL4

Diffusion AS + AD: layout 44.937 um2, model default 43.296 um2. Largest couplings now: nc2_0-nc2_1 4.19, cin-g0 4.14, g0-p1 3.69; before: nc2_0-nc2_1 4.19, cin-g0 4.14, g0-p1 3.69.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| cin | pin | 21.00 | 21.00 | 3.00 | 8.40 | 29.39 | 29.39 |
| g0 | pin | 12.86 | 12.86 | 1.62 | 4.88 | 17.74 | 17.74 |
| g1 | pin | 3.04 | 3.04 | 0.94 | 2.16 | 5.20 | 5.20 |
| g2 | pin | 3.59 | 3.59 | 0.96 | 2.16 | 5.75 | 5.75 |
| p0 | pin | 5.16 | 5.16 | 1.31 | 4.86 | 10.02 | 10.02 |
| p1 | pin | 13.09 | 13.09 | 2.76 | 6.73 | 19.82 | 19.82 |
| p2 | pin | 11.38 | 11.38 | 2.86 | 6.13 | 17.51 | 17.51 |
| p3 | pin | 7.15 | 7.15 | 1.67 | 4.10 | 11.25 | 11.25 |
| s0 | pin | 2.57 | 2.57 | 0.24 | 3.08 | 5.65 | 5.65 |
| s1 | pin | 2.04 | 2.04 | 0.51 | 1.98 | 4.02 | 4.02 |
| s2 | pin | 2.45 | 2.45 | 0.45 | 1.98 | 4.44 | 4.44 |
| s3 | pin | 1.42 | 1.42 | 0.62 | 1.98 | 3.40 | 3.40 |
| a_s1 | inner | 3.13 | 3.13 | 0.59 | 3.26 | 6.39 | 6.39 |
| a_s2 | inner | 3.37 | 3.37 | 0.50 | 3.26 | 6.63 | 6.63 |
| a_s3 | inner | 3.44 | 3.44 | 0.60 | 3.26 | 6.70 | 6.70 |
| b_s1 | inner | 2.40 | 2.40 | 0.49 | 3.37 | 5.76 | 5.76 |
| b_s2 | inner | 2.92 | 2.92 | 0.46 | 3.37 | 6.29 | 6.29 |
| b_s3 | inner | 2.42 | 2.42 | 0.53 | 3.37 | 5.78 | 5.78 |
| c1_1 | inner | 3.33 | 3.33 | 0.56 | 1.67 | 5.00 | 5.00 |
| c2_0 | inner | 1.64 | 1.64 | 0.54 | 1.67 | 3.30 | 3.30 |
| c2_1 | inner | 2.61 | 2.61 | 0.43 | 1.67 | 4.28 | 4.28 |
| cinb | inner | 9.54 | 9.54 | 3.41 | 4.32 | 13.87 | 13.87 |
| m_nc2_0 | inner | 0.88 | 0.88 | 0.21 | 1.17 | 2.06 | 2.06 |
| m_nc2_1 | inner | 0.76 | 0.76 | 0.22 | 1.17 | 1.94 | 1.94 |
| m_nc3_0 | inner | 0.81 | 0.81 | 0.18 | 1.17 | 1.98 | 1.98 |
| m_nc3_1 | inner | 0.78 | 0.78 | 0.22 | 1.17 | 1.95 | 1.95 |
| m_s0 | inner | 0.86 | 0.86 | 0.22 | 2.80 | 3.66 | 3.66 |
| m_t1_0 | inner | 0.79 | 0.79 | 0.24 | 1.55 | 2.34 | 2.34 |
| m_t1_1 | inner | 0.91 | 0.91 | 0.25 | 0.94 | 1.86 | 1.86 |
| m_t2_0 | inner | 0.96 | 0.96 | 0.21 | 0.94 | 1.90 | 1.90 |
| m_t2_1 | inner | 0.98 | 0.98 | 0.21 | 0.94 | 1.92 | 1.92 |
| m_t3_0 | inner | 0.96 | 0.96 | 0.21 | 0.94 | 1.90 | 1.90 |
| m_t3_1 | inner | 1.00 | 1.00 | 0.21 | 0.94 | 1.94 | 1.94 |
| nc1 | inner | 7.75 | 7.75 | 1.23 | 4.31 | 12.05 | 12.05 |
| nc2_0 | inner | 11.27 | 11.27 | 1.18 | 4.57 | 15.84 | 15.84 |
| nc2_1 | inner | 9.33 | 9.33 | 1.61 | 4.57 | 13.90 | 13.90 |
| nc3_0 | inner | 5.59 | 5.59 | 0.79 | 3.49 | 9.09 | 9.09 |
| nc3_1 | inner | 5.98 | 5.98 | 0.99 | 3.49 | 9.48 | 9.48 |
| nd_t1_1 | inner | 2.40 | 2.40 | 0.37 | 2.15 | 4.55 | 4.55 |
| nd_t2_0 | inner | 1.94 | 1.94 | 0.43 | 2.15 | 4.10 | 4.10 |
| nd_t2_1 | inner | 2.46 | 2.46 | 0.36 | 2.15 | 4.61 | 4.61 |
| nd_t3_0 | inner | 2.05 | 2.05 | 0.43 | 2.15 | 4.20 | 4.20 |
| nd_t3_1 | inner | 2.22 | 2.22 | 0.40 | 2.15 | 4.38 | 4.38 |
| np_s0 | inner | 0.04 | 0.04 | 0.01 | 1.03 | 1.06 | 1.06 |
| np_t1_0 | inner | 0.04 | 0.04 | 0.01 | 1.03 | 1.06 | 1.06 |
| nx_s0 | inner | 1.97 | 1.97 | 0.47 | 3.31 | 5.28 | 5.28 |
| nx_t1_0 | inner | 2.42 | 2.42 | 0.35 | 2.44 | 4.86 | 4.86 |
| q_a_s1 | inner | 0.02 | 0.02 | 0.01 | 0.87 | 0.89 | 0.89 |
| q_a_s2 | inner | 0.02 | 0.02 | 0.01 | 0.87 | 0.89 | 0.89 |
| q_a_s3 | inner | 0.02 | 0.02 | 0.01 | 0.87 | 0.89 | 0.89 |
| q_b_s1 | inner | 0.02 | 0.02 | 0.01 | 0.87 | 0.89 | 0.89 |
| q_b_s2 | inner | 0.02 | 0.02 | 0.01 | 0.87 | 0.89 | 0.89 |
| q_b_s3 | inner | 0.02 | 0.02 | 0.01 | 0.87 | 0.89 | 0.89 |
| q_nc1 | inner | 0.04 | 0.04 | 0.01 | 1.03 | 1.06 | 1.06 |
| q_nc2_0 | inner | 0.02 | 0.02 | 0.00 | 0.63 | 0.65 | 0.65 |
| q_nc2_1 | inner | 0.02 | 0.02 | 0.00 | 0.63 | 0.65 | 0.65 |
| q_nc3_0 | inner | 0.02 | 0.02 | 0.00 | 0.63 | 0.65 | 0.65 |
| q_nc3_1 | inner | 0.02 | 0.02 | 0.00 | 0.63 | 0.65 | 0.65 |
| q_s1 | inner | 0.04 | 0.04 | 0.02 | 1.50 | 1.54 | 1.54 |
| q_s2 | inner | 0.04 | 0.04 | 0.02 | 1.50 | 1.54 | 1.54 |
| q_s3 | inner | 0.04 | 0.04 | 0.02 | 1.50 | 1.54 | 1.54 |
| q_t1_1 | inner | 0.02 | 0.02 | 0.00 | 0.63 | 0.65 | 0.65 |
| q_t2_0 | inner | 0.02 | 0.02 | 0.00 | 0.63 | 0.65 | 0.65 |
| q_t2_1 | inner | 0.02 | 0.02 | 0.00 | 0.63 | 0.65 | 0.65 |
| q_t3_0 | inner | 0.02 | 0.02 | 0.00 | 0.63 | 0.65 | 0.65 |
| q_t3_1 | inner | 0.02 | 0.02 | 0.00 | 0.63 | 0.65 | 0.65 |
| r_t1_1 | inner | 0.03 | 0.03 | 0.01 | 0.78 | 0.80 | 0.80 |
| r_t2_0 | inner | 0.03 | 0.03 | 0.01 | 0.78 | 0.80 | 0.80 |
| r_t2_1 | inner | 0.03 | 0.03 | 0.01 | 0.78 | 0.80 | 0.80 |
| r_t3_0 | inner | 0.03 | 0.03 | 0.01 | 0.78 | 0.80 | 0.80 |
| r_t3_1 | inner | 0.02 | 0.02 | 0.01 | 0.78 | 0.80 | 0.80 |
| sn_s0 | inner | 0.04 | 0.04 | 0.01 | 1.50 | 1.54 | 1.54 |
| sn_t1_0 | inner | 0.03 | 0.03 | 0.01 | 0.93 | 0.96 | 0.96 |
| t1_0 | inner | 5.11 | 5.11 | 0.69 | 3.10 | 8.21 | 8.21 |
| t1_1 | inner | 3.18 | 3.18 | 0.47 | 2.67 | 5.86 | 5.86 |
| t2_0 | inner | 4.06 | 4.06 | 0.97 | 2.67 | 6.73 | 6.73 |
| t2_1 | inner | 3.31 | 3.31 | 0.41 | 2.67 | 5.98 | 5.98 |
| t3_0 | inner | 3.58 | 3.58 | 0.79 | 2.67 | 6.25 | 6.25 |
| t3_1 | inner | 3.02 | 3.02 | 0.44 | 2.67 | 5.69 | 5.69 |
| VDD | rail | 20.00 | 20.00 | 2.71 | 36.14 | 56.14 | 56.14 |
| VSS | rail | 25.45 | 25.45 | 2.71 | 27.64 | 53.08 | 53.08 |

### FA_X1

Diffusion AS + AD: layout 12.987 um2, model default 14.742 um2. Largest couplings now: A-B 2.38, A-CI 1.31, A-Cob 0.83; before: A-B 2.38, A-CI 1.31, A-Cob 0.83.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| A | pin | 7.30 | 7.30 | 1.39 | 8.22 | 15.52 | 15.52 |
| B | pin | 6.46 | 6.46 | 1.97 | 8.44 | 14.90 | 14.90 |
| CI | pin | 5.38 | 5.38 | 1.52 | 6.27 | 11.66 | 11.66 |
| CO | pin | 0.72 | 0.72 | 0.37 | 1.66 | 2.38 | 2.38 |
| S | pin | 0.75 | 0.75 | 0.40 | 1.66 | 2.41 | 2.41 |
| Cob | inner | 4.02 | 4.02 | 0.77 | 7.38 | 11.40 | 11.40 |
| Sb | inner | 2.35 | 2.35 | 0.40 | 5.43 | 7.78 | 7.78 |
| u1 | inner | 0.02 | 0.02 | 0.00 | 1.22 | 1.24 | 1.24 |
| u1p | inner | 0.03 | 0.03 | 0.01 | 1.56 | 1.59 | 1.59 |
| u2 | inner | 0.02 | 0.02 | 0.00 | 1.22 | 1.25 | 1.25 |
| u2p | inner | 0.03 | 0.03 | 0.01 | 1.53 | 1.56 | 1.56 |
| xn | inner | 0.02 | 0.02 | 0.00 | 1.22 | 1.25 | 1.25 |
| xp | inner | 0.03 | 0.03 | 0.01 | 1.53 | 1.56 | 1.56 |
| y | inner | 1.10 | 1.10 | 0.29 | 1.84 | 2.93 | 2.93 |
| yp | inner | 1.44 | 1.44 | 0.29 | 2.27 | 3.71 | 3.71 |
| z | inner | 0.89 | 0.89 | 0.19 | 2.45 | 3.34 | 3.34 |
| zp | inner | 0.82 | 0.82 | 0.18 | 3.02 | 3.84 | 3.84 |
| VDD | rail | 4.17 | 4.17 | 0.55 | 12.28 | 16.45 | 16.45 |
| VSS | rail | 4.72 | 4.72 | 0.55 | 9.02 | 13.75 | 13.75 |

### FA_X2

Diffusion AS + AD: layout 15.195 um2, model default 17.245 um2. Largest couplings now: B-CI 2.23, A-CI 1.30, A-Cob 1.27; before: B-CI 2.23, A-CI 1.30, A-Cob 1.27.

| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |
|---|---|---|---|---|---|---|---|
| A | pin | 6.61 | 6.61 | 1.51 | 8.22 | 14.83 | 14.83 |
| B | pin | 6.66 | 6.66 | 1.97 | 8.44 | 15.10 | 15.10 |
| CI | pin | 6.44 | 6.44 | 1.41 | 6.27 | 12.71 | 12.71 |
| CO | pin | 1.02 | 1.02 | 0.41 | 3.33 | 4.35 | 4.35 |
| S | pin | 1.01 | 1.01 | 0.35 | 3.33 | 4.33 | 4.33 |
| Cob | inner | 4.26 | 4.26 | 0.90 | 10.04 | 14.30 | 14.30 |
| Sb | inner | 3.14 | 3.14 | 0.83 | 8.09 | 11.24 | 11.24 |
| u1 | inner | 0.02 | 0.02 | 0.00 | 1.22 | 1.24 | 1.24 |
| u1p | inner | 0.03 | 0.03 | 0.01 | 1.56 | 1.59 | 1.59 |
| u2 | inner | 0.02 | 0.02 | 0.00 | 1.22 | 1.25 | 1.25 |
| u2p | inner | 0.03 | 0.03 | 0.01 | 1.53 | 1.56 | 1.56 |
| xn | inner | 0.02 | 0.02 | 0.00 | 1.22 | 1.25 | 1.25 |
| xp | inner | 0.03 | 0.03 | 0.01 | 1.53 | 1.56 | 1.56 |
| y | inner | 1.09 | 1.09 | 0.29 | 1.84 | 2.93 | 2.93 |
| yp | inner | 0.99 | 0.99 | 0.29 | 2.27 | 3.26 | 3.26 |
| z | inner | 0.88 | 0.88 | 0.19 | 2.45 | 3.33 | 3.33 |
| zp | inner | 1.07 | 1.07 | 0.17 | 3.02 | 4.09 | 4.09 |
| VDD | rail | 4.60 | 4.60 | 0.63 | 14.56 | 19.16 | 19.16 |
| VSS | rail | 5.01 | 5.01 | 0.63 | 10.73 | 15.74 | 15.74 |
