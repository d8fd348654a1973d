# Where CI's time goes

`.ci/run` runs `make test J=<cores>`: the CI products (`make -j J ci-products`, each step at most J
jobs, all of them on make's jobserver), then pytest in J workers (`--dist loadfile`). The
specification's limits (§9.2, §9.3): 60 minutes on the machine it runs on and on 2 cores
(`ci_time`, `ci_time_2core`), 20 minutes on 8 cores (`ci_time_8core`), and `make reports` within
90 minutes on 8 cores (`reports_time`); each is a row of the unmet list until a run meets it.

How the figures here were taken: the Makefile runs every recipe command of a product under
`/usr/bin/time` (`TIMED`, a line per command in `out/ci/times.tsv`: wall, user and system
seconds of the command and every child it waited for: ngspice, Magic, KLayout, OpenROAD), and
pytest prints its 20 slowest items (`--durations=20`). `python3 scripts/ci_time.py
out/ci/times.tsv <the run's log>` turns one run into the tables below. CPU = user + system.
The products run side by side, so a product's wall time depends on what ran beside it; its
CPU time does not (much).

Where it stands (a97f12a): 44.1 min on 6 cores, 100.9 min on 2 (beside the 6-core run for its
first 44 min), the project's CI 34.3 min on 8 (4fb143b); `make reports` not run (the next
candidates at the end).

## Before: the clean-clone run of d3d7256 on 2 cores

`bash .ci/run` in a clean clone (a copy of `../shared` beside it, HOME an empty folder), pinned to
cores 0 and 1 (`taskset -c 0,1`: nproc 2, J = 2), started 2026-12-20 13:42 UTC; d3d7256 is main
5927388 with the timing lines added to the Makefile. The other six cores ran other work the whole
time (a 3-core CI run, simulations, a helper's builds): the two cores' time is this run's own, the
memory they share is not. Green: 1111 passed.

| product | wall (s) | CPU (s) |
|---|---|---|
| test | 3127 | 6056 |
| timing-ci | 2810 | 3032 |
| compare-ci-run | 2598 | 2684 |
| trees | 2479 | 2262 |
| gcd | 1378 | 1900 |
| gds | 956 | 1025 |
| func | 842 | 823 |
| drc | 755 | 706 |
| lvs | 613 | 482 |
| rowblock | 433 | 402 |
| parasitics-ci | 257 | 210 |
| spine-ci | 194 | 191 |
| report | 118 | 117 |
| sized-tree-ci | 53 | 51 |
| docs | 41 | 41 |
| fo4 | 22 | 22 |
| rowreport | 11 | 11 |
| abutnets | 4 | 3 |
| rowvskit | 2 | 2 |
| compare-ci | 1 | 1 |
| all products (sum, pytest apart) | 13567 | 13964 |

.ci/run wall time: 10948 s (182.5 min)

| pytest item | phase | wall (s) |
|---|---|---|
| `tests/test_rowcells.py::test_liberty_committed_equals_regenerated[tt]` | call | 921 |
| `tests/test_timing_mc.py::test_mc_agrees_with_committed` | setup | 790 |
| `tests/test_macro.py::test_extracted_check_catches_swapped_carries` | call | 359 |
| `tests/test_trees.py::test_prelayout_schematic_equals_reference_adder[BK32_DOM]` | call | 322 |
| `tests/test_steps.py::test_adder_step` | call | 245 |
| `tests/test_trees.py::test_prelayout_schematic_equals_reference_adder[BK32_MIX]` | call | 220 |
| `tests/test_trees.py::test_prelayout_check_catches_a_miswired_schematic` | call | 149 |
| `tests/test_post.py::test_post_layout_function[LEV1_DOM_X4-tt]` | call | 128 |
| `tests/test_post.py::test_post_layout_function[LEV1_DOM_X4-ss]` | call | 113 |
| `tests/test_compare.py::test_extracted_adder_catches_a_cut_group_carry` | call | 100 |
| `tests/test_post.py::test_post_layout_function[LEV3_CD_X4-ss]` | call | 99 |
| `tests/test_post.py::test_post_layout_function[LEV1_CD_X4-tt]` | call | 87 |
| `tests/test_post.py::test_post_layout_function[LEV3_CD_X4-tt]` | call | 85 |
| `tests/test_post.py::test_post_layout_function[LEV1_CD_X4-ss]` | call | 83 |
| `tests/test_post.py::test_fault_b_keeper_cut_caught_by_keeper_test[LEV3_DOM_X4]` | call | 78 |
| `tests/test_checks.py::test_widths_on_site_grid_and_pins_on_metal1` | call | 77 |
| `tests/test_steps.py::test_tree_step` | call | 73 |
| `tests/test_kpex.py::test_kpex_netlist_passes_function_check[LEV1_CD-tt]` | call | 71 |
| `tests/test_abutment.py::test_every_kit_neighbour_on_both_sides_in_every_orientation` | call | 64 |
| `tests/test_rules.py::test_every_rule_used_equals_the_kit_file` | call | 63 |

The products' CPU (13964 s) and pytest's (6056 s) make 20020 CPU-seconds: 167 minutes on two
cores even if both were busy all the time. The run took 182.5. The long single items: the gds
build's CP-SAT solve of CSEL4 (the gds step is the head of every other product; `func` fills the
second core meanwhile), the compare block's ORFS run (`block_flow` 1025 s, of which the detailed
router's pin access runs twice: 361 s in global route, 325 s again in detailed route), the cell
timing's X4 drives (2400 of its 3631 run-seconds), the Liberty regeneration and the leaf Monte
Carlo inside pytest (921 s and 790 s of one worker each).

There is no per-product measurement of the 8-core run before the savings: the last 8-core runs
(8a15211: 55.4 min, 1111 passed; 79894e5: 50.8 min) predate the Makefile's timing lines.

## Between: the clean-clone run of 6a82d33 on 3 cores

The first savings (tree cycle and KLU, merged fingers, the DC leakage step, the kit gcd once per
version, `liberty-ci` and `mc-ci` as products), `taskset -c 2-4` (J = 3) beside the run above:
114.0 min, 1139 passed and 2 failed (the committed unmet list lacked the new goal, and two
Monte Carlo runs of one seed read two extractions; both mended in 489f0bc and fa0574a).

| product | wall (s) | CPU (s) |
|---|---|---|
| test | 1626 | 4098 |
| compare-ci-run | 2133 | 2488 |
| timing-ci | 2126 | 1757 |
| trees | 1689 | 1231 |
| liberty-ci | 1539 | 1055 |
| gds | 791 | 1051 |
| mc-ci | 1143 | 961 |
| drc | 1045 | 958 |
| gcd | 726 | 912 |
| func | 453 | 847 |
| lvs | 556 | 438 |
| rowblock | 345 | 398 |
| spine-ci | 209 | 199 |
| parasitics-ci | 212 | 196 |
| report | 126 | 120 |
| sized-tree-ci | 59 | 46 |
| docs | 42 | 41 |
| fo4 | 23 | 22 |
| rowreport | 12 | 11 |
| abutnets | 3 | 3 |
| rowvskit | 2 | 2 |
| compare-ci | 1 | 1 |
| all products (sum, pytest apart) | 13235 | 12736 |

