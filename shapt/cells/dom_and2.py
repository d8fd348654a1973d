"""DOM_AND2: footed domino AND2 (Fig. 2b in Section 3.1 of
*Design of high-speed low-power parallel-prefix adder trees in nanometer technologies*).

Precharge PMOS (clk) and keeper PMOS (gate Z) on the dynamic node X; series
pull-down clk foot -> A -> B to X; output inverter X -> Z.
"""
from ..stack import Spec, build as stack_build

WN, WP, WKEEP = 0.60, 0.80, 0.15


def spec() -> Spec:
    p = f"Z [X:w=0.74] VDD [clk] X [Z:w={WKEEP}] VDD"
    n = "Z [X:w=0.40] VSS [clk] ~ [A] ~ [B] X"
    return Spec("DOM_AND2", n=n, p=p, wn=WN, wp=WP,
                pins={"A": "input", "B": "input", "clk": "input", "Z": "output"}, clock="clk")


def build():
    return stack_build(spec())
