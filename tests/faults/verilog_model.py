"""Deliberate test bug: verilog_model.

A cell's module in the Verilog view views/verilog/shapt_cells.v damaged (a copy under
out/verilog/damaged/, with the marker): an operator changed, the clock dropped from a
dynamic node, two inputs exchanged, or a module removed.

- Verilog: LEV2_DOM's G1 | (P1 & G0) made an AND, DOM_OR2's and LEV3_CD's dynamic node
  without the clock, LEV3_CD's P2 / G2 exchanged in the port list and in the equations,
  LEV1_CD_X4's module removed, DOM_OR2's A | B made A & B (through the command line): the
  exhaustive check against shapt/model.py fails on the damaged cell (evaluate, precharge,
  the CDL's pin order, or the module not found) and passes two cells left alone
  (tests/test_verilog.py).
"""
from __future__ import annotations

import re

from . import VERILOG, FaultError

NAME = "verilog_model"
KINDS = {
    VERILOG: ["tests/test_verilog.py::test_damaged_or_to_and",
              "tests/test_verilog.py::test_damaged_ignores_clk",
              "tests/test_verilog.py::test_damaged_ignores_clk_compound",
              "tests/test_verilog.py::test_damaged_swapped_inputs",
              "tests/test_verilog.py::test_damaged_swapped_inputs_in_logic",
              "tests/test_verilog.py::test_damaged_missing_module",
              "tests/test_verilog.py::test_cli"],
}

# name: (cell, old, new), each ``old`` found once in the cell's module
EDITS = {
    "or_to_and": ("LEV2_DOM", "(G1 | (P1 & G0))", "(G1 & (P1 & G0))"),
    "ignores_clk": ("DOM_OR2", "wire X = ~(clk & (A | B));", "wire X = ~(A | B);"),
    # a compound cell whose dynamic node nG10 is not precharged: c8 = ~nG10 rises in
    # precharge (nP10 alone would not show: GP = NOR(nP32, nP10))
    "ignores_clk_cd": ("LEV3_CD", "wire nG10 = ~(clk & ", "wire nG10 = ~(1'b1 & "),
    # P2 / G2 exchanged in the port list: same names, wrong function
    "swap_p2_g2": ("LEV3_CD",
                   "input wire P2, input wire P3,\n                input wire G0, input wire G1, input wire G2,",
                   "input wire G2, input wire P3,\n                input wire G0, input wire G1, input wire P2,"),
    # P2 / G2 exchanged in the equations (port list intact)
    "swap_p2_g2_logic": ("LEV3_CD", "wire nG32 = ~(clk & (G3 | (P3 & G2)));", "wire nG32 = ~(clk & (G3 | (P3 & P2)));"),
    "or_to_and_cli": ("DOM_OR2", "(A | B)", "(A & B)"),
}


def module_span(text: str, cell: str) -> tuple[int, int]:
    m = re.search(r"^module\s+" + cell + r"\b.*?^endmodule", text, re.S | re.M)
    if not m:
        raise FaultError(f"module {cell} not found")
    return m.span()


def edited(text: str, name: str) -> tuple[str, str]:
    """(text, what): the Verilog with edit ``name`` of EDITS applied inside its cell's
    module only."""
    cell, old, new = EDITS[name]
    a, b = module_span(text, cell)
    body = text[a:b]
    if body.count(old) != 1:
        raise FaultError(f"{old!r} not found once in {cell}")
    return text[:a] + body.replace(old, new) + text[b:], f"{cell}: {old!r} -> {new!r}"


def module_removed(text: str, cell: str) -> tuple[str, str]:
    """(text, what): the Verilog without module ``cell``."""
    a, b = module_span(text, cell)
    return text[:a] + text[b:], f"module {cell} removed"
