"""The parasitic report (shapt/parasitics.py, `make parasitics` / `make parasitics-ci`).

- the dynamic nodes that gates.domino makes agree with the hand CDLs' clk-precharged nets;
- the committed before file holds the before layout's numbers (INV_X1 A-Y and A to the rails, a
  compound leaf's dynamic node) and the committed report's before columns are that file's;
- the split is consistent: ngspice on Magic's whole netlist of a gate-only input gives
  wire + gate; a damaged Magic netlist (the planted fault tests/faults/move_gate.py) stops
  the net naming;
- the CI regeneration equals the committed report within REL_TOL or ABS_TOL_FF (a figure
  just past either fails, just inside passes; a missing row fails);
- bad input: one line, nothing written.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from conftest import require_product
from faults import move_gate
from shapt import parasitics as P
from shapt.sim import keeper
from shapt import cells, unmet

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "reports" / "parasitics.md"
REGEN = ROOT / "out" / "regen" / "reports" / "parasitics.md"


def before() -> dict:
    return json.loads(P.BEFORE.read_text())


# ------------------------------------------------------------------ dynamic nodes
@pytest.mark.parametrize("cell", P.leaves())
def test_domino_nodes_are_the_precharged_nets(cell):
    """The x of every domino() call of the leaf is a net its hand CDL precharges with clk, and
    every such net is one (the code and the netlist name the same nodes)."""
    text = cells.cdl_path(cell).read_text()
    pre = sorted(keeper.base(n) for n in keeper.dynamic_nodes(keeper.devices(text, cell)))
    got = P.dynamic_nodes(cell)
    assert got and got == pre


def test_dynamic_nodes_in_threads():
    """The run measures cells in threads: each cell gets its own nodes (the patch is locked)."""
    from shapt.jobs import pmap
    names = P.leaves() * 3
    got = pmap(P.dynamic_nodes, names, 6)
    assert got == [P.dynamic_nodes(c) for c in names]


def test_non_domino_cell_has_no_dynamic_node():
    assert P.dynamic_nodes("INV_X1") == [] and P.dynamic_nodes("FA_X1") == []


def test_leaves_are_the_tree_cells():
    assert P.leaves() == ["LEV1_CD", "LEV1_DOM", "LEV2_DOM", "LEV3_CD", "LEV3_DOM"]


# ------------------------------------------------------------------ before: the before layout's numbers
def coupling(rec: dict, a: str, b: str) -> float:
    return next(v for x, y, v in rec["couplings"] if {x, y} == {a, b})


def test_before_has_the_before_layout_numbers():
    """The layout at 9e10305, before the wiring change: INV_X1 A-Y about 0.85 fF, A to the rails
    about 0.71 fF; a dynamic node of the compound leaves about 9 fF, about 6.5 fF of it
    wire; the kit inverter A-Y about 0.07 fF."""
    b = before()
    assert b["layout_commit"] == "9e10305"
    inv = b["cells"]["INV_X1"]
    assert coupling(inv, "A", "Y") == pytest.approx(0.85, abs=0.02)
    assert inv["nets"]["A"]["rails"] == pytest.approx(0.71, abs=0.02)
    assert coupling(b["kit"][P.KIT_INV], "A", "Y") == pytest.approx(0.07, abs=0.01)
    dyn = [r for c in ("LEV1_CD", "LEV3_CD") for r in b["cells"][c]["nets"].values() if r["dynamic"]]
    assert len(dyn) == 8
    assert sum(r["total"] for r in dyn) / 8 == pytest.approx(9.0, abs=0.5)
    assert sum(r["wire"] for r in dyn) / 8 == pytest.approx(6.0, abs=0.6)
    for r in dyn:
        assert r["total"] == pytest.approx(r["wire"] + r["device"], abs=2e-4)


def marked(doc: dict) -> dict:
    return {c: sorted(n for n, r in v["nets"].items() if r["dynamic"]) for c, v in doc["cells"].items()}


def test_before_covers_every_cell_but_tap():
    """The before file marks every dynamic node of today's cells but those drawn after it
    (P.REDRAWN; whole cells: P.NEW_CELLS), and those are today's dynamic nodes or gone."""
    b = before()
    old = [c for c in P.report_cells() if c not in P.NEW_CELLS]
    assert sorted(b["cells"]) == sorted(old)
    assert set(P.NEW_CELLS) <= set(P.report_cells())
    assert marked(b) == {c: [n for n in P.dynamic_nodes(c) if n not in P.REDRAWN.get(c, ())] for c in old}
    assert set(P.REDRAWN) <= set(P.report_cells())


