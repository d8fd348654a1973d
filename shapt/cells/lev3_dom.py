"""LEV3_DOM: domino LEV3 (eqs. 3-4) for the all-domino tree.

PP = P3 P2 P1 P0 in a footless stack; the carries in a footless domino
Manchester carry chain whose chain nodes are all precharged dynamic nodes:

    X1 = not c8  : G1 + P1 G0
    X2 = not c12 : G2 + P2 X1-path
    X3 = not c16 : G3 + P3 X2-path

each with keeper and output inverter, so c8, c12, c16 come out in that order
(the chain ripples up).  For eq. 4 the same cell takes G0 = c16, P0 = PP15.
4 dynamic nodes.
"""
from ..stack import Spec, build as stack_build, join
from .gates import domino, g, TAPER, W_INV_P, pg_group, heads_with_bit3

CHAIN = {0: "n0", 1: "X1", 2: "X2", 3: "X3"}


def spec() -> Spec:
    P = [f"P{i}" for i in range(4)]
    G = [f"G{i}" for i in range(4)]
    bits = pg_group(P, G, "xPP", CHAIN)
    frags = bits[0] + bits[1] + [domino("X1", "c8", "")] + bits[2] + [domino("X2", "c12", "")]
    frags += heads_with_bit3("P3", "G3", "xPP", "PP", CHAIN, "c16")
    n, p = join(*frags)
    pins = {x: "input" for x in P + G}
    pins.update(clk="input", PP="output", c8="output", c12="output", c16="output")
    return Spec("LEV3_DOM", n=n, p=p, wn=TAPER[0], wp=W_INV_P, pins=pins, clock="clk")


def build():
    return stack_build(spec())
