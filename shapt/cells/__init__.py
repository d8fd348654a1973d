"""Cell generators.  Each module beside its hand-written CDL (NAME.cdl).

``CELLS`` maps a cell name to a function returning a stack.Built.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..pdk import PdkError
from . import tap, inv, clkbuf, dom_or2, dom_and2, lev1_dom, lev1_cd, lev2_dom, lev3_dom, lev3_cd
from . import xor2, fa, csel4, buf

HERE = Path(__file__).parent

CELLS = {
    "TAP": tap.build,
    "INV_X1": lambda: inv.build(1),
    "INV_X2": lambda: inv.build(2),
    "INV_X4": lambda: inv.build(4),
    "CLKBUF": clkbuf.build,
    "CLKBUF_X4": lambda: clkbuf.build(4),
    # data buffers (the specification §2.6): the resizer's buffers; CLKBUF stays the clock cell
    "BUF_X1": lambda: buf.build(1),
    "BUF_X2": lambda: buf.build(2),
    "BUF_X4": lambda: buf.build(4),
    "BUF_X8": lambda: buf.build(8),
    "DOM_OR2": dom_or2.build,
    "DOM_AND2": dom_and2.build,
    "LEV1_DOM": lev1_dom.build,
    "LEV1_DOM_X4": lambda: lev1_dom.build(4),
    "LEV1_CD": lev1_cd.build,
    "LEV1_CD_X4": lambda: lev1_cd.build(4),
    "LEV2_DOM": lev2_dom.build,
    "LEV2_DOM_X4": lambda: lev2_dom.build(4),
    "LEV3_DOM": lev3_dom.build,
    "LEV3_DOM_X4": lambda: lev3_dom.build(4),
    "LEV3_CD": lev3_cd.build,
    "LEV3_CD_X4": lambda: lev3_cd.build(4),
    # static row cells (the specification §2.6)
    "XOR2_X1": lambda: xor2.build(1),
    "XOR2_X2": lambda: xor2.build(2),
    "CSEL4": csel4.build,
    "FA_X1": lambda: fa.build(1),
    "FA_X2": lambda: fa.build(2),
}

# cells with LEF, Liberty and Verilog views for placed-and-routed rows
ROW_CELLS = ["INV_X1", "INV_X2", "INV_X4", "CLKBUF", "TAP",
             "XOR2_X1", "XOR2_X2", "CSEL4", "FA_X1", "FA_X2",
             "BUF_X1", "BUF_X2", "BUF_X4", "BUF_X8"]


# the carry-tree leaves; each comes in drives: LEAF is X1 (minimum devices, as first
# drawn), LEAF_X4 the drive shapt.sizing sizes for a trunk load (sizing.RATED_FF)
LEAVES = ["LEV1_DOM", "LEV1_CD", "LEV2_DOM", "LEV3_DOM", "LEV3_CD"]


def base(name: str) -> str:
    """The leaf a drive belongs to: LEV1_CD_X4 -> LEV1_CD; any other name unchanged."""
    m = re.fullmatch(r"(.+)_X(\d+)", name)
    return m.group(1) if m and m.group(1) in LEAVES else name


def drive(name: str) -> int:
    """Drive strength of a leaf cell name: LEV1_CD -> 1, LEV1_CD_X4 -> 4."""
    b = base(name)
    return 1 if b == name else int(name[len(b) + 2:])


def get(name: str):
    if name not in CELLS:
        raise PdkError(f"no cell named '{name}' (known: {', '.join(CELLS)})")
    return CELLS[name]()


def cdl_path(name: str) -> Path:
    p = HERE / f"{name}.cdl"
    if not p.is_file():
        raise PdkError(f"hand netlist missing: {p}")
    return p
