"""Deliberate test bug: reconnect_pin.

One input pin of one instance connected to another net (a wire of a structural netlist
changed): the block computes something else.

- tree macro: BK32_DOM's L3_hi G0 (c16's group generate) taken from c12 in the tree
  description, written as its schematic: the pre-layout tree check against the reference
  adder fails (tests/test_trees.py).
- Verilog: CSEL4 u_s3's carry-in cb12 -> cb8 in views/verilog/SHAPT_ADD32_MIX.v: Icarus
  against a + b sees wrong sums (tests/test_compare.py); one wire of
  views/verilog/BK32_MIX.v made c4: the committed-against-regenerated comparison sees it
  (tests/test_regen.py).
- adder block: in the extracted SHAPT adder netlist, CSEL4 group 3's carry-in tied to vss:
  the extracted adder check on the critical vector fails (tests/test_compare.py).
"""
from __future__ import annotations

import re

from . import ADDER, MACRO, VERILOG, FaultError, changed

NAME = "reconnect_pin"
KINDS = {
    MACRO: ["tests/test_trees.py::test_prelayout_check_catches_a_miswired_schematic"],
    VERILOG: ["tests/test_compare.py::test_damaged_adder_verilog_fails",
              "tests/test_regen.py::test_a_changed_wire_is_caught"],
    ADDER: ["tests/test_compare.py::test_extracted_adder_catches_a_cut_group_carry"],
}


def tree_pin(t, inst: str, pin: str, net: str):
    """A tree description (shapt.tree.describe) with ``inst``'s ``pin`` on ``net`` (in
    place); returns it."""
    _name, _cell, pins = next(i for i in t.insts if i[0] == inst)
    if pins[pin] == net:
        raise FaultError(f"{inst}.{pin} is already on {net}")
    pins[pin] = net
    return t


def adder_cin_cb8(text: str) -> str:
    """SHAPT_ADD32 Verilog with CSEL4 u_s3's cin on cb8 instead of cb12."""
    return changed(re.sub(r"(CSEL4 u_s3 \(.*?\.cin\()cb12\)", r"\1cb8)", text), text,
                   "u_s3.cin cb12 -> cb8")


def tree_wire_c4(text: str) -> tuple[str, str]:
    """(text, net): the first connection to GG_3, GP_3 or c16 of a tree's Verilog made c4."""
    net = next((n for n in ("GG_3", "GP_3", "c16") if f"({n})" in text), None)
    if net is None:
        raise FaultError("none of GG_3, GP_3, c16 connected in the tree's Verilog")
    return changed(text.replace(f"({net})", "(c4)", 1), text, f"({net}) -> (c4)"), net


def extracted_cin_low(text: str) -> str:
    """The extracted SHAPT adder (ngspice netlist) with the fourth CSEL4 instance's cin
    on vss."""
    lines = text.splitlines()
    xs = [k for k, ln in enumerate(lines) if ln.startswith("Xs") and ln.endswith(" CSEL4")]
    if len(xs) != 8:
        raise FaultError(f"{len(xs)} CSEL4 instances in the extracted adder, not 8")
    pins = next(ln for ln in lines if ln.lower().startswith(".subckt csel4")).split()[2:]
    k_cin = pins.index("cin")
    g3 = lines[xs[3]].split()
    g3[1 + k_cin] = "vss"
    lines[xs[3]] = " ".join(g3)
    return changed("\n".join(lines) + "\n", text, "CSEL4 group 3 cin -> vss")
