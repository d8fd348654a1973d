"""The one logic model of the carry tree.

Eqs. 1-5 of *Design of high-speed low-power parallel-prefix adder trees in nanometer
technologies*: eqs. 1-4 in its Section 2, eq. 5 in its Section 3.2.

Pure functions on ints 0/1.  Every other model (Verilog, reference adder,
pre-layout and post-layout function checks) takes its expected values from here.

Domino outputs are the *evaluate-phase* values; in precharge every domino
output is 0.

CELL_MODEL maps a cell name to ``(fn, inputs, outputs)``:
  - ``inputs``: the input pins in the order of the hand CDL, ``clk`` included
    (last) for clocked cells;
  - ``outputs``: the output pins;
  - ``fn(**pins) -> {output: 0/1}`` takes every input pin by name (``clk`` may
    be given or left out: the value returned is the evaluate-phase value).
Helpers: ``data_inputs(cell)`` (inputs without clk), ``is_clocked(cell)``,
``evaluate(cell, values)``.
"""
from __future__ import annotations

from typing import Callable, Sequence


def _bit(x) -> int:
    if x not in (0, 1, True, False):
        raise ValueError(f"not a bit: {x!r}")
    return int(x)


def _bits(xs: Sequence[int], n: int, name: str) -> list[int]:
    if len(xs) != n:
        raise ValueError(f"{name}: expected {n} bits, got {len(xs)}")
    return [_bit(x) for x in xs]


def _group4(p: list[int], g: list[int]) -> tuple[int, int]:
    """(P3P2P1P0, G3 + P3G2 + P3P2G1 + P3P2P1G0)."""
    P = p[3] & p[2] & p[1] & p[0]
    G = g[3] | (p[3] & g[2]) | (p[3] & p[2] & g[1]) | (p[3] & p[2] & p[1] & g[0])
    return P, G


# --------------------------------------------------------------- the paper's eq. 1 (Section 2)
def lev1(a: Sequence[int], b: Sequence[int]) -> dict:
    """LEV1 (the paper's eq. 1, Section 2): a, b = [a0..a3], [b0..b3]; p = a|b, g = a&b."""
    a = _bits(a, 4, "a")
    b = _bits(b, 4, "b")
    p = [x | y for x, y in zip(a, b)]
    g = [x & y for x, y in zip(a, b)]
    GP, GG = _group4(p, g)
    return dict(GP=GP, GG=GG)


# --------------------------------------------------------------- the paper's eq. 5 (Section 3.2; New_CD)
def lev1_cd(a: Sequence[int], b: Sequence[int]) -> dict:
    """LEV1 New_CD (the paper's eq. 5, Section 3.2): four active-low dynamic nodes, then NOR2 / OAI21.

    nP10 = not(p1 p0), nG10 = not(g1 + p1 g0)  (g0 = a0 b0), same for bits 3,2;
    GP = NOR(nP32, nP10); GG = OAI21 = not(nG32 & (nP32 | nG10)).
    """
    a = _bits(a, 4, "a")
    b = _bits(b, 4, "b")

    def pair(hi: int, lo: int) -> tuple[int, int]:
        n_p = 1 - ((a[hi] | b[hi]) & (a[lo] | b[lo]))
        n_g = 1 - ((a[hi] & b[hi]) | ((a[hi] | b[hi]) & a[lo] & b[lo]))
        return n_p, n_g

    nP10, nG10 = pair(1, 0)
    nP32, nG32 = pair(3, 2)
    GP = 1 - (nP32 | nP10)
    GG = 1 - (nG32 & (nP32 | nG10))
    return dict(nP10=nP10, nG10=nG10, nP32=nP32, nG32=nG32, GP=GP, GG=GG)


# --------------------------------------------------------------- the paper's eq. 2 (Section 2)
def lev2(P: Sequence[int], G: Sequence[int]) -> dict:
    """LEV2 (the paper's eq. 2, Section 2): P, G = [P0..P3], [G0..G3]."""
    GGP, GGG = _group4(_bits(P, 4, "P"), _bits(G, 4, "G"))
    return dict(GGP=GGP, GGG=GGG)


# --------------------------------------------------------------- the paper's eqs. 3, 4 (Section 2)
def lev3(P: Sequence[int], G: Sequence[int]) -> dict:
    """LEV3 (the paper's eq. 3, Section 2; its eq. 4 is the same cell with G0 := c16, P0 := PP15)."""
    P = _bits(P, 4, "P")
    G = _bits(G, 4, "G")
    PP, c16 = _group4(P, G)
    c8 = G[1] | (P[1] & G[0])
    c12 = G[2] | (P[2] & G[1]) | (P[2] & P[1] & G[0])
    return dict(PP=PP, c8=c8, c12=c12, c16=c16)


# --------------------------------------------------------------- elementary gates
def dom_or2(A: int, B: int) -> dict:
    return dict(Z=_bit(A) | _bit(B))


def dom_and2(A: int, B: int) -> dict:
    return dict(Z=_bit(A) & _bit(B))


def inv(A: int) -> dict:
    return dict(Y=1 - _bit(A))


def clkbuf(A: int) -> dict:
    return dict(CK=_bit(A))


# --------------------------------------------------------------- cell table
def _lev1_cell(f):
    def fn(a0, a1, a2, a3, b0, b1, b2, b3, clk=1):
        r = f([a0, a1, a2, a3], [b0, b1, b2, b3])
        return dict(GP=r["GP"], GG=r["GG"])
    fn.__name__ = f.__name__ + "_cell"
    return fn


def _lev2_cell(P0, P1, P2, P3, G0, G1, G2, G3, clk=1):
    return lev2([P0, P1, P2, P3], [G0, G1, G2, G3])


