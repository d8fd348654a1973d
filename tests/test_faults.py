"""The planted faults (tests/faults; docs/spec.md §7).

(a) The registry: tests/faults.FAULTS is a literal, ordered tuple of names, each the name
    of one module of the package and every module in it; each module's docstring starts
    ``Deliberate test bug: <name>.`` and names every design kind it applies to; each kind
    names the tests that plant the fault there, and those tests exist and plant it through
    the package.  The marker writer puts the format's own comment first (CDL / SPICE
    ``*``, Verilog ``//``, LEF ``#``, Liberty ``/* */``, Python ``#``) and refuses a suffix
    it does not know (GDS among them: GDS has no comment).  Nothing in shapt/ can plant a
    fault.
(b) The generic faults in the kinds no other test file plants them in (``CASES``): each
    damages the LVS reference of a product that `make test` built (the two-row frame
    LEV1_CD_X4_frame, the tree macro BK32_MIX, the routed row block, the compare block) in a
    copy written with the marker under out/faults/lvs/<fault>/<kind>/, and the kit LVS of the
    product's GDS against it must not match; the clean reference, the one `make lvs` / `make
    rowblock` / `make compare-ci-run` compared, matched (out/results/lvs/TOP.json,
    out/rowblock/result.json, out/compare/block/result.json, not older than the GDS and the
    reference).  A missing product fails.  The (fault, kind) pairs that fit and are not run
    would be faults.NOT_RUN, each with its reason (none now).
"""
from __future__ import annotations

import ast
import json
import pkgutil
import re
from dataclasses import dataclass
from pathlib import Path

import pytest
from conftest import ROOT, require_product

import faults
from faults import (ADDER, FRAME2, MACRO, ROWBLOCK, cell_swap, device_width, keeper_removed, move_gate,
                    net_swap)

OUT = ROOT / "out"
GENERIC = "tests/test_faults.py::test_lvs_catches_a_damaged_reference"


# ------------------------------------------------------------------ (a) the registry
def test_the_list_is_literal_ordered_and_unique():
    """FAULTS is written out (a tuple of string literals), not globbed or computed."""
    tree = ast.parse((ROOT / "tests" / "faults" / "__init__.py").read_text())
    node = next(n for n in tree.body if isinstance(n, ast.Assign)
                and any(isinstance(t, ast.Name) and t.id == "FAULTS" for t in n.targets))
    assert isinstance(node.value, ast.Tuple)
    assert all(isinstance(e, ast.Constant) and isinstance(e.value, str) for e in node.value.elts)
    assert tuple(e.value for e in node.value.elts) == faults.FAULTS
    assert len(set(faults.FAULTS)) == len(faults.FAULTS)


def test_every_module_is_in_the_list_and_back():
    present = {m.name for m in pkgutil.iter_modules(faults.__path__)}
    assert present == set(faults.FAULTS), (sorted(present - set(faults.FAULTS)),
                                           sorted(set(faults.FAULTS) - present))


@pytest.mark.parametrize("name", faults.FAULTS)
def test_a_fault_says_what_it_is(name):
    m = faults.module(name)
    doc = m.__doc__ or ""
    assert doc.splitlines()[0] == f"Deliberate test bug: {name}.", doc.splitlines()[:1]
    assert m.NAME == name
    assert m.KINDS and set(m.KINDS) <= set(faults.KINDS), m.KINDS
    for kind in m.KINDS:
        assert kind.lower() in doc.lower(), f"{name}: kind {kind!r} not in its docstring"
    for tests in m.KINDS.values():
        for t in tests:
            assert t.split("::")[0] in doc, f"{name}: {t} not named in its docstring"


@pytest.mark.parametrize("name", faults.FAULTS)
def test_each_kind_names_tests_that_plant_it(name):
    """Every test a fault names exists, and its file imports the fault's module."""
    m = faults.module(name)
    for kind, tests in m.KINDS.items():
        assert tests, (name, kind)
        for t in tests:
            path, func = t.split("::")
            src = (ROOT / path).read_text()
            assert re.search(rf"^def {func}\(", src, re.M), f"{t} not found"
            imports = [n for n in ast.walk(ast.parse(src)) if isinstance(n, ast.ImportFrom) and n.module == "faults"]
            assert any(a.name == name for n in imports for a in n.names), f"{path} does not import faults.{name}"
            if t == GENERIC:
                assert (name, kind) in {(c.fault, c.kind) for c in CASES}, (name, kind)


