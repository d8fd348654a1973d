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

RUNS

## What was saved, and what holds each figure

Every saving keeps every check, corner, vector, fault and sample. One that can move a figure
is held by `tests/test_savings.py` to the run before it (`tests/cases/savings/before.json`, the
products of the 2-core run of d3d7256 below), at the case where it moves most.

| saving | where | what it saves | figure held (tolerance) |
|---|---|---|---|
| The extracted trees' check on a cycle no longer than the slowest carry needs: evaluate at least 1.3x the slowest carry seen at the corner (`tree_post.BENCH_CYCLE`: 6 / 10 / 4 ns at tt / ss / ff, 64 bits twice; the macro's rated cycle, which the adder comparison uses, stays 10 / 16 / 8 ns) | `shapt/sim/tree_post.py` | ngspice's time is about proportional to the simulated time at the T_EDGE/5 step: extracted BK32_MIX at tt, CI's 12 vectors, 306 s (sparse, 10 ns) -> 198 s (KLU, 6 ns); at ss, 2 vectors, 94 -> 65 s | each extracted tree's worst carry (0.5 %), energy per cycle (2 %), noise (0.01 V); the tree Monte Carlo's mu (0.5 %) and sigma (5 %). `tests/test_trees.py` holds every carry (and the Monte Carlo's mu + 3 sigma) within the margin |
| KLU as the one solver setting of every tree deck (schematic, extracted, Monte Carlo) and of the adder benches; no rerun with other settings | `shapt/sim/tree.py` `OPTIONS`, `shapt/compare/shapt_sim.py` `SOLVER` | 11 % of an extracted tree run (BK32_MIX tt, 12 vectors: 306 -> 272 s); the same carries, energy and noise to the printed digit | as above |
| Parallel fingers merged in the extracted netlists of the timing benches (`bench.merge_fingers`: the fingers' ad / as / pd / ps summed on each side, m = their count; nominal models only, the Monte Carlo keeps every finger) | `shapt/sim/timing.py` `_sub` | LEV1_DOM_X4 from 252 devices to 97; its CI run at tt 83 -> 31 s, GP / GG within 0.02 ps, C_clk within 0.04 % | every delay, C and energy of the CI cell timing (0.5 % + 0.05) |
| Each (predecessor, vector) pair measured once where a run measures chosen vectors after their predecessors (outputs share worst vectors) | `shapt/sim/timing.py` `characterize` | LEV3_DOM_X4 at tt (merged): 30 -> 15 s; its delays within 0.24 ps (0.13 %), the designed PP 0.30 ps (0.16 %): a vector's delay depends a little on the cycles before its predecessor | as above |
| Identical parallel series stacks merged in the pre-layout function check (`bench.merge_stacks`: a sized drive's CDL draws a stack per finger; by symmetry one stack of m-devices is the same circuit; schematic netlists only, no diffusion areas) | `shapt/sim/func.py` | LEV3_CD_X4 at tt from 126 devices to 52: 118 -> 52 s, smallest output margin 0.59963 -> 0.59962 V; a damaged finger stays apart | the check is pass / fail; its planted faults run in CI |
| The adder's leakage at a step that suits a DC current: 50 ps (`leak_tran`, 100 points in the quarter of each hold that is averaged) instead of the delay benches' 10 ps | `shapt/compare/shapt_sim.py` | 327 -> 83 s on the unwired MIX adder, one operand pair; the evaluate current is not settled in the step (83.32 nW at 10 ps, 82.60 at 50 ps, 80.98 at 200 ps) | precharge and evaluate power (2 %) |
| The kit-only gcd made once per kit and tool version (`make gcd-kit` -> `tests/cases/gcd/kit.json`, with the tools' versions and hashes of the kit's cells and KLayout decks, the flow's platform and gcd design, `blocks/gcd/kit.mk`); `make gcd` runs the SHAPT gcd and takes the kit's from the file only while every version there is the installed one | `shapt/gcdblock.py` | the kit flow, its DRC, LVS and STA | no figure moves: `tests/test_gcdblock.py` checks the versions against the installed tools and fails on a mismatch |
| Tests that read this run's products: the Liberty regeneration (`make liberty-ci`, J jobs, was one pytest worker's), the leaf Monte Carlo (`make mc-ci`, was a fixture), the tree step tests' T_EDGE/5 run (`make trees`' first period) | `Makefile`, `tests/test_rowcells.py`, `tests/test_timing_mc.py`, `tests/test_steps.py` | on 2 cores nothing but the tree runs (the work only moves); on more cores the two longest pytest items now run in J jobs beside the other products | `test_tree_product_is_the_critical_vector_alone`: `make trees`' first period equals a run of the critical vector alone (every carry within 0.1 ps) |

## Next candidates (not done)

NEXT
