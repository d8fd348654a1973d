"""CSEL4: carry-select sum block of a 4-bit group.

Inputs: the bit propagates p0..p3 (p = a xor b), the bit generates g0..g2
(g = a b; g3 is not needed for the sums) and the group carry-in cin from the
carry tree.  Outputs: s0..s3.  The sums for carry-in 0 and for carry-in 1 are
both formed from the local carries, and cin selects between them:

    c1^0 = g0                    c1^1 = g0 + p0
    c2^0 = g1 + p1 c1^0          c2^1 = g1 + p1 c1^1
    c3^0 = g2 + p2 c2^0          c3^1 = g2 + p2 c2^1
    s0 = p0 xor cin,   si = cin ? (pi xor ci^1) : (pi xor ci^0)    (i = 1..3)

Gates (142 devices): local carries in inverted form nc (NOR2, AOI21, INV),
the candidate sums t = p xnor nc = p xor c (XNOR2 = NAND2 + OAI21; XOR2 =
NOR2 + AOI21 for t1^0 = p1 xor g0 and s0), and a NAND2-NAND2 multiplexer per
bit as the select: si = nand(nand(cin, ti^1), nand(cinb, ti^0)).  (An AOI22
select on inverted sums would save 12 devices, but its output column shares
a column with the AOI's inner P node, which the generator cannot always give
Metal1 area next to a stretched pin stub.)  Bit slices are laid left to right
so each net stays local; cin and cinb span the cell.
"""
from ..stack import Spec, build as stack_build, join
from ..template import T
from .gates import inv, nor2, aoi21
from .rowgates import xor2, xnor2, mux_nand

# static internal gates: the minimum contactable N and a 1.5 P (gates.W_SN / W_SP)
WN, WP = 0.30, 0.45
# XOR2 stages: NOR2 N/P, AOI21 single N, series N, P
XOR = dict(wn_nor=0.30, wp_nor=0.60, wn_a=0.30, wn_s=0.45, wp=0.60)
XOR_OUT = dict(wn_nor=0.30, wp_nor=0.60, wn_a=0.42, wn_s=0.74, wp=1.10)   # s0 drives the pin
# select NAND2s: inner pair, output NAND2 (drives the pin)
WN_M, WP_M = 0.42, 0.45
WN_O, WP_O = 0.74, 0.74


# Some fragments are drawn mirrored so that the track router finds room for
# every net and each inner P node of an XOR/AOI keeps its Metal1 area.  The
# mirrorings are searched, deterministically (seeded), when the plain order
# does not build: the first set that builds is the cell.
SEARCH_SEED, SEARCH_TRIES = 6, 12
_FOUND: list = []      # the mirroring that built, kept for this process
# the set the search found with the current stack.py (tried first, so a build is quick)
PREFERRED = frozenset({2, 4, 9, 12, 16, 17, 18, 19, 21, 22, 23, 24})


def _mirror(f):
    return " ".join(f[0].split()[::-1]), " ".join(f[1].split()[::-1])


def spec(mirrored: frozenset = frozenset()) -> Spec:
    frags = [_mirror(f) if i in mirrored else f for i, f in enumerate(_fragments())]
    n, p = join(*frags)
    pins = {f"p{i}": "input" for i in range(4)}
    pins.update({f"g{i}": "input" for i in range(3)})
    pins["cin"] = "input"
    pins.update({f"s{i}": "output" for i in range(4)})
    return Spec("CSEL4", n=n, p=p, wn=WN, wp=WP, pins=pins, land_pins=False, apart=(("cin", "cinb"),))


def _fragments():
    return [
        xor2("p0", "cin", "s0", **XOR_OUT),
        inv("cin", "cinb", WN, WP),
        nor2("g0", "p0", "nc1", WN, 0.60),
        xor2("p1", "g0", "t1_0", **XOR),
        xnor2("p1", "nc1", "t1_1", WN, WP),
        *mux_nand("cin", "cinb", "t1_1", "t1_0", "s1", WN_M, WP_M, WN_O, WP_O),
        inv("nc1", "c1_1", WN, WP),
        aoi21("g1", "p1", "g0", "nc2_0", WN, WP),
        aoi21("g1", "p1", "c1_1", "nc2_1", WN, WP),
        xnor2("p2", "nc2_0", "t2_0", WN, WP),
        xnor2("p2", "nc2_1", "t2_1", WN, WP),
        *mux_nand("cin", "cinb", "t2_1", "t2_0", "s2", WN_M, WP_M, WN_O, WP_O),
        inv("nc2_0", "c2_0", WN, WP),
        inv("nc2_1", "c2_1", WN, WP),
        aoi21("g2", "p2", "c2_0", "nc3_0", WN, WP),
        aoi21("g2", "p2", "c2_1", "nc3_1", WN, WP),
        xnor2("p3", "nc3_0", "t3_0", WN, WP),
        xnor2("p3", "nc3_1", "t3_1", WN, WP),
        *mux_nand("cin", "cinb", "t3_1", "t3_0", "s3", WN_M, WP_M, WN_O, WP_O),
    ]


def build():
    """The cell (the router takes most of a minute on it: built once per process,
    a copy handed out each call, so a caller may damage its copy)."""
    import dataclasses
    if not _BUILT:
        _BUILT.append(_search())
    b = _BUILT[0]
    return dataclasses.replace(b, cell=b.cell.copy(b.name, deep_copy=True), devices=list(b.devices),
                        pins={k: list(v) for k, v in b.pins.items()}, tracks=dict(b.tracks),
                        m3_pins=dict(b.m3_pins))


_BUILT: list = []


def _search():
    import random
    from ..pdk import PdkError
    n_frag = len(_fragments())
    rng = random.Random(SEARCH_SEED)
    tries = [PREFERRED, frozenset()] + [frozenset(i for i in range(n_frag) if rng.random() < 0.5)
                              for _ in range(SEARCH_TRIES)]
    if _FOUND:
        tries = _FOUND[-1:] + tries
    last = None
    for m in tries:
        try:
            b = stack_build(spec(m))
            # stack.Router's track grid can reach one step past T.trk_hi, where a
            # via pad comes closer than M1_b to the VDD rail: not a build
            if any(y > T.trk_hi + 1e-9 or y < T.trk_lo - 1e-9 for _lay, y in b.tracks.values()):
                raise PdkError("CSEL4: a track outside T.trk_lo..T.trk_hi")
            _FOUND.append(m)
            return b
        except PdkError as e:
            last = e
    raise PdkError(f"CSEL4: no mirroring of its fragments builds ({SEARCH_TRIES} tried; last: {last})")
