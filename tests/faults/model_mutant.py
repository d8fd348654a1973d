"""Deliberate test bug: model_mutant.

A copy of shapt/model.py with one edit (``MUTANTS``): a wrong term in a leaf's logic, a
dropped term, or a pin or output order changed.  The copy is written with the marker into
out/mutants/model/<name>/ beside copies of tests/conftest.py, tests/test_model.py and this
package (which imports nothing of shapt at module level), so that only the damaged model
is importable there.

- model: tests/test_model.py, run on each copy (without the test that runs the copies),
  must fail (tests/test_model.py).
"""
from __future__ import annotations

import shutil
from pathlib import Path

from . import MODEL, ROOT, FaultError, write

NAME = "model_mutant"
KINDS = {
    MODEL: ["tests/test_model.py::test_damaged_model_is_caught"],
}

# name: (old, new), old found once in shapt/model.py
MUTANTS = {
    "cd_nG10_uses_or": ("((a[hi] | b[hi]) & a[lo] & b[lo])", "((a[hi] | b[hi]) & (a[lo] | b[lo]))"),
    "cd_oai_wrong": ("GG = 1 - (nG32 & (nP32 | nG10))", "GG = 1 - (nG32 & (nP10 | nG10))"),
    "group_drops_term": ("| (p[3] & p[2] & g[1]) ", ""),
    "lev3_c12_drops_term": ("c12 = G[2] | (P[2] & G[1]) | (P[2] & P[1] & G[0])", "c12 = G[2] | (P[2] & G[1])"),
    "lev1_pin_order": ('_LEV1_IN = ["a0", "a1", "a2", "a3", "b0",', '_LEV1_IN = ["a1", "a0", "a2", "a3", "b0",'),
    "pg_pin_order": ('_PG_IN = ["P0", "P1", "P2", "P3", "G0", "G1", "G2", "G3", "clk"]',
                     '_PG_IN = ["P0", "P1", "P2", "P3", "G3", "G1", "G2", "G0", "clk"]'),
    "lev3_outputs_swapped": ('_LEV3_OUT = ["PP", "c8", "c12", "c16"]', '_LEV3_OUT = ["PP", "c12", "c8", "c16"]'),
}


def write_mutant(name: str, dest: Path, root: Path = ROOT) -> Path:
    """A fresh folder ``dest`` holding shapt/model.py with mutant ``name`` (marked) and
    copies of tests/conftest.py, tests/test_model.py and tests/faults/; returns dest."""
    old, new = MUTANTS[name]
    src = (root / "shapt" / "model.py").read_text()
    if src.count(old) != 1:
        raise FaultError(f"mutant {name}: pattern not found once in shapt/model.py")
    shutil.rmtree(dest, ignore_errors=True)
    (dest / "shapt").mkdir(parents=True)
    (dest / "tests").mkdir()
    (dest / "shapt" / "__init__.py").write_text("")
    write(dest / "shapt" / "model.py", src.replace(old, new), NAME, f"shapt/model.py mutant {name}")
    shutil.copy(root / "tests" / "conftest.py", dest / "tests")
    shutil.copy(root / "tests" / "test_model.py", dest / "tests")
    shutil.copytree(root / "tests" / "faults", dest / "tests" / "faults",
                    ignore=shutil.ignore_patterns("__pycache__"))
    return dest
