"""LEV1_DOM: conventional domino LEV1 (eq. 1), bit-sliced.

Per bit i: p_i = a_i | b_i and g_i = a_i & b_i in footed domino OR2 / AND2 (the
inputs are the operands, not low in precharge), then the bit's devices of the
two group gates, both footless (their inputs are domino outputs, low in
precharge):

  GP = p3 p2 p1 p0                      series stack  xGP-p3-.-p2-.-p1-.-p0-VSS
  GG = g3 + p3 (g2 + p2 (g1 + p1 g0))   Manchester    xGG-p3-n1-p2-n2-p1-n3-g0-VSS,
                                                      g_i from the chain node to VSS

so only the chain nodes cross from one bit slice to the next.  The heads of GP
and GG (precharge, keeper, output inverter) close the row with bit 3's devices
under them.  10 dynamic nodes.  Stack widths taper by 1.5 toward VSS.
"""
from ..stack import Spec, build as stack_build, join
from .gates import domino, g, TAPER, W_INV_P, pg_group, heads_with_bit3

CHAIN = {0: "n3", 1: "n2", 2: "n1", 3: "xGG"}


def pg_bit(i):
    """Footed domino OR2 (p_i) and AND2 (g_i) of operand bit i."""
    return [
        domino(f"xp{i}", f"p{i}", f"F {g(f'a{i}', TAPER[0])} xp{i} {g(f'b{i}', TAPER[0])} F", foot=TAPER[1]),
        domino(f"xg{i}", f"g{i}", f"F {g(f'a{i}', TAPER[1])} ~ {g(f'b{i}', TAPER[0])} xg{i}", foot=TAPER[2]),
    ]


def spec() -> Spec:
    P = [f"p{i}" for i in range(4)]
    G = [f"g{i}" for i in range(4)]
    group = pg_group(P, G, "xGP", CHAIN)
    frags = []
    for i in range(3):
        frags += pg_bit(i) + group[i]
    # bit 3: g3 before p3, so a3 (and b3) keep Metal3 room for a pin landing
    # under the long p3 / n1 / xGP_1 tracks that run into the heads
    frags += pg_bit(3)[::-1]
    frags += heads_with_bit3("p3", "g3", "xGP", "GP", CHAIN, "GG")
    n, p = join(*frags)
    pins = {f"{x}{i}": "input" for x in "ab" for i in range(4)}
    pins.update(clk="input", GP="output", GG="output")
    return Spec("LEV1_DOM", n=n, p=p, wn=TAPER[0], wp=W_INV_P, pins=pins, clock="clk")


def build():
    return stack_build(spec())
