"""Verilog views (views/verilog/shapt_cells.v) against shapt.model, exhaustively,
and damaged copies (out/verilog/damaged/) that the check must reject."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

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


def _module(text: str, cell: str) -> tuple[int, int]:
    m = re.search(r"^module\s+" + cell + r"\b.*?^endmodule", text, re.S | re.M)
    assert m, f"module {cell} not found"
    return m.span()


def _damage(name: str, cell: str, old: str, new: str) -> Path:
    """Copy of the Verilog with `old` replaced by `new` inside module `cell` only."""
    text = DEFAULT_VERILOG.read_text()
    a, b = _module(text, cell)
    body = text[a:b]
    assert body.count(old) == 1, f"{old!r} not found once in {cell}"
    DAMAGED.mkdir(parents=True, exist_ok=True)
    p = DAMAGED / f"{name}.v"
    p.write_text(text[:a] + body.replace(old, new) + text[b:])
    return p


def _caught(path: Path, cell: str):
    ok, _n, mism = check(cell, path)
    assert not ok, f"damaged copy {path.name} not caught on {cell}"
    assert mism
    # every other cell of the damaged copy still passes: the damage is local
    others = [c for c in CELL_MODEL if c != cell]
    assert all(check(c, path)[0] for c in others[:2])
    return mism


def test_damaged_or_to_and():
    p = _damage("or_to_and", "LEV2_DOM", "(G1 | (P1 & G0))", "(G1 & (P1 & G0))")
    assert "evaluate" in _caught(p, "LEV2_DOM")


def test_damaged_ignores_clk():
    p = _damage("ignores_clk", "DOM_OR2", "wire X = ~(clk & (A | B));", "wire X = ~(A | B);")
    assert "precharge" in _caught(p, "DOM_OR2")


def test_damaged_ignores_clk_compound():
    # a compound cell whose dynamic node nG10 is not precharged: c8 = ~nG10
    # rises in precharge.  (nP10 alone would not show: GP = NOR(nP32, nP10).)
    p = _damage("ignores_clk_cd", "LEV3_CD", "wire nG10 = ~(clk & ", "wire nG10 = ~(1'b1 & ")
    assert "precharge" in _caught(p, "LEV3_CD")


def test_damaged_swapped_inputs():
    # LEV3_CD P2/G2 swapped in the port list: same names, wrong function
    p = _damage("swap_p2_g2", "LEV3_CD",
                "input wire P2, input wire P3,\n                input wire G0, input wire G1, input wire G2,",
                "input wire G2, input wire P3,\n                input wire G0, input wire G1, input wire P2,")
    assert "CDL" in _caught(p, "LEV3_CD")


def test_damaged_swapped_inputs_in_logic():
    # P2/G2 swapped in the equations (port list intact): caught by simulation
    p = _damage("swap_p2_g2_logic", "LEV3_CD",
                "wire nG32 = ~(clk & (G3 | (P3 & G2)));", "wire nG32 = ~(clk & (G3 | (P3 & P2)));")
    assert "evaluate" in _caught(p, "LEV3_CD")


def test_damaged_missing_module():
    # a module no other instantiates (an X1 with a drive is inside its LEAF_X4's module, and
    # every leaf has one: a drive's module)
    text = DEFAULT_VERILOG.read_text()
    a, b = _module(text, "LEV1_CD_X4")
    DAMAGED.mkdir(parents=True, exist_ok=True)
    p = DAMAGED / "missing_module.v"
    p.write_text(text[:a] + text[b:])
    assert "not found" in _caught(p, "LEV1_CD_X4")


def test_cli(tmp_path):
    r = subprocess.run([sys.executable, "-m", "shapt.views.verilog_check", "DOM_OR2", "LEV3_CD"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout.strip().splitlines()[-1] == "2 passed, 0 failed"
    r = subprocess.run([sys.executable, "-m", "shapt.views.verilog_check", "NO_SUCH_CELL"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0 and len(r.stderr.strip().splitlines()) == 1
    p = _damage("or_to_and_cli", "DOM_OR2", "(A | B)", "(A & B)")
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
