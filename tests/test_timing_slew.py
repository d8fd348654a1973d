"""The leaf timing tables of shapt.sim.timing (the specification §6.1): the tree slew and its source, the
driver that gives it, one table entry against an independent bench, the load axis, the CI
run's reduced table and the unmet list's JSON.

Needs out/timing/cells_timing.md and out/timing/leaf_rated.json (`make timing-ci`), the
committed reports/cells_timing.md (`make timing`) and tests/cases/tree_slew/ (`make
tree-slew`), ngspice and Magic (the extracted LEV2_DOM frame).
"""
import json
import re
from pathlib import Path

import numpy as np
import pytest
from conftest import require_product

from shapt import sizing, tree
from shapt.sim import bench, timing, tree_slew

ROOT = Path(__file__).resolve().parents[1]
SCRATCH = ROOT / "out" / "timing" / "test_slew"
LEAF_HEAD = "Leaf timing tables (every drive, 5 to 40 fF and its rated load, two input edges)"
SUMMARY_HEAD = "Slowest output at the rated load (tt)"
TOL = 0.02          # table entry against the independent bench (they agree within 0.1 %)
CELL = "LEV2_DOM"   # the cheapest footless leaf: the independent bench and the driver runs

pytestmark = pytest.mark.tools("ngspice", "magic")


def close(a: float, b: float, tol: float = TOL) -> bool:
    return abs(a - b) <= tol * max(abs(a), abs(b))


def leaf_rows(md: str, head: str = LEAF_HEAD) -> list[dict]:
    return [row for h, row in bench.table_rows(md) if h == head]


def ci_md() -> str:
    return require_product(timing.CI_REPORT, "make timing-ci").read_text()


def committed_md() -> str:
    return require_product(timing.REPORT, "make timing").read_text()


def num(x: str) -> float | None:
    return None if x == "-" else float(x)


# ------------------------------------------------------------------ the tree slew
@pytest.mark.parametrize("corner", sorted(timing.TREE_SLEW))
def test_tree_slew_is_the_committed_measurement(corner):
    """TREE_SLEW equals the largest 10-90 % rise of every footless-leaf data input net
    in the committed measurement of the extracted macro (`make tree-slew`)."""
    f = require_product(tree_slew.json_path(corner=corner), "make tree-slew")
    d = json.loads(f.read_text())
    nets = d["nets"]
    assert set(nets) == set(tree_slew.leaf_input_nets(tree.describe(d["tree"])))
    assert d["worst"]["slew_ps"] == max(x["slew_ps"] for x in nets.values())
    assert d["levels"] == [timing.SLEW_LO, timing.SLEW_HI]
    assert timing.TREE_SLEW[corner] * 1e12 == pytest.approx(d["worst"]["slew_ps"], abs=0.05)


def test_rise_10_90_of_a_ramp():
    """tree_slew's measure on a sampled linear ramp (0-100 % 1 ns): 0.8 ns."""
    t = list(np.linspace(0, 3e-9, 3001))
    v = [min(1.2, max(0.0, 1.2 * (x - 1e-9) / 1e-9)) for x in t]
    assert tree_slew.rise_10_90(t, v, 1.2, 0.5e-9, 3e-9) == pytest.approx(0.8e-9, rel=1e-6)
    assert tree_slew.rise_10_90(t, [0.0] * len(t), 1.2, 0, 3e-9) is None


# ------------------------------------------------------------------ the slew gate
@pytest.mark.parametrize("factor,ok", [(1.099, True), (0.901, True), (1.101, False), (0.899, False)])
def test_check_slew_band(factor, ok):
    s = timing.TREE_SLEW["tt"]
    if ok:
        assert timing.check_slew(factor * s, s) == factor * s
    else:
        with pytest.raises(bench.SimError, match="off, limit 10 %"):
            timing.check_slew(factor * s, s)


def _worst(md: str, cell: str, edge: str) -> dict:
    """The CI report's row of ``cell``'s slowest output at tt, rated load, ``edge``."""
    rows = [r for r in leaf_rows(md) if r["cell"] == cell and r["corner"] == "tt"
            and r["load"].endswith("(rated)") and r["input edge"] == timing._edge_text(edge)
            and r["delay [ps]"] != "-"]
    assert rows, f"no measured tt rated {edge} row of {cell} in the report"
    return max(rows, key=lambda r: float(r["delay [ps]"]))