def test_pairs_not_run_are_declared_nowhere():
    """A pair in NOT_RUN is a generic fault's kind that no test plants: none declares it."""
    for (name, kind), why in faults.NOT_RUN.items():
        assert name in faults.FAULTS and kind in faults.KINDS and why, (name, kind)
        assert kind not in faults.module(name).KINDS, (name, kind)


def test_every_generic_case_is_declared_by_its_fault():
    for c in CASES:
        assert GENERIC in faults.module(c.fault).KINDS.get(c.kind, []), (c.fault, c.kind)
    assert len({(c.fault, c.kind) for c in CASES}) == len(CASES)


@pytest.mark.parametrize("suffix, first", [
    (".cdl", "* DELIBERATE TEST BUG: net_swap: a <-> b"),
    (".spice", "* DELIBERATE TEST BUG: net_swap: a <-> b"),
    (".sp", "* DELIBERATE TEST BUG: net_swap: a <-> b"),
    (".cir", "* DELIBERATE TEST BUG: net_swap: a <-> b"),
    (".v", "// DELIBERATE TEST BUG: net_swap: a <-> b"),
    (".lef", "# DELIBERATE TEST BUG: net_swap: a <-> b"),
    (".lib", "/* DELIBERATE TEST BUG: net_swap: a <-> b */"),
    (".py", "# DELIBERATE TEST BUG: net_swap: a <-> b"),
])
def test_marker_in_the_formats_comment(tmp_path, suffix, first):
    p = faults.write(tmp_path / "sub" / f"copy{suffix}", "body\n", "net_swap", "a <-> b")
    assert p.read_text() == first + "\nbody\n"
    assert faults.is_marked(p)
    plain = tmp_path / f"plain{suffix}"
    plain.write_text("body\n")
    assert not faults.is_marked(plain)


@pytest.mark.parametrize("suffix", [".gds", ".txt", ".json", ".md", ""])
def test_marker_refuses_an_unknown_suffix(tmp_path, suffix):
    p = tmp_path / f"copy{suffix}"
    with pytest.raises(faults.FaultError, match="no comment syntax"):
        faults.write(p, "body\n", "net_swap", "a <-> b")
    assert not p.exists()


def test_marker_refuses_an_unknown_fault_or_a_broken_line(tmp_path):
    with pytest.raises(faults.FaultError, match="no planted fault"):
        faults.write(tmp_path / "x.cdl", "body\n", "nokit_fault", "a")
    with pytest.raises(faults.FaultError, match="one line"):
        faults.write(tmp_path / "x.cdl", "body\n", "net_swap", "a\nb")
    with pytest.raises(faults.FaultError, match="one line"):
        faults.write(tmp_path / "x.lib", "body\n", "net_swap", "a */ b")
    assert not list(tmp_path.iterdir())


@pytest.mark.tools("iverilog")
def test_tool_outputs_of_a_damaged_copy_are_marked_once(tmp_path):
    """mark_outputs puts the marker first in the netlists a tool wrote from a damaged copy
    (Magic's .spice, the adapted .cdl), once, and leaves other files alone."""
    (tmp_path / "extract").mkdir()
    a = tmp_path / "extract" / "X_frame_pex.spice"
    a.write_text("* NGSPICE file created from X_frame.ext\n.subckt X_frame A Y\n.ends\n")
    b = tmp_path / "X.cdl"
    b.write_text(".SUBCKT X A Y\n.ENDS\n")
    log = tmp_path / "magic.log"
    log.write_text("done\n")
    assert faults.mark_outputs(tmp_path, "net_swap", "extracted from a damaged GDS") == [b, a]
    assert faults.is_marked(a) and faults.is_marked(b) and log.read_text() == "done\n"
    assert a.read_text().splitlines()[1] == "* NGSPICE file created from X_frame.ext"
    assert faults.mark_outputs(tmp_path, "net_swap", "again") == []


def test_marked_verilog_still_compiles(tmp_path):
    """The Verilog marker is a comment to the tool: a marked copy of the cells compiles."""
    import subprocess
    src = ROOT / "views" / "verilog" / "shapt_cells.v"
    p = faults.write(tmp_path / "cells.v", src.read_text(), "verilog_model", "an unchanged copy")
    r = subprocess.run(["iverilog", "-Wall", "-o", "/dev/null", str(p)], capture_output=True, text=True)
    assert r.returncode == 0 and not (r.stdout + r.stderr).strip(), r.stdout + r.stderr


