# SHAPT: every product of the library, from source.
#   make setup     install what the project needs (pip) and check every tool the tests use
#   make           every product into out/ (cells, DRC, LVS, function, trees, timing, docs, blocks)
#   make test      the CI-sized products from scratch, then the tests (pytest)
#   make publish   copy the deterministic regenerations (out/regen/) over the committed files
#   make reports   the full runs that write the committed simulated reports (long; not in CI)
# Nothing that `make` or `make test` runs writes a committed file: they write out/ (the
# regenerations of committed views, reports and docs under out/regen/, which the tests
# compare with the committed ones). Every target runs at most J jobs in all (shapt/jobs.py:
# under `make -j J` the steps share make's jobserver).
PYTHON ?= python3
KLAYOUT ?= klayout
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
J ?= 2
REGEN := out/regen
# each step's wall and CPU seconds (its own and its children's: ngspice, magic, klayout, openroad),
# a line per recipe command appended to out/ci/times.tsv: target, wall, user, system (docs/ci_time.md)
TIMED = mkdir -p out/ci && /usr/bin/time -a -o out/ci/times.tsv -f '$@\t%e\t%U\t%S'
# every tool the tests use (make setup names the missing ones in one line)
TOOLS := ngspice magic netgen klayout iverilog vvp sta openroad yosys /opt/eda/bin/python
export FLOW_HOME ?= /opt/orfs/flow
# nothing is written to $HOME: the tools' own config, state and cache folders are under out/
# (KLayout makes ~/.klayout, yosys ~/.local/state/yosys/history; pip runs `rustc --version` for
# its user agent, and rustc, a rustup proxy here, writes ~/.rustup/settings.toml); `make setup`
# installs with pip --no-cache-dir and uv --no-cache
TOOL_HOME := $(CURDIR)/out/home
export KLAYOUT_HOME := $(TOOL_HOME)/klayout
export RUSTUP_HOME := $(TOOL_HOME)/rustup
export XDG_CONFIG_HOME := $(TOOL_HOME)/config
export XDG_CACHE_HOME := $(TOOL_HOME)/cache
export XDG_STATE_HOME := $(TOOL_HOME)/state
export XDG_DATA_HOME := $(TOOL_HOME)/data

.PHONY: all setup gds lef drc lvs abutnets func verilog post trees trees-full mc-trees timing timing-ci mc report docs test ci-products clean publish reports unmet unmet-ci
# what `make test` builds before pytest (and `make`, the main job, with the unmet list).
# The order is the order `make -j` starts them in once their prerequisites are built: the
# two longest steps first after gds (compare-ci-run: its ORFS and block DRC stretches run on
# one core and are filled by the others; trees), then the rest by length, so that the last
# steps to end are short ones (started last, compare-ci-run ran alone for its last 6 min)
CI_PRODUCTS = gds func compare-ci-run trees liberty-ci timing-ci mc-ci drc lvs abutnets rowblock gcd parasitics-ci fo4 sized-tree-ci spine-ci docs report rowreport compare-ci rowvskit
all: $(CI_PRODUCTS)
	@$(MAKE) --no-print-directory unmet-ci

setup:
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "error: PDK not found: $(PDK_ROOT)/ihp-sg13g2"; exit 1; }
	@miss=""; for t in $(TOOLS); do command -v $$t >/dev/null || miss="$$miss $$t"; done; \
	  test -f $(FLOW_HOME)/Makefile || miss="$$miss FLOW_HOME=$(FLOW_HOME)"; \
	  test -z "$$miss" || { echo "error: missing tools:$$miss"; exit 1; }
	@$(MAKE) --no-print-directory setup-kpex

# every cell (out/gds/CELL.gds, out/cdl/CELL.cdl), its tap frame (CELL_frame) and the abutment array
gds:
	$(TIMED) $(PYTHON) -m shapt.build -j $(J)
	$(TIMED) $(PYTHON) -m shapt.macro --lef out/lef -j $(J)