def _vector(row: dict) -> dict:
    return {k: int(v) for k, v in (x.split("=") for x in row["worst vector"].split())}


def _pin_slew(t, v, vdd, t0) -> float:
    """10-90 % rise of a sampled waveform's first rise after t0 (the test's own interpolation)."""
    t, v = np.asarray(t), np.asarray(v)
    m = t > t0
    t, v = t[m], v[m]
    top = int(np.argmax(v >= 0.999 * vdd))          # the rise ends here; v rises monotonically before
    level = lambda f: float(np.interp(f * vdd, v[:top + 1], t[:top + 1]))
    return level(timing.SLEW_HI) - level(timing.SLEW_LO)


def _run_tree_edge(tag: str, vec: dict):
    zero = {p: 0 for p in vec}
    return timing.run_domino(CELL, "tt", timing.leaf_rated_load(CELL), [zero, vec],
                             slew=timing.TREE_SLEW["tt"], workdir=SCRATCH / tag)


def test_driver_gives_the_tree_slew_at_the_pin():
    """The bench's tree edge, read back at each 1-input pin of the cell from the written
    waveforms, has the stated 10-90 % rise within SLEW_TOL."""
    vec = _vector(_worst(ci_md(), CELL, timing.TREE))
    r = _run_tree_edge("pin", vec)
    names, cols = bench.read_wrdata(r.workdir / "dom.dat")
    col = dict(zip(names, cols))
    period = timing.slew_period(timing.TREE_SLEW["tt"])
    for p in (p for p, b in vec.items() if b):
        s = _pin_slew(cols[0], col[f"v(n_{p.lower()})"], bench.corner("tt").vdd, period + timing.T_PRE)
        assert abs(s / timing.TREE_SLEW["tt"] - 1) <= timing.SLEW_TOL, (p, s)
        assert s == pytest.approx(r.edge[1], rel=1e-3)


@pytest.mark.parametrize("factor,ok", [(1.09, True), (1.11, False)])
def test_driver_just_past_the_slew_fails(monkeypatch, factor, ok):
    """A bench whose edge is `factor` x the asked slew: 9 % passes, 11 % stops the run."""
    vec = _vector(_worst(ci_md(), CELL, timing.TREE))
    edge = timing.tree_edge
    monkeypatch.setattr(timing, "tree_edge", lambda n, period, slew, vdd, tpre=timing.T_PRE:
                        edge(n, period, factor * slew, vdd, tpre))
    if ok:
        r = _run_tree_edge(f"x{factor}", vec)
        assert r.edge[1] == pytest.approx(factor * timing.TREE_SLEW["tt"], rel=1e-3)
    else:
        with pytest.raises(bench.SimError, match="tree edge: 10-90 %"):
            _run_tree_edge(f"x{factor}", vec)


def test_tree_edge_step():
    """The tree-edge bench on ngspice's own step control: LEV2_DOM's rated tree-slew vector at
    RELTOL and at RELTOL / 2 (the leaf table's cycle) agree within bench.STEP_TOL."""
    vec = _vector(_worst(ci_md(), CELL, timing.TREE))
    tpre, period = timing.leaf_cycle(timing.TREE_SLEW["tt"])
    d = {}
    for key, rt in (("h", timing.RELTOL), ("half", timing.RELTOL / 2)):
        r = timing.run_domino(CELL, "tt", timing.leaf_rated_load(CELL), [{p: 0 for p in vec}, vec],
                              slew=timing.TREE_SLEW["tt"], tpre=tpre, period=period,
                              workdir=SCRATCH / f"step-{key}", options=timing.options(rt))
        d[key] = {o: x for o, x in r.delay[1].items() if x is not None}
    assert d["h"] and set(d["h"]) == set(d["half"])
    for o in d["h"]:
        assert bench.step_converged(d["h"][o], d["half"][o]), (o, d["h"][o], d["half"][o])


