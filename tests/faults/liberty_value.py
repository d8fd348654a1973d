"""Deliberate test bug: liberty_value.

A number of a committed Liberty file changed (in memory: the damaged text is handed to
the check, not written to disk).

- Liberty: views/lib/shapt_row_typ_1p20V_25C.lib with the first number of a timing block of
  CSEL4's input p3 doubled: the partial regeneration diff that CI runs sees it; the same on
  XOR2_X1's input A in the slow file: the ss/ff subset diff sees it; the first
  ``capacitance`` attribute times 1.01: the regeneration diff sees it; XOR2_X1's first
  cell_rise table halved: the independent one-copy ngspice re-simulation is more than 10 %
  off it and the diff sees it (tests/test_rowcells.py).
"""
from __future__ import annotations

import re

from . import LIBERTY, FaultError, changed

NAME = "liberty_value"
KINDS = {
    LIBERTY: ["tests/test_rowcells.py::test_liberty_regen_diff_catches_a_csel4_change",
              "tests/test_rowcells.py::test_liberty_ci_subset_at_ss_catches_a_first_input_change",
              "tests/test_rowcells.py::test_liberty_diff_catches_a_changed_value",
              "tests/test_rowcells.py::test_liberty_delay_halved_is_caught"],
}


def first_timing_number_doubled(text: str, cell: str, pin: str) -> str:
    """The first number of the first timing block of ``cell``'s input ``pin`` doubled."""
    from shapt.views import rowcheck
    arcs = rowcheck.liberty_arcs(text, cell, pin)
    blk = next((v for k, v in arcs.items() if isinstance(k, tuple) and k[1] == "timing"), None)
    if blk is None:
        raise FaultError(f"no timing block of {cell}.{pin}")
    m = re.search(r'"([\d.]+),', blk)
    new_blk = blk[:m.start(1)] + f"{float(m.group(1)) * 2:.4g}" + blk[m.end(1):]
    return changed(text.replace(blk, new_blk, 1), text, f"{cell}.{pin} timing number doubled")


def first_capacitance_scaled(text: str, factor: float) -> str:
    """The first ``capacitance : x;`` times ``factor``."""
    m = re.search(r"capacitance : ([\d.]+);", text)
    if not m:
        raise FaultError("no capacitance attribute")
    return changed(text[:m.start(1)] + f"{float(m.group(1)) * factor:.4g}" + text[m.end(1):], text,
                   "capacitance scaled")


def table_scaled(text: str, table: list[list[float]], factor: float) -> str:
    """Each row of ``table`` (as the Liberty writer prints it, shapt.views.liberty._n) times
    ``factor``, first occurrence of each row."""
    from shapt.views import liberty as lib
    out = text
    for row in table:
        old = ", ".join(lib._n(x) for x in row)
        new = ", ".join(lib._n(x * factor) for x in row)
        out = out.replace(f'"{old}"', f'"{new}"', 1)
    return changed(out, text, "table scaled")
