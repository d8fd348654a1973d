"""Row fragments of the gates the tree leaves are made of, for stack.join.

Each function returns (n_row, p_row) slot strings.  Sizes (um) are the ones
argued in docs/sizing.md; nets are named by the caller so fragments stay local.
"""
from __future__ import annotations

import math
import re

from ..stack import join
from ..template import WN_MAX, WP_MAX

# sizes (docs/sizing.md)
W_PRE = 0.40                    # precharge PMOS
W_KEEP = 0.15                   # keeper PMOS (minimum width, L = Gat_a)
W_INV_N, W_INV_P = 0.30, 0.40   # domino output inverter, 4/3 aspect as in Section 3.1 of
#   *Design of high-speed low-power parallel-prefix adder trees in nanometer technologies*
W_FB = 0.15                     # keeper feedback inverter of a compound node (N and P)
W_SN, W_SP = 0.30, 0.45         # static gates (minimum contactable N)
TAPER = (0.30, 0.45, 0.68, 0.74)  # 1.5 taper from the dynamic node down; capped by the N row (T.yn_top - T.yn_bot)


def g(net: str, w: float) -> str:
    return f"[{net}:w={w:.2f}]"


def domino(x: str, z: str, pdn: str, clk: str = "clk", foot: float | None = None,
           wn_inv: float = W_INV_N, wp_inv: float = W_INV_P, keeper_gate: str | None = None):
    """Dynamic node x with precharge, keeper and inverter x -> z, over pull-down `pdn`.

    pdn is an N-row slot string.  Footed (foot = width): pdn starts at the foot
    node F_<x>, written 'F'.  Footless: pdn starts at VSS (shares the inverter's
    VSS column) or anywhere else (then the diffusion breaks).
    """
    kg = keeper_gate or z
    toks = pdn.split()
    if foot is not None:
        # the foot shares the precharge poly; the keeper sits over the first
        # pull-down input (a split column: that input must never be a net that is
        # the top gate of another split column, e.g. a keeper gate)
        f = f"F_{x}"
        toks = [f if t == "F" else t for t in toks]
        n = f"{z} {g(x, wn_inv)} VSS {g(clk, foot)} {f} "
        # a pull-down that cannot start at the foot node continues after a break
        n += " ".join(toks[1:]) if toks[0] == f else ". " + " ".join(toks)
        p = f"{z} {g(x, wp_inv)} VDD {g(clk, W_PRE)} {x} {g(kg, W_KEEP)} VDD"
        return n, p
    # footless: precharge and keeper over empty N slots, so the pull-down inputs
    # (outputs of other domino gates) sit in columns of their own.  An empty pdn
    # gives the head alone, for a pull-down spread over the cell.
    p = f"VDD {g(clk, W_PRE)} {x} {g(kg, W_KEEP)} VDD {g(x, wp_inv)} {z}"
    lead = f". . . . {z} {g(x, wn_inv)} VSS"
    if not toks:
        return lead, p
    if toks[0] == "VSS":
        return f"{lead} " + " ".join(toks[1:]), p
    return f"{lead} . " + " ".join(toks), p


def inv(a: str, y: str, wn: float = W_SN, wp: float = W_SP):
    return f"{y} {g(a, wn)} VSS", f"{y} {g(a, wp)} VDD"


def nor2(a: str, b: str, y: str, wn: float = W_SN, wp: float = W_SP):
    return f"VSS {g(a, wn)} {y} {g(b, wn)} VSS", f"VDD {g(a, wp)} ~ {g(b, wp)} {y}"


def oai21(a: str, b: str, c: str, y: str, wn: float = W_SN, wp: float = W_SP):
    """y = not(a & (b | c))."""
    return (f"VSS {g(a, wn)} m_{y} {g(b, wn)} {y} {g(c, wn)} m_{y}",
            f"{y} {g(a, wp)} VDD {g(b, wp)} ~ {g(c, wp)} {y}")


def aoi21(a: str, b: str, c: str, y: str, wn: float = W_SN, wp: float = W_SP):
    """y = not(a | b & c)."""
    return (f"{y} {g(a, wn)} VSS {g(b, wn)} ~ {g(c, wn)} {y}",
            f"VDD {g(a, wp)} m_{y} {g(b, wp)} {y} {g(c, wp)} m_{y}")


def pg_group(P: list[str], G: list[str], stack: str, chain: dict[int, str]):
    """Bit-sliced pull-downs of a radix-4 group, footless (inputs are domino outputs).

    stack: dynamic node of P3 P2 P1 P0 (series, P3 at the node);
    chain: chain node names {0: below P1 (G0's node), 1, 2, 3: top node}: the
    Manchester chain  chain[3] = G3 + P3 (G2 + P2 (G1 + P1 G0)).
    Returns one list of row fragments per bit 0..2; bit 3's devices go into the
    heads (see heads_with_bit3).  Widths taper 1.5 per level down the stack/chain.
    """
    snode = {0: "VSS", 1: f"{stack}_3", 2: f"{stack}_2", 3: f"{stack}_1", 4: stack}
    out = []
    for i in range(3):
        t = TAPER[3 - i]
        if i == 0:      # stack device P0 and chain device G0 share VSS
            out.append([(f"{snode[1]} {g(P[0], t)} VSS {g(G[0], t)} {chain[0]}", "")])
        else:
            out.append([(f"{snode[i + 1]} {g(P[i], t)} {snode[i]}", ""),
                        (f"{chain[i - 1]} {g(P[i], t)} {chain[i]} {g(G[i], t)} VSS", "")])
    return out