@pytest.mark.tools("sta")
def test_marked_liberty_still_reads(tmp_path):
    """The Liberty marker is a comment to OpenSTA: a marked copy of a row Liberty file reads."""
    import subprocess
    from shapt.views import liberty as lib
    p = faults.write(tmp_path / "row.lib", lib.lib_path("tt").read_text(), "liberty_value", "an unchanged copy")
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {p}\nputs \"cells [llength [get_lib_cells */*]]\"\nexit\n")
    r = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and not re.search(r"^(Error|Warning)", out, re.M), out[-2000:]
    assert re.search(r"^cells [1-9]\d*$", out, re.M), out[-2000:]


def test_nothing_in_shapt_can_plant_a_fault():
    """No keeper switch, no --no-keeper flag, no damage helper in the product's code."""
    pat = re.compile(r"no-keeper|no_keeper|keepers\s*[:=]\s*(bool|False)|"
                     r"def (remove_keepers|scale_devices|move_gate|swap_cell)\b")
    hits = [f"{p.relative_to(ROOT)}:{k}: {ln.strip()}" for p in sorted((ROOT / "shapt").rglob("*.py"))
            for k, ln in enumerate(p.read_text().splitlines(), 1) if pat.search(ln)]
    assert not hits, hits


# ------------------------------------------------------------------ (b) generic faults by kind
@dataclass(frozen=True)
class Case:
    fault: str
    kind: str
    top: str
    what: str
    damage: object      # the clean reference text (a row block: its top netlist) -> damaged reference


def _macro_leaf_swapped(_text: str) -> str:
    from shapt import macro, tree
    return macro.flat_schematic(cell_swap.swap_tree_leaf(tree.describe("BK32_MIX"), "L3_lo", "LEV3_DOM"))


def _rowblock(top_text: str) -> str:
    from shapt import rowblock
    return rowblock.lvs_reference(top_text)


def _csel4_pins() -> list[str]:
    from shapt import rowblock
    return rowblock.row_subckts()["CSEL4"][0]


CASES = [
    Case("net_swap", FRAME2, "LEV1_CD_X4_frame", "a0 <-> a3 on the device lines",
         lambda t: net_swap.swap_on_devices(t, "a0", "a3")),
    Case("move_gate", FRAME2, "LEV1_CD_X4_frame", "the first device on a0: gate a0 -> b0",
         lambda t: move_gate.first_gate_moved(t, "LEV1_CD_X4_frame", "a0", "b0")[0]),
    Case("device_width", FRAME2, "LEV1_CD_X4_frame", "the first device on a0 at half width",
         lambda t: device_width.scale_first(t, 0.5, gate="a0")),
    Case("net_swap", MACRO, "BK32_MIX", "c8 <-> c12 in the body, ports kept",
         lambda t: net_swap.swap_in_body(t, "BK32_MIX", "c8", "c12")),
    Case("move_gate", MACRO, "BK32_MIX", "the first device on a1: gate a1 -> b1",
         lambda t: move_gate.first_gate_moved(t, "BK32_MIX", "a1", "b1")[0]),
    Case("device_width", MACRO, "BK32_MIX", "the first device on a1 at half width",
         lambda t: device_width.scale_first(t, 0.5, gate="a1")),
    Case("cell_swap", MACRO, "BK32_MIX", "leaf L3_lo LEV3_CD made LEV3_DOM", _macro_leaf_swapped),
    Case("keeper_removed", MACRO, "BK32_MIX", "the keepers of the ck0 row removed",
         lambda t: keeper_removed.remove_keepers(t, "BK32_MIX", clock="ck0")[0]),
    Case("net_swap", ROWBLOCK, "rowblock", "the first CSEL4's p1 and g1 nets exchanged",
         lambda t: _rowblock(net_swap.swap_instance_nets(t, "CSEL4", _csel4_pins(), "p1", "g1"))),
    Case("device_width", ROWBLOCK, "rowblock", "the first full adder's MNC1 at half width",
         lambda t: device_width.scale_first(_rowblock(t), 0.5, device="MNC1_rip_0__u_fa")),
    Case("cell_swap", ROWBLOCK, "rowblock", "the first XOR2_X1 made XOR2_X2",
         lambda t: _rowblock(cell_swap.swap_cdl_instance(t, "XOR2_X1", "XOR2_X2"))),
    Case("move_gate", ADDER, "compare", "the first device on u_shapt.c12: gate -> u_shapt.c16",
         lambda t: move_gate.first_gate_moved(t, "compare", "u_shapt.c12", "u_shapt.c16")[0]),
    Case("device_width", ADDER, "compare", "the first device on u_shapt.c12 at half width",
         lambda t: device_width.scale_first(t, 0.5, gate="u_shapt.c12")),
    Case("keeper_removed", ADDER, "compare", "the keepers of BK32_MIX's ck0 row removed",
         lambda t: keeper_removed.remove_keepers(t, "BK32_MIX", clock="ck0")[0]),
]


