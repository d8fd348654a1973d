"""Row cells (issue 6): XOR2_X1/X2, CSEL4, FA_X1/X2 beside INV_X*, CLKBUF, TAP.

- models against integer arithmetic;
- LEF (views/lef/shapt_row.lef) and Liberty (views/lib/shapt_row_*.lib) equal
  their regeneration from source, a date line excepted;
- LEF structure, and every LEF pin shape lies on the pin's metal in the layout
  (a pin moved off its shape is caught);
- one Liberty arc per cell re-simulated by an independent one-copy ngspice deck
  lands within 10 % of its table (a halved delay is caught);
- OpenSTA reads every Liberty file and reports a path through each cell;
- no cell equals a kit sg13g2_stdcell cell of its width (KLayout XOR of Activ,
  GatPoly, Metal1);
- shapt_row.v compiles clean (its per-vector check is tests/test_verilog.py).
DRC/LVS of the frames and the array are tests/test_checks.py (every CELLS entry);
pre- and post-layout function checks are test_func_prelayout.py / test_post.py.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

import pytest

from shapt import cells, model
from shapt.views import lef as lefmod
from shapt.views import liberty as lib
from shapt.views import rowcheck

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "views" / "lef" / "shapt_row.lef"
REGEN = ROOT / "out" / "row" / "regen"
SIM_CELLS = [c for c in cells.ROW_CELLS if c != "TAP"]
NEW_CELLS = ["XOR2_X1", "XOR2_X2", "CSEL4", "FA_X1", "FA_X2"]


# ------------------------------------------------------------------ models
def test_models_against_arithmetic():
    for a in (0, 1):
        for b in (0, 1):
            assert model.evaluate("XOR2_X1", {"A": a, "B": b}) == {"Y": (a + b) % 2}
            for c in (0, 1):
                t = a + b + c
                assert model.evaluate("FA_X2", {"A": a, "B": b, "CI": c}) == {"S": t & 1, "CO": t >> 1}
    for a in range(16):
        for b in range(16):
            for cin in (0, 1):
                p, g = a ^ b, a & b
                v = {f"p{i}": (p >> i) & 1 for i in range(4)}
                v.update({f"g{i}": (g >> i) & 1 for i in range(3)})
                v["cin"] = cin
                s = (a + b + cin) & 15
                assert model.evaluate("CSEL4", v) == {f"s{i}": (s >> i) & 1 for i in range(4)}, (a, b, cin)


def test_liberty_functions_match_model():
    """The Liberty function strings evaluate to the model on every vector."""
    def ev(expr, v):
        py = expr.replace("!", " not ").replace("*", " and ").replace("+", " or ").replace("^", " != ")
        for k in sorted(v, key=len, reverse=True):
            py = re.sub(rf"\b{k}\b", str(bool(v[k])), py)
        return int(bool(eval(py)))
    for cell, fs in lib.FUNCTIONS.items():
        _fn, ins, outs = model.CELL_MODEL[cell]
        for k in range(1 << len(ins)):
            v = {p: (k >> i) & 1 for i, p in enumerate(ins)}
            exp = model.evaluate(cell, v)
            # '^' chains: evaluate left to right as xor
            for o in outs:
                e = fs[o]
                if e.count("^") > 1:
                    got = 0
                    for term in e.strip("()").split("^"):
                        got ^= ev(term, v)
                else:
                    got = ev(e, v)
                assert got == exp[o], (cell, o, v)


def test_row_cells_registered():
    for n in cells.ROW_CELLS:
        assert n in cells.CELLS
        assert cells.cdl_path(n).is_file()
    for n in NEW_CELLS:
        assert n in model.ROW_MODEL


# ------------------------------------------------------------------ LEF
@lru_cache(maxsize=None)
def lef_regenerated() -> str:
    return lefmod.lef_text()


def test_lef_committed_equals_regenerated():
    d = rowcheck.diff_ignoring_date(LEF.read_text(), lef_regenerated())
    assert not d, "views/lef/shapt_row.lef differs from `make rowviews`:\n" + "\n".join(d)


def test_lef_structure():
    m = rowcheck.parse_lef(LEF.read_text())
    assert set(m) == set(cells.ROW_CELLS)
    for n, mac in m.items():
        assert mac["class"] == ("CORE WELLTAP" if n == "TAP" else "CORE"), n
        assert mac["site"] == "CoreSite" and mac["symmetry"] == "X Y", n
        assert set(mac["pins"]) >= {"VDD", "VSS"}
        if n == "TAP":
            continue
        _fn, ins, outs = model.CELL_MODEL[n]
        assert set(mac["pins"]) == set(ins + outs + ["VDD", "VSS"]), n
        for p in ins + outs:
            assert mac["pins"][p].get("Metal1") and mac["pins"][p].get("Metal2"), (n, p)
        if n in NEW_CELLS or n == "CLKBUF":      # cells with inner nets carry obstructions
            assert mac["obs"].get("Metal1") and mac["obs"].get("Metal2"), n


def test_lef_pins_on_layout():
    assert rowcheck.lef_pins_on_layout(LEF.read_text()) == []


def test_lef_pin_moved_off_its_shape_is_caught():
    text = LEF.read_text()
    a = text.index("MACRO XOR2_X1")
    b = text.index("PIN A", a)
    m = re.compile(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;").search(text, b)
    x0, y0, x1, y1 = (float(v) for v in m.groups())
    moved = f"RECT {x0 + 1.0:g} {y0:g} {x1 + 1.0:g} {y1:g} ;"
    bad = text[:m.start()] + moved + text[m.end():]
    probs = rowcheck.lef_pins_on_layout(bad, ["XOR2_X1"])
    assert probs and all("XOR2_X1.A" in p for p in probs), probs
    assert rowcheck.diff_ignoring_date(text, bad)


# ------------------------------------------------------------------ Liberty
# CI regenerates every cell but CSEL4 at every corner (about 4 CPU minutes);
# CSEL4's 24 decks of 49 copies take about an hour of CPU: SHAPT_FULL_CHAR=1 adds it.
FULL = os.environ.get("SHAPT_FULL_CHAR") == "1"
REGEN_CELLS = None if FULL else [c for c in cells.ROW_CELLS if c != "CSEL4"]


@lru_cache(maxsize=None)
def liberty_regenerated() -> dict:
    jobs = int(os.environ.get("SHAPT_JOBS", os.cpu_count() or 2))
    paths = lib.characterize(("tt", "ss", "ff"), jobs, REGEN, names=REGEN_CELLS)
    return {p.name: p.read_text() for p in paths}


def _cell_blocks(text: str) -> tuple[str, dict]:
    """(library header, {cell: its block text}) of a Liberty text."""
    heads = list(re.finditer(r"^  cell \((\w+)\) \{", text, re.M))
    blocks = {}
    for m in heads:
        a, b = rowcheck._block(text, m.start())
        blocks[m.group(1)] = text[m.start():b]
    return text[:heads[0].start()] if heads else text, blocks


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_liberty_committed_equals_regenerated(corner):
    p = lib.lib_path(corner)
    assert p.is_file(), f"{p} missing: run `make rowviews`"
    committed = p.read_text()
    regen = liberty_regenerated()[p.name]
    if FULL:
        d = rowcheck.diff_ignoring_date(committed, regen)
        assert not d, f"{p.name} differs from its regeneration:\n" + "\n".join(d)
        return
    h0, c0 = _cell_blocks(committed)
    h1, c1 = _cell_blocks(regen)
    assert not rowcheck.diff_ignoring_date(h0, h1), "library header differs"
    assert set(c0) == set(cells.ROW_CELLS)
    for n in REGEN_CELLS:
        d = rowcheck.diff_ignoring_date(c0[n], c1[n])
        assert not d, f"{p.name}: cell {n} differs from its regeneration:\n" + "\n".join(d)


def test_liberty_file_names_follow_the_kit():
    kit = {p.name.removeprefix("sg13g2_stdcell_")
           for p in (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) /
                     "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib").glob("*.lib")}
    for ck in ("tt", "ss", "ff"):
        assert lib.lib_path(ck).name.removeprefix("shapt_row_") in kit


def _spot(cell, text, corner="tt", k=3, j=3, scale=1.0):
    g = lib.groups(cell)[0]
    out, _sense = g.arcs[0]
    table = rowcheck.liberty_table(text, cell, out, g.pin, "cell_rise")
    want = table[k][j] * scale
    got = rowcheck.spot_delay(cell, corner, g.pin, out, k, j, out_rising=True)
    return got, want


@pytest.mark.parametrize("cell", SIM_CELLS)
def test_liberty_arc_resimulated_within_10_percent(cell):
    text = lib.lib_path("tt").read_text()
    got, want = _spot(cell, text)
    assert abs(got - want) <= 0.10 * want, f"{cell}: table {want:.4f} ns, re-simulated {got:.4f} ns"


def test_liberty_delay_halved_is_caught():
    text = lib.lib_path("tt").read_text()
    cell = "XOR2_X1"
    g = lib.groups(cell)[0]
    out = g.arcs[0][0]
    table = rowcheck.liberty_table(text, cell, out, g.pin, "cell_rise")
    halved = text
    for row in table:
        old = ", ".join(lib._n(x) for x in row)
        new = ", ".join(lib._n(x / 2) for x in row)
        halved = halved.replace(f'"{old}"', f'"{new}"', 1)
    assert halved != text
    got, want = _spot(cell, halved)
    assert abs(got - want) > 0.10 * want, "a halved delay passed the re-simulation check"
    assert rowcheck.diff_ignoring_date(text, halved)


# ------------------------------------------------------------------ OpenSTA
def _sta_netlist() -> str:
    """Every row cell in one chain: in -> each cell -> next, side inputs tied to ports."""
    lines = ["module sta_row (input wire a, input wire z0, input wire z1, output wire y);"]
    prev = "a"
    k = 0
    for c in SIM_CELLS:
        _fn, ins, outs = model.CELL_MODEL[c]
        conns = [f".{ins[0]}({prev})"] + [f".{p}(z{i % 2})" for i, p in enumerate(ins[1:])]
        nxt = f"n{k}"
        conns += [f".{outs[0]}({nxt})"] + [f".{o}()" for o in outs[1:]]
        lines.append(f"  wire {nxt};")
        lines.append(f"  {c} u_{c} ({', '.join(conns)});")
        prev, k = nxt, k + 1
    lines += [f"  assign y = {prev};", "endmodule", ""]
    return "\n".join(lines)


@pytest.mark.skipif(shutil.which("sta") is None, reason="OpenSTA (sta) not on PATH")
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_opensta_reads_liberty_and_reports_each_cell(corner, tmp_path):
    v = tmp_path / "sta_row.v"
    v.write_text(_sta_netlist())
    tcl = tmp_path / "sta.tcl"
    tcl.write_text("\n".join([
        f"read_liberty {lib.lib_path(corner)}",
        f"read_verilog {v}", "link_design sta_row",
        "create_clock -name vclk -period 10",
        "set_input_delay 0 -clock vclk [all_inputs]",
        "set_output_delay 0 -clock vclk [all_outputs]",
        "report_checks -path_delay max -fields {input_pin} -digits 4",
        "exit", ""]))
    r = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out[-2000:]
    assert not re.search(r"^(Error|Warning)", out, re.M), out[-2000:]
    for c in SIM_CELLS:
        assert re.search(rf"u_{c}/\S+ \({c}\)", out), f"no path through {c}:\n{out[-3000:]}"


# ------------------------------------------------------------------ kit XOR
def test_no_cell_equals_a_kit_cell(tmp_path):
    import gdstk
    gl = gdstk.Library("ours", unit=1e-6, precision=1e-9)
    for n in cells.ROW_CELLS:
        gl.add(cells.get(n).cell)
    gds = tmp_path / "ours.gds"
    gl.write_gds(gds)
    r = rowcheck.kit_xor(gds, cells.ROW_CELLS)
    assert r.pop("_self") is True          # the XOR finds a cell equal to itself
    assert sum(len(v["compared"]) for v in r.values()) > 0
    for n, v in r.items():
        assert not v["equal"], f"{n} equals kit cell(s) {v['equal']}"


# ------------------------------------------------------------------ Verilog
@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not on PATH")
def test_row_verilog_compiles_clean():
    from shapt.views.verilog_check import ROW_VERILOG
    r = subprocess.run(["iverilog", "-Wall", "-o", "/dev/null", str(ROW_VERILOG)],
                       capture_output=True, text=True)
    assert r.returncode == 0 and not (r.stdout + r.stderr).strip(), r.stdout + r.stderr


# ------------------------------------------------------------------ OpenROAD block
def test_rowblock_drc_lvs():
    """`make rowblock` (ORFS, about 40 minutes on a loaded 8-core machine: not run by CI)
    leaves out/rowblock/result.json; when it is there it must say DRC 0 and LVS match
    with every row cell placed."""
    import json
    p = ROOT / "out" / "rowblock" / "result.json"
    if not p.is_file() or "drc_errors" not in json.loads(p.read_text()):
        pytest.skip("out/rowblock/result.json missing: run `make rowblock`")
    r = json.loads(p.read_text())
    assert r["drc_errors"] == 0, r["drc_by_rule"]
    assert r["lvs_match"], r.get("lvs_summary", "")
    for n in cells.ROW_CELLS:
        if n != "TAP":
            assert r["instances"].get(n, 0) > 0, f"{n} not in the routed block"
