"""FA_X1 / FA_X2: full-adder slice, S = A xor B xor CI, CO = maj(A, B, CI).

Mirror adder (28 devices), not a transmission-gate adder, because:
  - every output is driven by a static inverter from a rail, so its drive does
    not depend on what drives the inputs: the cell fits the NLDM model of the
    Liberty view (a TG adder passes A/B/CI through transmission gates to S, so
    its delay and slew depend on the input driver, which NLDM cannot express);
  - it needs no complemented inputs and has no pass-gate threshold loss,
    so the static row cells all keep full-swing, restoring outputs;
  - its two pull-down / pull-up networks are mirror images with one gate order,
    which the columns-of-transistors generator draws as one poly line per
    column with the series nodes in uncontacted shared diffusion.

    Cob = not(A B + CI (A + B))              carry stage, N and P mirrored
    Sb  = not(A B CI + Cob (A + B + CI))     sum stage, N and P mirrored
    CO  = not(Cob), S = not(Sb)              output inverters

Sizes (um): carry and sum stages N 0.60 / P 0.90 (series of two or three);
output inverters the INV_X1 pair (0.74 / 1.10), two fingers in FA_X2.
"""
from ..stack import Spec, build as stack_build, join
from .gates import g

WN, WP = 0.60, 0.90          # mirror stages
WN_O, WP_O = 0.74, 1.10      # output inverters (INV_X1 pair)


def spec(drive: int) -> Spec:
    ni, pi = g("Cob", WN_O), g("Cob", WP_O)
    si, spi = g("Sb", WN_O), g("Sb", WP_O)
    if drive == 1:
        co = (f"CO {ni} VSS", f"CO {pi} VDD")
        so = (f"VSS {si} S", f"VDD {spi} S")
    else:
        co = (f"VSS {ni} CO {ni} VSS", f"VDD {pi} CO {pi} VDD")
        so = (f"VSS {si} S {si} VSS", f"VDD {spi} S {spi} VDD")
    A, B, C = g("A", WN), g("B", WN), g("CI", WN)
    Ap, Bp, Cp = g("A", WP), g("B", WP), g("CI", WP)
    carry = (f"VSS {B} y {C} Cob {A} ~ {B} VSS {A} y",
             f"VDD {Bp} yp {Cp} Cob {Ap} ~ {Bp} VDD {Ap} yp")
    cob = g("Cob", WN), g("Cob", WP)
    summ = (f"VSS {C} ~ {B} ~ {A} Sb {cob[0]} z {A} VSS {B} z {C} VSS",
            f"VDD {Cp} ~ {Bp} ~ {Ap} Sb {cob[1]} zp {Ap} VDD {Bp} zp {Cp} VDD")
    n, p = join(co, carry, summ, so)
    return Spec(f"FA_X{drive}", n=n, p=p, wn=WN, wp=WP,
                pins={"A": "input", "B": "input", "CI": "input", "S": "output", "CO": "output"}, land_pins=False)


def build(drive: int):
    return stack_build(spec(drive))
