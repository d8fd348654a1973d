"""LEV1_CD: the paper's New_CD LEV1 (eq. 5, Fig. 5), domino-compound.

One propagate and one generate per two bit positions, four footed dynamic nodes
(operand inputs are not low in precharge):
    nP10 = not((a1 + b1)(a0 + b0))           nG10 = not(a1 b1 + (a1 + b1) a0 b0)
    nP32 = not((a3 + b3)(a2 + b2))           nG32 = not(a3 b3 + (a3 + b3) a2 b2)
then two static gates (inputs fall only in evaluate, so outputs only rise):
    GP = NOR2(nP32, nP10)                    = P32 P10
    GG = OAI21(nG32; nP32, nG10)             = G32 + P32 G10
Each dynamic node has a keeper driven by its own small feedback inverter.
"""
from ..stack import Spec, build as stack_build, join
from .gates import domino, g, nor2, oai21, TAPER, W_FB, W_INV_P

T0, T1, T2, T3 = TAPER


def pair(lo: int):
    a0, b0, a1, b1 = f"a{lo}", f"b{lo}", f"a{lo + 1}", f"b{lo + 1}"
    k = f"{lo + 1}{lo}"
    p = domino(f"nP{k}", f"kP{k}", f"F {g(a0, T1)} m{k} {g(a1, T0)} nP{k} {g(b1, T0)} m{k} {g(b0, T1)} F",
               foot=T2, wn_inv=W_FB, wp_inv=W_FB)
    # Euler path of a1 b1 + (a1 + b1) a0 b0 from the dynamic node
    gg = domino(f"nG{k}", f"kG{k}",
                f"nG{k} {g(a1, T0)} ~ {g(b1, T1)} F {g(b0, T2)} ~ {g(a0, T1)} j{k} {g(a1, T0)} nG{k} {g(b1, T0)} j{k}",
                foot=T3, wn_inv=W_FB, wp_inv=W_FB)
    return [p, gg]


def spec() -> Spec:
    frags = pair(0) + [nor2("nP32", "nP10", "GP"), oai21("nG32", "nP32", "nG10", "GG")] + pair(2)
    n, p = join(*frags)
    pins = {f"{x}{i}": "input" for x in "ab" for i in range(4)}
    pins.update(clk="input", GP="output", GG="output")
    return Spec("LEV1_CD", n=n, p=p, wn=T0, wp=W_INV_P, pins=pins, clock="clk")


def build():
    return stack_build(spec())
