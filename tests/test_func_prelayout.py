"""Pre-layout function check (ngspice, kit PSP models) of every hand CDL,
and damaged copies (planted faults of tests/faults, written with their marker to
out/sim/func_damaged/) that the check must reject.

Every cell of shapt.model.CELL_MODEL is a test case; a cell without its hand
CDL shapt/cells/CELL.cdl fails, naming the missing file.  A CDL in shapt/cells/
that is neither in CELL_MODEL nor a device-free cell (TAP) fails
test_every_cdl_is_checked.
"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import faults
from faults import move_gate, net_swap, port_damage
from shapt import model
from shapt.model import CELL_MODEL
from shapt.sim import bench, func
from shapt.sim.bench import SimError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "shapt" / "cells"
DAMAGED = ROOT / "out" / "sim" / "func_damaged"
SCRATCH = ROOT / "out" / "sim" / "func_test"     # this file's runs of the undamaged CDLs (not make func's folders)

pytestmark = pytest.mark.tools("ngspice")


def _has_devices(cdl: Path) -> bool:
    return any(re.match(r"\s*[MmXx]\S*\s", ln) for ln in cdl.read_text().splitlines())


def test_every_cdl_is_checked():
    present = sorted(p.stem for p in CELLS.glob("*.cdl"))
    unknown = [c for c in present if c not in CELL_MODEL and _has_devices(CELLS / f"{c}.cdl")]
    assert not unknown, f"CDL with devices but no model in CELL_MODEL: {unknown}"


@pytest.mark.parametrize("cell", sorted(CELL_MODEL))
def test_prelayout_function(cell):
    cdl = CELLS / f"{cell}.cdl"
    if not cdl.is_file():
        pytest.fail(f"{cell}: hand CDL missing: {cdl}")
    # `make func` (a prerequisite of `make test` through `make report`) ran this check
    # at tt and ss: its verdict, if it is not older than the netlist; else run it here
    res = ROOT / "out" / "results" / "func" / f"{cell}_frame.json"
    n = 1 << (len(CELL_MODEL[cell][1]) - (1 if "clk" in CELL_MODEL[cell][1] else 0))
    if res.is_file() and res.stat().st_mtime >= cdl.stat().st_mtime:
        import json
        r = json.loads(res.read_text())
        for corner in ("tt", "ss"):
            assert r[f"{corner}_vectors"] == n, (corner, r)
            assert r[corner], r.get(f"{corner}_summary")
        return
    r = func.check(cell, "tt", workdir=SCRATCH / cell / "tt")
    assert r.n_vectors == n
    assert r.ok, r.summary()


# ------------------------------------------------------------------ damaged copies
def _damage(cell: str, tag: str, fault, edit, what: str) -> Path:
    """The hand CDL of cell with ``edit`` (a function of planted fault module ``fault``)
    applied, written with the fault's marker to out/sim/func_damaged/<tag>/."""
    src = (CELLS / f"{cell}.cdl").read_text()
    out = edit(src)
    assert out != src, f"damage {tag} did not change {cell}.cdl"
    return faults.write(DAMAGED / tag / f"{cell}.cdl", out, fault.NAME, f"{cell} hand CDL, {what}")


def _need(cell):
    if not (CELLS / f"{cell}.cdl").is_file():
        pytest.fail(f"{cell}: hand CDL missing: {CELLS / f'{cell}.cdl'}")


def test_damaged_or2_gate_tied_to_a():
    _need("DOM_OR2")
    p = _damage("DOM_OR2", "or2_mnb_gate_a", move_gate,
                lambda s: move_gate.move_terminal(s, "MNB", "B", "A"), "MNB gate B -> A")
    r = func.check("DOM_OR2", "tt", p)
    assert not r.ok
    assert any(m.vector == {"A": 0, "B": 1} and m.output == "Z" for m in r.mismatches), r.summary()


