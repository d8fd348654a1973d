# Unmet goals

Written by `python3 -m shapt.unmet` from `docs/goals.yaml` and the measured results named in each row (read, never simulated here); each row names the section of the specification (`docs/spec.md`) it comes from. A figure leaves this list only when it is read and meets its goal; a missing product keeps its row as "not measured".

## Figures not yet met (23 of 36)

| id | spec | figure | goal | measured now | where measured |
|---|---|---|---|---|---|
| bk32_mix_delay_tt | §3.3 | BK32_MIX worst carry, extracted, tt, in FO4 (tt) | <= 8 FO4 | 21.83 FO4 (1707.3 ps / FO4 78.2 ps) | `tree_worst_fo4`: out/results/trees.json, out/fo4/fo4.json |
| bk32_dom_delay_tt | §3.3 | BK32_DOM worst carry, extracted, tt, in FO4 (tt) | <= 10 FO4 | 24.39 FO4 (1907.8 ps / FO4 78.2 ps) | `tree_worst_fo4`: out/results/trees.json, out/fo4/fo4.json |
| bk32_mix_delay_ss | §3.3 | BK32_MIX worst carry, extracted, ss, in FO4 (ss) | <= 8 FO4 | 23.1 FO4 (2802.3 ps / FO4 121.3 ps) | `tree_worst_fo4`: out/results/trees.json, out/fo4/fo4.json |
| bk32_dom_delay_ss | §3.3 | BK32_DOM worst carry, extracted, ss, in FO4 (ss) | <= 10 FO4 | 24.33 FO4 (2950.8 ps / FO4 121.3 ps) | `tree_worst_fo4`: out/results/trees.json, out/fo4/fo4.json |
| adder_speed | §6.5 | SHAPT 32-bit adder (BK32_MIX) speed-up over the kit TIGHT adder, tt (kit delay / SHAPT worst delay) | >= 1.6 | 0.427 (kit 1330 ps / SHAPT 3116 ps) | `adder_speedup`: out/compare/compare_ci.json |
| adder_energy | §6.5 | SHAPT 32-bit adder (BK32_MIX) energy per addition / the kit TIGHT adder's, tt | <= 1 | 1.168 (SHAPT 4438 fJ / kit 3799 fJ) | `adder_energy_ratio`: out/compare/compare_ci.json |
| mix_dom_delay | §3.3 | BK32_MIX / BK32_DOM worst carry, extracted, tt (the paper's Table III, Section 4, gives 0.71) | <= 0.75 | 0.8949 (1707.3 / 1907.8 (worst_ps)) | `tree_ratio`: out/results/trees.json |
| mix_dom_energy | §3.3 | BK32_MIX / BK32_DOM energy per cycle, extracted, tt (the paper's Table III, Section 4, gives 0.58) | <= 0.65 | 0.703 (1519.9 / 2162.1 (energy_fj)) | `tree_ratio`: out/results/trees.json |
| mix_dom_area | §3.3 | BK32_MIX / BK32_DOM macro area, LEF SIZE (the paper's Table III, Section 4, gives 0.49) | <= 0.55 | 0.75 (171.84 x 11.34 / 171.84 x 15.12 um) | `lef_area_ratio`: views/lef/BK32_MIX.lef, views/lef/BK32_DOM.lef |
| leaf_dyn_wire | §6.2 | Wire C of every dynamic node of every tree leaf, now / before the wiring change (9e10305), the worst node (Magic, frames) | <= 0.5 | 1.026 (LEV1_CD nP32: 6.01 fF / 5.86 fF) | `leaf_dyn_wire_ratio`: out/parasitics/parasitics.json, tests/cases/parasitics/before.json |
| leaf_rated_fo4 | §2.4 | Each tree leaf drive's slowest output at its rated load (shapt.sizing) and the tree's input slew (footless leaves; footed ones take their operands in precharge), extracted, tt, in FO4 (tt); the slowest drive | <= 2 FO4 | 9.771 FO4 (LEV1_DOM GG at 3.04 fF, clock edge: 764.3 ps / FO4 78.2 ps) | `leaf_rated_fo4`: out/timing/leaf_rated.json, out/fo4/fo4.json |
| lev1_cd_mc | §6.4 | LEV1_CD failing samples in the mismatch Monte Carlo (1000 samples; the most on any output) | <= 0 samples | not measured: fewer than 1000 samples in reports/mc.md: {'GP': 200, 'GG': 200, 'E': 200} | `mc_fails`: reports/mc.md |
| mc_full_samples | §6.4 | Samples per cell and output in the committed leaf Monte Carlo (reports/mc.md, `make mc N=1000`), the fewest over every leaf drive (X1 and X4; a drive not in the report counts 0) | >= 1000 samples | 0 samples (LEV1_DOM_X4: 0; not in the report: LEV1_DOM_X4, LEV1_CD_X4, LEV2_DOM_X4, LEV3_DOM_X4, LEV3_CD_X4) | `mc_least_samples`: reports/mc.md |
| mc_energy_w | §6.4 | Share of the leaf drives whose energy per cycle in reports/mc.md gives mu + 3 sigma | >= 1 | 0 (0 of 10 cells; no energy mu+3sigma for LEV1_DOM, LEV1_CD, LEV2_DOM, LEV3_DOM, LEV3_CD, LEV1_DOM_X4, LEV1_CD_X4, LEV2_DOM_X4, LEV3_DOM_X4, LEV3_CD_X4) | `mc_energy_w`: reports/mc.md |
| mc_ci_samples | §6.4 | Samples per cell and output in CI's leaf Monte Carlo (out/mc/mc_ci.md, written by tests/test_timing_mc.py), the fewest over every leaf drive (a drive CI does not run counts 0) | >= 50 samples | 0 samples (LEV1_DOM_X4: 0; not in the report: LEV1_DOM_X4, LEV1_CD_X4, LEV2_DOM_X4, LEV3_DOM_X4, LEV3_CD_X4) | `mc_least_samples`: out/mc/mc_ci.md |
| liberty_ci_whole | §4.1 | Share of the committed row-cell Liberty (cell, input pin, corner) that CI regenerates (out/row/regen, written by tests/test_rowcells.py) | >= 1 | 0.5769 (45 of 78 (cell, input, corner); tt 19 of 26, ss 13 of 26, ff 13 of 26) | `liberty_regen_share`: views/lib, out/row/regen |
| drive_cdl_by_hand | §2.7 | Sized drives whose CDL holds exactly the devices shapt.sizing writes from the layout's own Spec (a schematic derived from the layout) | <= 0 drives | 5 drives (5 of 5 drives: LEV1_DOM_X4, LEV1_CD_X4, LEV2_DOM_X4, LEV3_DOM_X4, LEV3_CD_X4) | `drive_cdl_from_spec`: shapt/cells |
| ci_time_2core | §9.2 | .ci/run's wall time on a 2-core machine (measured only by a run whose machine has 2 cores) | <= 60 min | not measured: this run had 6 cores (J = 6) and took 44.0 min; the 2-core time is measured only by a run on 2 cores | `ci_minutes`: out/ci/run.json, out/ci/run_end.json |
| ci_time_8core | §9.3 | .ci/run's wall time on an 8-core machine, J = nproc (measured only by a run whose machine has 8 cores) | <= 20 min | not measured: this run had 6 cores (J = 6) and took 44.0 min; the 8-core time is measured only by a run on 8 cores | `ci_minutes`: out/ci/run.json, out/ci/run_end.json |
| reports_time | §9.3 | `make reports`' wall time on 8 cores (reports/reports_run.json to reports_end.json, written by make reports and committed with the reports) | <= 90 min | not measured: reports/reports_run.json missing | `ci_minutes`: reports/reports_run.json, reports/reports_end.json |
| gcd_area | §5.7 | The flow's gcd on SHAPT's row views (kit cells SHAPT replaces in DONT_USE) / the kit-only gcd (tests/cases/gcd/kit.json, its versions the installed ones), standard-cell area (fillers and TAPs not counted; `make gcd`) | <= 1 | 1.051 (SHAPT 5871.4 um2 / kit 5588.4 um2) | `gcd_area_ratio`: out/gcd/result.json |
| gcd_period | §5.7 | The flow's gcd on SHAPT's row views / the kit-only gcd (tests/cases/gcd/kit.json, its versions the installed ones), achieved period (clock period - worst setup slack, OpenSTA on the routed parasitics), the worst corner of typ, slow, fast | <= 1 | 1.137 (typ: SHAPT 2.6154 ns / kit 2.3005 ns; typ 1.137, slow 1.057, fast 1.130) | `gcd_period_ratio`: out/gcd/result.json |
| gcd_power | §5.7 | The flow's gcd on SHAPT's row views / the kit-only gcd (tests/cases/gcd/kit.json, its versions the installed ones), total power at typ (OpenSTA report_power, routed parasitics) | <= 1 | 1.032 (typ: SHAPT 1.8102 mW / kit 1.7539 mW) | `gcd_power_ratio`: out/gcd/result.json |

## Not built (11)

| id | spec | item |
|---|---|---|
| tree_liberty | §3.5 | Liberty for the tree macros |
| liberty_signoff | §4.2 | Row-cell Liberty as sign-off STA needs it: worst side vector per non-unate arc (min the fastest), input C the largest over the states, internal power without other outputs' load, transitions never off a glitch, max_capacitance within max_transition at ss, leakage from every pin |
| liberty_independent_bench | §4.2 | An independent bench that checks every Liberty entry type of every cell at every corner (two table points and the mixed corners) |
| lvs_size_port_faults | §5.2 | LVS in both tools fails, on a one-row frame, the two-row frame, a tree macro and a routed block, one device's W and one's L just past the setup's tolerance, and two ports swapped in the .SUBCKT line of a subcircuit instantiated by position |
| block_constraints | §5.6 | Every block's constraints (period, I/O delays, driving cell and load, derates, max transition, capacitance, fanout, corner-RC pairing) stated in the specification and held to the SDC and scripts by a test |
| fault_opens | §7 | Planted faults a Metal1 or Metal2 cut, a removed Via1, a rail cut and a width one step under the rule, on a frame and on a macro, through both LVS tools (Magic's extraction keeping same-named pieces apart) |
| checks_fail_closed | §8.1 | Every parser and verdict reader fails on a missing or garbled input (an empty lyrdb, a truncated data line, a missing report section or result key, a SPEF without units, a log with neither verdict, a stale product), each with a test |
| one_solver_setting | §8.1 | One solver setting per bench; a run that does not converge or settle is an error, never a rerun with other settings or a sample left out |
| gates_just_past | §8.2 | A table of every pass/fail limit in tests/ and shapt/, each with a case just past it on each side and one just inside, DRC one per rule kind the cells rely on |
| minmax_both_orders | §8.3 | Every worst, least or greatest value judged, reported or written to Liberty tested on unequal inputs in both orders |
| independent_bench | §8.4 | The headline figure of every report recomputed in CI by a bench that shares no measuring code (kit FO4, each leaf's slowest output, BK32 worst carry and energy, the adder delay, a Monte Carlo mean and sigma, the kit adder's STA against ngspice) |

Met: bk32_mix_sized_pre (7.556 FO4 (591.0 ps (c28) / FO4 78.2 ps)); bk32_mix_energy (1.52 pJ (1520 fJ)); inv_x1_fo4 (1.339 % (INV_X1 89.3 ps, FO4x 88.1 ps)); leaf_delay_before (0.9417 (LEV1_DOM GG: 706.3 ps / 750.0 ps)); leaves_pitch_matched (0 leaves (0 off the pitch)); clkbuf_drive (1.968 FO4 (CLKBUF_X4, 147.51 fF per buffer, ss: 238.7 ps / FO4 121.3 ps)); leaf_drives_mc (0 samples (LEV1_DOM_X4 GP: 0 of 50 (every row: >= 50))); tree_noise (0.06083 VDD (BK32_MIX post tt: 0.073 V on c16 (alternating))); ci_time (44.02 min (6 cores, J = 6)); row_xor2_delay (0.996 (XOR2_X1 123.3 ps (A->Y cell_rise) / sg13g2_xor2_1 123.8 ps (B->X cell_rise when !A))); row_xor2_area (1.125 (16.33 / 14.52 um2)); row_fa_delay (0.9725 (FA_X1 244.8 ps (B->S cell_rise) / kit 'xor2_nand' 251.7 ps (S rise))); row_fa_area (0.9655 (FA_X1 50.8 / kit 'xor2_nand' 52.62 um2)).
