"""Deliberate test bug: cell_swap.

One instance of a structural netlist made another cell with the same pins (the rest of
the netlist unchanged).

- Verilog: in the kit adder's routed Verilog, one sg13g2_nand2_1 made a sg13g2_nor2_1: the
  gate-level simulation with the kit's models sees wrong sums (tests/test_kitadder.py); in
  views/verilog/SHAPT_ADD32_MIX.v the first sg13g2_and2_1 (a group generate of the sum
  stage) made a sg13g2_or2_1: Icarus against a + b sees wrong sums (tests/test_compare.py).
- adder block: in the block netlist read back from the routed block, the XOR2_X1 u_p0 made an
  XOR2_X2: the block netlist check names it (tests/test_compare.py).
- tree macro: BK32_MIX's L3_lo leaf LEV3_CD made LEV3_DOM in the tree description, flattened
  as its LVS reference: the kit LVS of out/gds/BK32_MIX.gds does not match
  (tests/test_faults.py).  (Not planted in the tree's Verilog: a leaf's drives and its DOM /
  CD forms compute one function, and the Verilog check compares functions only.)
- row block: the first XOR2_X1 instance of the routed block's netlist made XOR2_X2 before its
  LVS reference is made: the kit LVS does not match (tests/test_faults.py).
"""
from __future__ import annotations

import re

from . import ADDER, MACRO, ROWBLOCK, VERILOG, FaultError

NAME = "cell_swap"
KINDS = {
    VERILOG: ["tests/test_kitadder.py::test_gate_sim_catches_a_swapped_cell",
              "tests/test_compare.py::test_adder_verilog_with_a_swapped_cell_fails"],
    ADDER: ["tests/test_compare.py::test_block_netlist_check_catches_a_swapped_cell"],
    MACRO: ["tests/test_faults.py::test_lvs_catches_a_damaged_reference"],
    ROWBLOCK: ["tests/test_faults.py::test_lvs_catches_a_damaged_reference"],
}


def swap_cell(text: str, old: str, new: str, nth: int = 0) -> str:
    """A Verilog netlist with the nth instance of cell ``old`` (a line that starts with
    it) made ``new``."""
    hits = [m for m in re.finditer(rf"^(\s*){re.escape(old)}(\s)", text, re.M)]
    if len(hits) <= nth:
        raise FaultError(f"no instance #{nth} of {old} in the netlist")
    m = hits[nth]
    return text[:m.start()] + m.group(1) + new + m.group(2) + text[m.end():]


def swap_cdl_instance(text: str, old: str, new: str, nth: int = 0) -> str:
    """A CDL netlist with the nth X instance of subcircuit ``old`` (its last token) made
    ``new`` ('+' continuation lines joined first)."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    hits = [k for k, ln in enumerate(lines) if ln.split() and ln.split()[0][0] in "Xx"
            and ln.split()[-1] == old]
    if len(hits) <= nth:
        raise FaultError(f"no instance #{nth} of {old} in the netlist")
    t = lines[hits[nth]].split()
    t[-1] = new
    lines[hits[nth]] = " ".join(t)
    return "\n".join(lines) + "\n"


def swap_tree_leaf(t, inst: str, new: str):
    """A tree description (shapt.tree.describe) with instance ``inst`` made cell ``new``
    (its pins kept); returns it."""
    k = next((i for i, x in enumerate(t.insts) if x[0] == inst), None)
    if k is None:
        raise FaultError(f"no instance {inst} in {t.name}")
    name, cell, pins = t.insts[k]
    if cell == new:
        raise FaultError(f"{inst} is already a {new}")
    t.insts[k] = (name, new, pins)
    return t


def swap_master(insts, name: str, new: str) -> None:
    """In a list of read-back block instances (name, master, pins), the instance whose
    name ends with ``name`` made a ``new`` (in place)."""
    i = next((i for i in insts if i.name.endswith(name)), None)
    if i is None:
        raise FaultError(f"no instance {name}")
    if i.master == new:
        raise FaultError(f"{i.name} is already a {new}")
    i.master = new
