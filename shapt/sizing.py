"""Sizing of the tree leaves by logical effort: device widths from the load on each output.

The sizing table, as the rule table (shapt/rules.py) is for geometry.  One stage effort
``S.h`` (electrical effort of a gate input: C driven / C of that input) and the gate
capacitance per um ``S.cg_ff_um`` give every width of a drive:

* X1 (cell name LEAF): the minimum devices the leaves were first drawn with
  (shapt/cells/gates.py); its rated load is the load its output gates drive at effort h.
* X4 (LEAF_X4): sized for ``RATED_FF[4]`` on every output (a Metal4/Metal5 trunk).

docs/sizing.md gives the method and the numbers (``python3 -m shapt.sizing``).
"""
from __future__ import annotations

from dataclasses import dataclass

from . import cells
from .pdk import PdkError


@dataclass(frozen=True)
class Sizing:
    h: float = 3.0              # stage effort: C driven / C of one gate input
    cg_ff_um: float = 1.45      # gate C per um of width, sg13_lv tt (INV_X1 A: 2.66 fF on 0.74 + 1.10 um,
    #                             reports/parasitics.md)


S = Sizing()
# rated load per output (fF) of the drives that are sized for a load
RATED_FF = {4: 30.0}
# X1 output gates: input width (N + P, um) of the gate that drives each output
_X1_OUT_W = {
    "LEV1_DOM": 0.30 + 0.40,    # domino output inverter
    "LEV1_CD": 0.30 + 0.45,     # NOR2 / OAI21 input
    "LEV2_DOM": 0.30 + 0.40,
    "LEV3_DOM": 0.30 + 0.40,
    "LEV3_CD": 0.30 + 0.45,
}


def rated_load_ff(cell: str) -> float:
    """The load (fF per output) a leaf drive is rated for."""
    leaf, k = cells.base(cell), cells.drive(cell)
    if leaf not in cells.LEAVES:
        raise PdkError(f"no tree leaf named '{cell}' (leaves: {', '.join(cells.LEAVES)})")
    if k == 1:
        return round(S.h * S.cg_ff_um * _X1_OUT_W[leaf], 2)
    if k not in RATED_FF:
        raise PdkError(f"{cell}: no drive X{k} in the sizing table (drives: 1, {', '.join(map(str, RATED_FF))})")
    return RATED_FF[k]
