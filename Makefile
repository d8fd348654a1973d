# SHAPT: every product of the library, from source.
#   make setup   install what the project needs (pip, Debian packages)
#   make         gds + drc + lvs + report + docs
#   make test    everything above, then the tests (pytest)
PYTHON ?= python3
KLAYOUT ?= klayout
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
J ?= 2

.PHONY: all setup gds drc lvs func verilog post trees timing mc report docs test clean
all: gds drc lvs report trees timing docs

setup:
	$(PYTHON) -m pip install -q -r requirements.txt
	@command -v pdftotext >/dev/null || (apt-get install -y -q poppler-utils >/dev/null || echo "note: poppler-utils not installed (only needed to read the rule manual)")
	@test -d $(PDK_ROOT)/ihp-sg13g2 || (echo "error: PDK not found: $(PDK_ROOT)/ihp-sg13g2" && false)
	@for t in klayout magic netgen ngspice /opt/eda/bin/python; do command -v $$t >/dev/null || { echo "error: $$t not found"; exit 1; }; done

# every cell (out/gds/CELL.gds, out/cdl/CELL.cdl), its tap frame (CELL_frame) and the abutment array
gds:
	$(PYTHON) -m shapt.build

drc: gds
	$(PYTHON) -m shapt.flow drc -j $(J)

lvs: gds
	$(PYTHON) -m shapt.flow lvs -j $(J)

# pre-layout function check of every hand CDL at tt and ss against shapt/model.py
func:
	$(PYTHON) -m shapt.flow func -j $(J)

verilog:
	$(PYTHON) -m shapt.views.verilog_check

# extracted (Magic, C) function check at tt and ss, and the keeper test, every cell
post: gds
	$(PYTHON) -m pytest -q tests/test_post.py -k "post_layout_function or keeper"

# the two 32-bit trees: schematic netlists and Verilog from shapt/tree.py, pre-layout check
trees: gds
	$(PYTHON) -m shapt.tree
	$(PYTHON) -m shapt.trees_report reports/trees.md

# per-cell delay / energy tables at tt and ss, 0.8 and 0.4 fF (extracted)
timing: gds
	$(PYTHON) -m shapt.sim.timing --full-loads

# mismatch Monte Carlo of the extracted leaves: `make mc N=1000` writes the committed
# reports/mc.md; a smaller N writes out/mc/mc_N.md and checks it against reports/mc.md
N ?= 50
mc: gds
	@if [ "$(N)" = "1000" ]; then $(PYTHON) -m shapt.sim.mc --n 1000; \
	else $(PYTHON) -m shapt.sim.mc --n $(N) --out out/mc/mc_$(N).md --check reports/mc.md; fi

report: drc lvs func
	$(PYTHON) -m shapt.report reports/cells.md

# docs/template.md with its picture rendered from a generated cell
docs: gds
	$(PYTHON) -m shapt.docs docs/template.md
	$(KLAYOUT) -zz -rd gds=out/gds/DOM_OR2_frame.gds -rd cell=DOM_OR2_frame -rd png=docs/template.png \
	    -rd lyp=$(LYP) -rd w=1100 -rd h=760 -r scripts/render_png.py

test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf out