.ci/run wall time: 6840 s (114.0 min)

| pytest item | phase | wall (s) |
|---|---|---|
| `tests/test_steps.py::test_adder_step` | call | 278 |
| `tests/test_trees.py::test_prelayout_schematic_equals_reference_adder[BK32_DOM]` | call | 186 |
| `tests/test_macro.py::test_extracted_check_catches_swapped_carries` | call | 169 |
| `tests/test_post.py::test_post_layout_function[LEV1_DOM_X4-tt]` | call | 155 |
| `tests/test_trees.py::test_prelayout_schematic_equals_reference_adder[BK32_MIX]` | call | 137 |
| `tests/test_trees.py::test_prelayout_check_catches_a_miswired_schematic` | call | 137 |
| `tests/test_post.py::test_post_layout_function[LEV1_DOM_X4-ss]` | call | 125 |
| `tests/test_compare.py::test_extracted_adder_catches_a_cut_group_carry` | call | 106 |
| `tests/test_post.py::test_post_layout_function[LEV3_CD_X4-tt]` | call | 95 |
| `tests/test_post.py::test_post_layout_function[LEV3_CD_X4-ss]` | call | 93 |
| `tests/test_kpex.py::test_kpex_netlist_passes_function_check[LEV1_CD-tt]` | call | 86 |
| `tests/test_checks.py::test_widths_on_site_grid_and_pins_on_metal1` | call | 85 |
| `tests/test_post.py::test_post_layout_function[LEV1_CD_X4-tt]` | call | 78 |
| `tests/test_post.py::test_fault_b_keeper_cut_caught_by_keeper_test[LEV3_DOM_X4]` | call | 77 |
| `tests/test_abutment.py::test_every_kit_neighbour_on_both_sides_in_every_orientation` | call | 76 |
| `tests/test_rules.py::test_every_rule_used_equals_the_kit_file` | call | 75 |
| `tests/test_post.py::test_post_layout_function[LEV1_CD_X4-ss]` | call | 62 |
| `tests/test_post.py::test_fault_b_keeper_cut_caught_by_lvs[LEV3_DOM_X4]` | call | 55 |
| `tests/test_post.py::test_post_layout_function[LEV1_DOM-ss]` | call | 51 |
| `tests/test_post.py::test_post_layout_function[LEV1_DOM-tt]` | call | 51 |

## After: the clean-clone run of 489f0bc on 4 cores (the landing run)

`taskset -c 4-7` (nproc 4, J = 4), started 16:32 UTC; beside it, on cores 2 and 3, the
2-core run of the same commit. Green: 1146 passed, 77.0 min.

| product | wall (s) | CPU (s) |
|---|---|---|
| test | 1349 | 3396 |
| compare-ci-run | 1715 | 2382 |
| timing-ci | 1527 | 1435 |
| trees | 1355 | 1213 |
| liberty-ci | 1150 | 998 |
| gds | 522 | 927 |
| mc-ci | 849 | 911 |
| gcd | 663 | 843 |
| drc | 479 | 799 |
| func | 269 | 616 |
| lvs | 573 | 464 |
| rowblock | 397 | 414 |
| parasitics-ci | 116 | 165 |
| spine-ci | 148 | 146 |
| report | 86 | 85 |
| sized-tree-ci | 46 | 44 |
| docs | 28 | 28 |
| fo4 | 15 | 21 |
| rowreport | 7 | 7 |
| abutnets | 4 | 3 |
| rowvskit | 2 | 2 |
| compare-ci | 1 | 1 |
| all products (sum, pytest apart) | 9952 | 11505 |

.ci/run wall time: 4622 s (77.0 min)

| pytest item | phase | wall (s) |
|---|---|---|
| `tests/test_steps.py::test_adder_step` | call | 248 |
| `tests/test_trees.py::test_prelayout_schematic_equals_reference_adder[BK32_DOM]` | call | 146 |
| `tests/test_trees.py::test_prelayout_check_catches_a_miswired_schematic` | call | 126 |
| `tests/test_macro.py::test_extracted_check_catches_swapped_carries` | call | 125 |
| `tests/test_trees.py::test_prelayout_schematic_equals_reference_adder[BK32_MIX]` | call | 123 |
| `tests/test_post.py::test_post_layout_function[LEV1_DOM_X4-ss]` | call | 117 |
| `tests/test_post.py::test_post_layout_function[LEV1_DOM_X4-tt]` | call | 109 |
| `tests/test_compare.py::test_extracted_adder_catches_a_cut_group_carry` | call | 83 |
| `tests/test_post.py::test_post_layout_function[LEV3_CD_X4-tt]` | call | 81 |
| `tests/test_post.py::test_post_layout_function[LEV3_CD_X4-ss]` | call | 70 |
| `tests/test_abutment.py::test_every_kit_neighbour_on_both_sides_in_every_orientation` | call | 69 |
| `tests/test_checks.py::test_widths_on_site_grid_and_pins_on_metal1` | call | 66 |
| `tests/test_kpex.py::test_kpex_netlist_passes_function_check[LEV1_CD-tt]` | call | 64 |
| `tests/test_rules.py::test_every_rule_used_equals_the_kit_file` | call | 63 |
| `tests/test_post.py::test_fault_b_keeper_cut_caught_by_keeper_test[LEV3_DOM_X4]` | call | 62 |
| `tests/test_post.py::test_post_layout_function[LEV1_CD_X4-tt]` | call | 58 |
| `tests/test_post.py::test_post_layout_function[LEV1_CD_X4-ss]` | call | 55 |
| `tests/test_post.py::test_fault_b_keeper_cut_caught_by_lvs[LEV3_DOM_X4]` | call | 44 |
| `tests/test_post.py::test_post_layout_function[LEV3_DOM_X4-tt]` | call | 42 |
| `tests/test_post.py::test_fault_c_swap_caught_by_lvs_and_function_check` | call | 42 |

Products and pytest together: 14901 CPU-seconds, against 20020 before (-26 %): timing-ci 3032 -> 1435,
gcd 1900 -> 843 (the SHAPT gcd alone), trees 2262 -> 1213, func 823 -> 616, compare-ci-run 2684 ->
2382; pytest 6056 -> 3396, of which the Liberty regeneration and the leaf Monte Carlo moved into
`liberty-ci` (998) and `mc-ci` (911).

## After, on 2 cores: the clean-clone run of 489f0bc, `taskset -c 2,3` (J = 2)

Started 16:32 UTC beside the landing run. Its products all ended by 18:01, 89 minutes after its
start (before: about 130 of the 182.5); pytest was still running when this session closed, so its
wall time is not measured. The products, CPU seconds (pytest not yet written):

| product | wall (s) | CPU (s) |
|---|---|---|
| compare-ci-run | 1910 | 2381 |
| trees | 1421 | 1222 |
| timing-ci | 1045 | 1050 |
| gds | 739 | 877 |
| gcd | 773 | 792 |
| liberty-ci | 773 | 771 |
| mc-ci | 696 | 723 |
| func | 588 | 582 |
| drc | 442 | 568 |
| lvs | 306 | 385 |
| rowblock | 282 | 318 |
| spine-ci | 197 | 196 |
| parasitics-ci | 184 | 181 |
| report | 87 | 84 |
| sized-tree-ci | 43 | 43 |
| docs | 39 | 38 |
| fo4 | 12 | 15 |
| rowreport | 9 | 8 |
| abutnets | 2 | 2 |
| rowvskit | 2 | 1 |
| compare-ci | 1 | 1 |
| all products (sum, pytest apart) | 9551 | 10239 |

