"""XOR2_X1 / XOR2_X2: the sum-stage XOR slice, Y = A xor B (s = p xor c).

NOR2 + AOI21 (10 devices): nx = not(A + B); Y = not(nx + A B).  One gate
order for both rows (B A nx A B), so every column is one poly line and the
NOR's series P pair and the AOI's series N pair sit in uncontacted shared
diffusion.  The output stage is the AOI21; X2 repeats it (mirrored) as a
second finger and widens the NOR that drives it.

Sizes (um): X1 AOI21 N 0.42 (gate nx) / 0.74 series, P 1.10: about half an
INV_X1 pull-down and pull-up through the series pairs.  NOR2 N 0.42, P 1.10
(X1) / 0.60, 1.16 (X2, it drives two AOI fingers): the NOR drives the AOI's
nx gates (N 0.42 + P 1.10 per finger) through its series P pair.
"""
from ..stack import Spec, build as stack_build
from .rowgates import xor2

SIZES = {1: dict(wn_nor=0.42, wp_nor=1.10, wn_a=0.42, wn_s=0.74, wp=1.10),
         2: dict(wn_nor=0.60, wp_nor=1.16, wn_a=0.42, wn_s=0.74, wp=1.10)}


def spec(drive: int) -> Spec:
    n, p = xor2("A", "B", "Y", fingers=drive, **SIZES[drive])
    return Spec(f"XOR2_X{drive}", n=n, p=p, wn=0.74, wp=1.10,
                pins={"A": "input", "B": "input", "Y": "output"}, land_pins=False)


def build(drive: int):
    return stack_build(spec(drive))