def _newer(result: Path, *inputs: Path) -> None:
    for p in inputs:
        assert result.stat().st_mtime >= p.stat().st_mtime, f"{result} is older than {p}: run `make test` again"


def _product(c: Case) -> tuple[Path, str, str]:
    """(GDS, clean LVS reference text, the text the damage starts from) of the case's product,
    after checking that the clean reference matched in `make lvs` / `make rowblock`."""
    if c.kind == ROWBLOCK:
        from shapt import rowblock
        base = OUT / "rowblock" / "results" / "ihp-sg13g2" / "rowblock" / "base"
        gds = require_product(base / "6_final.gds", "make rowblock")
        top = require_product(base / "6_final.cdl", "make rowblock")
        ref = require_product(OUT / "rowblock" / "rowblock_lvs.cdl", "make rowblock")
        res = require_product(OUT / "rowblock" / "result.json", "make rowblock")
        assert json.loads(res.read_text())["lvs_match"] is True, "the clean row block does not match"
        _newer(res, gds, ref)
        clean = rowblock.lvs_reference(top.read_text()) + "\n" + rowblock.kit_cdl().read_text()
        assert ref.read_text() == clean, "out/rowblock/rowblock_lvs.cdl is not the reference made from 6_final.cdl"
        return gds, clean, top.read_text()
    if c.kind == ADDER:
        from shapt.compare import block
        gds = require_product(block.results_dir() / "6_final.gds", "make compare-ci-run")
        ref = require_product(block.OUT / "lvs_ref.cdl", "make compare-ci-run")
        res = require_product(block.OUT / "result.json", "make compare-ci-run")
        assert json.loads(res.read_text())["lvs_match"] is True, "the clean compare block does not match"
        _newer(res, gds, ref)
        clean = (block.OUT / "in" / "lvs_masters.cdl").read_text() + "\n" + block.flatten_cells(
            (block.results_dir() / "6_final.cdl").read_text(),
            json.loads((block.OUT / "in" / "flat_cells.json").read_text()))
        assert ref.read_text() == clean, f"{ref} is not the reference made from 6_final.cdl"
        return gds, clean, clean
    gds = require_product(OUT / "gds" / f"{c.top}.gds", "make gds")
    name = f"{c.top}.lvs.cdl" if c.kind == MACRO else f"{c.top}.cdl"
    ref = require_product(OUT / "cdl" / name, "make gds")
    res = require_product(OUT / "results" / "lvs" / f"{c.top}.json", "make lvs")
    assert json.loads(res.read_text())["klayout"] is True, f"the clean {c.top} does not match"
    _newer(res, gds, ref)
    text = ref.read_text()
    if c.kind == MACRO:
        from shapt import macro, tree
        assert macro.flat_schematic(tree.describe(c.top)) == text, f"{ref} is not the tree's flat schematic"
    return gds, text, text


def _slug(kind: str) -> str:
    return re.sub(r"\W+", "_", kind)


@pytest.mark.parametrize("c", CASES, ids=lambda c: f"{c.fault}-{_slug(c.kind)}")
def test_lvs_catches_a_damaged_reference(c):
    from shapt.verify import lvs
    gds, clean, start = _product(c)
    bad = c.damage(start)
    if c.kind == ROWBLOCK:
        from shapt import rowblock
        bad += "\n" + rowblock.kit_cdl().read_text()
    assert bad != clean
    d = OUT / "faults" / "lvs" / c.fault / _slug(c.kind)
    ref = faults.write(d / f"{c.top}.cdl", bad, c.fault, f"{c.top} LVS reference, {c.what}")
    r = lvs.run(gds, ref, c.top, d / "lvs")
    assert not r.match, f"{c.fault} in the {c.kind} ({c.what}) not caught by the kit LVS"