def test_damaged_inverter_output_renamed():
    _need("INV_X1")
    p = _damage("INV_X1", "inv_output_renamed", port_damage,
                lambda s: port_damage.output_off_port(s, "Y", "Yint"), "drains on Y moved to Yint")
    r = func.check("INV_X1", "tt", p)
    assert not r.ok, r.summary()


def test_damaged_and2_becomes_buffer():
    """DOM_AND2 with input B's transistor gate tied to clk: Z = A, wrong for A=1 B=0."""
    _need("DOM_AND2")
    p = _damage("DOM_AND2", "and2_b_gate_clk", move_gate,
                lambda s: move_gate.move_terminal(s, "MNB", "B", "clk"), "MNB gate B -> clk")
    r = func.check("DOM_AND2", "tt", p)
    assert not r.ok
    assert r.mismatches[0].vector == {"A": 1, "B": 0}, r.summary()


def test_damaged_precharge_stuck():
    """DOM_OR2 whose precharge device never turns on: Z sticks high after the
    first discharge; the precharge sample must catch it."""
    _need("DOM_OR2")
    p = _damage("DOM_OR2", "or2_no_precharge", move_gate,
                lambda s: move_gate.move_terminal(s, "MP0", "clk", "VDD"), "precharge MP0 gate clk -> VDD")
    r = func.check("DOM_OR2", "tt", p)
    assert not r.ok
    assert any(m.phase == "precharge" for m in r.mismatches), r.summary()


# asymmetric input pairs: swapping their wiring changes the function
LEV_SWAPS = net_swap.LEV_SWAPS


@pytest.mark.parametrize("cell", sorted(LEV_SWAPS))
def test_damaged_lev_inputs_swapped(cell):
    _need(cell)
    x, y = LEV_SWAPS[cell]
    p = _damage(cell, f"{cell.lower()}_swap_{x}_{y}", net_swap, lambda s: net_swap.swap_on_devices(s, x, y),
                f"{x} <-> {y} on the device lines")
    # the vectors on which the swap changes the model's answer (first 8, to keep
    # the run short); the check must reject the damaged netlist on them
    data = model.data_inputs(cell)
    diff = []
    for k in range(1 << len(data)):
        v = {q: (k >> i) & 1 for i, q in enumerate(data)}
        w = dict(v, **{x: v[y], y: v[x]})
        if model.evaluate(cell, v) != model.evaluate(cell, w):
            diff.append(k)
    assert diff, f"{x}/{y} swap does not change {cell}'s function"
    r = func.check(cell, "tt", p, vectors=diff[:8])
    assert r.n_vectors == len(diff[:8])
    assert not r.ok, f"{cell} with {x}/{y} swapped passed the function check"
    # and the undamaged netlist passes the same vectors
    assert func.check(cell, "tt", vectors=diff[:8], workdir=SCRATCH / cell / "tt-swap-vectors").ok


# ------------------------------------------------------------------ errors and CLI
def test_missing_netlist_and_cell():
    with pytest.raises(SimError, match="LEV1_DOM.*nowhere.cdl|nowhere.cdl"):
        func.check("LEV1_DOM", "tt", DAMAGED / "nowhere.cdl")
    with pytest.raises(SimError, match="NOT_A_CELL"):
        func.check("NOT_A_CELL")


def test_pin_list_mismatch(tmp_path):
    _need("INV_X1")
    p = faults.write(tmp_path / "INV_X1.cdl", port_damage.header_pin_renamed((CELLS / "INV_X1.cdl").read_text()),
                     port_damage.NAME, "INV_X1 hand CDL, .SUBCKT pin Y renamed Q")
    with pytest.raises(SimError, match="pins"):
        func.check("INV_X1", "tt", p)


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "shapt.sim.func", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def test_cli_exit_codes():
    _need("DOM_OR2")
    ok = _cli("DOM_OR2")
    assert ok.returncode == 0 and "PASS" in ok.stdout, ok.stdout + ok.stderr
    bad = _damage("DOM_OR2", "or2_mnb_gate_a_cli", move_gate,
                  lambda s: move_gate.move_terminal(s, "MNB", "B", "A"), "MNB gate B -> A")
    r = _cli("DOM_OR2", "--cdl", str(bad))
    assert r.returncode == 1
    assert len(r.stdout.strip().splitlines()) == 1 and "A=0 B=1" in r.stdout, r.stdout
    r = _cli("NOT_A_CELL")
    assert r.returncode == 2 and "NOT_A_CELL" in r.stderr and len(r.stderr.strip().splitlines()) == 1
    r = _cli("DOM_OR2", "--cdl", "out/none/DOM_OR2.cdl")
    assert r.returncode == 2 and "out/none/DOM_OR2.cdl" in r.stderr


