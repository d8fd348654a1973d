"""Deliberate test bug: port_damage.

A cell's port broken in its netlist: its devices moved off the port, the port renamed in
the .SUBCKT header, or the port dropped from an extracted netlist.

- one-row frame: INV_X1's hand CDL with the drain of every device on Y moved to an inner
  net Yint (the port Y is left open): the pre-layout function check fails; INV_X1's header
  with Y renamed Q: the function check refuses the pin list (tests/test_func_prelayout.py);
  DOM_OR2_frame's Magic netlist with port B dropped from its .subckt line: the adapter of
  the post-layout check refuses it (tests/test_post.py).
"""
from __future__ import annotations

import re

from . import FRAME1, changed

NAME = "port_damage"
KINDS = {
    FRAME1: ["tests/test_func_prelayout.py::test_damaged_inverter_output_renamed",
             "tests/test_func_prelayout.py::test_pin_list_mismatch",
             "tests/test_post.py::test_adapter_rejects_a_missing_pin"],
}


def output_off_port(text: str, port: str = "Y", inner: str = "Yint") -> str:
    """Every M device line whose drain (first terminal) is ``port`` with it on ``inner``."""
    return changed(re.sub(rf"^(M\w+\s+){port}(\s)", rf"\g<1>{inner}\2", text, flags=re.M), text,
                   f"devices on {port} moved to {inner}")


def header_pin_renamed(text: str, old: str = " A Y ", new: str = " A Q ") -> str:
    """The first ``old`` (in the .SUBCKT header) made ``new``."""
    return changed(text.replace(old, new, 1), text, f"{old.strip()} -> {new.strip()}")


def port_dropped(text: str, top: str, port: str) -> str:
    """Port ``port`` removed from the ``.subckt top`` line of an extracted netlist."""
    return changed(re.sub(rf"^(\.subckt {re.escape(top)}.*?) {re.escape(port)}( |$)", r"\1\2", text,
                          count=1, flags=re.M | re.I), text, f"port {port} of {top} dropped")
