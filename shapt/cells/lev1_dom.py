"""LEV1_DOM: conventional domino LEV1, bit-sliced (eq. 1 in Section 2 of
*Design of high-speed low-power parallel-prefix adder trees in nanometer technologies*).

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
X1 (LEV1_DOM): the minimum devices of shapt/cells/gates.py, drawn to RADIX bit pitches on three
rows (shapt.tall.on_pitch): bits 0 and 1, bit 2 (mirrored), bit 3 and the heads; the stack's
and the chain's inner nodes that cross from one row to the next (xGP_2 and n2, xGP_1 and n1)
on Metal4 straps (STRAPS_X1).  X4 (LEV1_DOM_X4): the same
network with the widths of shapt.sizing (p_i / g_i inverters sized for the group
pull-downs they drive), wide devices in fingers.
"""
from .. import sizing
from .. import tall
from ..stack import Spec, build as stack_build, join
from ..template import RADIX
from .gates import domino, domino_x, finger, g, inner_precharge, uniform, TAPER, W_INV_P, pg_group, heads_with_bit3

CHAIN = {0: "n3", 1: "n2", 2: "n1", 3: "xGG"}
P = [f"p{i}" for i in range(4)]
G = [f"g{i}" for i in range(4)]


def pg_nets(i):
    """The OR2 (p_i) and AND2 (g_i) pull-downs of operand bit i from the foot 'F'."""
    return {f"xp{i}": (f"F {g(f'a{i}', TAPER[0])} xp{i} {g(f'b{i}', TAPER[0])} F", TAPER[1]),
            f"xg{i}": (f"F {g(f'a{i}', TAPER[1])} ~ {g(f'b{i}', TAPER[0])} xg{i}", TAPER[2])}


def pg_bit(i):
    """Footed domino OR2 (p_i) and AND2 (g_i) of operand bit i."""
    return [domino(x, x[1:], pdn, foot=foot) for x, (pdn, foot) in pg_nets(i).items()]


def pg_bit_x(i, nodes, inv):
    frags = []
    for x, (pdn, _foot) in pg_nets(i).items():
        z = nodes[x]
        frags += domino_x(x, x[1:], uniform((pdn, ""), z.w_pd)[0], foot=z.w_foot, w_pre=z.w_pre,
                          w_keep=z.w_keep, inv=(inv[x].wn, inv[x].wp))
    return frags


def spec(drive: int = 1) -> Spec:
    name = "LEV1_DOM" if drive == 1 else f"LEV1_DOM_X{drive}"
    group = pg_group(P, G, "xGP", CHAIN)
    frags = []
    if drive == 1:
        for i in range(3):
            frags += pg_bit(i) + group[i]
        # bit 3: g3 before p3, so a3 (and b3) keep Metal3 room for a pin landing
        # under the long p3 / n1 / xGP_1 tracks that run into the heads
        frags += pg_bit(3)[::-1]
        frags += heads_with_bit3("p3", "g3", "xGP", "GP", CHAIN, "GG")
    else:
        out, nodes, inv = sizing.leaf(name)
        w = nodes["xGP"].w_pd            # both group nodes drive the same rated load

        def pd(f):
            return finger(uniform(f, w))
        # bit-sliced, the stack's and the chain's inner nodes run a bit slice long (tens of
        # fF): each gets its own precharge PMOS over the empty P row, so their charge does not
        # share into xGP / xGG in evaluate (the extracted cell failed without)
        inner = {0: ("xGP_3", "n3"), 1: ("xGP_2", "n2"), 2: ("xGP_1", "n1")}
        for i in range(3):
            a, b = inner[i]
            pre = inner_precharge(a, b, nodes["xGP"].w_pre, nodes["xGG"].w_pre)
            frags += pg_bit_x(i, nodes, inv) + [pd(f) for f in group[i]] + [pre]
        frags += pg_bit_x(3, nodes, inv)
        frags += [pd(("xGP_1 [p3] xGP", "")), pd((f"{CHAIN[2]} [p3] {CHAIN[3]} [g3] VSS", ""))]
        for x, z in (("xGP", "GP"), ("xGG", "GG")):
            frags += domino_x(x, z, "", w_pre=nodes[x].w_pre, w_keep=nodes[x].w_keep, inv=(out.wn, out.wp))
    n, p = join(*frags)
    pins = {f"{x}{i}": "input" for x in "ab" for i in range(4)}
    pins.update(clk="input", GP="output", GG="output")
    return Spec(name, n=n, p=p, wn=TAPER[0], wp=W_INV_P, pins=pins, clock="clk", strap=drive > 1)


# the X1's rows: bits 0-1 | bit 2 | bit 3 and the heads; the inner nodes between two rows
STRAPS_X1 = ("xGP_2", "n2", "xGP_1", "n1")


def rows_x1() -> list[Spec]:
    """The X1's three rows; each strap a pin of the two rows it joins (the router lands it)."""
    group = pg_group(P, G, "xGP", CHAIN)
    ops = lambda bits: {f"{x}{i}": "input" for i in bits for x in "ab"}
    inout = lambda *ns: {n: "input" for n in ns}
    frags = [pg_bit(0) + group[0] + pg_bit(1) + group[1],
             pg_bit(2) + group[2],
             pg_bit(3)[::-1] + heads_with_bit3("p3", "g3", "xGP", "GP", CHAIN, "GG")]
    pins = [{**ops((0, 1)), "clk": "input", **inout("xGP_2", "n2")},
            {**ops((2,)), **inout("xGP_2", "n2", "xGP_1", "n1")},
            {**ops((3,)), "GP": "output", "GG": "output", **inout("xGP_1", "n1")}]
    out = []
    for f, p in zip(frags, pins):
        n, pp = join(*f)
        out.append(Spec("LEV1_DOM", n=n, p=pp, wn=TAPER[0], wp=W_INV_P, pins=p, clock="clk"))
    return out


def build(drive: int = 1):
    if drive == 1:
        return tall.on_pitch("LEV1_DOM", rows_x1(), RADIX, straps=STRAPS_X1)
    return stack_build(spec(drive))
