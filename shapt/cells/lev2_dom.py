"""LEV2_DOM: domino LEV2: GGP = P3 P2 P1 P0, GGG = G3 + P3 (G2 + P2 (G1 + P1 G0)) (eq. 2 in
Section 2 of *Design of high-speed low-power parallel-prefix adder trees in nanometer technologies*).

Both footless: every input is a LEV1 output, low in precharge and rising only in
evaluate.  Bit-sliced like LEV1_DOM's group gates; 2 dynamic nodes.
X1 (LEV2_DOM): the minimum devices of shapt/cells/gates.py.  X4 (LEV2_DOM_X4): the
same network with the widths of shapt.sizing (every pull-down device alike, output
inverters for the rated load), wide devices in fingers.
"""
from .. import sizing, tall
from ..stack import Spec, build as stack_build, join
from .gates import g, TAPER, W_INV_P, pg_group, heads_with_bit3, domino_x, finger, uniform

CHAIN = {0: "n3", 1: "n2", 2: "n1", 3: "xGGG"}
P = [f"P{i}" for i in range(4)]
G = [f"G{i}" for i in range(4)]


def spec(drive: int = 1) -> Spec:
    name = "LEV2_DOM" if drive == 1 else f"LEV2_DOM_X{drive}"
    if drive == 1:
        frags = [f for bit in pg_group(P, G, "xGGP", CHAIN) for f in bit]
        frags += heads_with_bit3("P3", "G3", "xGGP", "GGP", CHAIN, "GGG")
    else:
        out, nodes, _inv = sizing.leaf(name)
        w = nodes["xGGP"].w_pd            # both nodes drive the same rated load
        bits = [f for bit in pg_group(P, G, "xGGP", CHAIN) for f in bit]
        bits += [("xGGP_1 [P3] xGGP", ""), (f"{CHAIN[2]} [P3] {CHAIN[3]} [G3] VSS", "")]
        frags = [finger(uniform(f, w)) for f in bits]
        for x, z in (("xGGP", "GGP"), ("xGGG", "GGG")):
            frags += domino_x(x, z, "", w_pre=nodes[x].w_pre, w_keep=nodes[x].w_keep, inv=(out.wn, out.wp))
    n, p = join(*frags)
    pins = {x: "input" for x in P + G}
    pins.update(clk="input", GGP="output", GGG="output")
    s = Spec(name, n=n, p=p, wn=TAPER[0], wp=W_INV_P, pins=pins, clock="clk", strap=drive > 1)
    return tall.fit_pitch(s) if drive == 1 else s     # X1: the tree's leaf, drawn to the bit pitch


def build(drive: int = 1):
    return stack_build(spec(drive))
