"""Deliberate test bug: move_gate.

One terminal of one transistor (its gate, in one case a finger's source) moved to
another net of a netlist: a wrong or open connection inside a cell.

- one-row frame: in DOM_OR2's hand CDL MNB's gate B -> A (the function check fails on A=0
  B=1, also through its command line) and the precharge PMOS's gate clk -> VDD (the
  precharge sample fails); DOM_AND2's MNB gate B -> clk (fails on A=1 B=0)
  (tests/test_func_prelayout.py); in LEV2_DOM's kpex-extracted netlist the first device on
  G1 -> P1: the function check fails (tests/test_kpex.py); in DOM_OR2_frame's Magic netlist
  the first device on A -> B: the parasitics net naming (LVS cross reference) stops
  (tests/test_parasitics.py); one finger of LEV2_DOM_X4's P0 pull-down on another source
  net: the finger merge of the function check keeps it a device of its own
  (tests/test_func_prelayout.py).
- two-row frame, tree macro: in out/cdl/LEV1_CD_X4_frame.cdl the first device on a0 -> b0,
  in BK32_MIX's LVS reference the first device on a1 -> b1: the kit LVS of the product's GDS
  does not match (tests/test_faults.py).
- row block: in the routed block's LVS reference one full adder's gate on A -> its CI
  net: the kit LVS does not match (tests/test_rowcells.py).
- adder block: in the compare block's LVS reference the first device on the sum stage's
  carry u_shapt.c12 -> u_shapt.c16: the kit LVS does not match (tests/test_faults.py).
"""
from __future__ import annotations

import re
from pathlib import Path

from . import ADDER, FRAME1, FRAME2, MACRO, ROWBLOCK, FaultError, write

NAME = "move_gate"
KINDS = {
    FRAME1: ["tests/test_func_prelayout.py::test_damaged_or2_gate_tied_to_a",
             "tests/test_func_prelayout.py::test_damaged_and2_becomes_buffer",
             "tests/test_func_prelayout.py::test_damaged_precharge_stuck",
             "tests/test_func_prelayout.py::test_cli_exit_codes",
             "tests/test_func_prelayout.py::test_a_damaged_finger_is_not_merged",
             "tests/test_kpex.py::test_function_check_catches_a_moved_gate_in_the_kpex_netlist",
             "tests/test_parasitics.py::test_damaged_netlist_stops_the_naming"],
    FRAME2: ["tests/test_faults.py::test_lvs_catches_a_damaged_reference"],
    MACRO: ["tests/test_faults.py::test_lvs_catches_a_damaged_reference"],
    ROWBLOCK: ["tests/test_rowcells.py::test_rowblock_lvs_catches_a_swapped_pair"],
    ADDER: ["tests/test_faults.py::test_lvs_catches_a_damaged_reference"],
}
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


def first_gate_moved(text: str, cell: str, gate: str, to: str) -> tuple[str, str]:
    """(text, device name): the first kit device of .subckt ``cell`` whose gate is ``gate``
    gets its gate on net ``to``."""
    lines = text.splitlines()
    inside, hit = False, None
    for i, line in enumerate(lines):
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            inside = tok[1].upper() == cell.upper()
        elif inside and hit is None and tok[0][0] in "XxMm" and len(tok) >= 6 \
                and tok[5] in KIT_DEVICES and tok[2] == gate:
            tok[2] = to
            lines[i] = " ".join(tok)
            hit = tok[0]
    if hit is None:
        raise FaultError(f"no device gated by {gate} in .subckt {cell}")
    return "\n".join(lines) + "\n", hit


def move_gate(src, dst, cell: str, gate: str, to: str) -> str:
    """A damaged copy of netlist ``src`` at ``dst`` (with the marker): the first device of
    .subckt ``cell`` whose gate is ``gate`` gets its gate on net ``to``; returns the device."""
    text, dev = first_gate_moved(Path(src).read_text(), cell, gate, to)
    write(dst, text, NAME, f"{cell} device {dev}: gate {gate} -> {to}")
    return dev


def move_terminal(text: str, device: str, old: str, new: str, terminal: int = 2) -> str:
    """The line of ``device`` (first token; ``terminal`` 1 drain, 2 gate, 3 source, 4 bulk)
    with that terminal moved from net ``old`` to ``new``; the rest of the line unchanged."""
    skip = r"\S+\s+" * (terminal - 1)
    pat = rf"^(\s*{re.escape(device)}\s+{skip}){re.escape(old)}(\s)"
    out, n = re.subn(pat, rf"\g<1>{new}\g<2>", text, count=1, flags=re.M)
    if n != 1:
        raise FaultError(f"no device {device} with terminal {terminal} on {old}")
    return out


def rowblock_a_to_ci(ref: str) -> str:
    """The row block's LVS reference with the first full adder's gate on A (MNC1) moved
    to the net of its gate on CI (MNC3)."""
    lines = ref.splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith("MNC1_rip_0__u_fa "))    # gate A
    ci = next(ln for ln in lines if ln.startswith("MNC3_rip_0__u_fa ")).split()[2]     # gate CI
    t = lines[k].split()
    if t[2] == ci:
        raise FaultError("MNC1 of the first full adder is already on its CI net")
    t[2] = ci
    lines[k] = " ".join(t)
    return "\n".join(lines) + "\n"