The products take 10239 CPU-seconds on 2 cores against 13964 before (-27 %); with pytest's
3396 of the landing run, some 13600 in all: 113 minutes with both cores busy all the time, so
about 120 minutes of wall time. That is over the 100 minutes this work set out to reach and over
the specification's 60 (`ci_time_2core` stays on the list). Where the rest goes: the next
candidates below.

## Second round: the clean-clone run of 0ec94f4 on 6 cores

The second round of savings (merged fingers in the post-layout function check, the router's
model by lookups, the boxed OBS, one pin access in the detailed router of the compare block and
both gcd variants, the fault tests that stop at their showing vector, `tests/test_post.py` split)
with the redrawn XOR2_X1: `taskset -c 2-7` (nproc 6, J = 6), started 21:31 UTC, beside the 2-core
run below (cores 0, 1) and, on cores 4-7, a `make compare` run. 2 failed, 1164 passed, 64.3 min:
both failures were of `tests/test_savings.py` and neither of a saving. The adder's leakage had
moved with the redrawn XOR2_X1 (+88.5 pW a cell, 32 cells), so `before.json`'s leakage was
measured again on it at the old step (`tests/cases/savings/README.md`). LEV1_CD's GG at its
rated load took 624.4 ps against 615.5: Magic had written the netlist in another order, and
the 0.8 fF search found its worst GG (581.3 ps, against 581.4 in the other runs) on another
vector (a0..a3 = 1101, b0..b3 = 1010 against 0011 / 0110), which is 9 ps slower at the rated load.
A canonical order for every extracted netlist (drain / source and element lines sorted) gave
615.4 ps every time, but moved the CI tree Monte Carlo's mu (4 samples; a mismatch model draws
one deviation per device line, in line order) by 0.63 % on BK32_DOM (1869.0 ps against
1880.9), past the saving's 0.5 % (the 6-core run of ac3e1f3, 48.5 min, 1170 passed, 1 failed):
it is not on main; the order stays Magic's, and so does the chance that LEV1_CD's rated-load
figure takes the other vector (1 of the 5 clean-clone CI logs since d3d7256).

The figure now stays put whatever the order: a run at another corner or load measures each
output's vectors within `timing.NEAR` (0.5 %) of the worst at the 0.8 fF search, not the worst
alone (`timing.near_worst`, tests/test_timing_mc.py). `make timing-ci` on the products of two runs
whose searches had taken the two vectors (the 6-core runs of ac3e1f3 and 0ec94f4, each extracted
again) gave 625.2 ps both times (the slowest measured there is a0..a3 = 1101, b0..b3 = 1010 after
its predecessor); LEV1_CD's GG at ss 0.8 fF went to 948.5 ps in both (943.1 and 947.1 before).
That is the worst of more vectors, not a saving, so `before.json`'s timing was measured again at
d3d7256 with the same rule (`tests/cases/savings/README.md`).

| product | wall (s) | CPU (s) |
|---|---|---|
| test | 1158 | 3794 |
| compare-ci-run | 1499 | 1869 |
| timing-ci | 1584 | 1356 |
| trees | 1296 | 1130 |
| liberty-ci | 1200 | 946 |
| mc-ci | 1129 | 901 |
| gds | 456 | 901 |
| gcd | 727 | 842 |
| drc | 931 | 744 |
| func | 194 | 676 |
| lvs | 416 | 438 |
| rowblock | 373 | 419 |
| parasitics-ci | 166 | 194 |
| spine-ci | 187 | 175 |
| sized-tree-ci | 91 | 51 |
| report | 45 | 44 |
| docs | 29 | 23 |
| fo4 | 16 | 20 |
| rowreport | 6 | 5 |
| abutnets | 3 | 3 |
| rowvskit | 3 | 2 |
| compare-ci | 1 | 1 |
| all products (sum, pytest apart) | 10352 | 10740 |

.ci/run wall time: 3858 s (64.3 min)

| pytest item | phase | wall (s) |
|---|---|---|
| `tests/test_steps.py::test_adder_step` | call | 409 |
| `tests/test_trees.py::test_prelayout_schematic_equals_reference_adder[BK32_DOM]` | call | 335 |
| `tests/test_trees.py::test_prelayout_schematic_equals_reference_adder[BK32_MIX]` | call | 236 |
| `tests/test_compare.py::test_extracted_adder_catches_a_cut_group_carry` | call | 199 |
| `tests/test_macro.py::test_extracted_check_catches_swapped_carries` | call | 159 |
| `tests/test_trees.py::test_prelayout_check_catches_a_miswired_schematic` | call | 154 |
| `tests/test_post_drives.py::test_post_layout_function[LEV3_CD_X4-tt]` | call | 152 |
| `tests/test_post_drives.py::test_post_layout_function[LEV1_DOM_X4-tt]` | call | 143 |
| `tests/test_post_drives.py::test_post_layout_function[LEV1_DOM_X4-ss]` | call | 140 |
| `tests/test_kpex.py::test_kpex_netlist_passes_function_check[LEV1_CD-tt]` | call | 135 |
| `tests/test_post_drives.py::test_post_layout_function[LEV3_CD_X4-ss]` | call | 133 |
| `tests/test_post_drives.py::test_post_layout_function[LEV1_CD_X4-tt]` | call | 128 |

| pytest file | seconds (sum of its items) |
|---|---|
| `tests/test_post_drives.py` | 1048 |
| `tests/test_post.py` | 758 |
| `tests/test_trees.py` | 729 |
| `tests/test_steps.py` | 563 |
| `tests/test_faults.py` | 551 |
| `tests/test_post_faults.py` | 482 |
| `tests/test_abutment.py` | 263 |
| `tests/test_checks.py` | 262 |
| `tests/test_kpex.py` | 258 |
| `tests/test_compare.py` | 201 |
| `tests/test_macro.py` | 182 |
| `tests/test_rowcells.py` | 151 |

## Second round on 2 cores: the clean-clone run of 0ec94f4, `taskset -c 0,1` (J = 2)

Started 21:31 UTC beside the 6-core run above and a `make compare` run (the other six cores busy
throughout). 1 failed (the adder leakage, as above), 1165 passed, **121.1 min**: products about
90 min, pytest 29.3 min. The products' CPU (10561 s) is not below the 489f0bc run's (10239 s)
although the compare block lost its second pin access (2381 -> 1804 s): every other product took
10-30 % more CPU-seconds than there (func 582 -> 707, liberty-ci 771 -> 1007, mc-ci 723 -> 860,
drc 568 -> 677), on unchanged code, beside heavier work on the other cores. So the 2-core figure
is over the 100 minutes this work set out to reach and over the specification's 60
(`ci_time_2core`); a 2-core run on a quiet machine was not made.

