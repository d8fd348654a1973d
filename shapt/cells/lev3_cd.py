"""LEV3_CD: domino-compound LEV3 (eqs. 3-4, the paper's Fig. 4 with the c8/c12 branch).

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
"""
from ..stack import Spec, build as stack_build, join
from .gates import domino, g, nor2, oai21, TAPER, W_FB, W_INV_N, W_INV_P, W_KEEP, W_PRE

T0, T1 = TAPER[0], TAPER[1]


def domino1(x: str, z: str, a: str, w: float = T0, clk: str = "clk"):
    """Footless dynamic node x = not(a) with one pull-down (width w), precharge, keeper
    and feedback inverter x -> z (W_FB) driving the keeper.

    As gates.domino's footless head (precharge and keeper in the P row, the feedback
    inverter beside them), with the pull-down in the N slot under the keeper: it shares
    its VSS column with the inverter and its drain x with the precharge's.
    """
    p = f"VDD {g(clk, W_PRE)} {x} {g(z, W_KEEP)} VDD {g(x, W_FB)} {z}"
    n = f". . {x} {g(a, w)} VSS {g(x, W_FB)} {z}"
    return n, p


def mirror(frag):
    """The fragment left-right mirrored (its rows read backwards)."""
    return tuple(" ".join(r.split()[::-1]) for r in frag)


def spec() -> Spec:
    frags = [
        domino("nP10", "kP10", f"VSS {g('P0', T1)} ~ {g('P1', T0)} nP10", wn_inv=W_FB, wp_inv=W_FB),
        domino("nG10", "c8", f"VSS {g('G0', T1)} ~ {g('P1', T0)} nG10 {g('G1', T0)} VSS",
               wn_inv=W_INV_N, wp_inv=W_INV_P),
        oai21("nG2", "nP2", "nG10", "c12"),
        mirror(domino1("nG2", "kG2", "G2")),     # nG2 and nP2 share their precharge VDD column
        domino1("nP2", "kP2", "P2"),
        nor2("nP32", "nP10", "PP"),
        oai21("nG32", "nP32", "nG10", "c16"),
        domino("nP32", "kP32", f"VSS {g('P2', T1)} ~ {g('P3', T0)} nP32", wn_inv=W_FB, wp_inv=W_FB),
        domino("nG32", "kG32", f"VSS {g('G2', T1)} ~ {g('P3', T0)} nG32 {g('G3', T0)} VSS",
               wn_inv=W_FB, wp_inv=W_FB),
    ]
    n, p = join(*frags)
    pins = {f"{x}{i}": "input" for x in "PG" for i in range(4)}
    pins.update(clk="input", PP="output", c8="output", c12="output", c16="output")
    return Spec("LEV3_CD", n=n, p=p, wn=T0, wp=W_INV_P, pins=pins, clock="clk")


def build():
    return stack_build(spec())
