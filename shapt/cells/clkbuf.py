"""CLKBUF: non-inverting clock buffer, a 1x inverter into a 4x inverter.

Sized for an effective fan-out of 4 per stage: stage 2 is 4x stage 1, and the
buffer is meant to drive 4x stage 2's input, i.e. 16 INV_X1 input loads of
clock gates (the clk pins of about 8 domino cells of DOM_OR2 size).  Its output
CK rides the template's Metal2 clock spine, so a row of clocked cells abutting
it receives the clock by abutment.
"""
from ..stack import Spec, build as stack_build
from .inv import WN, WP


def spec() -> Spec:
    n = "nA [A] VSS [nA] CK [nA] VSS [nA] CK [nA] VSS"
    p = "nA [A] VDD [nA] CK [nA] VDD [nA] CK [nA] VDD"
    return Spec("CLKBUF", n=n, p=p, wn=WN, wp=WP,
                pins={"A": "input", "CK": "output"}, clock="CK")


def build():
    return stack_build(spec())
