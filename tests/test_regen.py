"""Committed files against this run's regeneration (out/regen/, written by `make report
trees docs`; no target that CI runs writes a committed file).

- deterministic files (the trees' Verilog, reports/cells.md, docs/template.md and .png,
  reports/row_vs_kit.md) must be byte-equal to their regeneration (`make publish` copies them);
- reports/trees.md is written by `make trees-full` (20 random vectors, 20 Monte Carlo
  samples); CI's `make trees` runs the same benches on fewer vectors. Every run starts
  with the critical vector of Fig. 9 (Section 4) of *Design of high-speed low-power
  parallel-prefix adder trees in nanometer technologies*, so the worst carry of each
  (tree, netlist, corner) must agree within TREE_TOL; energy (a mean over a different vector set) and the Monte
  Carlo (another sample count) are not compared here.
Each comparison fails on a damaged copy (a wire of a Verilog file changed: the planted fault
tests/faults/reconnect_pin.py; a worst carry moved just past the tolerance) and passes just
inside it."""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from faults import reconnect_pin
from shapt import tree
from shapt.sim import bench

ROOT = Path(__file__).resolve().parents[1]
REGEN = ROOT / "out" / "regen"
TREE_TOL = 0.02         # worst carry, reduced CI run against the committed full run

EXACT = [f"views/verilog/{n}.v" for n in [*tree.VARIANTS, *tree.NEXT]] + \
        ["reports/cells.md", "docs/template.md", "docs/template.png", "reports/row_vs_kit.md"]


def regen(rel: str) -> Path:
    p = REGEN / rel
    if not p.is_file():
        pytest.fail(f"{p.relative_to(ROOT)} missing: run `make report trees docs` (part of `make test`)")
    return p


def differs(committed: bytes, regenerated: bytes) -> str:
    """'' when equal, else where they first differ (line number for text)."""
    if committed == regenerated:
        return ""
    a, b = committed.split(b"\n"), regenerated.split(b"\n")
    for k, (x, y) in enumerate(zip(a, b), 1):
        if x != y:
            return f"line {k}: committed {x[:80]!r}, regenerated {y[:80]!r}"
    return f"length: committed {len(a)} lines, regenerated {len(b)}"


@pytest.mark.parametrize("rel", EXACT)
def test_committed_equals_regeneration(rel):
    d = differs((ROOT / rel).read_bytes(), regen(rel).read_bytes())
    assert not d, f"{rel} differs from its regeneration (`make publish` after checking it): {d}"


def test_a_changed_wire_is_caught():
    text = (ROOT / "views/verilog/BK32_MIX.v").read_text()
    bad, _net = reconnect_pin.tree_wire_c4(text)
    assert bad != text
    assert differs(bad.encode(), regen("views/verilog/BK32_MIX.v").read_bytes())


# ------------------------------------------------------------------ trees.md
def worst_carries(md: str) -> dict[tuple[str, str, str], float]:
    """{(tree, netlist, corner): worst carry ps} of a trees report (the 32-bit table and the
    next-release table, whose runs are all extracted)."""
    out = {}
    for _head, row in bench.table_rows(md):
        if {"tree", "corner", "worst carry (ps)"} <= row.keys() and "(beside)" not in row["tree"]:
            # first table with the run (the FO4 section repeats the figure)
            out.setdefault((row["tree"], row.get("netlist", "extracted"), row["corner"]),
                           float(row["worst carry (ps)"]))
    return out


def tree_disagreements(ci_md: str, committed_md: str, tol: float = TREE_TOL) -> list[str]:
    ci, ref = worst_carries(ci_md), worst_carries(committed_md)
    bad = [f"{k}: not in the committed report" for k in ci if k not in ref]
    if not ci:
        bad.append("no worst-carry rows in the CI report")
    for k, v in ci.items():
        if k in ref and not (math.isfinite(v) and abs(v - ref[k]) <= tol * ref[k]):
            bad.append(f"{k}: {v:.0f} ps here, {ref[k]:.0f} ps committed (tolerance {tol:.0%})")
    return bad


def test_trees_report_reproduces():
    ci = regen("reports/trees.md").read_text()
    bad = tree_disagreements(ci, (ROOT / "reports/trees.md").read_text())
    assert not bad, "make trees disagrees with the committed reports/trees.md:\n" + "\n".join(bad)


def _moved(md: str, factor: float) -> str:
    """md with the first worst-carry figure of the 32-bit table times factor."""
    lines = md.splitlines()
    for i, line in enumerate(lines):
        cells = line.split("|")
        if len(cells) > 7 and cells[2].strip() in ("schematic", "extracted"):
            cells[6] = f" {float(cells[6]) * factor:.1f} "
            lines[i] = "|".join(cells)
            return "\n".join(lines)
    raise AssertionError("no worst-carry row found")


