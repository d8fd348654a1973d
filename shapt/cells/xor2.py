"""XOR2_X1 / XOR2_X2: the sum-stage XOR slice, Y = A xor B (s = p xor c).

NOR2 + AOI21 (10 devices), the topology of the kit's sg13g2_xor2_1 (read from its CDL
for comparison): nx = not(A + B); Y = not(nx + A B).  One gate order for both rows
(B A nx B A), so every column is one poly line and the NOR's series P pair and the
AOI's series N pair sit in uncontacted shared diffusion; B is at the output end of
both series pairs (rowgates.xor2 b_top), as in the kit's cell.  XOR2_X2 is two
copies of XOR2_X1 side by side (the second mirrored, sharing its edge column): the
NOR and the AOI both doubled, nx and the AOI's P node m shared, so each stage drives
twice the load of X1's in the same time.  (A single NOR driving two AOI fingers, the
former X2, was slower than X1 at 8 fF: 193.7 ps against 162.6 ps.)

Sizes: every device the full row height (template WN_MAX, WP_MAX).  The row fixes the
widths (the kit's xor2_1 has N 0.55 / 0.74, P 1.00 / 1.12; ours are wider) and 1.2x the
kit's 8-site area (9.6 sites) fixes the columns: 9 sites hold five gate columns and one
diffusion piece per row, so no AOI P finger can be added and the kit's P order (nx's P
at Y, A || B at VDD: two P diffusion pieces) needs 10.  At those sizes XOR2_X1 is the
fastest of the 9-site variants tried (docs/rowcells_speed.md, scripts/rowsweep.py:
142 ps against the former 163 ps at tt, 0.04 ns, 8 fF); its wiring C keeps it from the
kit's 124 ps (unmet row_xor2_delay).
"""
from ..stack import Spec, build as stack_build, join
from ..template import WN_MAX, WP_MAX
from .rowgates import xor2

# every device the full N / P row height (the docstring's Sizes)
SIZES = dict(wn_nor=WN_MAX, wp_nor=WP_MAX, wn_a=WN_MAX, wn_s=WN_MAX, wp=WP_MAX)
COPIES = {1: 1, 2: 2}       # XOR2_X<drive>: copies of the whole NOR2 + AOI21


def spec(drive: int) -> Spec:
    if drive not in COPIES:
        raise ValueError(f"XOR2_X{drive}: no such drive (known: {sorted(COPIES)})")
    one = xor2("A", "B", "Y", b_top=True, **SIZES)
    n, p = join(*[one] * COPIES[drive])
    return Spec(f"XOR2_X{drive}", n=n, p=p, wn=WN_MAX, wp=WP_MAX,
                pins={"A": "input", "B": "input", "Y": "output"}, land_pins=False)


def build(drive: int):
    return stack_build(spec(drive))
