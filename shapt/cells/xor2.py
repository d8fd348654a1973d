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
widths (the kit's xor2_1 has N 0.55 / 0.74, P 1.00 / 1.12; ours are wider) and the
kit's 8-site cell against our 9 sites (1.2x its area is 9.6 sites) fixes the columns:
five gate columns, one Euler path per row, no room for a second AOI P finger or for
the kit's P order (nx's P at Y, A || B at VDD: two diffusion pieces in the P row, 10
sites).  Magic-extracted, tt, input slew 0.04 ns, 8 fF, every side vector (SHAPT
commit of this docstring, sweep of the layout variants):

  | XOR2_X1 variant                                   | worst arc (ps) | sites |
  |---------------------------------------------------|----------------|-------|
  | NOR N 0.42 P 1.10, AOI nx N 0.42 (former)          | 162.7          | 9     |
  | the kit's sizes, our P order                       | 157.2          | 9     |
  | every device full height                           | 144.9          | 9     |
  | every device full height, B at both series tops    | 142.1 (chosen) | 9     |
  | the kit's P order, full height                     | 138.4          | 10    |

The same netlist with its wiring capacitance removed (Magic's C lines, junctions kept)
gives 126.7 ps: the cell's Metal1/Metal2 wiring costs about 15 ps, which is what keeps
XOR2_X1 from the kit's 123.8 ps (reports/row_vs_kit.md, unmet row_xor2_delay).
"""
from ..stack import Spec, build as stack_build, join
from ..template import WN_MAX, WP_MAX
from .rowgates import xor2

# every device the full N / P row height (the docstring's table)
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
