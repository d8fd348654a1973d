"""Row fragments of the gates the tree leaves are made of, for stack.join.

Each function returns (n_row, p_row) slot strings.  Sizes (um) are the ones
argued in docs/sizing.md; nets are named by the caller so fragments stay local.
"""
from __future__ import annotations

# sizes (docs/sizing.md)
W_PRE = 0.40                    # precharge PMOS
W_KEEP = 0.15                   # keeper PMOS (minimum width, L = Gat_a)
W_INV_N, W_INV_P = 0.30, 0.40   # domino output inverter, 4/3 aspect as in the paper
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
        if toks[0] != f:
            raise ValueError(f"footed pull-down of {x} must start at its foot node")
        n = f"{z} {g(x, wn_inv)} VSS {g(clk, foot)} " + " ".join(toks)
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
