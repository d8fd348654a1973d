"""FA_X1 / FA_X2: full-adder slice, S = A xor B xor CI, CO = maj(A, B, CI).

Mirror adder, not a transmission-gate adder, because:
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

Sizes: every stage device the full row height (template WN_MAX, WP_MAX).  The S path is
carry stage -> sum stage -> S inverter, and Cob is its heaviest node (the sum stage's Cob
pair, the CO inverter, the carry's own drains and the longest wire), so the carry stage
comes in fingers (CARRY_FINGERS: parallel copies, the series nodes y / yp shared, each
copy's A-B pair its own) and the CO inverter is kept small in X1 (WN_CO1 / WP_CO1: CO
stays faster than S at 8 fF while Cob carries less).  The router keeps Cob's track away
from A's, B's and CI's (Spec.apart): Cob switches against the input that moves it, so
their coupling counts twice.  FA_X2 doubles the sum stage and the S inverter and has
twice X1's carry fingers (a sum stage driving two inverter fingers alone was slower
than X1 at 8 fF), with the CO inverter the INV_X1 pair.  The other layouts tried (an
XOR2 + XNOR2 + AOI22 sum: too wide for 1.2x the kit's area, and slow when CI = 0; a
second sum finger in X1: more load on Cob) and their delays: docs/rowcells_speed.md.
"""
from ..stack import Spec, build as stack_build, join
from ..template import WN_MAX, WP_MAX
from .gates import g

WN, WP = WN_MAX, WP_MAX          # carry and sum stages, S inverter: full row height
WN_CO1, WP_CO1 = 0.42, 0.64      # X1's CO inverter (P/N as the row's 1.16/0.74): Cob's load
CARRY_FINGERS = {1: 2, 2: 4}     # carry-stage copies per drive
SUM_FINGERS = {1: 1, 2: 2}       # sum-stage copies = S inverter fingers
CO_INV = {1: (WN_CO1, WP_CO1), 2: (WN_MAX, WP_MAX)}
APART = (("Cob", "A"), ("Cob", "B"), ("Cob", "CI"))


def spec(drive: int) -> Spec:
    if drive not in CARRY_FINGERS:
        raise ValueError(f"FA_X{drive}: no such drive (known: {sorted(CARRY_FINGERS)})")
    ks = SUM_FINGERS[drive]
    wn_co, wp_co = CO_INV[drive]
    co = (f"CO {g('Cob', wn_co)} VSS", f"CO {g('Cob', wp_co)} VDD")
    si, spi = g("Sb", WN), g("Sb", WP)
    so = (f"VSS {si} S", f"VDD {spi} S") if ks == 1 else (f"VSS {si} S {si} VSS", f"VDD {spi} S {spi} VDD")
    A, B, C = g("A", WN), g("B", WN), g("CI", WN)
    Ap, Bp, Cp = g("A", WP), g("B", WP), g("CI", WP)
    carry = (f"VSS {B} y {C} Cob {A} ~ {B} VSS {A} y",
             f"VDD {Bp} yp {Cp} Cob {Ap} ~ {Bp} VDD {Ap} yp")
    cob = g("Cob", WN), g("Cob", WP)
    summ = (f"VSS {C} ~ {B} ~ {A} Sb {cob[0]} z {A} VSS {B} z {C} VSS",
            f"VDD {Cp} ~ {Bp} ~ {Ap} Sb {cob[1]} zp {Ap} VDD {Bp} zp {Cp} VDD")
    n, p = join(co, *[carry] * CARRY_FINGERS[drive], *[summ] * ks, so)
    return Spec(f"FA_X{drive}", n=n, p=p, wn=WN, wp=WP,
                pins={"A": "input", "B": "input", "CI": "input", "S": "output", "CO": "output"},
                land_pins=False, apart=APART)


def build(drive: int):
    return stack_build(spec(drive))