# the tiled trees' LEF into views/lef (committed; `make test` checks it equals out/lef)
lef: gds
	cp out/lef/BK*.lef out/lef/HC*.lef views/lef/

# the deterministic regenerations (out/regen/, written by `make report trees docs`) over the
# committed files; tests/test_regen.py holds the committed files equal to them
publish: lef
	cp $(REGEN)/reports/cells.md $(REGEN)/reports/row_vs_kit.md reports/
	cp $(REGEN)/views/verilog/*.v views/verilog/
	cp $(REGEN)/docs/template.md $(REGEN)/docs/template.png docs/

drc: gds
	$(TIMED) $(PYTHON) -m shapt.flow drc -j $(J)

lvs: gds
	$(TIMED) $(PYTHON) -m shapt.flow lvs -j $(J)

# abutment connectivity: every ordered pair of our cells, and each beside every kit neighbour,
# in the four orientation pairs of a row, extracted (KLayout): no net but the rails joins
# across the common edge (DRC cannot see a short between touching shapes) -> out/abutment/
abutnets: gds
	$(TIMED) $(PYTHON) -m shapt.verify.abutnets

# pre-layout function check of every hand CDL at tt and ss against shapt/model.py
func:
	$(TIMED) $(PYTHON) -m shapt.flow func -j $(J)

verilog:
	$(TIMED) $(PYTHON) -m shapt.views.verilog_check

# extracted (Magic, C) function check at tt and ss, and the keeper test, every cell
post: gds
	$(TIMED) $(PYTHON) -m pytest -q tests/test_post.py tests/test_post_drives_dom.py tests/test_post_drives_cd.py -k "post_layout_function or keeper"

# the two 32-bit trees: schematic netlists and Verilog from shapt/tree.py; pre-layout and
# extracted (tiled macro, Magic C) checks at tt/ss/ff, arrival order, a small tree Monte Carlo
# (CI: few random vectors; `make trees-full` writes the committed report with the full set)
NT ?= 4
TREE_VECS ?= --random 1 --random-corners -1 --random-wide -1 --wide-corners tt --no-pre
TREES_MD ?= $(REGEN)/reports/trees.md
trees: gds
	$(TIMED) $(PYTHON) -m shapt.tree --views $(REGEN)/views/verilog
	$(TIMED) $(PYTHON) -m shapt.trees_report $(TREES_MD) --mc $(NT) -j $(J) $(TREE_VECS)

# the committed reports/trees.md (tests/test_regen.py holds `make trees` against it)
trees-full:
	$(MAKE) trees TREE_VECS="--random 20 --random-wide -1" NT=20 TREES_MD=reports/trees.md

# mismatch Monte Carlo of each extracted tree at 75 C (Fig. 10, Section 4, of *Design of high-speed
# low-power parallel-prefix adder trees in nanometer technologies*): `make mc-trees N=200`
mc-trees: gds
	$(TIMED) $(PYTHON) -m shapt.trees_report reports/trees_mc.md --mc-only --mc $(N) -j $(J)

# per-cell delay / energy tables at tt and ss, 0.8 and 0.4 fF (extracted): `make timing`
# writes the committed reports/cells_timing.md (every vector at every corner and load);
# `make timing-ci` (the run `make test` makes) takes every vector at tt 0.8 fF only, the
# other corner and load on the worst vectors found there, and writes out/timing/cells_timing.md,
# which tests/test_timing_mc.py holds against the committed report
timing: gds
	$(TIMED) $(PYTHON) -m shapt.sim.timing --full-loads -j $(J)

timing-ci: gds
	$(TIMED) $(PYTHON) -m shapt.sim.timing --first-corner-vectors -j $(J)

# the slew a footless leaf's data inputs see inside the extracted BK32_MIX (10-90 % rise, tt and
# ss, about 1 min each): the committed tests/cases/tree_slew/BK32_MIX_{tt,ss}.json, the source
# of shapt.sim.timing.TREE_SLEW (not in CI; tests/test_timing_slew.py holds the two equal)
.PHONY: tree-slew
tree-slew: gds
	$(TIMED) $(PYTHON) -m shapt.sim.tree_slew --corner tt
	$(TIMED) $(PYTHON) -m shapt.sim.tree_slew --corner ss

# mismatch Monte Carlo of the extracted leaves: `make mc N=1000` writes the committed
# reports/mc.md; a smaller N writes out/mc/mc_N.md and checks it against reports/mc.md
N ?= 50
mc: gds
	@if [ "$(N)" = "1000" ]; then $(PYTHON) -m shapt.sim.mc --n 1000 -j $(J); \
	else $(PYTHON) -m shapt.sim.mc --n $(N) -j $(J) --out out/mc/mc_$(N).md --check reports/mc.md; fi

# CI's Monte Carlo of the five X1 leaves, seed 1 (tests/test_timing_mc.py holds it to reports/mc.md
# within its statistical tolerance): out/mc/mc_ci.md
MC_CI_N = 25
.PHONY: mc-ci
mc-ci: gds
	$(TIMED) $(PYTHON) -m shapt.sim.mc --n $(MC_CI_N) --seed 1 -j $(J) --out out/mc/mc_ci.md

# the same Monte Carlo of the sized drives (the specification §6.4), 50 samples: reports/mc_drives.md
MC_DRIVES = LEV1_DOM_X4,LEV1_CD_X4,LEV2_DOM_X4,LEV3_DOM_X4,LEV3_CD_X4
.PHONY: mc-drives
mc-drives: gds
	$(TIMED) $(PYTHON) -m shapt.sim.mc --n 50 -j $(J) --cells $(MC_DRIVES) --out reports/mc_drives.md

# per-node parasitics (the specification §6.2): wire C (Magic, every frame) against gate + diffusion C (ngspice on
# the hand CDL's devices), beside the committed before (tests/cases/parasitics/before.json) and the
# kit inverter; out/parasitics/parasitics.json for the unmet list.  `make parasitics` writes the
# committed reports/parasitics.md, `make parasitics-ci` (CI) its regeneration, which
# tests/test_parasitics.py holds within the report's stated tolerance
.PHONY: parasitics parasitics-ci
parasitics: gds
	$(TIMED) $(PYTHON) -m shapt.parasitics -j $(J)

parasitics-ci: gds
	$(TIMED) $(PYTHON) -m shapt.parasitics -j $(J) --out $(REGEN)/reports/parasitics.md

# the specification's §3.3 figure bk32_mix_sized_pre: the BK32_MIX schematic with the wire loads
# of today's extracted macro (Magic C of out/gds/BK32_MIX.gds, read at run time), each leaf in the drive its load needs (X1 / X4), beside the
# same with every leaf X1 (shapt/sim/tree_sized.py).  `make sized-tree` writes the committed
# reports/tree_sized.md and .json (tt and ss, the tree bench's 31 vectors); `make sized-tree-ci` (CI: the sized
# tree alone, tt, the critical vector: one ngspice process, about 30 s) writes out/tree_sized/tree_sized.json,
# which the unmet list reads, and its report under out/regen/.  CLKBUF=... names the clock buffer cell of
# every band (as many of them as the band's clock load needs, shapt/tree.py)
CLKBUF ?= CLKBUF_X4
.PHONY: sized-tree sized-tree-ci
sized-tree: gds fo4
	$(TIMED) $(PYTHON) -m shapt.sim.tree_sized --corners tt ss --random 20 -j $(J) --clkbuf $(CLKBUF) \
	    --json reports/tree_sized.json --report reports/tree_sized.md

sized-tree-ci: gds fo4
	$(TIMED) $(PYTHON) -m shapt.sim.tree_sized --corners tt --random -2 --schematics sized -j $(J) --clkbuf $(CLKBUF) \
	    --json out/tree_sized/tree_sized.json --report $(REGEN)/reports/tree_sized.md

# CLKBUF_X4 on the sized trees' clock spine with the most load per buffer, against the kit FO4 (unmet
# row clkbuf_drive; shapt/sim/spine.py): `make spine` the committed reports/clkbuf.md + .json (tt, ss:
# the whole spine, the rated load, today's spine with X1 CLKBUFs; about 3 min); `make spine-ci` (CI)
# out/spine/spine.json, the spine reduced to one buffer's share (about 1 min), which the unmet list reads
.PHONY: spine spine-ci
spine: gds fo4
	$(TIMED) $(PYTHON) -m shapt.sim.spine --json reports/clkbuf.json --report reports/clkbuf.md

spine-ci: gds fo4
	$(TIMED) $(PYTHON) -m shapt.sim.spine --ci --json out/spine/spine.json

# the yardstick: FO4 and FO4x of the kit's sg13g2_inv_1 per corner -> out/fo4/fo4.json
fo4:
	$(TIMED) $(PYTHON) -m shapt.sim.fo4 -j $(J)

# the list of figures not yet met and items of the specification not built (docs/goals.yaml; the
# specification §10): `make unmet`
# writes the committed reports/unmet.md; `make unmet-ci` (CI, at its end) this run's list
unmet:
	$(TIMED) $(PYTHON) -m shapt.unmet --goals docs/goals.yaml --out reports/unmet.md

unmet-ci:
	@$(PYTHON) -m shapt.unmet --goals docs/goals.yaml --out $(REGEN)/reports/unmet.md >/dev/null
	@cat $(REGEN)/reports/unmet.md

report: drc lvs func
	$(TIMED) $(PYTHON) -m shapt.report $(REGEN)/reports/cells.md

# docs/template.md with its picture rendered from a generated cell
docs: gds
	$(TIMED) $(PYTHON) -m shapt.docs $(REGEN)/docs/template.md
	$(TIMED) $(KLAYOUT) -zz -rd gds=out/gds/DOM_OR2_frame.gds -rd cell=DOM_OR2_frame -rd png=$(REGEN)/docs/template.png \
	    -rd lyp=$(LYP) -rd w=1100 -rd h=760 -r scripts/render_png.py

# `make test`: the CI-sized products (`make all` with timing-ci for timing, and the two
# OpenROAD blocks) from source, J steps at a time (each step also runs J jobs: the steps'
# idle stretches fill), then the tests in J pytest workers (one test file per worker)
test:
	$(MAKE) --no-print-directory -j $(J) -O ci-products
	$(TIMED) $(PYTHON) -m pytest -q -n $(J) --dist loadfile --durations=20 --durations-min=0 --junitxml=out/ci/pytest.xml tests

ci-products: $(CI_PRODUCTS)

# the full runs behind the committed simulated reports (`make publish` first for the
# deterministic ones; reports/reports_run.json and reports_end.json, committed with the reports,
# time it for the unmet list's reports_time, docs/spec.md §9.3): trees, cell timing, leaf Monte Carlo, the adder comparison (after the
# kit adder), row cells, kpex, parasitics, the sized tree, and last the unmet list from their numbers
reports:
	printf '{"start_epoch": %d, "nproc": %d, "j": %d}\n' "$$(date +%s)" "$$(nproc)" "$(J)" > reports/reports_run.json
	rm -f reports/reports_end.json
	$(MAKE) publish
	$(MAKE) trees-full
	$(MAKE) timing
	$(MAKE) mc N=1000
	$(MAKE) mc-drives
	$(MAKE) compare
	$(MAKE) rowviews
	$(MAKE) rowreport ROWCELLS_MD=reports/rowcells.md
	$(MAKE) kpex
	$(MAKE) parasitics
	$(MAKE) sized-tree
	$(MAKE) spine
	printf '{"end_epoch": %d}\n' "$$(date +%s)" > reports/reports_end.json
	$(MAKE) fo4 unmet
ifneq ($(filter ci-products all,$(or $(MAKECMDGOALS),all)),)
compare-ci: trees fo4     # the report's tree-alone rows read out/results/trees.json
endif

clean:
	rm -rf out

# klayout-pex (kpex), the second parasitic extractor, in its own Python 3.12 venv
# (PyPI has it for 3.12 only); skipped when the pinned version is already there
KPEX_PY ?= /root/.pyenv/versions/3.12.1/bin/python
KPEX_VENV ?= .venv-kpex
KPEX_VERSION := 0.6.12
.PHONY: setup-kpex kpex
setup-kpex:
	@if [ "$$($(KPEX_VENV)/bin/kpex --version 2>/dev/null)" = "kpex $(KPEX_VERSION)" ]; then echo "kpex $(KPEX_VERSION) in $(KPEX_VENV)"; else \
	  test -x $(KPEX_PY) || { echo "error: Python 3.12 not found at $(KPEX_PY) (klayout-pex needs 3.12; set KPEX_PY=...)"; exit 1; }; \
	  rm -rf $(KPEX_VENV) && $(KPEX_PY) -m venv $(KPEX_VENV) && $(KPEX_VENV)/bin/pip install -q --no-cache-dir --disable-pip-version-check uv \
	  && UV_LINK_MODE=copy $(KPEX_VENV)/bin/uv pip install -q --no-cache --python $(KPEX_VENV)/bin/python klayout-pex==$(KPEX_VERSION) \
	  && [ "$$($(KPEX_VENV)/bin/kpex --version)" = "kpex $(KPEX_VERSION)" ] \
	  || { rm -rf $(KPEX_VENV); echo "error: klayout-pex $(KPEX_VERSION) install failed"; exit 1; }; \
	  echo "kpex $(KPEX_VERSION) installed in $(KPEX_VENV)"; fi

# kpex beside Magic on the leaves and small cells: function (tt, ss), net C, delay -> reports/kpex.md
kpex: gds setup-kpex
	SHAPT_KPEX_VENV=$(abspath $(KPEX_VENV)) $(PYTHON) -m shapt.sim.kpex_compare -j $(J)

# the adder map (the specification §2.6): a user's OpenROAD-flow-scripts design on the row cells sets
#   export ADDER_MAP_FILE = <this checkout>/views/yosys/shapt_adders.v
# in its config.mk (README, "Adder map"); `make adder-map` synthesizes an 8-bit a + b with it in the
# flow's order (extract_fa, techmap -map, techmap, abc on the kit Liberty) into out/adder_map/, counts
# the FA cells and proves the netlist equal to a + b (shapt/views/adder_map.py; tests/test_adder_map.py)
ADDER_MAP_FILE := $(CURDIR)/views/yosys/shapt_adders.v
.PHONY: adder-map
adder-map:
	$(TIMED) $(PYTHON) -m shapt.views.adder_map --map $(ADDER_MAP_FILE)

# row cells (the specification §2.6, §4): LEF, Liberty at tt/ss/ff (ngspice on the extracted cells) and the
# Verilog check; the OpenROAD block on them (kit DRC + LVS of its GDS, about 7 min on
# 2 cores; `make test` runs it, tests/test_rowcells.py reads out/rowblock/result.json);
# the report
.PHONY: rowviews rowblock rowreport
ROW_SIM = INV_X1 INV_X2 INV_X4 CLKBUF XOR2_X1 XOR2_X2 CSEL4 FA_X1 FA_X2 BUF_X1 BUF_X2 BUF_X4 BUF_X8
rowviews: gds
	$(TIMED) $(PYTHON) -m shapt.views.lef
	$(TIMED) $(PYTHON) -m shapt.views.liberty -j $(J)
	$(TIMED) $(PYTHON) -m shapt.views.verilog_check $(ROW_SIM)

rowblock: gds
	$(TIMED) $(PYTHON) -m shapt.rowblock -j $(J)

# CI's regeneration of the row cells' Liberty (shapt.views.liberty.characterize_ci: every edge group
# at tt but CSEL4's other inputs, each cell's first input at ss and ff) -> out/row/regen/, which
# tests/test_rowcells.py compares with the committed views/lib files
.PHONY: liberty-ci
liberty-ci: gds
	$(TIMED) $(PYTHON) -m shapt.views.liberty --ci -j $(J)

# the flow's own gcd (config, SDC, Verilog read from $FLOW_HOME at run time) on SHAPT's row
# views beside the kit-only gcd, in one run (blocks/gcd, shapt/gcdblock.py): both flows, kit
# DRC + LVS of both, SHAPT cells counted, area, achieved period at typ/slow/fast, power ->
# out/gcd/result.json (tests/test_gcdblock.py; unmet rows gcd_area, gcd_period, gcd_power)
.PHONY: gcd gcd-kit
gcd: gds
	$(TIMED) $(PYTHON) -m shapt.gcdblock -j $(J)

# the kit-only gcd alone, once per kit and tool version: the committed tests/cases/gcd/kit.json with
# the versions it was made with (`make gcd` stops, naming them, when the installed ones differ)
gcd-kit: gds
	$(TIMED) $(PYTHON) -m shapt.gcdblock --kit-only -j $(J)

ROWCELLS_MD ?= $(REGEN)/reports/rowcells.md
rowreport: drc lvs func rowblock
	$(TIMED) $(PYTHON) -m shapt.rowreport $(ROWCELLS_MD)

# the specification §2.8: XOR2, FA and the data buffers against the kit's cells from the two
# Liberty files alone (the committed views/lib and the kit's sg13g2_stdcell lib; nothing
# simulated, a second): $(REGEN)/reports/row_vs_kit.md, which tests/test_regen.py holds equal
# to the committed reports/row_vs_kit.md (`make publish`, or ROWVSKIT_MD=reports/row_vs_kit.md)
.PHONY: rowvskit
ROWVSKIT_MD ?= $(REGEN)/reports/row_vs_kit.md
rowvskit:
	$(TIMED) $(PYTHON) -m shapt.views.kitcompare $(ROWVSKIT_MD)

# the kit side of the specification's §6.5: a 32-bit adder from sg13g2_stdcell alone (ORFS, blocks/kitadder),
# STA / ngspice / FO4 / kit DRC + LVS -> out/compare/kitadder.json, then its tests.
# `make kitadder` is the full run (period sweep, TIGHT + RELAXED, 100 vectors, tt + ss);
# `make kitadder KITADDER_ARGS=--ci` the reduced one (TIGHT at the swept period, 20 vectors, tt).
KITADDER_ARGS ?=
.PHONY: kitadder
kitadder:
	$(TIMED) $(PYTHON) -m shapt.compare.kitadder --cores $(J) $(KITADDER_ARGS)
	KITADDER_JSON=out/compare/kitadder.json $(PYTHON) -m pytest -q tests/test_kitadder.py

# the specification §6.5: the SHAPT 32-bit adder (BK32_MIX macro + row-cell sum stage) beside the kit's
# in one OpenROAD block (blocks/compare: kit DRC + LVS of the merged GDS), both measured
# -> reports/compare.md.  `make compare` is the full run (the kit's own blocks from the
# committed fixture tests/fixtures/kitadder/, one `make kitadder` run; KIT_JSON=out/compare/kitadder.json
# for a fresh one); `make compare-ci` the reduced one that `make test`
# runs: the shared block's kit adder is the TIGHT kit adder there, and the separate
# blocks/kitadder flow is not run (out/compare/compare_ci.md).
COMPARE_CORES ?= $(J)
.PHONY: compare compare-ci
KIT_JSON ?= tests/fixtures/kitadder/kitadder.json
compare: gds
	$(TIMED) $(PYTHON) -m shapt.compare.run --cores $(COMPARE_CORES) --kit-json $(KIT_JSON)
	$(TIMED) $(PYTHON) -m pytest -q tests/test_compare.py

# compare-ci in two steps: the block and the ngspice runs (in `make test` beside the
# trees, not after them), then the report, after `trees` in `make test`
.PHONY: compare-ci-run
compare-ci-run: gds
	$(TIMED) $(PYTHON) -m shapt.compare.run --ci --cores $(COMPARE_CORES) --measure-only

compare-ci: compare-ci-run
	$(TIMED) $(PYTHON) -m shapt.compare.run --ci --report-only