| product | wall (s) | CPU (s) |
|---|---|---|
| test | 1758 | 3395 |
| compare-ci-run | 1662 | 1804 |
| timing-ci | 1334 | 1344 |
| trees | 1216 | 1110 |
| liberty-ci | 1019 | 1007 |
| gcd | 897 | 884 |
| mc-ci | 786 | 860 |
| gds | 822 | 851 |
| func | 734 | 707 |
| drc | 609 | 677 |
| lvs | 521 | 434 |
| rowblock | 319 | 342 |
| parasitics-ci | 217 | 207 |
| spine-ci | 187 | 179 |
| sized-tree-ci | 63 | 59 |
| report | 46 | 43 |
| docs | 24 | 23 |
| fo4 | 20 | 19 |
| rowreport | 5 | 5 |
| abutnets | 3 | 3 |
| rowvskit | 2 | 2 |
| compare-ci | 1 | 1 |
| all products (sum, pytest apart) | 10487 | 10561 |

.ci/run wall time: 7267 s (121.1 min)

| pytest item | phase | wall (s) |
|---|---|---|
| `tests/test_steps.py::test_adder_step` | call | 288 |
| `tests/test_trees.py::test_prelayout_schematic_equals_reference_adder[BK32_DOM]` | call | 189 |
| `tests/test_trees.py::test_prelayout_schematic_equals_reference_adder[BK32_MIX]` | call | 131 |
| `tests/test_compare.py::test_extracted_adder_catches_a_cut_group_carry` | call | 104 |
| `tests/test_trees.py::test_prelayout_check_catches_a_miswired_schematic` | call | 86 |
| `tests/test_macro.py::test_extracted_check_catches_swapped_carries` | call | 86 |
| `tests/test_kpex.py::test_kpex_netlist_passes_function_check[LEV1_CD-tt]` | call | 81 |
| `tests/test_post_drives.py::test_post_layout_function[LEV3_CD_X4-tt]` | call | 77 |
| `tests/test_post_drives.py::test_post_layout_function[LEV1_DOM_X4-ss]` | call | 74 |
| `tests/test_post_drives.py::test_post_layout_function[LEV1_DOM_X4-tt]` | call | 74 |

| pytest file | seconds (sum of its items) |
|---|---|
| `tests/test_post_drives.py` | 596 |
| `tests/test_post.py` | 426 |
| `tests/test_trees.py` | 408 |
| `tests/test_steps.py` | 374 |
| `tests/test_post_faults.py` | 268 |
| `tests/test_faults.py` | 262 |
| `tests/test_kpex.py` | 148 |
| `tests/test_checks.py` | 131 |
| `tests/test_abutment.py` | 106 |
| `tests/test_compare.py` | 105 |

## The project's CI of 4fb143b on 8 cores, and the 2-core run of 9fbd37f

The project's own CI ran 4fb143b on an 8-core machine (J = 8; `issues ci`): **34.3 min**, pytest
7.9 min, 1165 passed, 1 failed: LEV1_CD's GG at its rated load (624.4 ps against 615.5) took the
other vector, as in 1 of the 5 runs before. 9fbd37f measures every near tie instead (above, the
second round).

The clean-clone run of 9fbd37f, `taskset -c 4,5` (J = 2), started 00:51 UTC beside `make
compare` (J = 4, cores 0-3, until 02:40) and two profiling runs (cores 6-7): **113.4 min**, products
86 min (10034 CPU-seconds), pytest 27 min (3170 CPU-seconds), 1168 passed, 1 failed:
`tests/test_steps.py::test_tree_old_step_fails`, whose halved old step (250 ps) stopped with
"timestep too small" on the extracted BK32_DOM; that run is no figure of the test and was left
out (a97f12a). Under the 121.1 min of 0ec94f4 (beside heavier load), over the 100 minutes this
work set out to reach and the specification's 60 (`ci_time_2core`).

| product | wall (s) | CPU (s) |
|---|---|---|
| test | 1617 | 3170 |
| compare-ci-run | 1621 | 1777 |
| timing-ci | 1363 | 1353 |
| trees | 1248 | 1136 |
| mc-ci | 879 | 866 |
| liberty-ci | 833 | 851 |
| gds | 731 | 806 |
| gcd | 698 | 724 |
| drc | 444 | 686 |
| func | 618 | 613 |
| lvs | 460 | 433 |
| rowblock | 301 | 337 |
| parasitics-ci | 181 | 180 |
| spine-ci | 144 | 143 |
| sized-tree-ci | 46 | 46 |
| report | 39 | 38 |
| fo4 | 21 | 22 |
| docs | 14 | 14 |
| rowreport | 4 | 4 |
| abutnets | 3 | 3 |
| rowvskit | 2 | 2 |
| compare-ci | 1 | 1 |
| all products (sum, pytest apart) | 9652 | 10034 |

.ci/run wall time: 6803 s (113.4 min)

| pytest item | phase | wall (s) |
|---|---|---|
| `tests/test_steps.py::test_adder_step` | call | 296 |
| `tests/test_trees.py::test_prelayout_schematic_equals_reference_adder[BK32_DOM]` | call | 196 |
| `tests/test_trees.py::test_prelayout_schematic_equals_reference_adder[BK32_MIX]` | call | 133 |
| `tests/test_compare.py::test_extracted_adder_catches_a_cut_group_carry` | call | 101 |
| `tests/test_macro.py::test_extracted_check_catches_swapped_carries` | call | 96 |
| `tests/test_trees.py::test_prelayout_check_catches_a_miswired_schematic` | call | 88 |
| `tests/test_post_drives_cd.py::test_post_layout_function[LEV3_CD_X4-tt]` | call | 83 |
| `tests/test_post_drives_cd.py::test_post_layout_function[LEV3_CD_X4-ss]` | call | 76 |
| `tests/test_kpex.py::test_kpex_netlist_passes_function_check[LEV1_CD-tt]` | call | 72 |
| `tests/test_post_drives_dom.py::test_post_layout_function[LEV1_DOM_X4-tt]` | call | 70 |

## The landing run: the clean-clone run of a97f12a on 6 cores

