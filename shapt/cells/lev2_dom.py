"""LEV2_DOM: domino LEV2 (eq. 2): GGP = P3 P2 P1 P0, GGG = G3 + P3 (G2 + P2 (G1 + P1 G0)).

Both footless: every input is a LEV1 output, low in precharge and rising only in
evaluate.  Bit-sliced like LEV1_DOM's group gates; 2 dynamic nodes.
"""
from ..stack import Spec, build as stack_build, join
from .gates import g, TAPER, W_INV_P, pg_group, heads_with_bit3

CHAIN = {0: "n3", 1: "n2", 2: "n1", 3: "xGGG"}


def spec() -> Spec:
    P = [f"P{i}" for i in range(4)]
    G = [f"G{i}" for i in range(4)]
    frags = [f for bit in pg_group(P, G, "xGGP", CHAIN) for f in bit]
    frags += heads_with_bit3("P3", "G3", "xGGP", "GGP", CHAIN, "GGG")
    n, p = join(*frags)
    pins = {x: "input" for x in P + G}
    pins.update(clk="input", GGP="output", GGG="output")
    return Spec("LEV2_DOM", n=n, p=p, wn=TAPER[0], wp=W_INV_P, pins=pins, clock="clk")


def build():
    return stack_build(spec())
