"""Row fragments of the static row cells (XOR2, FA, CSEL4), for stack.join.

Each function returns (n_row, p_row) slot strings (D G D ... D) with one gate
order shared by both rows, so every gate column is one poly line.  Widths (um)
are per device; nets are named by the caller, inner nodes after the output.
The simpler gates (inv, nor2, aoi21) are gates.py's.
"""
from __future__ import annotations

from .gates import g


def xor2(a: str, b: str, y: str, wn_nor: float, wp_nor: float,
         wn_a: float, wn_s: float, wp: float, fingers: int = 1, b_top: bool = False):
    """y = a xor b as NOR2 + AOI21: n = nor(a, b); y = not(n + a b).  10 devices
    (+6 per extra output finger).  wn_a: the AOI's single N (gate n), wn_s: its
    series pair, wp: the AOI's P devices.  The NOR's series P pair has b at n; the
    AOI's series N pair has a at y, or b (b_top: the same input at the output end of
    both series pairs, as the kit's sg13g2_xor2_1 has it: XOR2_X1, shapt/cells/xor2.py)."""
    n = f"nx_{y}"
    m = f"m_{y}"
    s1, s2 = (b, a) if b_top else (a, b)
    rn = [f"VSS {g(b, wn_nor)} {n} {g(a, wn_nor)} VSS {g(n, wn_a)} {y} {g(s1, wn_s)} ~ {g(s2, wn_s)} VSS"]
    rp = [f"{n} {g(b, wp_nor)} ~ {g(a, wp_nor)} VDD {g(n, wp)} {m} {g(s1, wp)} {y} {g(s2, wp)} {m}"]
    for k in range(1, fingers):
        if k % 2:   # mirrored copy continues from VSS / m
            rn.append(f"{g(s2, wn_s)} ~ {g(s1, wn_s)} {y} {g(n, wn_a)} VSS")
            rp.append(f"{g(s2, wp)} {y} {g(s1, wp)} {m} {g(n, wp)} VDD")
        else:
            rn.append(f"{g(n, wn_a)} {y} {g(s1, wn_s)} ~ {g(s2, wn_s)} VSS")
            rp.append(f"{g(n, wp)} {m} {g(s1, wp)} {y} {g(s2, wp)} {m}")
    return " ".join(rn), " ".join(rp)


def xnor2(a: str, b: str, y: str, wn: float, wp: float):
    """y = not(a xor b) as NAND2 + OAI21: d = nand(a, b); y = not((a + b) d).  10 devices."""
    d = f"nd_{y}"
    m = f"m_{y}"
    return (f"{d} {g(b, wn)} ~ {g(a, wn)} VSS {g(d, wn)} {m} {g(a, wn)} {y} {g(b, wn)} {m}",
            f"VDD {g(b, wp)} {d} {g(a, wp)} VDD {g(d, wp)} {y} {g(a, wp)} ~ {g(b, wp)} VDD")


def aoi22(a: str, b: str, c: str, d: str, y: str, wn: float, wp: float):
    """y = not(a b + c d).  8 devices."""
    m = f"m_{y}"
    return (f"{y} {g(a, wn)} ~ {g(b, wn)} VSS {g(d, wn)} ~ {g(c, wn)} {y}",
            f"{m} {g(a, wp)} VDD {g(b, wp)} {m} {g(d, wp)} {y} {g(c, wp)} {m}")


def nand2(a: str, b: str, y: str, wn: float, wp: float):
    """y = not(a b).  4 devices."""
    return f"{y} {g(a, wn)} ~ {g(b, wn)} VSS", f"{y} {g(a, wp)} VDD {g(b, wp)} {y}"


def mux_nand(s: str, sb: str, d1: str, d0: str, y: str, wn: float, wp: float,
             wn_o: float, wp_o: float):
    """y = s ? d1 : d0 as NAND2(NAND2(s, d1), NAND2(sb, d0)).  12 devices."""
    return [nand2(s, d1, f"a_{y}", wn, wp), nand2(sb, d0, f"b_{y}", wn, wp),
            nand2(f"a_{y}", f"b_{y}", y, wn_o, wp_o)]