`taskset -c 2-7` (J = 6), started 02:47 UTC beside the 2-core run of the same commit on cores 0
and 1: **44.1 min**, pytest 10.7 min, 1169 passed, exit 0. The products' CPU: 9792 s (the
6-core run of 0ec94f4: 10740; of ac3e1f3: 10669), `gds` 512 CPU-seconds against 901 and 937 (the
tiler's Python, third round).

| product | wall (s) | CPU (s) |
|---|---|---|
| test | 641 | 3264 |
| compare-ci-run | 1412 | 1930 |
| timing-ci | 1363 | 1308 |
| trees | 1055 | 1053 |
| liberty-ci | 957 | 851 |
| gcd | 654 | 839 |
| mc-ci | 857 | 827 |
| drc | 656 | 659 |
| func | 195 | 601 |
| gds | 193 | 512 |
| rowblock | 302 | 409 |
| lvs | 365 | 374 |
| spine-ci | 172 | 171 |
| parasitics-ci | 141 | 123 |
| sized-tree-ci | 57 | 56 |
| report | 33 | 33 |
| fo4 | 17 | 20 |
| docs | 17 | 17 |
| rowreport | 5 | 5 |
| abutnets | 3 | 3 |
| rowvskit | 2 | 1 |
| compare-ci | 1 | 1 |
| all products (sum, pytest apart) | 8455 | 9792 |

.ci/run wall time: 2644 s (44.1 min)

## The landing commit on 2 cores: the clean-clone run of a97f12a, `taskset -c 0,1` (J = 2)

Started 02:47 UTC beside the 6-core run above (cores 2-7, its first 44 min), alone on the machine
after it: **100.9 min**, green, 1169 passed; products 9080 CPU-seconds (9fbd37f: 10034;
0ec94f4: 10561), pytest 21.8 min (2587 CPU-seconds; 9fbd37f: 3170). 55 s over the 100 minutes
this work set out to reach, and over the specification's 60 (`ci_time_2core`: 100.9 min in
that run's unmet list). A 2-core run alone on the machine from its start was not made.

| product | wall (s) | CPU (s) |
|---|---|---|
| test | 1310 | 2587 |
| compare-ci-run | 1618 | 1787 |
| timing-ci | 1238 | 1288 |
| trees | 1216 | 1110 |
| liberty-ci | 878 | 875 |
| mc-ci | 762 | 736 |
| gcd | 633 | 670 |
| drc | 368 | 581 |
| func | 526 | 576 |
| gds | 467 | 464 |
| lvs | 347 | 366 |
| rowblock | 255 | 288 |
| spine-ci | 146 | 145 |
| parasitics-ci | 85 | 83 |
| sized-tree-ci | 39 | 39 |
| report | 27 | 27 |
| fo4 | 15 | 18 |
| docs | 17 | 17 |
| rowreport | 4 | 4 |
| abutnets | 3 | 3 |
| rowvskit | 2 | 2 |
| compare-ci | 1 | 1 |
| all products (sum, pytest apart) | 8647 | 9080 |

.ci/run wall time: 6055 s (100.9 min)

| pytest item | phase | wall (s) |
|---|---|---|
| `tests/test_steps.py::test_adder_step` | call | 238 |
| `tests/test_trees.py::test_prelayout_schematic_equals_reference_adder[BK32_DOM]` | call | 145 |
| `tests/test_trees.py::test_prelayout_schematic_equals_reference_adder[BK32_MIX]` | call | 126 |
| `tests/test_compare.py::test_extracted_adder_catches_a_cut_group_carry` | call | 94 |
| `tests/test_trees.py::test_prelayout_check_catches_a_miswired_schematic` | call | 74 |
| `tests/test_post_drives_cd.py::test_post_layout_function[LEV3_CD_X4-tt]` | call | 70 |
| `tests/test_post_drives_cd.py::test_post_layout_function[LEV3_CD_X4-ss]` | call | 67 |
| `tests/test_post_drives_dom.py::test_post_layout_function[LEV1_DOM_X4-tt]` | call | 66 |
| `tests/test_post_drives_dom.py::test_post_layout_function[LEV1_DOM_X4-ss]` | call | 60 |
| `tests/test_post_drives_cd.py::test_post_layout_function[LEV1_CD_X4-tt]` | call | 58 |

## What was saved, and what holds each figure

Every saving keeps every check, corner, vector, fault and sample. One that can move a figure
is held by `tests/test_savings.py` to the run before it (`tests/cases/savings/before.json`, the
products of the 2-core run of d3d7256 above), at the case where it moves most.

| saving | where | what it saves | figure held (tolerance) |
|---|---|---|---|
| The extracted trees' check on a cycle no longer than the slowest carry needs: evaluate at least 1.3x the slowest carry seen at the corner (`tree_post.BENCH_CYCLE`: 6 / 10 / 4 ns at tt / ss / ff, 64 bits twice; the macro's rated cycle, which the adder comparison uses, stays 10 / 16 / 8 ns) | `shapt/sim/tree_post.py` | ngspice's time is about proportional to the simulated time at the T_EDGE/5 step: extracted BK32_MIX at tt, CI's 12 vectors, 306 s (sparse, 10 ns) -> 198 s (KLU, 6 ns); at ss, 2 vectors, 94 -> 65 s | each extracted tree's worst carry (0.5 %), energy per cycle (2 %), noise (0.01 V); the tree Monte Carlo's mu (0.5 %) and sigma (5 %). `tests/test_trees.py` holds every carry (and the Monte Carlo's mu + 3 sigma) within the margin |
| KLU as the one solver setting of every tree deck (schematic, extracted, Monte Carlo) and of the adder benches; no rerun with other settings | `shapt/sim/tree.py` `OPTIONS`, `shapt/compare/shapt_sim.py` `SOLVER` | 11 % of an extracted tree run (BK32_MIX tt, 12 vectors: 306 -> 272 s); the same carries, energy and noise to the printed digit | as above |
| Parallel fingers merged in the extracted netlists of the timing benches (`bench.merge_fingers`: the fingers' ad / as / pd / ps summed on each side, m = their count; nominal models only, the Monte Carlo keeps every finger) | `shapt/sim/timing.py` `_sub` | LEV1_DOM_X4 from 252 devices to 97; its CI run at tt 83 -> 31 s, GP / GG within 0.02 ps, C_clk within 0.04 % | every delay, C and energy of the CI cell timing (0.5 % + 0.05) |
| Each (predecessor, vector) pair measured once where a run measures chosen vectors after their predecessors (outputs share worst vectors) | `shapt/sim/timing.py` `characterize` | LEV3_DOM_X4 at tt (merged): 30 -> 15 s; its delays within 0.24 ps (0.13 %), the designed PP 0.30 ps (0.16 %): a vector's delay depends a little on the cycles before its predecessor | as above |
| Identical parallel series stacks merged in the pre-layout function check (`bench.merge_stacks`: a sized drive's CDL draws a stack per finger; by symmetry one stack of m-devices is the same circuit; schematic netlists only, no diffusion areas) | `shapt/sim/func.py` | LEV3_CD_X4 at tt from 126 devices to 52: 118 -> 52 s, smallest output margin 0.59963 -> 0.59962 V; a damaged finger stays apart | the check is pass / fail; a damaged finger's stack stays apart (`test_merge_stacks_keeps_a_damaged_finger_of_a_drive_apart`) |
| Parallel fingers merged in the extracted netlists of the post-layout function check (`func.merged`: `bench.merge_fingers` before `merge_parallel` and `merge_stacks`; nominal models only, a deck on a mismatch section keeps every line; a hand CDL's deck is the same text as before, all 26 cells). The extracted stacks stay apart: each inner net carries its own parasitic C and diffusion areas | `shapt/sim/func.py` | `taskset -c 0,1 pytest -n 2 tests/test_post.py -k post_layout_function`: 592 -> 423 s wall, 1142 -> 821 CPU-seconds; LEV1_DOM_X4 from 170 device lines to 97, its tt item 133 -> 73 s, ss 117 -> 66 s; LEV3_CD_X4 81 / 92 -> 65 / 69 s, LEV1_CD_X4 87 / 80 -> 60 / 56 s, LEV3_DOM_X4 45 / 41 -> 28 / 23 s; every sample of the five X4 drives at tt and ss within 0.63 mV of the run before, the smallest margins within 0.05 mV | the check is pass / fail; LEV1_DOM_X4 at tt on 12 vectors, fingers merged against apart: the outcome, every sampled output and the smallest margin (1 mV); a finger 0.01 um wider stays apart |
| The adder's leakage at a step that suits a DC current: 50 ps (`leak_tran`, 100 points in the quarter of each hold that is averaged) instead of the delay benches' 10 ps | `shapt/compare/shapt_sim.py` | 327 -> 83 s on the unwired MIX adder, one operand pair; the evaluate current is not settled in the step (83.32 nW at 10 ps, 82.60 at 50 ps, 80.98 at 200 ps) | precharge and evaluate power (2 %) |
| The kit-only gcd made once per kit and tool version (`make gcd-kit` -> `tests/cases/gcd/kit.json`, with the tools' versions and hashes of the kit's cells and KLayout decks, the flow's platform and gcd design, `blocks/gcd/kit.mk`); `make gcd` runs the SHAPT gcd and takes the kit's from the file only while every version there is the installed one | `shapt/gcdblock.py` | the kit flow, its DRC, LVS and STA | no figure moves: `tests/test_gcdblock.py` checks the versions against the installed tools and fails on a mismatch |
| Tests that read this run's products: the Liberty regeneration (`make liberty-ci`, J jobs, was one pytest worker's), the leaf Monte Carlo (`make mc-ci`, was a fixture), the tree step tests' T_EDGE/5 run (`make trees`' first period) | `Makefile`, `tests/test_rowcells.py`, `tests/test_timing_mc.py`, `tests/test_steps.py` | on 2 cores nothing but the tree runs (the work only moves); on more cores the two longest pytest items now run in J jobs beside the other products | `test_tree_product_is_the_critical_vector_alone`: `make trees`' first period equals a run of the critical vector alone (every carry within 0.1 ps) |
| Two fault tests stop at the first vector that shows their fault (their one assertion is that it is caught; `faults.vectors_up_to`, monkeypatched in the test): the miswired BK32_DOM schematic at kill@3 (7 of 11 vectors), the extracted BK32_MIX with c8 <-> c12 at kill@2 (6 of 11); the clean designs still run every vector | `tests/test_trees.py`, `tests/test_macro.py` | 108 -> 86 s and 140 -> 76 s (one core each, `taskset -c 3`) | none moves (pass / fail); each test also asserts the mismatch is on its named vector |
| The router's model built by lookups (`Router.banned`: only choices whose tracks are near enough in y to clash, or that share a column, are tested; net pairs whose Metal2/Metal3 extents stay Mn_b apart skipped; each shared column's M1_b answer kept per track pair; `near_terms` by net; constraints added in the old order) | `shapt/stack.py` | `python3 -m shapt.build -j 1` from an empty cache 528 -> 463 s, on a full cache (the drawing after `-j J`'s solves) 77 -> 20 s (`taskset -c 7`, h4-csel4 against 6fc98db); the tests that build every cell (`test_checks.py`, `test_rules.py`, `test_abutment.py`) build them faster by the same share. CSEL4 itself is 90 % CP-SAT solve (its main solve uses its whole deterministic limit and stops short of optimal): untouched | the same CP-SAT models, so the same answers: `tests/test_router_model.py` builds CSEL4's models with the old loops (copied from 6fc98db) and the new, with no pair and with every pair kept apart, and requires them equal (a model with one ban dropped differs); all 55 GDS of `make gds` equal record for record, the same 58 cache keys |
| Row-cell obstructions in the LEF as one bounding box per piece of metal where the box keeps `OBS_SPACING` (the layer's M1_b / Mn_b and wide-metal spacing, the larger) from every PORT and rail shape, else as drawn; cuts as drawn. Measured cause (one thread, the CI's compare placement with every other instance deleted, `pin_access`): CSEL4's 8 instances 179 s, the 577 kit cells 120 s, XOR2_X1's 32 24 s; OpenROAD checks each candidate via and via pair, and each check's set-up merges a polygon set once per obstruction corner (about 74 % of `perf`'s samples): square in the corners near a pin, and CSEL4 held 270 Metal1 OBS rectangles (1052 corners; now 141 / 576) | `shapt/views/lef.py` | CSEL4's 8: 169 -> 94 s; the compare block's detailed-route pin access (its 5_1_grt, one thread) 321 -> 266 s, routing 113 -> 114 s, 0 violations both, the same access points (9899 / 9900 via, no pin without one) | `rowcheck.obs_near_ports`: every OBS rectangle at least M1_b / Mn_b from every PORT or rail shape (a planted OBS at M1_b passes, a grid step nearer fails); the blocks' own kit DRC and LVS |
| The detailed router reuses global route's access points (`DETAILED_ROUTE_ARGS = -no_pin_access`, as the row block had): the compare block and both gcd variants | `blocks/compare/config.mk`, `blocks/gcd/config.mk`, `blocks/gcd/kit.mk` | the second pin access: 325 s (compare) and 194 s (the SHAPT gcd) of the 2-core run of 489f0bc; `detailed_route -no_pin_access` on that run's compare 5_1_grt.odb (one thread): 140 s in all, the same violations per iteration (309 / 89 / 57 / 3 / 3 / 0) | the blocks' kit DRC, LVS and STA as before; the kit gcd's `make gcd-kit` with the setting gave the same figures as the committed file's (`tests/cases/gcd/kit.json`) |
| `tests/test_post.py` split by cell into four files (`test_post.py`: leaves, gates, row cells; `test_post_drives_dom.py` / `_cd.py`: the sized domino / domino-compound drives; `test_post_faults.py`: the planted layout faults; the checks in `tests/post_checks.py`): under `--dist loadfile` one worker ran all 136 items | `tests/` | about 1450 CPU-seconds on 2 cores that one worker ran in a row now run on up to four; in the 6-core run of 0ec94f4 the drives' file (then one) was the largest, 1048 s of pytest's 1158; on 2 cores nothing but the tail | the same 136 items; no two files extract one cell |
| A rule's value kept as an attribute of `R` after its first read (`rules._Rules.__getattr__`; `R.used` still records each name at that read; `pdk.drc_rules` was already read once a process) | `shapt/rules.py` | cProfile of `shapt.macro` (all six trees, one process): 94 million reads of `R`, 273 of its 789 s. `taskset -c 6,7 python3 -m shapt.macro --lef DIR -j 2` 358.3 -> 155.0 CPU-s; `shapt.build -j 2` on a full solve cache 68.0 -> 63.4 | no figure moves: every GDS the same polygons per cell and layer (klayout.db, sorted), every LEF, CDL and `out/macro/*.json` byte for byte, no new cache key; `tests/test_rules.py` holds every rule read equal to the kit file |
| The tiler's cut check skips a cut farther in y than `Board.reach` (the larger of Magic's join reach and Vn_a + Vn_b, 0.41 um here, + 1e-6): there neither `cuts_join` nor the Vn_b test can fail | `shapt/macro.py` `Board.cut_ok` | `shapt.macro -j 2` 155.0 -> 118.1 CPU-s | as above (same outputs) |
| `macro.metal_span` kept by (span, height): `_free` and `_place` asked it at every x of a landing for the one span | `shapt/macro.py` | `shapt.macro -j 2` 118.1 -> 105.9 CPU-s | as above |
| The tiler's board in buckets as wide as the farthest a lookup must reach (`Board.bucket`: Mn_b for Metal4, `Board.reach` for cuts), not 2 um; a lookup still searches one bucket either side of its own | `shapt/macro.py` `Board` | `shapt.macro -j 2` 105.9 -> 87.7 CPU-s | as above |
| The cells a process of `shapt.macro`'s map places built once in it (`macro._built`, by cell name), not once a macro: the trees share leaves, the TAP and the clock buffer | `shapt/macro.py` `_build_one` | `shapt.macro -j 2` 89.0 -> 72.5 CPU-s (`-j 1`: 58.5) | as above, at `-j 2` and at `-j 1` |
| `macro._xs` (the grid points of a landing) kept by (lo, hi): asked again for each trunk a net tries | `shapt/macro.py` | `shapt.macro -j 2` 74.4 -> 70.6 CPU-s (c515d49 against it, one run each in a row) | as above |
| `docs/goals.yaml` read with libyaml (`yaml.CSafeLoader`), and `tests/test_unmet.py`'s case goals read and written with it (`CSafeLoader` / `CSafeDumper`): the same entries (`==`) and the same dumped text | `shapt/unmet.py`, `tests/test_unmet.py` | `tests/test_unmet.py::test_just_met_leaves_the_list_just_past_stays` (36 items, `taskset -c 6`) 59.6 -> 21.2 CPU-s; the whole file 102 passed | `python3 -m shapt.unmet` writes the same `unmet.md` byte for byte |
| `tests/test_pitch.py::test_upper_leaves_over_the_groups_they_read` builds each leaf cell once a macro (its width by cell name), not once an instance; the same assertions on every instance | `tests/test_pitch.py` | its 6 items 38.7 -> 14.2 CPU-s | the test's assertions unchanged |
| ngspice's freed heap kept (`bench.NGSPICE_MALLOC`: `GLIBC_TUNABLES=glibc.malloc.trim_threshold=1073741824` in `run_ngspice`'s environment): glibc gave the heap back to the kernel past 128 KiB, so a deck of many small analyses (the node-C sweeps: about a thousand `ac` points each, `destroy all` after each) faulted it in again every point | `shapt/sim/bench.py` | `taskset -c 6,7 python3 -m shapt.parasitics -j 2 --out out/regen/reports/parasitics.md` 209.8 and 175.5 -> 114.7 and 112.9 CPU-s (two runs each; ngspice's system time 69.6 / 59.3 -> 2.7 / 2.6 s); LEV1_DOM_X4's device sweep alone (`taskset -c 6`) 11.6 user + 8.1 system -> 9.3 + 0.3 s, 1.19 million page faults -> 5 thousand, the same peak memory (29 MB). A transient deck gains nothing (LEV1_DOM's tt timing search, 235 -> 237 s, its `wrdata` file the same) | no figure moves: every device-sweep deck byte for byte and every `RES` line of every `caps.log` the same; `parasitics.json` differs only in last-digit `wire` figures, which differ as much between two runs without the change (Magic's C netlist lists its capacitors in a different order each run, and the sum's rounding follows) |
| A leaf drawn to whole bit pitches (`tall.on_pitch`) routes each row once: the rows built for its width check are the rows `tall.build` draws the cell from (they were routed again from the same Specs) | `shapt/tall.py` | `python3 -m shapt.report` (cProfile, `taskset -c 6`): 52 -> 42 row builds, `on_pitch` 21.7 -> 9.1 s under the profiler; `taskset -c 6,7 python3 -m shapt.build --out DIR -j 1` on a full solve cache 25.4 -> 22.7 CPU-s; `shapt.report` (`taskset -c 6`, before and after alternating, three each, a shared machine) 29.6 / 34.1 / 37.4 -> 29.9 / 21.3 / 30.9 CPU-s. Every cell build on a full cache gains the same (`make gds`' drawing, `shapt.macro`'s leaves, the tests that build cells) | no figure moves: all 55 GDS of `shapt.build` the same (each cell's polygons, labels and references, sorted; gdstk) and every CDL byte for byte, against the same command before and against the CI run's `out/`; `cells.md` byte for byte |

## The pure-Python parts (third round)

cProfile, each command pinned to one core (`taskset -c 6` / `7`), at 4fb143b:

- `python3 -m shapt.build -j 1` from an empty solve cache: 442 s under the profiler, of which
  the CP-SAT solves (`cp_model_helper.solve`, 58 models) 392 s; the rest is the models' build
  (`Router._solve`: `banned` 12.8 s, 1.34 million `add_bool_or` 6.4 s, `near_terms` 6.9 s) and
  the cache key (`str(m.Proto())` and its sha256, 6.3 s). On a full cache the same build is 33 s
  under the profiler (28 s without), all of it the models' build and the cache key: the key is
  the model's text, so the model is built even when its answer is stored.
- `shapt.macro` (all six trees in one process, full cache): 789 s under the profiler. 94 million
  reads of `R` (`rules._Rules.__getattr__`: 273 s with the set and dict calls under it), and
  the router's free-x count (`macro._free`, 679 s cumulative: `Board.cut_ok` 301 s, `Board.m4_ok`
  175 s, `_pin_shapes` 164 s); the leaf cells built once a tree 63 s.
- `tests/test_unmet.py::test_just_met_leaves_the_list_just_past_stays`: PyYAML's pure-Python
  scanner (`docs/goals.yaml` read eight times an item, written four times).
- `tests/test_pitch.py::test_upper_leaves_over_the_groups_they_read`: a leaf cell built (from
  the cache) once for each of a macro's instances.
- `tests/test_rules.py::test_every_rule_used_equals_the_kit_file`,
  `tests/test_checks.py::test_widths_on_site_grid_and_pins_on_metal1`, `tests/test_tall.py`,
  `tests/test_router_model.py`: the cells' build on a full cache (the model's build and key as
  above); `test_router_model.py`'s CSEL4 item also runs the old loops it compares with.

The same six pytest selections (`tests/test_unmet.py::test_just_met_leaves_the_list_just_past_stays
tests/test_router_model.py tests/test_pitch.py::test_upper_leaves_over_the_groups_they_read
tests/test_rules.py::test_every_rule_used_equals_the_kit_file
tests/test_checks.py::test_widths_on_site_grid_and_pins_on_metal1 tests/test_tall.py`, one
process, `taskset -c 6`): 219.2 CPU-s at 4fb143b, 149.1 at 80ec5c7 (the same changes on main). `shapt.macro --lef DIR -j 2`
(`taskset -c 6,7`): 358.3 CPU-s at 4fb143b, 72.5 at c515d49, 70.6 at eb4b14f. `shapt.build -j 2`
from an empty cache (`taskset -c 6,7`, one run each, in a row): 455.7 CPU-s at 4fb143b, 410.7 at
c515d49, the same 58 cache keys with the same answers. The solves are not touched and the
Python saving measured on a full cache is about 5 s a pass (`shapt.build -j 2` 68.0 -> 63.4
CPU-s; CI's `make gds` builds every model twice: in the solving workers, then in the drawing), so
the rest of that 45 s is the solves' own CPU time differing between the two runs (not measured
further). How the outputs were compared: every GDS of `--out` by a dump of each cell's polygons
and texts per layer and its instances, sorted (klayout.db), every other file (LEF, CDL,
`out/macro/*.json`) byte for byte, against the same command at 4fb143b and against the products
of the CI run in `out/`; the cold build's cache files against the CI run's (same names, same
contents).

## The tools' share of the products (fourth round)

Each product's command (the Makefile's recipe) under `taskset -c 6,7 /usr/bin/time`, -j 2, with
shims earlier in PATH that run each tool (ngspice, magic, klayout, netgen, and the kit Python of
`SHAPT_KIT_PYTHON`) under `/usr/bin/time -a`; one run each, CPU-s (user + system). The kit
Python's figure holds the KLayout it starts. Python is the rest: SHAPT's own process and workers.

