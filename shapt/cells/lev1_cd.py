"""LEV1_CD: the paper's New_CD LEV1 (eq. 5, Fig. 5), domino-compound.

One propagate and one generate per two bit positions, four footed dynamic nodes
(operand inputs are not low in precharge):
    nP10 = not((a1 + b1)(a0 + b0))           nG10 = not(a1 b1 + (a1 + b1) a0 b0)
    nP32 = not((a3 + b3)(a2 + b2))           nG32 = not(a3 b3 + (a3 + b3) a2 b2)
then two static gates (inputs fall only in evaluate, so outputs only rise):
    GP = NOR2(nP32, nP10)                    = P32 P10
    GG = OAI21(nG32; nP32, nG10)             = G32 + P32 G10
Each dynamic node has a keeper driven by its own small feedback inverter.
X1 (LEV1_CD): the minimum devices of shapt/cells/gates.py.  X4 (LEV1_CD_X4): the same
network with the widths of shapt.sizing, wide devices in fingers.
"""
from __future__ import annotations

from .. import sizing
from ..stack import Spec, build as stack_build, join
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


def pair_x(lo: int, nodes: dict[str, sizing.Node]):
    frags = []
    for x, (pdn, _foot) in networks(lo).items():
        z = nodes[x]
        frags += domino_x(x, "k" + x[1:], uniform((pdn, ""), z.w_pd)[0], foot=z.w_foot, w_pre=z.w_pre,
                          w_keep=z.w_keep, inv=(W_FB, W_FB))
    return frags


def spec(drive: int = 1) -> Spec:
    name = "LEV1_CD" if drive == 1 else f"LEV1_CD_X{drive}"
    if drive == 1:
        frags = pair(0) + [nor2("nP32", "nP10", "GP"), oai21("nG32", "nP32", "nG10", "GG")] + pair(2)
    else:
        out, nodes, _inv = sizing.leaf(name)
        gates = [finger(nor2("nP32", "nP10", "GP", out.wn, out.wp)),
                 finger(oai21("nG32", "nP32", "nG10", "GG", out.wn, out.wp))]
        frags = pair_x(0, nodes) + gates + pair_x(2, nodes)
    n, p = join(*frags)
    pins = {f"{x}{i}": "input" for x in "ab" for i in range(4)}
    pins.update(clk="input", GP="output", GG="output")
    return Spec(name, n=n, p=p, wn=T0, wp=W_INV_P, pins=pins, clock="clk", strap=drive > 1)


def build(drive: int = 1):
    return stack_build(spec(drive))
