"""LEV3_CD: domino-compound LEV3 (eqs. 3-4 in Section 2 and Fig. 4 with the c8/c12 branch in
Section 3.1 of *Design of high-speed low-power parallel-prefix adder trees in nanometer technologies*).

Six footless dynamic nodes (inputs are domino outputs, low in precharge):
    nP10 = not(P1 P0)          nG10 = not(G1 + P1 G0)
    nP32 = not(P3 P2)          nG32 = not(G3 + P3 G2)
    nP2  = not(P2)             nG2  = not(G2)          (one NMOS pull-down each)
then static gates (their inputs only fall in evaluate, so their outputs only rise):
    PP  = NOR2(nP32, nP10)
    c16 = OAI21(nG32; nP32, nG10)  = G32 + P32 G10
    c8  = INV(nG10)                 (also the keeper feedback of nG10)
    c12 = OAI21(nG2; nP2, nG10)    = G2 + P2 c8      (the c8/c12 branch)
c12 and c16 are each one static gate after the dynamic nodes (the c12 branch
was an inverter -> AOI21 -> inverter chain, three stages after nG10).  nP10,
nP32, nG32, nP2 and nG2 carry a small feedback inverter for their keepers.
X1 (LEV3_CD): the minimum devices of shapt/cells/gates.py.  X4 (LEV3_CD_X4): the same
network with the widths of shapt.sizing (nG10 drives c8, c12 and c16: three rated
gates), wide devices in fingers.
"""
from __future__ import annotations

from .. import sizing, tall
from ..stack import Spec, build as stack_build, join
from .gates import domino, domino_x, finger, g, nor2, oai21, uniform, TAPER, W_FB, W_INV_N, W_INV_P

T0, T1 = TAPER[0], TAPER[1]


def domino1(x: str, z: str, a: str, w: float = T0):
    """Footless dynamic node x = not(a): gates.domino's head (precharge, keeper, feedback
    inverter x -> z of W_FB driving the keeper) with its one pull-down (width w) in the
    N slots under the precharge and keeper, where the footless head leaves them empty.
    The inverter's N device is turned round so the pull-down shares its VSS column, and
    the pull-down's drain x lines up with the precharge's.
    """
    n, p = domino(x, z, "", wn_inv=W_FB, wp_inv=W_FB)
    lead = n.split()
    if lead[:5] != [".", ".", ".", ".", z] or lead[6] != "VSS":
        raise ValueError(f"{x}: unexpected footless domino head {n!r}")
    inv_n = lead[4:7][::-1]                     # VSS [x] z
    return " ".join([".", ".", x, g(a, w), *inv_n]), p


def mirror(frag):
    """The fragment left-right mirrored (its rows read backwards)."""
    return tuple(" ".join(r.split()[::-1]) for r in frag)


# the pull-downs of the two-input nodes, from VSS
PDN = {"nG10": f"VSS {g('G0', T1)} ~ {g('P1', T0)} nG10 {g('G1', T0)} VSS",
       "nG32": f"VSS {g('G2', T1)} ~ {g('P3', T0)} nG32 {g('G3', T0)} VSS",
       "nP32": f"VSS {g('P2', T1)} ~ {g('P3', T0)} nP32",
       "nP10": f"VSS {g('P0', T1)} ~ {g('P1', T0)} nP10",
       "nG2": f"VSS {g('G2', T0)} nG2", "nP2": f"VSS {g('P2', T0)} nP2"}


def spec_x(drive: int) -> Spec:
    """The sized drive: the X1's order, each node and gate of shapt.sizing's widths."""
    name = f"LEV3_CD_X{drive}"
    out, nodes, _inv = sizing.leaf(name)

    def node(x, z, inv=(W_FB, W_FB)):
        return domino_x(x, z, uniform((PDN[x], ""), nodes[x].w_pd)[0], w_pre=nodes[x].w_pre,
                        w_keep=nodes[x].w_keep, inv=inv)
    frags = (node("nG2", "kG2") + node("nP2", "kP2")
             + [finger(oai21("nG2", "nP2", "nG10", "c12", out.wn, out.wp))]
             + node("nG10", "c8", (out.wn, out.wp))
             + [finger(oai21("nG32", "nP32", "nG10", "c16", out.wn, out.wp))]
             + node("nG32", "kG32") + node("nP32", "kP32")
             + [finger(nor2("nP32", "nP10", "PP", out.wn, out.wp))] + node("nP10", "kP10"))
    n, p = join(*frags)
    return Spec(name, n=n, p=p, wn=T0, wp=W_INV_P, pins=PINS, clock="clk", strap=True)


PINS = {**{f"{x}{i}": "input" for x in "PG" for i in range(4)},
        "clk": "input", "PP": "output", "c8": "output", "c12": "output", "c16": "output"}


def spec(drive: int = 1) -> Spec:
    if drive > 1:
        return spec_x(drive)
    # Order: nG10 between the two OAI21s that read it (c12 left, c16 right), nG32 and nP32
    # beside c16's OAI21, nP10 beside the NOR2, and nG2 / nP2 (sharing their precharge VDD
    # column) beside c12's OAI21.  The pins' x decide the macros' Metal5 trunks: the same
    # fragments from nP10 (left) to nG2 (right) left BK64_MIX no track for GG_3.  Against the
    # first order (nP10, nG10, c12, nG2, nP2, NOR2, c16, nP32, nG32) nG10's wire C is
    # 4.0 fF instead of 6.7 and the cell 3 sites narrower.
    frags = [
        mirror(domino1("nG2", "kG2", "G2")),
        domino1("nP2", "kP2", "P2"),
        mirror(oai21("nG2", "nP2", "nG10", "c12")),
        domino("nG10", "c8", f"VSS {g('G0', T1)} ~ {g('P1', T0)} nG10 {g('G1', T0)} VSS",
               wn_inv=W_INV_N, wp_inv=W_INV_P),
        mirror(oai21("nG32", "nP32", "nG10", "c16")),
        mirror(domino("nG32", "kG32", f"VSS {g('G2', T1)} ~ {g('P3', T0)} nG32 {g('G3', T0)} VSS",
                      wn_inv=W_FB, wp_inv=W_FB)),
        mirror(domino("nP32", "kP32", f"VSS {g('P2', T1)} ~ {g('P3', T0)} nP32", wn_inv=W_FB, wp_inv=W_FB)),
        nor2("nP32", "nP10", "PP"),
        mirror(domino("nP10", "kP10", f"VSS {g('P0', T1)} ~ {g('P1', T0)} nP10", wn_inv=W_FB, wp_inv=W_FB)),
    ]
    n, p = join(*frags)
    # the tree's leaf, drawn to the bit pitch
    return tall.fit_pitch(Spec("LEV3_CD", n=n, p=p, wn=T0, wp=W_INV_P, pins=PINS, clock="clk"))


def build(drive: int = 1):
    return stack_build(spec(drive))