def _lev3_cell(P0, P1, P2, P3, G0, G1, G2, G3, clk=1):
    return lev3([P0, P1, P2, P3], [G0, G1, G2, G3])


def _or2_cell(A, B, clk=1):
    return dom_or2(A, B)


def _and2_cell(A, B, clk=1):
    return dom_and2(A, B)


def _inv_cell(A):
    return inv(A)


def _clkbuf_cell(A):
    return clkbuf(A)


_LEV1_IN = ["a0", "a1", "a2", "a3", "b0", "b1", "b2", "b3", "clk"]
_PG_IN = ["P0", "P1", "P2", "P3", "G0", "G1", "G2", "G3", "clk"]
_LEV3_OUT = ["PP", "c8", "c12", "c16"]

CELL_MODEL: dict[str, tuple[Callable[..., dict], list[str], list[str]]] = {
    "INV_X1": (_inv_cell, ["A"], ["Y"]),
    "INV_X2": (_inv_cell, ["A"], ["Y"]),
    "INV_X4": (_inv_cell, ["A"], ["Y"]),
    "CLKBUF": (_clkbuf_cell, ["A"], ["CK"]),
    "CLKBUF_X4": (_clkbuf_cell, ["A"], ["CK"]),
    "DOM_OR2": (_or2_cell, ["A", "B", "clk"], ["Z"]),
    "DOM_AND2": (_and2_cell, ["A", "B", "clk"], ["Z"]),
    "LEV1_DOM": (_lev1_cell(lev1), list(_LEV1_IN), ["GP", "GG"]),
    "LEV1_CD": (_lev1_cell(lev1_cd), list(_LEV1_IN), ["GP", "GG"]),
    "LEV2_DOM": (_lev2_cell, list(_PG_IN), ["GGP", "GGG"]),
    "LEV3_DOM": (_lev3_cell, list(_PG_IN), list(_LEV3_OUT)),
    "LEV3_CD": (_lev3_cell, list(_PG_IN), list(_LEV3_OUT)),
}

# sized drives of the tree leaves (shapt/sizing.py): the logic of their X1
for _leaf in ("LEV1_DOM", "LEV1_CD", "LEV2_DOM", "LEV3_DOM", "LEV3_CD"):
    CELL_MODEL[f"{_leaf}_X4"] = CELL_MODEL[_leaf]

SUPPLIES = ["VDD", "VSS"]
CLOCK = "clk"


def is_clocked(cell: str) -> bool:
    return CLOCK in CELL_MODEL[cell][1]


def data_inputs(cell: str) -> list[str]:
    return [p for p in CELL_MODEL[cell][1] if p != CLOCK]


def evaluate(cell: str, values: dict) -> dict:
    """Evaluate-phase outputs of ``cell`` for ``values`` {input pin: 0/1}."""
    fn, _ins, outs = CELL_MODEL[cell]
    r = fn(**{k: v for k, v in values.items() if k in data_inputs(cell)})
    return {o: r[o] for o in outs}


# --------------------------------------------------------------- row cells (static)
def xor2(A: int, B: int) -> dict:
    """XOR2_X1/X2: the sum-stage slice, Y = A xor B (s = p xor c)."""
    return dict(Y=_bit(A) ^ _bit(B))


def buf(A: int) -> dict:
    """BUF_X1/X2/X4/X8: the data buffers, Y = A."""
    return dict(Y=_bit(A))


def full_add(A: int, B: int, CI: int) -> dict:
    """FA_X1/X2: S = A xor B xor CI, CO = majority(A, B, CI)."""
    a, b, c = _bit(A), _bit(B), _bit(CI)
    return dict(S=a ^ b ^ c, CO=(a & b) | (c & (a | b)))


def csel4(p: Sequence[int], g: Sequence[int], cin: int) -> dict:
    """CSEL4: sums of a 4-bit group, p = [p0..p3], g = [g0..g2], group carry-in cin.

    Local carries for carry-in 0 and 1 (c_{i+1}^x = g_i + p_i c_i^x, c_0^x = x),
    candidate sums s_i^x = p_i xor c_i^x, and cin selects: s_i = s_i^cin."""
    p = _bits(p, 4, "p")
    g = _bits(g, 3, "g")
    cin = _bit(cin)
    out = {}
    for x in (0, 1):
        c = [x]
        for i in range(3):
            c.append(g[i] | (p[i] & c[i]))
        out[x] = [p[i] ^ c[i] for i in range(4)]
    return {f"s{i}": out[cin][i] for i in range(4)}


def _csel4_cell(p0, p1, p2, p3, g0, g1, g2, cin):
    return csel4([p0, p1, p2, p3], [g0, g1, g2], cin)


ROW_MODEL: dict[str, tuple[Callable[..., dict], list[str], list[str]]] = {
    "XOR2_X1": (xor2, ["A", "B"], ["Y"]),
    "XOR2_X2": (xor2, ["A", "B"], ["Y"]),
    "FA_X1": (full_add, ["A", "B", "CI"], ["S", "CO"]),
    "FA_X2": (full_add, ["A", "B", "CI"], ["S", "CO"]),
    "CSEL4": (_csel4_cell, ["p0", "p1", "p2", "p3", "g0", "g1", "g2", "cin"], ["s0", "s1", "s2", "s3"]),
    "BUF_X1": (buf, ["A"], ["Y"]),
    "BUF_X2": (buf, ["A"], ["Y"]),
    "BUF_X4": (buf, ["A"], ["Y"]),
    "BUF_X8": (buf, ["A"], ["Y"]),
}
CELL_MODEL.update(ROW_MODEL)