def heads_with_bit3(P3: str, G3: str, stack: str, stack_out: str, chain: dict[int, str],
                    chain_out: str):
    """Heads (precharge, keeper, inverter) of the stack node and the chain's top
    node, with the bit-3 devices in the N slots under the precharge."""
    t = TAPER[0]
    s_p = domino(stack, stack_out, "")[1]     # VDD [clk] x [z] VDD [x] z
    c_p = domino(chain[3], chain_out, "")[1]
    s_n = f"{stack}_1 {g(P3, t)} {stack} . VSS {g(stack, W_INV_N)} {stack_out}"
    c_n = f"{chain[2]} {g(P3, t)} {chain[3]} {g(G3, t)} VSS {g(chain[3], W_INV_N)} {chain_out}"
    return [(s_n, s_p), (c_n, c_p)]


# ---- drives above X1: widths from shapt.sizing, wide devices in fingers ----------------

_W = re.compile(r"^\[([A-Za-z_]\w*):w=([0-9.]+)\]$")
W_STEP = 0.01                   # finger widths are written (CDL, g()) to 0.01 um


def devices(frag: tuple[str, str]) -> list[tuple[str, str, float]]:
    """(row, gate net, width) of every device of a fragment (widths must be explicit)."""
    out = []
    for row, s in zip("np", frag):
        for t in s.split()[1::2]:
            if t == ".":
                continue
            m = _W.match(t)
            if not m:
                raise ValueError(f"fragment gate '{t}' has no explicit width")
            out.append((row, m.group(1), float(m.group(2))))
    return out


def uniform(frag: tuple[str, str], w: float) -> tuple[str, str]:
    """The fragment with every device (either row) of width w."""
    return tuple(" ".join(g(m.group(1), w) if (m := re.match(r"^\[([A-Za-z_]\w*)(?::.*)?\]$", t)) else t
                          for t in s.split()) for s in frag)


def fingers_needed(frag: tuple[str, str]) -> int:
    """Copies needed so no device is wider than its row (T.yn_top - T.yn_bot, ... )."""
    return max([math.ceil(w / (WN_MAX if r == "n" else WP_MAX) - 1e-9) for r, _n, w in devices(frag)] + [1])


def finger(frag: tuple[str, str]) -> tuple[str, str]:
    """A fragment whose devices may be wider than their row, as k parallel copies of
    width w / k (rounded up to W_STEP), joined mirrored (stack.join): each device is k
    fingers between the same nets; a series chain (D G ~ G D) is k chains side by side,
    their inner nodes unrouted shared diffusion.  The hand CDL (shapt.sizing.sized_cdl)
    writes one line per finger."""
    k = fingers_needed(frag)
    if k == 1:
        return frag
    one = tuple(" ".join(g(m.group(1), math.ceil(float(m.group(2)) / k / W_STEP - 1e-6) * W_STEP)
                         if (m := _W.match(t)) else t for t in s.split()) for s in frag)
    return join(*[one] * k)


def domino_x(x: str, z: str, pdn: str, *, w_pre: float, w_keep: float, inv: tuple[float, float],
             foot: float | None = None, keeper_gate: str | None = None, clk: str = "clk"):
    """A sized domino node: the pieces of ``domino`` as fragments of their own, each in
    fingers: output inverter x -> z (inv = (Wn, Wp)), precharge (and the foot under it,
    same columns), keeper over an empty N slot, pull-down ``pdn`` (N row only, widths
    already sized; footed: starting at 'F')."""
    kg = keeper_gate or z
    frags = [finger((f"{z} {g(x, inv[0])} VSS", f"{z} {g(x, inv[1])} VDD"))]
    if foot is not None:
        f = f"F_{x}"
        # foot and precharge in fingers of their own counts, over the same first columns
        frags.append((finger((f"VSS {g(clk, foot)} {f}", ""))[0], finger(("", f"VDD {g(clk, w_pre)} {x}"))[1]))
        pdn = " ".join(f if t == "F" else t for t in pdn.split())
    else:
        frags.append(finger(("", f"VDD {g(clk, w_pre)} {x}")))
    frags.append(("", f"{x} {g(kg, w_keep)} VDD"))
    frags += [finger((seg, "")) for seg in pieces(pdn)]
    return frags


def inner_precharge(a: str, b: str, w_a: float, w_b: float, clk: str = "clk") -> tuple[str, str]:
    """Precharge PMOS of two inner nodes of a sized stack / chain (a, b), over an empty N row:
    a bit-sliced inner node runs a slice long and would share its charge into the dynamic
    node in evaluate (docs/sizing.md, "Inner nodes")."""
    return finger(("", f"{a} {g(clk, w_a)} VDD {g(clk, w_b)} {b}"))


DENSE_MAX = 4       # nets a piece of a fingered pull-down may have: each runs a track along it


def pieces(row: str) -> list[str]:
    """A one-row pull-down cut into pieces to finger one by one: its series chains
    (D G ~ G ... D between named diffusions), neighbours merged while a piece has at most
    DENSE_MAX nets.  In fingers every net of a piece has a column every few slots along
    it, so it needs a track of its own there: a whole network's inputs, inner nodes and
    node at once exceed the cell's tracks (T.trk_lo..T.trk_hi less the clock spine)."""
    toks = row.split()
    if not toks:
        return []
    chains, cur = [], [toks[0]]
    for i in range(1, len(toks), 2):
        cur += toks[i:i + 2]
        if toks[i + 1] != "~":
            chains.append(cur)
            cur = [toks[i + 1]]

    def nets(ts):
        return {t.split(":")[0].strip("[]") for t in ts} - {"~", ".", "VSS"}
    out = [chains[0]]
    for c in chains[1:]:
        if out[-1][-1] == c[0] and len(nets(out[-1] + c)) <= DENSE_MAX:
            out[-1] = out[-1] + c[1:]
        else:
            out.append(c)
    return [" ".join(p) for p in out]

