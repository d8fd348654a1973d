# SHAPT

A full-custom cell library and a 32-bit radix-4 Brent-Kung carry tree in domino
and domino-compound logic for the open IHP SG13G2 130 nm kit, after Perri,
Lanuzza and Corsonello, *Design of high-speed low-power parallel-prefix adder
trees in nanometer technologies* (`../shared/refs/000_*.txt`).

Layout is generated in Python (gdstk polygons) from one table of the kit's own
rule values, read by rule name from the JSON that the kit's `run_drc.py` loads.
Every cell has a CDL netlist written by hand. Devices: `sg13_lv_nmos`,
`sg13_lv_pmos`, 1.2 V.

## Two commands (fresh `chip` machine)

    make setup && make      # install what is needed, build every cell, DRC, LVS, reports, docs
    make test               # the same from scratch, then the tests (pytest)

`.ci/run` runs `make test`. `make setup` also installs klayout-pex 0.6.12 (the second extractor) in
its own Python 3.12 venv `.venv-kpex/` (PyPI serves it for 3.12 only); `make kpex` writes `reports/kpex.md`. Needs on the machine (all present on `chip`): the kit
at `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`), KLayout with `/opt/eda/bin/python`
(the kit's run_drc.py / run_lvs.py), Magic, netgen, ngspice. `make setup` pip-installs
`gdstk` and `pytest` (requirements.txt).

## Flow (one folder per step)

| step | where |
|---|---|
| kit files: rule JSON, layer table | `shapt/pdk.py`, `shapt/rules.py` (`R.Cnt_a`, `L.Metal1`) |
| slice template (numbers in `docs/template.md`) | `shapt/template.py` (`T.col`, `T.y_clk` ...) |
| drawing primitives | `shapt/prims.py` (contact rows, via, poly contact, rails, pins) |
| columns-of-transistors generator + track router | `shapt/stack.py` |
| cells, one module each beside its hand CDL | `shapt/cells/` |
| tap frame and abutment array (with their netlists) | `shapt/tile.py` |
| verification wrappers | `shapt/verify/` (kit DRC, kit LVS, Magic, netgen) |
| logic model, ngspice benches | `shapt/model.py`, `shapt/sim/` (func: pre-layout, post: extracted, keeper, timing, mc) |
| Verilog models | `views/verilog/` (`shapt/views/verilog_check.py`) |
| tree description (one for every view: schematic, Verilog, floorplan, clock buffers) | `shapt/tree.py`; reference adder `shapt/refadd.py` |
| tiler: placed and routed tree macros, block LEF | `shapt/macro.py`, `shapt/views/lef_block.py` -> `views/lef/BK*.lef` |
| reports | `shapt/report.py` -> `reports/cells.md`; `shapt/trees_report.py` -> `reports/trees.md` |

## Make targets

| target | product |
|---|---|
| `make gds` | `out/gds/CELL.gds`, `out/cdl/CELL.cdl`, `out/gds/CELL_frame.gds` + `.cdl` (cell between two TAPs), `out/gds/array.gds` + `.cdl`; the tree macros `out/gds/BK32_DOM.gds` ... `BK64_MIX.gds` with `out/cdl/NAME.lvs.cdl` (flat schematic for LVS) and `out/lef/NAME.lef` |
| `make lef` | copies the regenerated macro LEF to `views/lef/` (committed; a test checks they are equal) |
| `make drc` | kit `run_drc.py --no_density` on every frame and the array (`out/results/drc/*.json`) |
| `make lvs` | kit KLayout LVS (deep) and netgen on the Magic extraction, every frame and the array |
| `make func` | pre-layout function check of every hand CDL in ngspice at tt and ss against `shapt/model.py` |
| `make verilog` | `views/verilog/shapt_cells.v` checked in Icarus against `shapt/model.py` on every vector |
| `make post` | Magic extraction of every frame; the function check on the extracted netlist at tt and ss; the keeper test |
| `make trees` | `out/cdl/BK*.cdl` (schematics from `shapt/tree.py`), `views/verilog/BK*.v`, `reports/trees.md`: pre-layout and extracted (Magic C of the macro) checks against the reference adder at tt/ss/ff, arrival order, energy, area, a small tree Monte Carlo (`NT=10`) |
| `make trees-full` | the same with 20 random vectors (4 for the 64-bit and Han-Carlson trees), pre-layout runs and a 20-sample tree Monte Carlo |
| `make mc-trees N=200` | `reports/trees_mc.md`: mismatch Monte Carlo of the extracted 32-bit trees at 75 C (paper Fig. 10) |
| `make timing` | `reports/cells_timing.md`: delay and energy per cell and output, tt and ss, 0.8 / 0.4 fF, FO4 |
| `make mc N=1000` | `reports/mc.md`: mismatch Monte Carlo of the extracted leaves (CI runs N=50 and checks agreement) |
| `make report` | `reports/cells.md` |
| `make docs` | `docs/template.md`, `docs/template.png` |

Build products stay in `out/` (git-ignored).

## Cells

| cell | what |
|---|---|
| TAP | n-tap under VDD, p-tap under VSS; all other cells are tapless |
| INV_X1, INV_X2, INV_X4 | static inverters |
| CLKBUF | 1x -> 4x inverter pair, FO4 per stage; output on the clock spine |
| DOM_OR2, DOM_AND2 | footed domino gates with keeper (paper Fig. 2a-b) |
| LEV1_DOM | conventional domino LEV1 (eq. 1): footed OR2/AND2 per bit, footless AND4 (GP) and Manchester OR-AND (GG), 10 dynamic nodes |
| LEV1_CD | the paper's New_CD LEV1 (eq. 5): 4 footed dynamic nodes, static NOR2 (GP) and OAI21 (GG) |
| LEV2_DOM | domino LEV2 (eq. 2), footless |
| LEV3_DOM | domino LEV3 (eqs. 3-4), footless, for the all-domino tree |
| LEV3_CD | domino-compound LEV3 with the c8/c12 branch (Fig. 4), footless |

Sizing rationale: `docs/sizing.md`. Rated clock cycle: 2 ns at tt, 4 ns at ss (half
precharge, half evaluate), `shapt/sim/bench.py` `CORNERS`. Logic model shared by every check: `shapt/model.py`.

## Tree macros (`shapt/macro.py`)

One description per tree (`shapt/tree.py`): instances, nets, the floorplan (row 0: the LEV1 leaves;
row 1, mirrored on the shared VDD rail: LEV2/LEV3), and a CLKBUF before every leaf. The tiler
places the rows (TAPs by the latch-up policy; upper-row leaves above the LEV1s they read, gaps
filled with TAPs), so each row's CLKBUFs and leaves share one Metal2 clock spine. Routing uses the
two layers the leaves leave free: every leaf pin has a Metal3 landing (the cell router,
a CP-SAT model in `shapt/stack.py`, reserves it), a Via3 starts a vertical Metal4 branch, each
multi-pin net gets one Metal5 trunk; inputs leave on Metal4 at the bottom edge, outputs at the top;
VDD/VSS are Metal4 straps with via stacks to the rails. The LEF is `CLASS BLOCK` with those pins
and OBS on Metal1..Metal5.

| macro | bits | leaves | W x H (um) |
|---|---|---|---|
| BK32_DOM | 32 | LEV1_DOM x8, LEV3_DOM x2, LEV2_DOM | 366.72 x 7.56 |
| BK32_MIX | 32 | LEV1_CD x8, LEV3_CD x2, LEV2_DOM | 263.04 x 7.56 |
| BK64_DOM | 64 | LEV1_DOM x16, LEV3_DOM x5, LEV2_DOM x3 | 731.52 x 7.56 |
| BK64_MIX | 64 | LEV1_CD x16, LEV3_CD x5, LEV2_DOM x3 | 524.16 x 7.56 |
| HC32_DOM | 32 | LEV1_DOM x8, LEV3_DOM x3, LEV2_DOM (Han-Carlson) | 366.72 x 7.56 |
| HC32_MIX | 32 | LEV1_CD x8, LEV3_CD x3, LEV2_DOM (Han-Carlson) | 263.04 x 7.56 |

The Han-Carlson trees (radix 4, the paper's Fig. 1a) use no new leaf: the odd group carries
c8/c16/c24/c32 come from a Kogge-Stone step over overlapping windows (LEV3 over groups 0..3,
LEV2 over groups 2..5, LEV3 from c8), the even ones one level later; the radix-2 fix-up c20 is
a LEV3's first output (its two others repeat c24/c28 and stay open). They also give the carry
out c32.

Kit DRC and LVS (both tools) of every macro: `reports/cells.md`; timing, energy, Monte Carlo:
`reports/trees.md`.

## Rules kept

No rule waived, no looser rule JSON (`--drc_json` is never passed), no DRC
category filtered, no `--disable_extra_rules`. LVS pass/fail is read from the
log, not the exit code. Each check also runs on a damaged copy in the tests
(a Metal1 space cut below M1.b must fail DRC; the only contact of a gate
removed must fail both LVS tools).