@pytest.mark.parametrize("factor,ok", [(1 + TREE_TOL * 0.9, True), (1 + TREE_TOL * 1.1, False),
                                       (1 - TREE_TOL * 0.9, True), (1 - TREE_TOL * 1.1, False)])
def test_trees_tolerance_edges(factor, ok):
    ref = (ROOT / "reports/trees.md").read_text()
    assert (not tree_disagreements(_moved(ref, factor), ref)) == ok


# ------------------------------------------------------------------ compare.md
COMPARE_TOL = 0.02      # the SHAPT adder's critical-vector delay, CI run against the full run


def adder_delays(md: str) -> dict[tuple[str, str, str], float]:
    """{(adder, corner, wiring): delay on the critical vector, ns} of a compare report."""
    out = {}
    for _head, row in bench.table_rows(md):
        if {"adder", "corner", "wiring", "delay, critical vector (ns)"} <= row.keys():
            out[(row["adder"], row["corner"], row["wiring"])] = float(row["delay, critical vector (ns)"])
    return out


def compare_disagreements(ci_md: str, committed_md: str, tol: float = COMPARE_TOL) -> list[str]:
    ci, ref = adder_delays(ci_md), adder_delays(committed_md)
    bad = [] if ci else ["no SHAPT adder rows in the CI report"]
    for k, v in ci.items():
        if k not in ref:
            bad.append(f"{k}: not in the committed report")
        elif not (math.isfinite(v) and abs(v - ref[k]) <= tol * ref[k]):
            bad.append(f"{k}: {v:.3f} ns here, {ref[k]:.3f} ns committed (tolerance {tol:.0%})")
    return bad


def test_compare_report_reproduces():
    ci = ROOT / "out/compare/compare_ci.md"
    if not ci.is_file():
        pytest.fail(f"{ci.relative_to(ROOT)} missing: run `make compare-ci` (part of `make test`)")
    bad = compare_disagreements(ci.read_text(), (ROOT / "reports/compare.md").read_text())
    assert not bad, "make compare-ci disagrees with the committed reports/compare.md:\n" + "\n".join(bad)


@pytest.mark.parametrize("factor,ok", [(1 + COMPARE_TOL * 0.9, True), (1 + COMPARE_TOL * 1.1, False),
                                       (1 - COMPARE_TOL * 0.9, True), (1 - COMPARE_TOL * 1.1, False)])
def test_compare_tolerance_edges(factor, ok):
    ref = (ROOT / "reports/compare.md").read_text()
    (k, v), = list(adder_delays(ref).items())[:1]
    row = next(line for line in ref.splitlines() if line.startswith(f"| {k[0]} | {k[1]} | {k[2]} |"))
    moved = ref.replace(row, row.replace(f"| {v:.3f} |", f"| {v * factor:.4f} |", 1), 1)
    assert moved != ref
    assert (not compare_disagreements(moved, ref)) == ok


# ------------------------------------------------------------------ rowcells.md
ROW_FACTS = ("- die:", "- merged GDS", "- kit LVS", "- row cells placed:")


def row_facts(md: str) -> list[str]:
    """The lines of a row-cell report that a rerun must repeat: the cell table (sizes,
    checks, Liberty delays) and the block's die, DRC, LVS, routing faults and placement
    (not its run times)."""
    keep = [line for line in md.splitlines() if line.startswith("| ") and " x 3.78 |" in line]
    keep += [line for line in md.splitlines() if line.startswith(ROW_FACTS)]
    keep += [line.split(";")[0] for line in md.splitlines() if line.startswith("- detailed route:")]
    return keep


def test_rowcells_report_reproduces():
    ci, ref = row_facts(regen("reports/rowcells.md").read_text()), row_facts((ROOT / "reports/rowcells.md").read_text())
    assert len(ref) >= 14, "the committed reports/rowcells.md lost its table or block facts"
    assert ci == ref, "make rowreport disagrees with the committed reports/rowcells.md:\n" + \
        "\n".join(f"here {a!r}\ncommitted {b!r}" for a, b in zip(ci, ref) if a != b)


def test_rowcells_changed_fact_is_caught():
    ref = (ROOT / "reports/rowcells.md").read_text()
    bad = ref.replace("| 0 | match / match |", "| 1 | match / match |", 1)
    assert bad != ref and row_facts(bad) != row_facts(ref)
