"""LEV3_DOM: domino LEV3 for the all-domino tree (eqs. 3-4 in Section 2 of
*Design of high-speed low-power parallel-prefix adder trees in nanometer technologies*).

PP = P3 P2 P1 P0 in a footless stack; c16 = G3 + P3 (G2 + P2 (G1 + P1 G0)) in a
footless Manchester chain (node X3); c12 and c8 each in a pull-down of their own
(X2, X1).  A shared chain cannot give c8 and c12 from its inner nodes: the group
propagate is inclusive (P_i = 1 whenever G_i = 1), so an inner node would also
discharge backwards through P_i and G_i of the bit above.  The stacks are 2, 3
and 4 deep, so c8, c12, c16 arrive in that order.  For the paper's eq. 4
(Section 2) the same cell takes G0 = c16, P0 = PP15.  4 dynamic nodes.
X1 (LEV3_DOM): the minimum devices of shapt/cells/gates.py.  X4 (LEV3_DOM_X4): the same
network with the widths of shapt.sizing, wide devices in fingers.
"""
from .. import sizing, tall
from ..stack import Spec, build as stack_build, join
from .gates import domino, domino_x, finger, g, inner_precharge, uniform, TAPER, W_INV_P, pg_group, heads_with_bit3

CHAIN = {0: "n3", 1: "n2", 2: "n1", 3: "X3"}
T0, T1, T2 = TAPER[0], TAPER[1], TAPER[2]
P = [f"P{i}" for i in range(4)]
G = [f"G{i}" for i in range(4)]
# the pull-downs of c8 (X1) and c12 (X2)
PDN = {"X1": f"VSS {g('G0', T1)} ~ {g('P1', T0)} X1 {g('G1', T0)} VSS",
       "X2": f"VSS {g('G1', T1)} k1 {g('P1', T1)} ~ {g('G0', T2)} VSS {g('G2', T0)} X2 {g('P2', T0)} k1"}


def spec(drive: int = 1) -> Spec:
    name = "LEV3_DOM" if drive == 1 else f"LEV3_DOM_X{drive}"
    bits = pg_group(P, G, "xPP", CHAIN)
    if drive == 1:
        x1 = domino("X1", "c8", PDN["X1"])
        x2 = domino("X2", "c12", PDN["X2"])
        # Order chosen so every pin gets a Metal3 landing: the G0 / P1 / G1 columns
        # (bit 0, bit 1, X1, X2) sit together at the left; P1's stack device shares
        # xPP_3 with bit 0, bit 1's and bit 2's chain devices share n2; the c16 head
        # comes before the PP head.
        heads = heads_with_bit3("P3", "G3", "xPP", "PP", CHAIN, "c16")
        frags = [bits[1][0]] + bits[0] + [x1, x2, bits[1][1], bits[2][1], bits[2][0]] + heads[::-1]
    else:
        out, nodes, _inv = sizing.leaf(name)

        def pd(f, x):
            return finger(uniform(f, nodes[x].w_pd))

        def head(x, z, pdn=""):
            return domino_x(x, z, uniform((pdn, ""), nodes[x].w_pd)[0], w_pre=nodes[x].w_pre,
                            w_keep=nodes[x].w_keep, inv=(out.wn, out.wp))
        bit3 = [pd(("xPP_1 [P3] xPP", ""), "xPP"), pd((f"{CHAIN[2]} [P3] {CHAIN[3]} [G3] VSS", ""), "X3")]

        def pre(i):     # the stack's and the chain's inner nodes of bit i (sizing.md, "Inner nodes")
            return inner_precharge(f"xPP_{3 - i}", CHAIN[i], nodes["xPP"].w_pre, nodes["X3"].w_pre)
        # only the inner nodes next to the heads (bit 2's xPP_1, n1): at ss 0.4 fF PP rose on
        # P3 P2 /P1 P0 by charge sharing without; precharging all three pairs cost 46 % of PP's
        # delay (every inner node then discharges on the worst vector), this pair 13 %
        frags = ([pd(bits[1][0], "xPP")] + [pd(f, "X3") for f in bits[0]]
                 + head("X1", "c8", PDN["X1"]) + head("X2", "c12", PDN["X2"])
                 + [pd(bits[1][1], "X3"), pd(bits[2][1], "X3"), pd(bits[2][0], "xPP")]
                 + bit3 + [pre(2)] + head("X3", "c16") + head("xPP", "PP"))
    n, p = join(*frags)
    pins = {x: "input" for x in P + G}
    pins.update(clk="input", PP="output", c8="output", c12="output", c16="output")
    s = Spec(name, n=n, p=p, wn=T0, wp=W_INV_P, pins=pins, clock="clk", strap=drive > 1)
    return tall.fit_pitch(s) if drive == 1 else s     # X1: the tree's leaf, drawn to the bit pitch


def build(drive: int = 1):
    return stack_build(spec(drive))