def test_footed_leaf_takes_no_tree_edge():
    with pytest.raises(bench.SimError, match="no tree input edge"):
        timing.characterize("LEV1_CD", "tt", 5e-15, input_edge=timing.TREE, ref=object())


# ------------------------------------------------------------------ an independent bench
def independent_delay(vec: dict, load: float, slew: float, tag: str) -> float:
    """LEV2_DOM's extracted frame alone: an ideal 100 ps clock, one precharge-evaluate cycle
    with every input low, then precharge and ``vec`` with its 1-inputs on one linear ramp
    (10-90 % = slew) from 300 ps after the clock edge; .meas from the inputs' 0.6 V to the
    slowest output's 0.6 V.  Nothing of shapt.sim.timing but the extracted netlist."""
    pex = timing.pex_netlist(CELL)
    vdd = bench.corner("tt").vdd
    pins = re.search(rf"^\.subckt {CELL}_frame (.*)$", pex.read_text(), re.M).group(1).split()
    t_clk, t_in, ramp = 4e-9, 4.3e-9, slew / 0.8
    node = {"VSS": "0", "VDD": "vdd", "clk": "clk", "GGP": "ggp", "GGG": "ggg"}
    node.update({p: ("in" if b else "0") for p, b in vec.items()})
    deck = ["* independent LEV2_DOM bench", ".lib cornerMOSlv.lib mos_tt", ".temp 27",
            ".option method=gear reltol=1e-6 num_threads=1", f".include {pex}", f"Vdd vdd 0 {vdd}",
            f"Vclk clk 0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 {t_clk} 0 {t_clk + 0.1e-9} {vdd})",
            f"Vin in 0 PWL(0 0 {t_in} 0 {t_in + ramp} {vdd})",
            f"Cl1 ggp 0 {load}", f"Cl2 ggg 0 {load}",
            "Xc " + " ".join(node[p] for p in pins) + f" {CELL}_frame",
            ".control", "tran 10p 9n 0 20p",
            f"meas tran dp trig v(in) val={vdd / 2} rise=1 targ v(ggp) val={vdd / 2} rise=1",
            f"meas tran dg trig v(in) val={vdd / 2} rise=1 targ v(ggg) val={vdd / 2} rise=1",
            "quit", ".endc", ".end", ""]
    log = bench.run_ngspice("\n".join(deck), SCRATCH / tag, "indep.sp", timeout=600)
    got = dict(re.findall(r"^\s*(dp|dg)\s*=\s*([-+0-9.eE]+)", log, re.M))
    assert got, f"no .meas result in {SCRATCH / tag}"
    return max(float(x) for x in got.values())


def test_table_entry_against_an_independent_bench():
    """LEV2_DOM's slowest output at tt, its rated load, the tree slew, as the CI run's table
    gives it, against the independent bench on the same vector: within TOL; the same bench
    is far from twice or half the entry and from the entry of the other input edge."""
    md = ci_md()
    row = _worst(md, CELL, timing.TREE)
    table = float(row["delay [ps]"]) * 1e-12
    load = sizing.rated_load_ff(CELL) * 1e-15
    ind = independent_delay(_vector(row), load, timing.TREE_SLEW["tt"], "indep")
    assert close(table, ind), f"table {table * 1e12:.1f} ps, independent bench {ind * 1e12:.1f} ps"
    fast = float(_worst(md, CELL, timing.FAST)["delay [ps]"]) * 1e-12
    for wrong in (2 * table, table / 2, fast):
        assert not close(wrong, ind), f"{wrong * 1e12:.1f} ps would pass against {ind * 1e12:.1f} ps"


@pytest.mark.parametrize("b,ok", [(101.9, True), (98.1, True), (102.1, False), (97.9, False)])
def test_close_band(b, ok):
    assert close(100.0, b) == ok


# ------------------------------------------------------------------ the load axis
def load_breaks(points: list[tuple[float, float]]) -> list[str]:
    """Where a delay does not grow with the load (points (load, delay))."""
    pts = sorted(points)
    return [f"{a[0]:g} -> {b[0]:g}: {a[1]:g} -> {b[1]:g}" for a, b in zip(pts, pts[1:]) if not b[1] > a[1]]


