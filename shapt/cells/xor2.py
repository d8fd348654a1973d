"""XOR2_X1 / XOR2_X2: the sum-stage XOR slice, Y = A xor B (s = p xor c).

A transmission-gate multiplexer on B between A's complement and A restored, Y = B ? nA : bA
(10 devices, five gate columns):

    nA = not A, bA = not nA           A's inverter pair (the data)
    nB = not B                        B's inverter (the complementary control)
    Y  = nA through TG1 (N gate B,  P gate nB) when B = 1
         bA through TG2 (N gate nB, P gate B)  when B = 0

Y is always driven from a rail through one inverter (nA's or bA's) and one conducting gate
pair, never from an input pin: its delay and slew do not depend on what drives A or B, so the
cell fits the Liberty's NLDM model as the static cells do (the pass is inside the cell; the
inputs see gates only).  A's path to Y is one or two inverters and a transmission gate, where
the former NOR2 + AOI21 (the kit's sg13g2_xor2_1 topology) had a series-P NOR and an AOI with a
series P pair, each stage charging a wired inner node (142 ps at tt, 0.04 ns, 8 fF, against
this cell's 123 ps: docs/rowcells_speed.md).

Rows (one strip each, B's inverter, A's, TG1, TG2, nA's inverter):

    N:  nB [B] VSS [A] nA [B]  Y [nB] bA [nA] VSS
    P:  nB [B] VDD [A] nA [nB] Y [B]  bA [nA] VDD

Every diffusion column holds one net in both rows, so Y, nA, bA and nB are each one Metal1
stub from the N contacts to the P ones (Y and bA need no track at all).  The two gate
columns of the transmission gates are split (N and P gates on different nets): B is the N
gate of TG1 and the P gate of TG2, nB the reverse, so one track each would have to pass below
the other in one column and above it in the next.  Each of them has a second track (Spec.joined:
B_2, nB_2, the gates of TG2), joined to the first in the column where the net is alone (B's
inverter gate, nB's drain column).

Sizes: A's inverters and TG2 the full row height (template WN_MAX, WP_MAX): A's slowest path,
A with B = 0, is both inverters and TG2.  B's inverter (it drives only nB's two gates) and TG1
(the path of one inverter, A with B = 1) are the small pair WN_S / WP_S: a narrow TG1 loads nA
and Y less, so the two-inverter path gains what the one-inverter path gives up, and the arcs
come within 5 ps of each other (tt, input slew 0.04 ns, 8 fF, every side vector: A with B = 0
123.3 ps, A with B = 1 120.6, B with A = 0 118.8; TG1 at the row height 126.8, A with B = 0
alone the worst; the pair at 0.42 / 0.64 125.2, B with A = 0 the worst; at 32 fF 246 ps
against 226 with TG1 at the row height, where XOR2_X2 is the cell).  A narrower A inverter
(0.60 / 0.94) costs 10 ps (A with B = 1); B's inverter at the row height speeds B's arcs
only, at 1.4 fF more on B (docs/rowcells_speed.md, scripts/rowsweep.py).  XOR2_X2 is two
copies of XOR2_X1 side by side (the second mirrored, sharing its rail column), inputs and
output shared, each copy's inner nets its own: the copies switch together, and joined inner
nets would only add wire.
"""
from ..stack import Spec, build as stack_build, join
from ..template import WN_MAX, WP_MAX
from .gates import g

WN, WP = WN_MAX, WP_MAX         # A's inverters and TG2: full row height
WN_S, WP_S = 0.46, 0.72         # the small pair (P/N as the row's 1.16/0.74): B's inverter, TG1
COPIES = {1: 1, 2: 2}           # XOR2_X<drive>: copies of the whole XOR2_X1
PINS = {"A": "input", "B": "input", "Y": "output"}


def copy(k: int | None, nb_inv=(WN_S, WP_S), a_inv=(WN, WP), tg1=(WN_S, WP_S)):
    """One XOR2_X1 as an (n, p) fragment and its second tracks; inner nets suffixed _k.
    nb_inv, a_inv, tg1: (N, P) widths of B's inverter, A's inverter and TG1 (scripts/rowsweep.py's
    variants)."""
    s = "" if k is None else f"_{k}"
    na, ba, nb = f"nA{s}", f"bA{s}", f"nB{s}"
    b2, nb2 = f"B_2{s}", f"nB_2{s}"         # the second tracks of B and nB (TG2's gates)
    n = (f"{nb} {g('B', nb_inv[0])} VSS {g('A', a_inv[0])} {na} {g('B', tg1[0])} Y "
         f"{g(nb2, WN)} {ba} {g(na, WN)} VSS")
    p = (f"{nb} {g('B', nb_inv[1])} VDD {g('A', a_inv[1])} {na} {g(nb, tg1[1])} Y "
         f"{g(b2, WP)} {ba} {g(na, WP)} VDD")
    return (n, p), ((b2, "B"), (nb2, nb))


def spec(drive: int, **sizes) -> Spec:
    """XOR2_X<drive>; sizes: copy()'s size arguments (the cells: their defaults)."""
    if drive not in COPIES:
        raise ValueError(f"XOR2_X{drive}: no such drive (known: {sorted(COPIES)})")
    k = COPIES[drive]
    parts = [copy(None if k == 1 else i + 1, **sizes) for i in range(k)]
    n, p = join(*[f for f, _j in parts])
    return Spec(f"XOR2_X{drive}", n=n, p=p, wn=WN, wp=WP, pins=dict(PINS), land_pins=False,
                joined=tuple(j for _f, js in parts for j in js))


def build(drive: int):
    return stack_build(spec(drive))
