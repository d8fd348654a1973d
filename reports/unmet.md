# Unmet goals

Written by `python3 -m shapt.unmet` from `docs/goals.yaml` and the measured results named in each row (read, never simulated here). A figure leaves this list only when it is read and meets its goal; a missing product keeps its row as "not measured".

## Figures not yet met (12 of 18)

| id | figure | goal | measured now | where measured |
|---|---|---|---|---|
| bk32_mix_delay_tt | BK32_MIX worst carry, extracted, tt, in FO4 (tt) | <= 8 FO4 | 27.41 FO4 (2144.1 ps / FO4 78.2 ps) | `tree_worst_fo4`: out/results/trees.json, out/fo4/fo4.json |
| bk32_dom_delay_tt | BK32_DOM worst carry, extracted, tt, in FO4 (tt) | <= 10 FO4 | 30.81 FO4 (2409.9 ps / FO4 78.2 ps) | `tree_worst_fo4`: out/results/trees.json, out/fo4/fo4.json |
| bk32_mix_delay_ss | BK32_MIX worst carry, extracted, ss, in FO4 (ss) | <= 8 FO4 | 28.77 FO4 (3490.0 ps / FO4 121.3 ps) | `tree_worst_fo4`: out/results/trees.json, out/fo4/fo4.json |
| bk32_dom_delay_ss | BK32_DOM worst carry, extracted, ss, in FO4 (ss) | <= 10 FO4 | 30.13 FO4 (3654.7 ps / FO4 121.3 ps) | `tree_worst_fo4`: out/results/trees.json, out/fo4/fo4.json |
| adder_speed | SHAPT 32-bit adder (BK32_MIX) speed-up over the kit TIGHT adder, tt (kit delay / SHAPT worst delay) | >= 1.6 | 0.3072 (kit 1290 ps / SHAPT 4198 ps) | `adder_speedup`: out/compare/compare_ci.json |
| adder_energy | SHAPT 32-bit adder (BK32_MIX) energy per addition / the kit TIGHT adder's, tt | <= 1 | 1.166 (SHAPT 4507 fJ / kit 3866 fJ) | `adder_energy_ratio`: out/compare/compare_ci.json |
| mix_dom_delay | BK32_MIX / BK32_DOM worst carry, extracted, tt (paper 0.71) | <= 0.75 | 0.8897 (2144.1 / 2409.9 (worst_ps)) | `tree_ratio`: out/results/trees.json |
| mix_dom_energy | BK32_MIX / BK32_DOM energy per cycle, extracted, tt (paper 0.58) | <= 0.65 | 0.7345 (1704.4 / 2320.6 (energy_fj)) | `tree_ratio`: out/results/trees.json |
| mix_dom_area | BK32_MIX / BK32_DOM macro area, LEF SIZE (paper 0.49) | <= 0.55 | 0.7173 (263.04 x 7.56 / 366.72 x 7.56 um) | `lef_area_ratio`: views/lef/BK32_MIX.lef, views/lef/BK32_DOM.lef |
| leaf_dyn_wire | Wire C of every dynamic node of every tree leaf, now / before the wiring change (9e10305), the worst node (Magic, frames) | <= 0.5 | 0.9877 (LEV1_DOM xp0: 2.15 fF / 2.18 fF) | `leaf_dyn_wire_ratio`: out/parasitics/parasitics.json, tests/cases/parasitics/before.json |
| leaf_rated_fo4 | Each tree leaf drive's slowest output at its rated load (shapt.sizing) and the tree's input slew (footless leaves; footed ones take their operands in precharge), extracted, tt, in FO4 (tt); the slowest drive | <= 2 FO4 | 13.52 FO4 (LEV2_DOM GGP at 3.04 fF, tree edge: 1057.8 ps / FO4 78.2 ps) | `leaf_rated_fo4`: out/timing/leaf_rated.json, out/fo4/fo4.json |
| lev1_cd_mc | LEV1_CD failing samples in the mismatch Monte Carlo (1000 samples; the most on any output) | <= 0 samples | not measured: fewer than 1000 samples in reports/mc.md: {'GP': 200, 'GG': 200, 'E': 200} | `mc_fails`: reports/mc.md |

## Not built (2)

| id | item |
|---|---|
| leaves_pitch_matched | Tree leaves pitch-matched to the template's bit pitch |
| tree_liberty | Liberty for the tree macros |

Met: bk32_mix_sized_pre (9.053 FO4 (708.1 ps (c28) / FO4 78.2 ps)); bk32_mix_energy (1.704 pJ (1704 fJ)); inv_x1_fo4 (1.339 % (INV_X1 89.3 ps, FO4x 88.1 ps)); leaf_delay_before (0.9381 (LEV1_DOM GG: 703.6 ps / 750.0 ps)); clkbuf_drive (1.904 FO4 (CLKBUF_X4, 126.33 fF per buffer, ss: 231.0 ps / FO4 121.3 ps)); leaf_drives_mc (0 samples (LEV1_DOM_X4 GP: 0 of 50 (every row: >= 50))).
