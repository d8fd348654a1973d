"""CLKBUF / CLKBUF_X4: non-inverting clock buffers, an inverter into one 4x its size.

Sized for an effective fan-out of 4 per stage: stage 2 is 4x stage 1, and the
buffer is meant to drive 4x stage 2's input.  CLKBUF: a 1x inverter into a 4x one,
rated for 16 INV_X1 input loads (about 43 fF: the clk pins of about 8 domino cells
of DOM_OR2 size).  CLKBUF_X4: a 4x inverter into a 16x one, rated for 64 INV_X1 inputs
(about 170 fF): the clock of the sized leaves (shapt/sizing.py; LEV1_DOM_X4's feet
alone are some 50 fF) or a whole spine of X1 leaves (197 fF from eight CLKBUFs in
BK32_MIX) from one buffer.  Its output CK rides the template's Metal2 clock spine, which stops
R.Mn_b/2 inside the cell's edges (two buffers side by side never join their outputs);
the tiler draws the spine over a row of clocked cells that the buffer heads.
"""
from ..stack import Spec, build as stack_build
from .inv import WN, WP

STAGE = 4           # stage 2 / stage 1, and the rated load / stage 2's input


def inverter(a: str, y: str, k: int, rail: str) -> list[str]:
    """k fingers of an inverter a -> y in one row, ending on the rail: y [a] rail ... for
    odd k, rail [a] y [a] rail ... for even k."""
    ends = [y, rail] if k % 2 else [rail, y]
    toks = [ends[0]]
    for i in range(k):
        toks += [f"[{a}]", ends[(i + 1) % 2]]
    return toks


def spec(drive: int = 1) -> Spec:
    name = "CLKBUF" if drive == 1 else f"CLKBUF_X{drive}"
    rows = {}
    for row, rail in (("n", "VSS"), ("p", "VDD")):
        # stage 1 (drive fingers), then stage 2 (STAGE x drive fingers) from the shared rail
        rows[row] = " ".join(inverter("A", "nA", drive, rail) + inverter("nA", "CK", STAGE * drive, rail)[1:])
    return Spec(name, n=rows["n"], p=rows["p"], wn=WN, wp=WP,
                pins={"A": "input", "CK": "output"}, clock="CK")


def build(drive: int = 1):
    return stack_build(spec(drive))
