"""LEV1_DOM: conventional domino LEV1 (eq. 1), bit-sliced.

Per bit i: p_i = a_i | b_i and g_i = a_i & b_i in footed domino OR2 / AND2 (the
inputs are the operands, not low in precharge), then the bit's devices of the
two group gates, both footless (their inputs are domino outputs, low in
precharge):

  GP = p3 p2 p1 p0                      series stack  xGP-p3-m1-p2-m2-p1-m3-p0-VSS
  GG = g3 + p3 (g2 + p2 (g1 + p1 g0))   Manchester    xGG-p3-n1-p2-n2-p1-n3-g0-VSS,
                                                      g_i from the chain node to VSS

so only the chain nodes cross from one bit slice to the next.  The heads of GP
and GG (precharge, keeper, output inverter) close the row.  10 dynamic nodes.
Stack widths taper by 1.5 from the dynamic node down (gates.TAPER).
"""
from ..stack import Spec, build as stack_build, join
from .gates import domino, g, TAPER, W_INV_N

GP_NODE = {0: "VSS", 1: "m3", 2: "m2", 3: "m1", 4: "xGP"}   # node below / above p_i
GG_NODE = {0: "n3", 1: "n2", 2: "n1", 3: "xGG"}              # node g_i discharges


def bit(i):
    p, gg = f"p{i}", f"g{i}"
    frags = [
        domino(f"xp{i}", p, f"F {g(f'a{i}', TAPER[0])} xp{i} {g(f'b{i}', TAPER[0])} F", foot=TAPER[1]),
        domino(f"xg{i}", gg, f"F {g(f'a{i}', TAPER[1])} ~ {g(f'b{i}', TAPER[0])} xg{i}", foot=TAPER[2]),
    ]
    if i == 0:      # GP device p0 and GG device g0 share VSS
        frags.append((f"m3 {g(p, TAPER[3])} VSS {g(gg, TAPER[3])} n3", ""))
    elif i < 3:     # GP device p_i; GG chain device p_i and g_i
        frags.append((f"{GP_NODE[i + 1]} {g(p, TAPER[3 - i])} {GP_NODE[i]}", ""))
        frags.append((f"{GG_NODE[i - 1]} {g(p, TAPER[3 - i])} {GG_NODE[i]} {g(gg, TAPER[3 - i])} VSS", ""))
    return frags


def heads():
    """GP and GG heads (precharge, keeper, inverter) with bit 3's devices under them."""
    t = TAPER[0]
    gp_p = domino("xGP", "GP", "")[1]    # VDD [clk] xGP [GP] VDD [xGP] GP
    gg_p = domino("xGG", "GG", "")[1]
    gp_n = f"m1 {g('p3', t)} xGP . VSS {g('xGP', W_INV_N)} GP"
    gg_n = f"n1 {g('p3', t)} xGG {g('g3', t)} VSS {g('xGG', W_INV_N)} GG"
    return [(gp_n, gp_p), (gg_n, gg_p)]


def spec() -> Spec:
    frags = [f for i in range(4) for f in bit(i)] + heads()
    n, p = join(*frags)
    pins = {f"{x}{i}": "input" for x in "ab" for i in range(4)}
    pins.update(clk="input", GP="output", GG="output")
    return Spec("LEV1_DOM", n=n, p=p, wn=TAPER[0], wp=0.40, pins=pins, clock="clk")


def build():
    return stack_build(spec())
