# SHAPT

A full-custom cell library for the open IHP SG13G2 130 nm kit: domino and domino-compound
carry-tree leaves, radix-4 Brent-Kung and Han-Carlson carry-tree macros tiled from them, and
static row cells for placed-and-routed blocks, each with its views (GDS, CDL, LEF, Liberty,
Verilog). The trees follow *Design of high-speed low-power parallel-prefix adder trees in
nanometer technologies* ("the paper"; its equations (1)-(4) in Section 2, its New_CD LEV1 in
Section 3.2).

- What the library must be and the limits it is held to: `docs/spec.md` (the specification).
- What it is not yet: `reports/unmet.md` (every figure not met and every item not built; CI
  prints it at the end of every run). The library is not released while it holds a row.
- How it came to be as it is (design notes, measurements, history): `docs/notes.md`;
  transistor sizing: `docs/sizing.md`; the slice template: `docs/template.md`.

Layout is generated in Python (gdstk polygons) from one table of the kit's own rule values,
read by rule name from the JSON that the kit's `run_drc.py` loads. Devices: `sg13_lv_nmos`,
`sg13_lv_pmos`, 1.2 V. Every X1 cell and every row cell has a CDL netlist written by hand
beside its generator; the five X4 leaf drives' CDLs are written by `python3 -m shapt.sizing
--cdl` from the same description that draws them (unmet row `drive_cdl_by_hand`).

## Two commands (fresh `chip` machine)

    make setup && make      # install and check the tools, then every product into out/ (cells, DRC, LVS, trees, timing, docs, blocks)
    make test J=$(nproc)    # the CI-sized products from scratch, then the tests (pytest, J workers)

`.ci/run` runs `make setup`, `make clean` and `make test J=$J`, J = the cores it may use
(`nproc`) capped at one job per 1024 MB of MemAvailable, and at its end, every run, prints the
unmet list (`make unmet-ci`: this run's `reports/unmet.md`) and its own wall time. `make setup`
installs requirements.txt (gdstk, numpy, pytest, pytest-xdist, ortools, PyYAML, pinned) with pip
`--no-cache-dir`, checks every tool the tests use (ngspice, magic, netgen, klayout, iverilog,
vvp, sta, openroad, yosys, the kit's Python, `$FLOW_HOME`) and names the missing ones in one
line, and installs klayout-pex 0.6.12 (the second extractor) in its own Python 3.12 venv
`.venv-kpex/` without a cache (PyPI serves it for 3.12 only). Nothing is written to `$HOME`: the
tools' own folders (`KLAYOUT_HOME`, `RUSTUP_HOME`, the XDG config, cache, state and data
folders) point into `out/home/` (Makefile); the Pythons themselves are read from where the
machine has them (`/root/.pyenv`). Needs on the machine (all present on `chip`): the kit at
`$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`), KLayout with `/opt/eda/bin/python` (the kit's
run_drc.py / run_lvs.py), Magic, netgen, ngspice, OpenROAD/OpenSTA, Yosys, Icarus and
OpenROAD-flow-scripts.

**Committed files are never written by `make` or `make test`.** The targets CI runs write
`out/`; the regenerations of committed views, reports and docs go to `out/regen/` (same
paths), and `tests/test_regen.py` compares them with the committed files (byte-equal for the
deterministic ones, within a stated tolerance for simulated figures). `make publish` copies the
deterministic ones over the committed files; `make reports` reruns the long simulations behind
the committed reports (each report names the command that wrote it). Every target runs at most
`J` jobs in all (`shapt/jobs.py`: the steps of `make -j J` share make's jobserver).

## Corners

| corner | models | VDD | temperature | rated cycle (half precharge, half evaluate) | Liberty |
|---|---|---|---|---|---|
| tt | mos_tt | 1.20 V | 27 C | 2 ns | `views/lib/shapt_row_typ_1p20V_25C.lib` |
| ss | mos_ss | 1.08 V | 125 C | 4 ns | `views/lib/shapt_row_slow_1p08V_125C.lib` |
| ff | mos_ff | 1.32 V | -40 C | 2 ns | `views/lib/shapt_row_fast_1p32V_m40C.lib` |

FO4, the unit of every delay printed in FO4, is the kit's `sg13g2_inv_1` in an FO4 chain at the
same corner: 78.2 / 121.3 / 52.5 ps at tt / ss / ff (`make fo4`, `shapt/sim/fo4.py`).

## Make targets

| target | product |
|---|---|
| `make gds` | `out/gds/CELL.gds`, `out/cdl/CELL.cdl`, `out/gds/CELL_frame.gds` + `.cdl` (cell between two TAPs), `out/gds/array.gds` + `.cdl`; the tree macros `out/gds/BK32_DOM.gds` ... `BK64_MIX.gds` with `out/cdl/NAME.lvs.cdl` (flat schematic for LVS), `out/lef/NAME.lef` and `out/macro/NAME.json` (floorplan: leaf places and drives, operand port offsets, tie reach, trunks, carry nets) |
| `make lef` | copies the regenerated macro LEF to `views/lef/` (committed; a test checks they are equal) |
| `make drc` | kit `run_drc.py --no_density` on every frame, the array, the kit abutment layout and the macros (`out/results/drc/*.json`); the 21 frames share one KLayout run and the 6 macros another (`shapt.verify.drc.run_batch`: each top with its own copy of its cells, 100 um apart; a marker goes to the top whose cell holds it), kit_abutment and the array run alone |
| `make lvs` | kit KLayout LVS (deep) and netgen on the Magic extraction, every frame and the array (every cell's nets its own: an abutment that joins two nets fails it) |
| `make abutnets` | `out/abutment/abutnets.json`: every ordered pair of cells, and each beside every kit filler, decap, tie, antenna and logic neighbour, in the four orientation pairs of a row, extracted by KLayout: no net but VDD-VDD and VSS-VSS joins across the common edge (no signal shape of a cell reaches its edge; a clock spine stops `R.Mn_b`/2 inside) |
| `make func` | pre-layout function check of every hand CDL in ngspice at tt and ss against `shapt/model.py` |
| `make verilog` | `views/verilog/shapt_cells.v` checked in Icarus against `shapt/model.py` on every vector |
| `make post` | Magic extraction of every frame; the function check on the extracted netlist at tt and ss; the keeper test |
| `make trees` | `out/cdl/BK*.cdl` (schematics from `shapt/tree.py`), `out/regen/views/verilog/BK*.v`, `out/regen/reports/trees.md`: pre-layout and extracted (Magic C of the macro) checks against the reference adder at tt/ss/ff, arrival order, energy, area, a small tree Monte Carlo (`NT=4` samples) |
| `make trees-full` | the committed `reports/trees.md`: the same with 20 random vectors at every corner (the 64-bit and Han-Carlson trees: the critical vector and all zeros; with the 10 ps step a 23-vector BK64 run at ss passes an hour), pre-layout runs and a 20-sample tree Monte Carlo |
| `make mc-trees N=200` | `reports/trees_mc.md`: mismatch Monte Carlo of the extracted 32-bit trees at 75 C (the paper's Figure 10, Section 4) |
| `make timing` | `reports/cells_timing.md`: delay and energy per cell and output, tt and ss, 0.8 / 0.4 fF, FO4 (every vector at every corner and load), and the leaf timing tables (every leaf drive at 5, 10, 20, 40 fF and its rated load, tt and ss, fast and tree-slew input edges; below) (4384 s at J = 6 on 8 cores shared with other runs; the report of 353b2ad) |
| `make timing-ci` | `out/timing/cells_timing.md`: the same with every vector at tt 0.8 fF only, the other corner and load on the worst vectors found there (delays; energy at tt 0.8 fF), the leaf tables at tt and each drive's rated load only, and `out/timing/leaf_rated.json` (the unmet list's `leaf_rated_fo4`); `tests/test_timing_mc.py` holds it within 2 % of the committed report |
| `make tree-slew` | `tests/cases/tree_slew/BK32_MIX_{tt,ss}.json` (committed; not in CI): the 10-90 % rise of every footless-leaf data input net in the extracted BK32_MIX, the source of `timing.TREE_SLEW` (about 1 min per corner) |
| `make mc N=1000` | `reports/mc.md`: mismatch Monte Carlo of the extracted leaves (the committed report holds 200 samples per leaf, CI runs 25 and checks agreement: unmet rows `mc_full_samples`, `mc_ci_samples`) |
| `make report` | `out/regen/reports/cells.md` (`make publish` copies it to `reports/`) |
| `make adder-map` | `out/adder_map/`: an 8-bit `a + b` synthesized with the adder map `views/yosys/shapt_adders.v` in the flow's order, its FA cells counted, the netlist proved equal to `a + b` (below, "Adder map") |
| `make ci-products` | what `make test` builds before pytest (`make -j $(J)`, at most J jobs in all): gds, func, compare-ci-run, trees, liberty-ci, timing-ci, mc-ci, drc, lvs, abutnets, rowblock, gcd, parasitics-ci, fo4, sized-tree-ci, spine-ci, docs, report, rowreport, compare-ci, rowvskit (each command's wall and CPU seconds in `out/ci/times.tsv`) |
| `make liberty-ci` / `make mc-ci` | `out/row/regen/`: CI's regeneration of the row cells' Liberty (every edge group at tt but CSEL4's other inputs, each cell's first input at ss and ff), which the tests compare with `views/lib/` / `out/mc/mc_ci.md`: the leaf Monte Carlo of CI (25 samples of the five X1 leaves, seed 1), held to `reports/mc.md` |
| `make sized-tree` / `make sized-tree-ci` | `reports/tree_sized.md` + `.json` / `out/tree_sized/tree_sized.json` (CI: the sized tree, tt, the critical vector; one ngspice process, about 20-30 s; the full run 49-58 CPU-minutes, 26-30 min at J=2): the BK32_MIX schematic with the wire C of today's extracted macro, each leaf in the drive its load needs (X1 / X4), beside X1 only and (full run) beside CLKBUF_X4 buffers (`shapt/sim/tree_sized.py`; unmet row `bk32_mix_sized_pre`) |
| `make fo4` | `out/fo4/fo4.json`: the FO4 yardstick (kit `sg13g2_inv_1`, five-stage FO4 chain from the kit CDL, middle stage; FO4x on the Magic-extracted kit cell), the unit of every [FO4] in the reports |
| `make unmet` / `make unmet-ci` | `reports/unmet.md` / `out/regen/reports/unmet.md` (printed): figures not yet met and items of the specification not built (`docs/goals.yaml`, `docs/spec.md`) |
| `make publish` | copies `out/regen/` (cells report, tree Verilog, docs) and `out/lef/` over the committed files |
| `make reports` | the full runs behind the committed simulated reports: trees-full, timing, mc N=1000, mc-drives, compare, rowviews, rowreport, kpex, parasitics, sized-tree, spine, unmet (hours; its start and end in `reports/reports_run.json`, `reports_end.json`: unmet row `reports_time`) |
| `make docs` | `out/regen/docs/template.md`, `out/regen/docs/template.png` |
| `make gcd` / `make gcd-kit` | `out/gcd/result.json`: the flow's own `gcd` (read from `$FLOW_HOME` at run time) on SHAPT's row views beside the kit-only gcd of `tests/cases/gcd/kit.json`; kit DRC and LVS, SHAPT cells counted, area, achieved period at typ/slow/fast, power (`shapt/gcdblock.py`, `blocks/gcd/`; below) / that file: the kit-only gcd alone, once per kit and tool version |
| `make rowvskit` | `out/regen/reports/row_vs_kit.md` (`make publish` copies it to `reports/`): XOR2, FA and the data buffers against the kit's cells from the two Liberty files at one table point (the specification §2.8; `shapt/views/kitcompare.py`, a second) |
| `make compare` / `make compare-ci` | `reports/compare.md` / `out/compare/compare_ci.md`: the SHAPT 32-bit adder beside the kit's (below) |

Build products stay in `out/` (git-ignored).

## Cells

| cell | what |
|---|---|
| TAP | n-tap under VDD, p-tap under VSS; the row cells are tapless (the leaves carry a tap pair in each row) |
| INV_X1, INV_X2, INV_X4 | static inverters |
| CLKBUF | 1x -> 4x inverter pair, FO4 per stage; output on the clock spine |
| CLKBUF_X4 | 4x -> 16x, rated 64 INV_X1 inputs (~170 fF): a spine of sized leaves from one buffer |
| BUF_X1, BUF_X2, BUF_X4, BUF_X8 | data buffers (Y = A): 1 -> 1, 1 -> 2, 2 -> 4, 3 -> 8 fingers of the INV_X1 pair; no clock net, the resizer's buffers (CLKBUF stays the clock cell) |
| DOM_OR2, DOM_AND2 | footed domino gates with keeper (the paper's Figure 2a-b, Section 3.1) |
| LEV1_DOM | conventional domino LEV1 (equation (1), Section 2): footed OR2/AND2 per bit, footless AND4 (GP) and Manchester OR-AND (GG), 10 dynamic nodes; 4 bit pitches on 3 rows |
| LEV1_CD | the paper's New_CD LEV1 (equation (5), Figure 5, Section 3.2): 4 footed dynamic nodes, static NOR2 (GP) and OAI21 (GG); 4 bit pitches on 2 rows |
| LEV2_DOM | domino LEV2 (equation (2), Section 2), footless; 3 bit pitches |
| LEV3_DOM | domino LEV3 (equations (3)-(4), Section 2), footless, for the all-domino tree; 5 bit pitches |
| LEV3_CD | domino-compound LEV3 with the c8/c12 branch (equations (3)-(4); Figure 4, Section 3.1), footless; 6 bit pitches |
| LEV1_DOM_X4, LEV1_CD_X4, LEV2_DOM_X4, LEV3_DOM_X4, LEV3_CD_X4 | the same leaves sized by logical effort for 30 fF on every output (`shapt/sizing.py`), wide devices in fingers joined in poly; LEV1_CD_X4 two rows high (`shapt/tall.py`); not yet on the bit pitch (the macros use the X1 leaves) |

A leaf's name is its X1 drive (minimum devices); `LEAF_X4` is sized by `shapt/sizing.py`
(stage effort 3, `python3 -m shapt.sizing` prints the table, `--cdl LEAF_X4` writes its CDL from the
drive's layout description: not a schematic written by hand, unmet row `drive_cdl_by_hand`).
LEV1_CD_X4 is two template rows high (its fingered pull-downs need more tracks than a row has:
`docs/sizing.md`). The X1 leaves are drawn to the bit pitch (`docs/template.md`, "The bit pitch"). Sizing rationale: `docs/sizing.md`. Rated clock cycle: 2 ns at tt, 4 ns at ss (half
precharge, half evaluate), `shapt/sim/bench.py` `CORNERS`. Logic model shared by every check: `shapt/model.py`.

## Tree macros (`shapt/macro.py`)

One description per tree (`shapt/tree.py`): instances, nets, and two bands of leaves (the LEV1
leaves; the LEV2/LEV3 leaves), each band on one clock spine driven by as many CLKBUF_X4s as its
clock load needs (each at most its load at 2 FO4: `reports/clkbuf.json`; the leaves' clock
pins from `reports/cells_timing.md`). The macros are tiled on the bit pitch (`T.bit_pitch`,
4.80 um = 10 sites, the same in every tree; `docs/template.md`):

- every leaf is a whole number of bit pitches wide (`shapt/tall.py` `on_pitch`): LEV1_DOM 4
  pitches on 3 rows, LEV1_CD 4 on 2, LEV2_DOM 3, LEV3_DOM 5, LEV3_CD 6 on one row, each row
  with its own tap pair;
- LEV1 group g sits at x = core + 4g pitches (band 0, from row 0); each upper leaf in the row
  above, over the LEV1 groups it reads;
- operand ports a_i / b_i on the bottom edge at x = core + i pitch + a fixed offset per tree
  (the LEF gives them; `out/macro/NAME.json` the offsets), the clock on the bottom edge in the
  clock column at the left end (the bands' CLKBUF_X4s between TAPs), the carries and the other
  outputs on the top edge;
- routing over the leaves on Metal4 (vertical branches from each pin's Metal3 landing) and
  Metal5 (one trunk per net that is not one straight Metal4 line), around the leaves' own
  Metal4 straps; a carry's trunk keeps the tracks beside it free of every other trunk but the
  operands'; VDD / VSS are Metal4 straps over the end TAP columns with TopMetal1 pads over
  them (a block's top-metal grid lands there). The LEF is `CLASS BLOCK` with those pins and
  OBS on Metal1..Metal5;
- every point of every row lies within LU_a (20 um) of a tie (the tiler raises otherwise).

| macro | bits | leaves | W x H (um) |
|---|---|---|---|
| BK32_DOM | 32 | LEV1_DOM x8, LEV3_DOM x2, LEV2_DOM | 171.84 x 15.12 |
| BK32_MIX | 32 | LEV1_CD x8, LEV3_CD x2, LEV2_DOM | 171.84 x 11.34 |
| BK64_DOM | 64 | LEV1_DOM x16, LEV3_DOM x5, LEV2_DOM x3 | 325.44 x 15.12 |
| BK64_MIX | 64 | LEV1_CD x16, LEV3_CD x5, LEV2_DOM x3 | 325.44 x 11.34 |
| HC32_DOM | 32 | LEV1_DOM x8, LEV3_DOM x3, LEV2_DOM (Han-Carlson) | 171.84 x 15.12 |
| HC32_MIX | 32 | LEV1_CD x8, LEV3_CD x3, LEV2_DOM (Han-Carlson) | 171.84 x 11.34 |

The Han-Carlson trees (radix 4, the paper's Figure 1a, Section 2) use no new leaf: the odd group carries
c8/c16/c24/c32 come from a Kogge-Stone step over overlapping windows (LEV3 over groups 0..3,
LEV2 over groups 2..5, LEV3 from c8), the even ones one level later; the radix-2 fix-up c20 is
a LEV3's first output (its two others repeat c24/c28 and stay open). They also give the carry
out c32.

Kit DRC and LVS (both tools) of every macro: `reports/cells.md`; timing, energy, Monte Carlo:
`reports/trees.md`.

## Row cells

Static cells for ordinary placed-and-routed rows, on the slice template and the kit's
`CoreSite` (0.48 x 3.78 um): XOR2_X1/X2 (a transmission-gate multiplexer on B between A's
inverter pair, Y = B ? not A : A: Y driven from a rail through an inverter and one gate pair,
never from an input; `shapt/cells/xor2.py`), FA_X1/X2 (mirror
adder, its carry stage in fingers: every output restored by an inverter from a rail, which
NLDM can model; `shapt/cells/fa.py` says why not a transmission-gate adder), CSEL4 (4-bit
carry-select sum block), the data buffers BUF_X1/X2/X4/X8 (two inverter stages, no clock net: a block's resizer buffers with them while
CLKBUF stays the clock cell), and INV_X1/X2/X4, CLKBUF, TAP. Generators
`shapt/cells/{xor2,fa,csel4,buf,rowgates}.py` beside hand CDLs; DRC/LVS/function as every cell
(`make drc lvs func`). Report: `reports/rowcells.md` (`make rowreport`). Against the kit's
cells from the two Liberty files (XOR2 against `sg13g2_xor2_1`, FA against the best kit
full-adder equivalent, the buffers against `sg13g2_buf_*`; the specification §2.8):
`reports/row_vs_kit.md` (`make rowvskit`, `shapt/views/kitcompare.py`).

| view | where | how |
|---|---|---|
| LEF | `views/lef/shapt_row.lef` | `shapt/views/lef.py` from the layouts: CLASS CORE (TAP: CORE WELLTAP), SITE CoreSite, SYMMETRY X Y; signal pins on **Metal1**, as the kit's (a drain strip, or a 0.21 x 0.43 um pad on a gate contact; each holds the kit's Via1), and a Metal3 landing over the inner Metal2 track of a pin that spans columns (CLKBUF, BUF_X1/X2: their whole pin metal); the rest of the inner metal is OBS; VDD/VSS the Metal1 rails; each cell's PORT and OBS layers: `blocks/rowblock/NOTES.md`; no signal shape reaches a cell's edge |
| Liberty | `views/lib/shapt_row_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib` | `shapt/views/liberty.py`, our ngspice bench driver on the Magic-extracted netlists (why not CharLib: `views/lib/README.md`); NLDM 7x7, timing, internal power, leakage, pin capacitance |
| Verilog | `views/verilog/shapt_row.v` | checked against `shapt/model.py` (`shapt/views/verilog_check.py`) |
| block | `blocks/rowblock` | ORFS 16-bit adder on every row cell (ripple FA_X1/FA_X2, XOR2_X1/X2 slices, three CSEL4, INV_X1/X2/X4 and CLKBUF buffers, BUF_X1/X2/X4/X8 on cout, TAP fill); kit DRC and LVS of the merged GDS (`make rowblock`, `shapt/rowblock.py`; notes for other blocks: `blocks/rowblock/NOTES.md`) |

`make rowviews` regenerates LEF, Liberty (`-j $(J)`) and the Verilog check;
`python3 -m shapt.views.liberty --cells BUF_X1,BUF_X2` characterizes the named cells alone and
merges their blocks into the committed files (the four buffers at three corners: 36 s at `-j 2`). `make test` runs
`make rowblock` (8 min on 2 cores; the 32-bit version of the block took 14 min) and then `tests/test_rowcells.py` (10 min on 2 cores):

- LEF equals its regeneration; every pin shape lies on the pin's metal; every signal pin
  holds a Via1 on Metal1; damaged copies (a pin moved off its shape, a pin cut short) are caught.
- Liberty equals its regeneration (a `date` line excepted). **CI regenerates a reduced set:**
  every cell except CSEL4 completely at all three corners, and CSEL4 for its input `p3`
  only (its leakage, the `p3` pin block and every timing/internal-power arc from `p3`, at all
  three corners); CSEL4's other seven inputs (about 40 CPU minutes) are regenerated and
  diffed whole with `SHAPT_FULL_CHAR=1` (`make rowviews` always does all of them); the
  specification asks CI for every cell whole (unmet row `liberty_ci_whole`).
- one arc per cell re-simulated in ngspice (one copy, 1 ps step) within 10 % of its table;
  the same check on a copy with that delay halved fails.
- OpenSTA reads every Liberty file and reports a path through each cell.
- KLayout XOR (Activ, GatPoly, Metal1) of every cell against every kit cell of its width: no equal.
- the routed block: DRC 0, LVS match, every row cell placed; the LVS on a damaged reference
  (one full-adder gate moved to another input) does not match.

## Using the cells in a flow

With OpenROAD-flow-scripts (platform `ihp-sg13g2`), a design that synthesis maps onto the row
cells takes these settings, as `blocks/gcd/config.mk` adds them to the flow's own `gcd`
(`$(SHAPT)` is this checkout):

    export ADDITIONAL_LEFS      += $(SHAPT)/views/lef/shapt_row.lef
    export ADDITIONAL_GDS       += $(SHAPT)/out/gcd/shapt_row.gds          # every row cell; `make gcd` writes it (`make rowblock` the same in out/rowblock/)
    export ADDITIONAL_TYP_LIBS  += $(SHAPT)/views/lib/shapt_row_typ_1p20V_25C.lib
    export ADDITIONAL_SLOW_LIBS += $(SHAPT)/views/lib/shapt_row_slow_1p08V_125C.lib
    export ADDITIONAL_FAST_LIBS += $(SHAPT)/views/lib/shapt_row_fast_1p32V_m40C.lib
    export ADDER_MAP_FILE = $(SHAPT)/views/yosys/shapt_adders.v
    export DONT_USE_CELLS += sg13g2_inv_1 sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16 sg13g2_xor2_1
    export DONT_USE_CELLS += sg13g2_buf_1 sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8 sg13g2_buf_16 \
                             sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1
    override export MIN_BUF_CELL_AND_PORTS = BUF_X1 A Y
    override export ABC_DRIVER_CELL = BUF_X8
    export FILL_CELLS = TAP sg13g2_fill_1

Each setting beyond the views, and why:

- `DONT_USE_CELLS` of the kit cells SHAPT replaces: its inverters and `sg13g2_xor2_1`
  (without it synthesis picks the kit's, which are smaller and faster: `reports/row_vs_kit.md`),
  and its buffers, so that the resizer takes BUF_X1/X2/X4/X8. The kit's delay cells go with
  them: with the kit's buffers out the resizer otherwise buffers with `sg13g2_dlygate4sd*`
  (and with those out too and no SHAPT buffer it stops, `[ERROR RSZ-0022] no buffers found`:
  a cell named as a clock buffer, CLKBUF, is a clock buffer only). CTS takes CLKBUF.
- `MIN_BUF_CELL_AND_PORTS`, `ABC_DRIVER_CELL`: the platform names `sg13g2_buf_1` / `_4` there;
  with those `DONT_USE` synthesis needs a buffer of ours (`override`: the platform's config is
  read after the design's and sets them with `=`). `blocks/gcd/config.mk` sets the buffer
  list in one variable, `SHAPT_BUFFERS`.
- `ADDER_MAP_FILE`: full adders to FA_X1 (below).
- `FILL_CELLS = TAP sg13g2_fill_1`: the row cells are tapless; TAP (two sites) fills the
  row gaps, so taps sit along every row within the latch-up distance, and a one-site gap
  takes a `sg13g2_fill_1` (every row cell draws the kit's VSS pSD band, so a fill_1 beside
  one of ours is DRC clean). The platform's decap fill is left out (as in the kit-only gcd:
  a `sg13g2_decap_4` beside a `sg13g2_and2_1` is an M1.b error in the kit's full deck).

Nothing else: no `PRE_FLOORPLAN_TCL`, no `dont_touch`, no placement padding, the platform's
PDN, CTS, pin access and detailed routing as they are. No signal shape of a row cell reaches
its edge, so cells that abut join nothing but their rails (`make abutnets`). For LVS, give
the kit's CDL and the row cells' hand CDLs (`out/gcd/shapt_row.cdl`) to the kit's
`run_lvs.py --run_mode=deep`, with every row-cell instance expanded into its devices
(`shapt/rowblock.py` `lvs_reference`: the cells are tapless, so their bulks are the row's
TAPs').

A design that instantiates the row cells by hand (`blocks/rowblock`) needs more today (power
connected before `dont_touch`, CLKBUF and the BUF_X* instances kept from `remove_buffers`):
`blocks/rowblock/NOTES.md`. A tree macro goes in as a hard macro, its LEF
(`views/lef/BK*.lef`, `CLASS BLOCK`) and GDS (`make gds`: `out/gds/BK*.gds`), as
`blocks/compare` places BK32_MIX.

### Adder map (`ADDER_MAP_FILE`)

The flow's `scripts/synth.tcl` runs `extract_fa; techmap -map $ADDER_MAP_FILE; techmap; opt
-fast -purge` after coarse synthesis and before latch / flip-flop mapping and abc. Every full
adder `extract_fa` finds (a `$fa` bit with three live inputs) becomes one FA_X1 (S = sum, CO =
carry, as in its Liberty); a half adder (a bit with a constant input) stays generic logic for
abc. FA_X2 is equivalent to FA_X1 for the resizer (also under `MATCH_CELL_FOOTPRINT`), so it
can upsize them, unless FA_X2 is in `DONT_USE_CELLS`. What synth.tcl says, exactly: the map is
applied when `ADDER_MAP_FILE` is set and either neither `SWAP_ARITH_OPERATORS` nor
`SYNTH_WRAPPED_OPERATORS` is set, or one of them is set and `design_has_extracted_operators`
(`select -count a:implements_operator`) finds no wrapped operator (`synth_wrap_operators.tcl`
wraps each `$alu` / `$macc` with A_WIDTH >= 10 and Y_WIDTH >= 14). With this machine's Yosys
0.69 and ORFS, `yosys select -count` returns no Tcl value, so that test never finds one and
the map is applied whenever `ADDER_MAP_FILE` is set: the flow's own `gcd`
(`SWAP_ARITH_OPERATORS = 1`, a wrapped 16-bit `$alu`) holds 9 FA_X1 (`docs/notes.md`,
"Adder map").

`extract_fa` finds only the full adders that synthesis leaves as a ripple: with the flow's
default `-extra-map lcu_kogge_stone.v` an 8-bit `a + b` keeps 7 (one per bit with a carry
in), a 16-bit one 6 and a 32-bit one 3 (their carries come from the prefix tree).
`make adder-map` (and `tests/test_adder_map.py`) synthesizes an 8-bit `a + b` in the flow's
order, counts its FA cells (at least 7) and proves the netlist equal to `a + b` with Yosys
`sat` (FA_X1 from `views/verilog/shapt_row.v`, kit cells from the kit Liberty's functions).

### The flow's gcd on the row cells (`make gcd`)

`shapt/gcdblock.py` builds the flow's own `gcd` for this platform twice, its
config.mk, SDC (2.8 ns clock) and Verilog read from `$FLOW_HOME` at run time: with the kit's
cells only (`blocks/gcd/kit.mk`: the shipped config and two settings: no decap fill (with it
the shipped gcd has an M1.b error in the kit's full deck and the decaps are not in the
flow's CDL, so LVS does not match), and the detailed router taking global route's access
points (`-no_pin_access`, in both variants)) and with the row cells (`blocks/gcd/config.mk`, the
settings above). The kit-only gcd depends on nothing of SHAPT's, so `make gcd-kit` builds it
once per kit and tool version into the committed `tests/cases/gcd/kit.json` (with the tools'
version lines and hashes of the kit's cells and decks, the flow's platform and gcd design, and
`kit.mk`); `make gcd` builds the SHAPT gcd (`WORK_HOME` `out/gcd/shapt`, `NUM_CORES` half of J)
and takes the kit's figures from that file while every version there is the installed one.
Then on each `6_final.gds` the kit's DRC (`--no_density`, every
other rule) and LVS (deep), the instances of every cell from `6_final.def`, the
standard-cell area (fillers and TAPs not counted), OpenSTA on `6_final.v` with the flow's
OpenRCX `6_final.spef` at typ, slow and fast (each corner's kit Liberty from the platform,
and SHAPT's) for the achieved period (clock period - worst setup slack), and
`report_power` at typ. `tests/test_gcdblock.py` reads `out/gcd/result.json`; the SHAPT
block's figures against the kit's are unmet rows `gcd_area`, `gcd_period`, `gcd_power`
until they are no worse.

Measured by `make gcd` in the 6-core clean-clone `.ci/run` of 0ec94f4 (`taskset -c 2-7`, J = 6;
the kit-only side from `tests/cases/gcd/kit.json`), `out/gcd/result.json`:

| figure | kit only | SHAPT | SHAPT / kit |
|---|---|---|---|
| standard-cell area [um2] | 5588 | 5871 | 1.051 |
| achieved period, typ [ns] | 2.301 | 2.615 | 1.137 |
| achieved period, slow [ns] | 3.620 | 3.827 | 1.057 |
| achieved period, fast [ns] | 1.702 | 1.924 | 1.130 |
| power, typ [mW] | 1.754 | 1.810 | 1.032 |
| kit DRC errors / LVS | 0 / match | 0 / match | |

SHAPT cells in the SHAPT block: INV_X1 5, CLKBUF 7, XOR2_X1 15, XOR2_X2 1, FA_X1 9, BUF_X1 81, BUF_X4 1 (and 4685 TAP fill); synthesis and the resizer can use INV_X1, INV_X2, INV_X4, CLKBUF, XOR2_X1, XOR2_X2, FA_X1, BUF_X1, BUF_X2, BUF_X4, BUF_X8 (FA_X1 through the adder map).

## The SHAPT adder beside the kit's (`shapt/compare/`)

| what | where |
|---|---|
| the SHAPT 32-bit adder: `BK32_MIX` (or `BK32_DOM`) macro + sum stage (32 `XOR2_X1` for p, 8 `CSEL4` with the tree's c4k as carry-in, 24 kit `sg13g2_and2_1` for g, one kit `sg13g2_a21o_1` for cout = GG16 \| GP16 & c16); structural Verilog written from one description | `shapt/compare/adder.py` -> `views/verilog/SHAPT_ADD32_{MIX,DOM}.v` |
| the kit's adder alone (`a + b`, TIGHT Kogge-Stone / RELAXED ripple) | `shapt/compare/kitadder.py`, `blocks/kitadder/` (`make kitadder`) |
| one OpenROAD block with both: the macro as a hard macro (GDS + a LEF view whose VDD / VSS ports are the macro's TopMetal1 pads; the block's TopMetal2 stripes land on them), the sum-stage cells do-not-touch, the kit adder with the TIGHT settings; kit DRC `--no_density` and LVS (deep) on the merged GDS | `blocks/compare/`, `shapt/compare/block.py` |
| the extracted SHAPT adder in ngspice (Magic-extracted macro and row cells, kit CDL, the block's OpenRCX wiring) against a + b; delay, energy, leakage | `shapt/compare/shapt_sim.py` |
| the kit adder inside the block: STA with routed parasitics, ngspice cross-check, energy | `shapt/compare/blockkit.py` |
| report | `shapt/compare/run.py`, `shapt/compare/report.py` -> `reports/compare.md` |

`make compare` is the full run (after `make kitadder`, whose out/compare/kitadder.json it reads for the
kit's own TIGHT and RELAXED blocks): MIX and DOM at tt and ss, 20 random vectors. `make compare-ci`
(part of `make test`) is the reduced run: the shared block, SHAPT MIX at tt on 2 random vectors, the
block's kit adder as the TIGHT kit adder (the separate kitadder flow is not run), written to
`out/compare/compare_ci.md`; `tests/test_compare.py` checks it. In `make test` it runs in two
steps: `compare-ci-run` (`--measure-only`: the block, its checks and the ngspice runs) runs
beside the trees instead of after them, and `compare-ci` (`--report-only`) writes the report
after `trees` and `fo4`, whose figures it reads. `compare-ci-run` and `trees` start together
right after `gds` (the order of `CI_PRODUCTS`): started after the others, `compare-ci-run` ran
alone for its last 6 min (ORFS and the block DRC on one core).

## CI time

`.ci/run` prints its wall time at its end; the unmet list judges it (`ci_time` on the machine it
ran on, `ci_time_2core` only on a 2-core machine, `ci_time_8core` only on an 8-core one;
`docs/spec.md` §9.2, §9.3). Every product's wall and CPU seconds are written to
`out/ci/times.tsv` and pytest prints its 20 slowest items; `docs/ci_time.md` has the tables of
each run, the savings and the test that holds each saved figure. Runs here, each a clean clone
with `../shared` beside it and HOME an empty folder:

| run | commit | machine | wall time | tests |
|---|---|---|---|---|
| `bash .ci/run` | 8a15211 | 8 cores (J = 8) | 55.4 min | 1111 passed |
| `bash .ci/run`, `taskset -c 0,1` | d3d7256 (before the savings) | 2 cores (J = 2) | 182.5 min | 1111 passed |
| `bash .ci/run`, `taskset -c 4-7` | 489f0bc (the savings) | 4 cores (J = 4), beside the 2-core run below | 77.0 min (pytest 22.5) | 1146 passed |
| `bash .ci/run`, `taskset -c 2,3` | 489f0bc | 2 cores (J = 2), beside the run above | products 89 min; pytest not ended when the session closed (about 120 min in all by the CPU, `docs/ci_time.md`) | - |
| `bash .ci/run`, `taskset -c 2-7` | 0ec94f4 (second round of savings, redrawn XOR2) | 6 cores (J = 6), beside the run below and a `make compare` | 64.3 min (pytest 19.3) | 1164 passed, 2 failed (mended since: `docs/ci_time.md`) |
| `bash .ci/run`, `taskset -c 0,1` | 0ec94f4 | 2 cores (J = 2), beside the run above | 121.1 min (pytest 29.3) | 1165 passed, 1 failed (the same) |
| `bash .ci/run`, `taskset -c 2-7` | ac3e1f3 (the drives' tests in two files; with a canonical netlist order, since taken out) | 6 cores (J = 6), alone on the machine but its first minutes | 48.5 min (pytest 11.4) | 1170 passed, 1 failed (the tree Monte Carlo's mu under that order: `docs/ci_time.md`) |
| the project's CI (`issues ci`) | 4fb143b | 8 cores (J = 8) | 34.3 min (pytest 7.9) | 1165 passed, 1 failed (LEV1_CD's rated-load figure on the other vector; since 9fbd37f the near ties are measured: `docs/ci_time.md`) |
| `bash .ci/run`, `taskset -c 4,5` | 9fbd37f (near ties) | 2 cores (J = 2), beside a `make compare` (cores 0-3) and profiling runs | 113.4 min (pytest 27.0) | 1168 passed, 1 failed (the old step's halved run, left out since: `docs/ci_time.md`) |
| `bash .ci/run`, `taskset -c 2-7` | a97f12a (the tiler's Python, ngspice's heap kept, the old step's halved run left out) | 6 cores (J = 6), beside the 2-core run of the same commit | 44.1 min (pytest 10.7) | 1169 passed |
| `bash .ci/run`, `taskset -c 0,1` | a97f12a | 2 cores (J = 2), beside the run above for its first 44 min | 100.9 min (pytest 21.8) | 1169 passed |

The 2-core time is over the specification's 60 minutes and stays in the unmet list
(`ci_time_2core`). `make gcd` takes the kit-only gcd from `tests/cases/gcd/kit.json`, made once
per kit and tool version by `make gcd-kit`; it stops, naming the version, when an installed tool
or the kit differs from what the file names.

## Known problems (measured, not yet fixed)

Every figure not met and every item not built is a row of `reports/unmet.md`, with its
measured value; the main ones:

- **Speed**: extracted at tt the 32-bit trees on the bit pitch take 21.8 (BK32_MIX, 1708 ps) and
  24.4 (BK32_DOM, 1908 ps) FO4 (`reports/trees.md`, `make trees-full`), against a limit of 8 and
  10; they are tiled from the X1 leaves, whose minimum output devices drive the trunks (the
  X4 drives are not yet placed in the macros). The BK32_MIX schematic with the macro's wire
  loads and each leaf in the drive its load needs takes 7.56 FO4 at tt and 7.75 at ss
  (`reports/tree_sized.md`, `make sized-tree`). The SHAPT adder is slower than the kit's
  Kogge-Stone adder (`reports/compare.md`).
- **Mixed against all-domino** (BK32, extracted, tt): delay 0.90, energy 0.69, area 0.75 (limits
  0.75, 0.65, 0.55): LEV1_CD on the pitch takes two rows, LEV1_DOM three, and both are four
  pitches wide, so the area ratio is the height ratio, 3 / 4 rows.
- **Carry order**: c12 arrives before c16 in BK32_MIX (1126 against 1289 ps), not after it as
  in the paper's Figure 9.
- **Evaluate noise** on a carry that must stay low is at most 0.09 V (c16 of BK32_MIX at ff,
  `make trees-full`): the carry trunks are spaced (no other trunk but an operand's on the
  tracks beside a carry's).
- **Monte Carlo**: `reports/mc.md` holds 200 samples per X1 leaf; one of LEV1_CD's 200 samples
  (seed 78) gives no GG in evaluate on its designed vector: nG32 falls only to 0.66 V, where its
  keeper, still on, holds it against the pull-down, above its feedback inverter's switching
  point (the sample rerun alone with nG32 and the keeper gate written out; the unmet row
  `lev1_cd_mc` asks for no failing sample in 1000). The 1000-sample run, the
  X4 drives in it and the energy's mu + 3 sigma are not there yet.
- **Row cells**: XOR2_X1 (redrawn as a transmission-gate multiplexer) takes 0.996x the kit's
  `sg13g2_xor2_1` at 0.04 ns / 8 fF (123.3 ps; ss 1.01x, ff 1.00x) and XOR2_X2 is faster than
  it at 8 and 32 fF (`reports/row_vs_kit.md`, `docs/rowcells_speed.md`); the reports of the
  blocks that place XOR2_X1: `reports/rowcells.md` and the gcd figures above are from the
  redrawn cell, and so is `reports/compare.md` (`make compare` at 9fbd37f, J = 4, `taskset -c
  0-3`, 5894 s: the SHAPT MIX adder 3.116 ns at tt, 2.34x the kit's TIGHT adder in the same
  block, 3559 fJ an addition, 0.90x its energy). FA_X1 is 0.97x the
  best kit full-adder equivalent, at an input load of 20-24 fF (FA_X2's 41-49 fF; the
  Liberty); the data buffers are larger than the kit's.
- **gcd**: the flow's gcd on the row cells (SHAPT's inverters, XOR2, full adders through the
  adder map, buffers and clock buffers) is 5.1 % larger, 13.7 % slower at typ (5.7 % at
  slow, 13.0 % at fast) and takes 3.2 % more power at typ than the kit-only gcd
  (`make gcd` in the CI run of 0ec94f4; unmet rows `gcd_area`, `gcd_period`, `gcd_power`).
- **CI time on 2 cores** is a row of the unmet list (`ci_time_2core`) until a run on a 2-core
  machine measures it within 60 minutes (see "CI time" below).

## Rules kept

No rule waived, no looser rule JSON (`--drc_json` is never passed), no DRC
category filtered, no `--disable_extra_rules`. LVS pass/fail is read from the
log, not the exit code. Each check also runs on a damaged copy in the tests: the
planted faults are patches under `tests/faults/` that the tests apply to copies of the
products (`docs/spec.md` §7); nothing in `shapt/` can plant one.