@pytest.mark.parametrize("last,ok", [(100.1, True), (100.0, False), (99.9, False)])
def test_load_breaks_band(last, ok):
    assert (load_breaks([(5, 90.0), (10, 100.0), (20, last)]) == []) == ok


def _load_ff(text: str) -> float:
    return float(text.split()[0])


def test_committed_table_is_complete_and_monotonic_in_load():
    """Every row of the full plan is measured in the committed report, and each output's
    delay grows with the load at every corner and input edge."""
    rows = leaf_rows(committed_md())
    want = {(c, o, cor, f"{ld * 1e15:g}", timing._edge_text(e)) for c in timing.LEAVES
            for o in timing.model.CELL_MODEL[timing.leaf_name(c)][2] for cor in ("tt", "ss")
            for ld in timing.leaf_loads(c) for e in timing.edges(c)}
    got = {(r["cell"], r["output"], r["corner"], r["load"].split()[0], r["input edge"]) for r in rows
           if r["delay [ps]"] != "-"}
    assert got == want, f"missing {sorted(want - got)[:5]}, extra {sorted(got - want)[:5]}"
    curves: dict = {}
    for r in rows:
        curves.setdefault((r["cell"], r["output"], r["corner"], r["input edge"]), []).append(
            (_load_ff(r["load"]), float(r["delay [ps]"])))
    bad = {k: b for k, v in curves.items() if (b := load_breaks(v))}
    assert not bad, bad


# ------------------------------------------------------------------ the CI run
def test_ci_run_measures_every_rated_row():
    """`make timing-ci` measures each leaf drive's tt rows at its rated load (every output,
    each input edge) and its tree edge is within SLEW_TOL of TREE_SLEW."""
    rows = leaf_rows(ci_md())
    for c in timing.LEAVES:
        for o in timing.model.CELL_MODEL[timing.leaf_name(c)][2]:
            for e in timing.edges(c):
                r = [x for x in rows if (x["cell"], x["output"], x["corner"], x["input edge"]) ==
                     (c, o, "tt", timing._edge_text(e)) and x["load"].endswith("(rated)")]
                assert len(r) == 1 and num(r[0]["delay [ps]"]) is not None, (c, o, e)
                if e == timing.TREE:
                    assert abs(float(r[0]["edge 10-90 [ps]"]) * 1e-12 / timing.TREE_SLEW["tt"] - 1) <= timing.SLEW_TOL


def test_leaf_json_is_the_ci_reports_summary():
    """out/timing/leaf_rated.json (the unmet list's figure) holds each leaf drive's slowest
    output as the CI report's summary prints it, at the tree edge (footless) or the clock's."""
    d = json.loads(require_product(timing.LEAF_JSON, "make timing-ci").read_text())
    assert d["corner"] == "tt" and set(d["cells"]) == set(timing.LEAVES)
    summary = leaf_rows(ci_md(), SUMMARY_HEAD)
    for c, x in d["cells"].items():
        e = timing.rated_edge(c)
        r = next(r for r in summary if r["cell"] == c and r["input edge"] == timing._edge_text(e))
        assert (x["output"], x["delay_ps"], x["input_edge"]) == (r["slowest output"], float(r["delay [ps]"]), e)
        assert x["load_ff"] == pytest.approx(sizing.rated_load_ff(c), abs=1e-3)


def test_agree_on_the_leaf_table():
    """A leaf row the CI run prints with '-' is not compared; a row it does not print and a
    measured number 5 % off are flagged."""
    committed = committed_md()
    row = next(l for l in committed.splitlines()
               if l.startswith("| LEV3_CD | c16 | tt |") and "(rated)" in l and "tree slew" in l)
    cells = row.split("|")
    assert timing.agree(committed, committed) == []
    dashed = committed.replace(row, "|".join(cells[:6] + [" - "] * 4 + [""]), 1)
    assert timing.agree(dashed, committed) == []
    assert any("row missing" in d for d in timing.agree(committed.replace(row + "\n", "", 1), committed))
    cells[7] = f" {float(cells[7]) * 1.05:.1f} "
    assert any("delay [ps]" in d for d in timing.agree(committed.replace(row, "|".join(cells), 1), committed))