def test_redrawn_nodes_are_named_exactly():
    """A redrawn name must be a node of today's layout or of the before's (no stray names),
    and a dynamic node without a before figure that is not named stops the ratio."""
    now, b = products(), before()
    for c, names in P.REDRAWN.items():
        for n in names:
            assert n in now["cells"][c]["nets"] or n in b["cells"][c]["nets"], (c, n)
    c = next(iter(P.REDRAWN))
    cut = {**b, "cells": {**b["cells"], c: {**b["cells"][c], "nets": {
        k: v for k, v in b["cells"][c]["nets"].items() if k != "nG10"}}}}
    with pytest.raises(P.ParasiticsError, match=f"{c} nG10: no wire C before"):
        P.worst_ratio(now, cut)


def test_report_before_columns_are_the_before_file():
    """The committed report sets the committed before file beside the layout (2 decimals)."""
    b = before()["cells"]
    figs = P.figures(REPORT.read_text())
    n = 0
    for (cell, net, col), v in figs.items():
        if col in ("wire before", "total before"):
            assert v == pytest.approx(b[cell]["nets"][net][col.split()[0]], abs=0.006), (cell, net, col)
            n += 1
    assert n == 2 * sum(len(P.before_nets(before(), c)) for c in b)


# ------------------------------------------------------------------ the method
def test_trapezoid_mean_is_charge_over_swing():
    assert P.trapezoid_mean([(0.0, 2.0), (0.6, 2.0), (1.2, 2.0)]) == pytest.approx(2.0)
    assert P.trapezoid_mean([(0.0, 1.0), (1.2, 3.0)]) == pytest.approx(2.0)
    assert P.trapezoid_mean([(0.0, 1.0), (0.6, 3.0), (1.2, 1.0)]) == pytest.approx(2.0)


def test_wire_split_counts_a_coupling_on_both_nets():
    w = P.wire_split({("A", "Y"): 1.0, ("A", "VSS"): 0.5, ("VDD", "Y"): 0.25})
    assert w == {"A": (1.5, 0.5), "Y": (1.25, 0.25), "VSS": (0.5, 0.0), "VDD": (0.25, 0.0)}
    assert P.top_couplings({("A", "Y"): 1.0, ("A", "VSS"): 5.0, ("B", "Y"): 2.0}, 3) == \
        [("B", "Y", 2.0), ("A", "Y", 1.0)]


@pytest.mark.tools("magic", "ngspice")
def test_split_on_the_whole_netlist(tmp_path):
    """ngspice on Magic's whole INV_X1 netlist (devices with the layout's AS/AD and every C):
    the gate-only input A carries exactly wire + gate (1 %); the output Y more, by the
    layout's larger diffusion."""
    gds = require_product(ROOT / "out/gds/INV_X1_frame.gds", "make gds")
    rec = P.measure_cell("INV_X1", gds.parent, tmp_path)
    whole = P.whole_check("INV_X1", gds.parent, tmp_path)
    a = rec["nets"]["A"]
    assert a["device"] > 0 and a["wire"] > 0
    assert whole["A"] == pytest.approx(a["wire"] + a["device"], rel=0.01)
    assert whole["Y"] > rec["nets"]["Y"]["total"] * 1.02
    assert rec["diffusion_um2"]["layout"] > rec["diffusion_um2"]["model"]


@pytest.mark.tools("magic")
def test_damaged_netlist_stops_the_naming(tmp_path):
    """A gate moved to another net in Magic's netlist: the hand CDL no longer matches it."""
    from shapt import tile
    from shapt.verify import magic
    gds = require_product(ROOT / "out/gds/DOM_OR2_frame.gds", "make gds")
    ex = magic.extract(gds, "DOM_OR2_frame", tmp_path / "magic")
    sch = tmp_path / "DOM_OR2_frame.cdl"
    sch.write_text(tile.frame_cdl("DOM_OR2"))
    assert P.xref(ex["lvs"], sch, "DOM_OR2_frame", tmp_path)["Z"] == "Z"
    bad = tmp_path / "bad.spice"
    move_gate.move_gate(ex["lvs"], bad, "DOM_OR2_frame", "A", "B")
    with pytest.raises(P.ParasiticsError, match="do not match"):
        P.xref(bad, sch, "DOM_OR2_frame", tmp_path)


# ------------------------------------------------------------------ the run's products
def products() -> dict:
    return json.loads(require_product(P.JSON, "make parasitics-ci").read_text())


def test_run_covers_every_cell_and_the_kit_inverter():
    now = products()
    assert sorted(now["cells"]) == sorted(P.report_cells())
    assert marked(now) == {c: P.dynamic_nodes(c) for c in P.report_cells()}
    assert coupling(now["kit"][P.KIT_INV], "A", "Y") == pytest.approx(0.07, abs=0.01)
    c = now["check"]
    assert c["whole"]["A"] == pytest.approx(now["cells"][c["cell"]]["nets"]["A"]["total"], rel=0.01)


