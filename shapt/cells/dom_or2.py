"""DOM_OR2: footed domino OR2 (Fig. 2a in Section 3.1 of
*Design of high-speed low-power parallel-prefix adder trees in nanometer technologies*).

Precharge PMOS (clk) and keeper PMOS (gate Z) on the dynamic node X, A || B
pull-down over the clk foot, output inverter X -> Z.
"""
from ..stack import Spec, build as stack_build

WN, WP, WKEEP = 0.60, 0.80, 0.15


def spec() -> Spec:
    p = f"Z [X:w=0.74] VDD [clk] X [Z:w={WKEEP}] VDD"
    n = "Z [X:w=0.40] VSS [clk] F [A] X [B] F"
    return Spec("DOM_OR2", n=n, p=p, wn=WN, wp=WP,
                pins={"A": "input", "B": "input", "clk": "input", "Z": "output"}, clock="clk")


def build():
    return stack_build(spec())