| product (command) | total | tools | Python |
|---|---|---|---|
| parasitics-ci (`python3 -m shapt.parasitics -j 2 --out ...`), before f165f6b | 209.8 | ngspice 171.8 (69.6 of it system), Magic 22.1, kit Python 8.4 | 7.5 |
| the same after f165f6b | 114.7 | ngspice 79.8, Magic 19.7, kit Python 8.5 | 6.7 |
| spine-ci (`python3 -m shapt.sim.spine --ci --json ...`) | 187.1 | ngspice 166.4, Magic 7.8 | 12.9 |
| lvs (`python3 -m shapt.flow lvs -j 2`) | 358.1 | kit Python 279.0 (KLayout 271.4 of it), Magic 64.2, netgen 11.8 | 3.1 |
| func (`python3 -m shapt.flow func -j 2`) | 568.9 | ngspice 565.5 | 3.4 |
| liberty-ci (`python3 -m shapt.views.liberty --ci -j 2`) | 825.5 | ngspice 798.4, Magic 15.4 | 11.7 |
| report (`python3 -m shapt.report ...`), before fb006bd | 38.3 | none | 38.3 |
| docs (`python3 -m shapt.docs ...`, its KLayout render apart), before / after fb006bd | 14.0 / 11.8 | none | 14.0 / 11.8 |

