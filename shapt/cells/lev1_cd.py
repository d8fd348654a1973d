"""LEV1_CD: the New_CD LEV1, domino-compound (eq. 5 and Fig. 5 in Section 3.2 of
*Design of high-speed low-power parallel-prefix adder trees in nanometer technologies*).

One propagate and one generate per two bit positions, four footed dynamic nodes
(operand inputs are not low in precharge):
    nP10 = not((a1 + b1)(a0 + b0))           nG10 = not(a1 b1 + (a1 + b1) a0 b0)
    nP32 = not((a3 + b3)(a2 + b2))           nG32 = not(a3 b3 + (a3 + b3) a2 b2)
then two static gates (inputs fall only in evaluate, so outputs only rise):
    GP = NOR2(nP32, nP10)                    = P32 P10
    GG = OAI21(nG32; nP32, nG10)             = G32 + P32 G10
Each dynamic node has a keeper driven by its own small feedback inverter.
X1 (LEV1_CD): the minimum devices of shapt/cells/gates.py, drawn to RADIX bit pitches on two
rows (shapt.tall.on_pitch): the lower row bits 1..0, the upper row (mirrored) bits 3..2 and the
output gates NOR2 / OAI21, so that GP and GG land in the row nearer the tree's upper leaves;
nP10 and nG10 reach the gates on Metal4 straps (STRAPS_X1).  X4 (LEV1_CD_X4): the same
network with the widths of shapt.sizing, wide devices in fingers, on two rows (shapt.tall).
One row has no track assignment for it (over a fingered nG pull-down seven nets, four
operands, the foot, the inner node and the node, cross every column).  Two rows do, with each bit pair's pieces in an order that keeps every operand's
track short: nG's head, its two a1 b1 pieces, its a0 b0 chain, then nP's a0 and b0
pieces, its a1 b1 piece and its head (BIT_ORDER).  The lower row holds OAI21 (GG), bits
1..0 and NOR2 (GP); the upper row (mirrored, the VDD rail shared) bits 3..2.  nP32 and
nG32 reach the output gates on Metal4 straps, the two clock spines meet on Metal2 risers.
"""
from __future__ import annotations

from .. import sizing
from .. import tall
from ..stack import Spec, join
from ..template import RADIX
from .gates import domino, domino_x, finger, g, nor2, oai21, uniform, TAPER, W_FB, W_INV_P

T0, T1, T2, T3 = TAPER


def networks(lo: int) -> dict[str, tuple[str, float]]:
    """The two pull-downs of bits lo+1, lo from the foot 'F': node -> (N row, X1 foot)."""
    a0, b0, a1, b1 = f"a{lo}", f"b{lo}", f"a{lo + 1}", f"b{lo + 1}"
    k = f"{lo + 1}{lo}"
    return {
        f"nP{k}": (f"F {g(a0, T1)} m{k} {g(a1, T0)} nP{k} {g(b1, T0)} m{k} {g(b0, T1)} F", T2),
        # Euler path of a1 b1 + (a1 + b1) a0 b0 from the dynamic node
        f"nG{k}": (f"nG{k} {g(a1, T0)} ~ {g(b1, T1)} F {g(b0, T2)} ~ {g(a0, T1)} j{k} {g(a1, T0)} nG{k} "
                   f"{g(b1, T0)} j{k}", T3),
    }


def pair(lo: int):
    return [domino(x, "k" + x[1:], pdn, foot=foot, wn_inv=W_FB, wp_inv=W_FB)
            for x, (pdn, foot) in networks(lo).items()]


def node_x(x: str, nodes: dict[str, sizing.Node]):
    """The fragments of dynamic node x of a sized drive (x = nP10, nG32, ...)."""
    pdn, _foot = networks(int(x[-1]))[x]
    z = nodes[x]
    return domino_x(x, "k" + x[1:], uniform((pdn, ""), z.w_pd)[0], foot=z.w_foot, w_pre=z.w_pre,
                    w_keep=z.w_keep, inv=(W_FB, W_FB))


def pair_x(lo: int, nodes: dict[str, sizing.Node]):
    return [f for x in networks(lo) for f in node_x(x, nodes)]


