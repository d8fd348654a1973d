"""Verilog views (views/verilog/shapt_cells.v) against shapt.model, exhaustively,
and damaged copies (the planted fault tests/faults/verilog_model.py, written with its
marker to out/verilog/damaged/) that the check must reject."""
import subprocess
import sys
from pathlib import Path

import pytest

import faults
from faults import verilog_model
from shapt.model import CELL_MODEL
from shapt.views import verilog_check
from shapt.views.verilog_check import DEFAULT_VERILOG, check

ROOT = Path(__file__).resolve().parents[1]
DAMAGED = ROOT / "out" / "verilog" / "damaged"

pytestmark = pytest.mark.tools("iverilog", "vvp")


def test_compiles_clean_with_wall():
    r = subprocess.run(["iverilog", "-Wall", "-o", "/dev/null", str(DEFAULT_VERILOG)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert not (r.stdout + r.stderr).strip(), r.stdout + r.stderr


@pytest.mark.parametrize("cell", list(CELL_MODEL))
def test_cell_equivalent(cell):
    ok, n, mism = check(cell)
    assert ok, f"{cell}: {mism}"
    _fn, inputs, _outs = CELL_MODEL[cell]
    data = [p for p in inputs if p != "clk"]
    assert n == 2 ** len(data) * (2 if "clk" in inputs else 1)


def _damage(name: str) -> Path:
    """Copy of the Verilog with edit ``name`` of verilog_model.EDITS (inside its cell's
    module only), with the marker."""
    text, what = verilog_model.edited(DEFAULT_VERILOG.read_text(), name)
    return faults.write(DAMAGED / f"{name}.v", text, verilog_model.NAME, what)


def _caught(path: Path, cell: str):
    ok, _n, mism = check(cell, path)
    assert not ok, f"damaged copy {path.name} not caught on {cell}"
    assert mism
    # every other cell of the damaged copy still passes: the damage is local
    others = [c for c in CELL_MODEL if c != cell]
    assert all(check(c, path)[0] for c in others[:2])
    return mism


def test_damaged_or_to_and():
    p = _damage("or_to_and")
    assert "evaluate" in _caught(p, "LEV2_DOM")


def test_damaged_ignores_clk():
    p = _damage("ignores_clk")
    assert "precharge" in _caught(p, "DOM_OR2")


def test_damaged_ignores_clk_compound():
    # a compound cell whose dynamic node nG10 is not precharged: c8 = ~nG10
    # rises in precharge.  (nP10 alone would not show: GP = NOR(nP32, nP10).)
    p = _damage("ignores_clk_cd")
    assert "precharge" in _caught(p, "LEV3_CD")


def test_damaged_swapped_inputs():
    # LEV3_CD P2/G2 swapped in the port list: same names, wrong function
    p = _damage("swap_p2_g2")
    assert "CDL" in _caught(p, "LEV3_CD")


def test_damaged_swapped_inputs_in_logic():
    # P2/G2 swapped in the equations (port list intact): caught by simulation
    p = _damage("swap_p2_g2_logic")
    assert "evaluate" in _caught(p, "LEV3_CD")


def test_damaged_missing_module():
    # a module no other instantiates (an X1 with a drive is inside its LEAF_X4's module, and
    # every leaf has one: a drive's module)
    text, what = verilog_model.module_removed(DEFAULT_VERILOG.read_text(), "LEV1_CD_X4")
    p = faults.write(DAMAGED / "missing_module.v", text, verilog_model.NAME, what)
    assert "not found" in _caught(p, "LEV1_CD_X4")


def test_cli(tmp_path):
    r = subprocess.run([sys.executable, "-m", "shapt.views.verilog_check", "DOM_OR2", "LEV3_CD"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout.strip().splitlines()[-1] == "2 passed, 0 failed"
    r = subprocess.run([sys.executable, "-m", "shapt.views.verilog_check", "NO_SUCH_CELL"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0 and len(r.stderr.strip().splitlines()) == 1
    p = _damage("or_to_and_cli")
    r = subprocess.run([sys.executable, "-m", "shapt.views.verilog_check", "--verilog", str(p)],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 1
    # the row cells' modules are in shapt_row.v, not in this copy: they fail too
    n_row = len(verilog_check.model.ROW_MODEL)
    assert r.stdout.strip().splitlines()[-1] == f"{len(CELL_MODEL) - 1 - n_row} passed, {1 + n_row} failed"


def test_cli_missing_iverilog(tmp_path):
    (tmp_path / "python3").symlink_to(sys.executable)
    r = subprocess.run([str(tmp_path / "python3"), "-m", "shapt.views.verilog_check", "INV_X1"],
                       cwd=ROOT, capture_output=True, text=True, env={"PATH": str(tmp_path)})
    assert r.returncode != 0
    assert r.stderr.strip().splitlines() == ["error: iverilog not found on PATH"]
    assert verilog_check  # module importable without iverilog