`report` and `docs` are the cells' build on a full solve cache (the router's model built to
find its cache key: see the next candidates); the other products' Python is a few percent.

## Next candidates (not done)

Measured above, not done:

- **Magic's netlist order** (the source of the two flakes mended this session: the near ties
  and the old step's halved run). Read on LEV1_CD_frame's extraction (`magic.extract`, one GDS):
  from one shell with one HOME and working folder, the same netlist six runs in a row; with
  another HOME or working folder of the calling process (both reach Magic through
  `tool_env`, which copies the environment) another order each; and with a four-variable
  environment (PATH, PDK_ROOT, PDK, HOME) given directly, another order on every run. A fixed
  order would be one more order for the held figures (the canonical one moved the tree Monte
  Carlo's mu 0.63 %), so it needs its own measurement of every held figure first.

- **The router's model on a full cache** (`shapt/stack.py`): about 28 s a build of every cell
  (`shapt.build -j 1`, `taskset -c 7`), paid by `make gds` twice, by `shapt.macro` once a process
  for its leaves, and by every test that builds cells (`test_rules.py`, `test_checks.py`,
  `test_tall.py`, `test_router_model.py`, `test_abutment.py`: 20-30 s each). It is spread over
  the model's build (`banned` and `_clash`, `add_bool_or` 1.34 million times, `near_terms`) and
  the cache key (the model's text and its sha256, about 4 s), which must stay the same; two small
  changes tried (each net's extents once a router in `_apart_by_extent`; the
  y test before `_clash` in a shared column) measured 29.8 -> 29.1 and within the spread of
  two runs, and were not kept.

- **The extracted function check of the X4 drives**, after its fingers merged: still
  LEV1_DOM_X4 73 / 66 s and LEV3_CD_X4 65 / 69 s at tt / ss on 2 cores; their stacks cannot merge
  (each extracted inner net has its own C).
- **The kit cells' pin access** (120 s of one thread in the compare block; the same kind of cost
  in the row block and the gcd): now the larger share of global route's `pin_access`; the kit's LEF
  is not ours to change.
- **CSEL4's router solve** (about 95 s on one core, 90 % of it the CP-SAT solve, whose main solve
  uses its whole deterministic limit): a faster solve is another answer, so another layout. It is
  not a serial head: under `make -j 2` the second core runs `func` (which needs no GDS) while
  `shapt.build` solves (531 s wall for 527 CPU-seconds on 2 cores).