def test_unmet_reads_the_run():
    g = next(g for g in unmet.load_goals(unmet.GOALS) if g.id == "leaf_dyn_wire")
    r = unmet.judge(g)
    assert not r.measured.startswith("not measured"), r.measured
    w, _where = P.worst_ratio(products(), before())
    assert r.met == (w <= 0.5)


# ------------------------------------------------------------------ committed against CI
def test_report_reproduces():
    ci = require_product(REGEN, "make parasitics-ci").read_text()
    bad = P.disagreements(ci, REPORT.read_text())
    assert not bad, "make parasitics-ci disagrees with reports/parasitics.md:\n" + "\n".join(bad[:20])


def moved(md: str, pick, change) -> tuple[str, float]:
    """md with the 'wire now' figure of the first node row whose value pick() accepts changed."""
    lines = md.splitlines()
    head = None
    for i, line in enumerate(lines):
        if line.startswith("| net |"):
            head = [c.strip() for c in line.strip("|").split("|")]
            continue
        cells_ = line.split("|")
        if head and line.startswith("| ") and not line.startswith("|---") and len(cells_) == len(head) + 2:
            k = head.index("wire now") + 1
            v = float(cells_[k])
            if pick(v):
                cells_[k] = f" {change(v):.4f} "
                lines[i] = "|".join(cells_)
                return "\n".join(lines), v
        elif not line.startswith("|"):
            head = None
    raise AssertionError("no node row found")


LARGE = (lambda v: v > 5.0)                                   # 2 % of it > 0.05 fF
SMALL = (lambda v: 0.5 < v < 1.5)                             # 0.05 fF > 2 % of it


@pytest.mark.parametrize("pick,change,ok", [
    (LARGE, lambda v: v * (1 + P.REL_TOL * 0.9), True),
    (LARGE, lambda v: v * (1 + P.REL_TOL * 1.1), False),
    (LARGE, lambda v: v * (1 - P.REL_TOL * 0.9), True),
    (LARGE, lambda v: v * (1 - P.REL_TOL * 1.1), False),
    (SMALL, lambda v: v + P.ABS_TOL_FF * 0.9, True),
    (SMALL, lambda v: v + P.ABS_TOL_FF * 1.1, False),
    (SMALL, lambda v: v - P.ABS_TOL_FF * 1.1, False),
])
def test_tolerance_edges(pick, change, ok):
    ref = REPORT.read_text()
    md, _v = moved(ref, pick, change)
    assert md != ref
    assert (not P.disagreements(md, ref)) == ok


def test_a_missing_node_row_is_caught():
    ref = REPORT.read_text()
    row = next(line for line in ref.splitlines() if line.startswith("| xGG |"))
    bad = P.disagreements(ref.replace(row + "\n", ""), ref)
    assert any("only in the committed report" in b for b in bad)


def test_report_states_its_tolerance():
    text = REPORT.read_text()
    assert f"within {P.REL_TOL:.0%} or {P.ABS_TOL_FF} fF (the larger)" in text
    m = re.search(r"Worst now / before: \*\*([\d.]+)\*\*", text)
    assert m, "no worst ratio in the committed report"


# ------------------------------------------------------------------ bad input
def test_unknown_cell_one_line(capsys, tmp_path):
    out, js = tmp_path / "p.md", tmp_path / "p.json"
    assert P.main(["nokit_cell", "--out", str(out), "--json", str(js)]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "unknown cell nokit_cell" in err
    assert P.main(["TAP", "--out", str(out), "--json", str(js)]) == 2
    assert not out.exists() and not js.exists()


def test_missing_frame_one_line_nothing_written(capsys, tmp_path):
    out, js = tmp_path / "p.md", tmp_path / "p.json"
    assert P.main(["INV_X1", "--gds-dir", str(tmp_path / "nogds"), "--out", str(out), "--json", str(js),
                   "-j", "1"]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "INV_X1_frame.gds missing: run `make gds` first" in err
    assert sorted(p.name for p in tmp_path.iterdir()) == []


def test_missing_before_one_line(capsys, tmp_path):
    assert P.main(["INV_X1", "--before", str(tmp_path / "none.json"), "--out", str(tmp_path / "p.md"),
                   "--json", str(tmp_path / "p.json")]) == 2
    assert "before file" in capsys.readouterr().err
    assert sorted(p.name for p in tmp_path.iterdir()) == []


def test_ratio_needs_every_leaf_and_a_before():
    now = {"leaves": ["LEV1_CD"], "cells": {}}
    with pytest.raises(P.ParasiticsError, match="leaf LEV1_CD not measured"):
        P.worst_ratio(now, before())
    now = {"leaves": ["LEV1_CD"], "cells": {"LEV1_CD": {"nets": {"nX": {"dynamic": True, "wire": 1.0}}}}}
    with pytest.raises(P.ParasiticsError, match="LEV1_CD nX: no wire C before"):
        P.worst_ratio(now, before())
