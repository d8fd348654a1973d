"""Deliberate test bug: keeper_removed.

Every keeper PMOS of a netlist removed (a PMOS from VDD onto a clock-precharged node whose
gate is not the clock, as shapt.sim.keeper finds them): the dynamic nodes float in
evaluate.

- one-row frame: every clocked cell of one row, on its hand CDL and on its Magic-extracted
  netlist: the keeper test fails on every dynamic node (tests/test_post.py, the keeper
  test's teeth).
- two-row frame: LEV1_CD_X4, the same (tests/test_post_drives_cd.py).
- tree macro: the keepers of BK32_MIX's first leaf row (the nodes precharged by ck0)
  removed from its LVS reference: the kit LVS does not match (tests/test_faults.py).
- adder block: the same keepers removed from the BK32_MIX subcircuit of the compare block's
  LVS reference: the kit LVS does not match (tests/test_faults.py).
(The row cells are static: the row block has no keeper.)
"""
from __future__ import annotations

from pathlib import Path

from . import ADDER, FRAME1, FRAME2, MACRO, FaultError, write

NAME = "keeper_removed"
KINDS = {
    FRAME1: ["tests/test_post.py::test_keeper_test_has_teeth"],
    FRAME2: ["tests/test_post_drives_cd.py::test_keeper_test_has_teeth"],
    MACRO: ["tests/test_faults.py::test_lvs_catches_a_damaged_reference"],
    ADDER: ["tests/test_faults.py::test_lvs_catches_a_damaged_reference"],
}


def remove_keepers(text: str, cell: str, clock: str = "clk") -> tuple[str, list[str]]:
    """The netlist text without the keeper PMOS lines of .subckt ``cell`` (nodes precharged
    by ``clock``); (text, removed device names)."""
    from shapt.sim import keeper
    devs = keeper.devices(text, cell)
    ks = [k for v in keeper.dynamic_nodes(devs, clock).values() for k in v]
    if not ks:
        raise FaultError(f"{cell}: no keeper found in the netlist")
    drop = {k.line_no for k in ks}
    lines = text.splitlines()
    return "\n".join(l for i, l in enumerate(lines) if i not in drop) + "\n", [k.name for k in ks]


def write_without_keepers(src, dst, cell: str, clock: str = "clk") -> tuple[Path, list[str]]:
    """A copy of netlist ``src`` at ``dst`` (with the marker) without its keepers;
    (path, removed device names)."""
    text, gone = remove_keepers(Path(src).read_text(), cell, clock)
    return write(dst, text, NAME, f"{cell}: {len(gone)} keepers removed ({' '.join(gone)})"), gone