def test_ss_corner_dom_or2():
    _need("DOM_OR2")
    r = func.check("DOM_OR2", "ss", workdir=SCRATCH / "DOM_OR2" / "ss")
    assert r.ok, r.summary()
    assert r.corner == "ss"


def test_subcell_calls_resolved(tmp_path):
    """A netlist calling another cell by X (CDL '/' form) is simulated with it."""
    _need("INV_X1")
    shutil.copy(CELLS / "INV_X1.cdl", tmp_path / "INV_X1.cdl")
    (tmp_path / "CLKBUF.cdl").write_text(
        ".SUBCKT CLKBUF A CK VDD VSS\nX1 A n1 VDD VSS / INV_X1\nX2 n1 CK VDD VSS / INV_X1\n.ENDS\n")
    assert func.check("CLKBUF", "tt", tmp_path / "CLKBUF.cdl").ok
    (tmp_path / "CLKBUF.cdl").write_text(
        ".SUBCKT CLKBUF A CK VDD VSS\nX1 A CK VDD VSS / INV_X1\n.ENDS\n")
    assert not func.check("CLKBUF", "tt", tmp_path / "CLKBUF.cdl").ok


def _width_per_device(text: str) -> dict:
    """{(drain, gate, source, bulk, model, l): total width x m} of a subcircuit text."""
    out: dict = {}
    for ln in text.splitlines():
        tok = ln.split()
        if len(tok) < 6 or tok[5] not in bench.KIT_DEVICES:
            continue
        par = dict(x.split("=", 1) for x in tok[6:])
        key = (*tok[1:6], par["l"])
        out[key] = out.get(key, 0.0) + bench.parse_si(par["w"]) * float(par.get("m", 1))
    return out


@pytest.mark.parametrize("cell", sorted(CELL_MODEL))
def test_merged_fingers_are_the_same_circuit(cell):
    """func.check simulates a hand CDL with its identical parallel fingers as one device of
    m = their count (bench.merge_parallel): the same devices on the same nodes, the same total
    width; a cell without such fingers gets its netlist unchanged."""
    sub, _ = bench.load_cdl(CELLS / f"{cell}.cdl", cell)
    merged = bench.merge_parallel(sub)
    a, b = _width_per_device(sub), _width_per_device(merged)
    assert a.keys() == b.keys()
    assert all(abs(a[k] - b[k]) < 1e-12 * a[k] for k in a), cell
    if len(merged.splitlines()) == len(sub.splitlines()):
        assert merged == sub


def test_a_damaged_finger_is_not_merged():
    """One finger of LEV2_DOM_X4's P0 device on another drain stays a device of its own."""
    sub, _ = bench.load_cdl(CELLS / "LEV2_DOM_X4.cdl", "LEV2_DOM_X4")
    bad = move_gate.move_terminal(sub, "XMNP0_1f3", "xGGP_3", "xGGP_2", terminal=3)
    assert bad != sub
    merged = bench.merge_parallel(bad)
    lines = [ln.split() for ln in merged.splitlines() if ln.startswith("XMNP0_1")]
    assert sorted((t[3], t[-1]) for t in lines) == [("xGGP_2", "m=1"), ("xGGP_3", "m=4")], lines
