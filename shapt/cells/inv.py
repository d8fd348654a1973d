"""INV_X1 / INV_X2 / INV_X4: static inverters, 1, 2 and 4 fingers of the X1 pair."""
from ..stack import Spec, build as stack_build

WN, WP = 0.74, 1.10    # X1 pair, Wp/Wn ~ 1.5 for sg13_lv


def spec(drive: int) -> Spec:
    n, p = ["Y"], ["Y"]
    for k in range(drive):
        rail = k % 2 == 0
        n += ["[A]", "VSS" if rail else "Y"]
        p += ["[A]", "VDD" if rail else "Y"]
    return Spec(f"INV_X{drive}", n=" ".join(n), p=" ".join(p), wn=WN, wp=WP,
                pins={"A": "input", "Y": "output"}, land_pins=False)


def build(drive: int):
    return stack_build(spec(drive))