# a sized drive's two rows (shapt.tall): the nets of both rows, on Metal4 straps
STRAPS = ("nP32", "nG32")
# the order of a bit pair's pieces in its row, as indices into node_x(nG) + node_x(nP)
# (head: keeper inverter, foot and precharge, keeper; then the pull-down pieces of
# gates.pieces): nG's head, a1 b1 pieces, a0 b0 chain, nP's a0 piece, b0 piece, a1 b1
# piece, head.  In node order (nG's then nP's pieces as domino_x gives them) the row of
# bits 1..0 has no track assignment; in this order each operand's track is short.
BIT_ORDER = (0, 1, 2, 3, 5, 4, 9, 11, 10, 8, 7, 6)
# where the output gates go among bits 1..0's pieces (indices into BIT_ORDER's list):
# OAI21 first, NOR2 before the last two pieces (other places: no track assignment)
AT_OAI, AT_NOR = 0, 10


def _name(drive: int) -> str:
    return "LEV1_CD" if drive == 1 else f"LEV1_CD_X{drive}"


def _gates(drive: int):
    out, _nodes, _inv = sizing.leaf(_name(drive))
    return (finger(nor2("nP32", "nP10", "GP", out.wn, out.wp)),
            finger(oai21("nG32", "nP32", "nG10", "GG", out.wn, out.wp)))


def _spec(name: str, frags, pins: dict, strap: bool) -> Spec:
    n, p = join(*frags)
    return Spec(name, n=n, p=p, wn=T0, wp=W_INV_P, pins=pins, clock="clk", strap=strap)


def spec(drive: int = 1) -> Spec:
    """The cell's devices in one row: its netlist (the rows of rows() one after the other)."""
    if drive == 1:
        frags = pair(0) + [nor2("nP32", "nP10", "GP"), oai21("nG32", "nP32", "nG10", "GG")] + pair(2)
    else:
        _out, nodes, _inv = sizing.leaf(_name(drive))
        frags = pair_x(0, nodes) + list(_gates(drive)) + pair_x(2, nodes)
    pins = {f"{x}{i}": "input" for x in "ab" for i in range(4)}
    pins.update(clk="input", GP="output", GG="output")
    return _spec(_name(drive), frags, pins, drive > 1)


def bit_pair(lo: int, nodes: dict[str, sizing.Node]) -> list:
    """The pieces of bits lo+1, lo (nG, nP) in BIT_ORDER."""
    frags = node_x(f"nG{lo + 1}{lo}", nodes) + node_x(f"nP{lo + 1}{lo}", nodes)
    if len(frags) != len(BIT_ORDER):
        raise ValueError(f"bit pair {lo}: {len(frags)} pieces, BIT_ORDER has {len(BIT_ORDER)}")
    return [frags[i] for i in BIT_ORDER]


# the X1's two rows (bits 1..0; bits 3..2 and the output gates): the nets of both, on Metal4 straps
STRAPS_X1 = ("nP10", "nG10")


def _ops(bits) -> dict:
    return {f"{x}{i}": "input" for i in bits for x in "ab"}


def rows_x1() -> tuple[Spec, Spec]:
    """The X1's lower row (bits 1..0: a0..b1, clk) and upper row (bits 3..2, NOR2, OAI21:
    a2..b3, GP, GG); STRAPS_X1 are pins of both (the router lands them)."""
    straps = {n: "input" for n in STRAPS_X1}
    gates = [nor2("nP32", "nP10", "GP"), oai21("nG32", "nP32", "nG10", "GG")]
    return (_spec("LEV1_CD", pair(0), {**_ops((0, 1)), "clk": "input", **straps}, False),
            _spec("LEV1_CD", pair(2) + gates, {**_ops((2, 3)), "GP": "output", "GG": "output", **straps}, False))


def rows(drive: int) -> tuple[Spec, Spec]:
    """The lower row (OAI21, bits 1..0, NOR2: the outputs, clk, a0..b1) and the upper row
    (bits 3..2: a2..b3) of a sized drive; STRAPS are pins of both (the router lands them)."""
    _out, nodes, _inv = sizing.leaf(_name(drive))
    nor, oai = _gates(drive)
    lo = bit_pair(0, nodes)
    lo = lo[:AT_OAI] + [oai] + lo[AT_OAI:AT_NOR] + [nor] + lo[AT_NOR:]
    straps = {n: "input" for n in STRAPS}
    lo_pins = {f"{x}{i}": "input" for i in (0, 1) for x in "ab"}
    up_pins = {f"{x}{i}": "input" for i in (2, 3) for x in "ab"}
    return (_spec(_name(drive), lo, {**lo_pins, "clk": "input", "GP": "output", "GG": "output", **straps}, True),
            _spec(_name(drive), bit_pair(2, nodes), {**up_pins, **straps}, True))


def build(drive: int = 1):
    if drive == 1:
        return tall.on_pitch("LEV1_CD", list(rows_x1()), RADIX, straps=STRAPS_X1)
    return tall.build(_name(drive), list(rows(drive)), straps=STRAPS)