- **The X1 leaves' exhaustive search in the cell timing** (LEV1_DOM 340 s, LEV1_CD 242 s at tt).
- **The adder bench's cycle**: the SHAPT adder runs at the macro's rated cycle (10 ns at tt) for a
  sum that settles in 3.1 ns (`shapt_MIX_tt` 518 s in CI, MIX ss 2742 s in `make compare`); a
  shorter bench cycle moves the energy per addition (it integrates the supply over the cycle).
- **The unwired adder's step test** (`tests/test_steps.py::test_adder_step`, 248 s): two ngspice
  runs of the whole adder (the step and half of it), which are the check itself.
- **The schematic trees' check** (`test_prelayout_schematic_equals_reference_adder`, BK32_DOM 146 s,
  BK32_MIX 123 s): one ngspice run of 15 vectors each, all of it simulation.
- **Liberty on merged fingers**: the row cells' extracted X2-X8 drives keep every finger in
  `liberty-ci`; merging would move the last digits CI compares with the committed Liberty.
- **The kit DRC's thread count** (`threads = nproc` of the machine, not of the run's share):
  measured on one frame (LEV3_CD_X4, `taskset -c 1`): 34.5 s with 8 threads, 34.2 s with 1; not
  worth a setting.
- **LVS batched** as `drc.run_batch` batches DRC (each KLayout LVS run starts the deck anew).
- **`make reports` in 90 minutes on 8 cores** (`reports_time`): not run. `make compare` alone
  was run for the redrawn XOR2 (04f070b, `taskset -c 4-7`, J = 4, beside the CI runs above): it
  stopped with an error after 62 min, the SHAPT DOM adder's ss run (`DOM_lumped/sim_ss_20`) at its
  3600 s ngspice limit; at 9cff859 the MIX ss run alone took 2742 s on a quieter machine. Those
  two single ngspice runs (the rated 16 ns cycle at ss, 10 ps step) set `make compare`'s floor,
  and `make timing` took 4384 s at J = 6 (README): `make reports` as one make run of its steps in
  a row cannot meet 90 minutes; its steps would have to run side by side and the adder's ss runs
  be cut (the adder bench's cycle above).
- **`make compare` on the redrawn XOR2** (9fbd37f, `taskset -c 0-3`, J = 4, beside a 2-core CI
  run on cores 4-5 and two helpers' profiling on cores 6-7): 5894 s, 20 passed
  (`tests/test_compare.py`). Its four SHAPT adder runs were started in a row on 4 cores beside
  the block's kit-adder runs: MIX tt 2022 s, DOM tt 2211, MIX ss 3100, DOM ss 3197 s (the
  ngspice limit is 3600 s); the DOM ss run started last, 1600 s into the run.
