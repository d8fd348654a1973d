"""Columns-of-transistors cell generator.

A cell is two rows of devices written as slot strings, left to right, in the
order D G D G ... D (D = source/drain column, G = gate column):

    p = "Z [X] VDD [clk] X [Z:w=0.3] VDD"
    n = "Z [X] VSS [clk] F [A] X [B] F"

D token: a net name (contacted), ``~`` (shared diffusion, no contact) or ``.``
(no diffusion: the strip breaks here).  G token: ``[net]``, ``[net:w=0.5,l=0.13]``
or ``.`` (no device).  Slots with the same index line up vertically; a gate
column with the same net in both rows gets one poly line.

Wiring: every contacted column gets a vertical Metal1 stub; nets that touch
more than one column get a horizontal Metal2 track, chosen by a small search
that keeps the two stubs of a column apart (M1_b) and tracks apart (Mn_b).
VSS / VDD columns run their stub into the rail.  A clocked cell carries the
clock net on the template's clock spine track, across the cell but R.Mn_b/2
inside each edge: two cells that abut never join their clocks (nor any other
net but the rails); a tiler that wants one clock along a row draws the spine
over the run (shapt/macro.py).
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import threading
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import gdstk

from . import pdk, prims
from .pdk import PdkError
from .rules import R, L, snap, snap_up
from .template import T

RAILS = {"VSS": "n", "VDD": "p"}


@dataclass
class Dev:
    row: str      # 'n' or 'p'
    slot: int
    gate: str
    w: float
    l: float


@dataclass
class Term:
    net: str
    slot: int
    kind: str           # 'b' (bottom object of its column), 't' (top) or 'f' (alone)
    lo: float           # Metal1 extent with the fewest contacts
    hi: float
    full_lo: float = 0  # Metal1 extent with all contacts
    full_hi: float = 0
    cut_lo: float = 0   # range the contact cuts may use (diffusion columns)
    cut_hi: float = 0
    diff: bool = False
    row: str = ""


@dataclass
class Spec:
    name: str
    n: str
    p: str
    wn: float
    wp: float
    pins: dict[str, str]          # net -> 'input' | 'output' | 'inout'
    clock: str | None = None      # clock net carried on the spine track
    min_sites: int = 1
    # pin style: True (tree leaves, CLKBUF): one Metal3 landing per pin for the tiler's
    # Metal4; False (row cells): the pin is its Metal1, as in the kit's cells, reached by a
    # router's Via1 (a pin on one gate gets a pad that holds one, T.pin_pad); a pin that
    # spans columns also has its track and a Metal3 landing on it (Router "tracked")
    land_pins: bool = True
    # net pairs whose tracks the router keeps apart, as a dynamic node from every other
    # net (Router.near_terms): a net and its complement switch opposite ways, so their
    # coupling counts twice (CSEL4's cin and cinb run the cell's length)
    apart: tuple[tuple[str, str], ...] = ()
    # sized drives (shapt/sizing.py): neighbouring fingers of one gate joined in poly, one
    # contact each run (stack.strapped): fewer columns per net, so fewer tracks clash
    strap: bool = False
    # tap pairs under the rails: None = the tap policy (a cell wider than T.tap_every carries
    # int(width / T.tap_every) of them); a number = exactly that many (a leaf on the bit pitch
    # carries one in each row, shapt.tall.on_pitch)
    taps: int | None = None
    # second tracks: (alias, net) pairs.  The alias is net itself, written in the rows where
    # net's track cannot serve: the router gives it a track of its own, and it joins net in
    # the column nearest to it where net is alone (its poly, or its diffusion, in both rows:
    # join_aliases), whose Metal1 runs from one track to the other.  A transmission gate pair needs
    # it: its control is the N gate (pad at the bottom of the column) of one gate and the P
    # gate (top) of the other, and its complement the reverse, so one track each would have
    # to lie below the other's in one column and above it in the next (XOR2_X1)
    joined: tuple[tuple[str, str], ...] = ()


@dataclass
class Built:
    name: str
    cell: gdstk.Cell
    width: float
    devices: list[Dev]
    pins: dict[str, list[tuple[float, float, float, float]]] = field(default_factory=dict)
    tracks: dict[str, float] = field(default_factory=dict)
    clock: str | None = None     # net on the Metal2 clock spine (inside the edges)
    land_pins: bool = True       # Spec.land_pins
    m3_pins: dict[str, tuple] = field(default_factory=dict)   # pin net -> its Metal3 landing
    taps: int = 0                # tap pairs inside the cell (cells wider than T.tap_every)
    tap_xs: list = field(default_factory=list)   # centres of those taps
    height: float = T.H          # one template row; a cell of two rows (shapt.tall) 2 T.H

    @property
    def rows(self) -> int:
        """Template rows the cell spans (height / T.H): 1, or 2 for a cell of shapt.tall."""
        k = round(self.height / T.H)
        if k < 1 or abs(k * T.H - self.height) > 1e-6:
            raise ValueError(f"{self.name}: height {self.height} is not a whole number of rows")
        return k


_G = re.compile(r"^\[([A-Za-z_][\w]*)(?::(.*))?\]$")


def column_xs(rows: dict, dev_at: dict) -> list[float]:
    """x of every slot.  Columns sit `col` apart, closer where nothing needs it:
    across a diffusion break with no gate in either row (Act_b between the two
    contact columns) and around a shared uncontacted diffusion (Gat_b between
    the two gate contact pads)."""
    ntok, ptok = rows["n"][0], rows["p"][0]
    nslots = max(len(ntok), len(ptok))
    tok = lambda toks, i: toks[i] if i < len(toks) else "."
    brk = snap_up(R.Act_b / 2 + R.Cnt_a / 2 + R.Cnt_c)
    shared = snap_up(max(R.Gat_b + R.Cnt_a + 2 * R.Cnt_d, R.V1_a + 2 * R.V1_c + R.M1_b) / 2)

    def shared_half(j):
        """Half pitch around shared diffusion slot j: a width step sits at the
        slot, so the wider gate needs Act_c of Activ past its edge."""
        half = shared
        for row in ("n", "p"):
            a, b = dev_at.get((row, j - 1)), dev_at.get((row, j + 1))
            if a and b and abs(a.w - b.w) > 1e-9:
                wide = a if a.w > b.w else b
                half = max(half, snap_up(wide.l / 2 + R.Act_c))
        return half

    empty_gate = lambda j: tok(ntok, j) == "." and tok(ptok, j) == "."
    shared_d = lambda j: (tok(ntok, j) in ("~", ".") and tok(ptok, j) in ("~", ".")
                          and "~" in (tok(ntok, j), tok(ptok, j)))
    xs = [T.x0]
    for i in range(1, nslots):
        g_slot, d_slot = (i, i - 1) if i % 2 else (i - 1, i)
        if empty_gate(g_slot):
            d = brk          # D | no gate in either row | D
        elif shared_d(d_slot):
            d = shared_half(d_slot)   # gate | shared diffusion, no contact | gate
        else:
            d = T.col
        xs.append(snap(xs[-1] + d))
    return xs


def magic_join(via: int) -> tuple[float, float]:
    """(gap, overlap): Magic's GDS input makes Via<via> (pdk.magic_cut_input: grow g, grow c,
    shrink c, shrink o, grow o -- a closing that joins the cuts of a via array, then an
    opening that drops a thin bridge) into one contact from two cuts that face each other
    across a gap of 2 (g + c) or less with their projections overlapping by 2 o - 2 g or more.
    The kit's Vn_b (0.22) is exactly that gap: two nets one track pitch apart with vias in
    one column are one net in Magic's extraction, though not in KLayout's."""
    ops = pdk.magic_cut_input(MAGIC_CUT[via])
    kinds = [k for k, _ in ops]
    if kinds != ["grow", "grow", "shrink", "shrink", "grow"]:
        raise PdkError(f"Magic's via{via} input is not grow, close, open: {ops}")
    g, c, o = ops[0][1], ops[1][1], ops[3][1]
    return 2 * (g + c), 2 * (o - g)


CUT_SIZE = {1: "V1_a", 2: "Vn_a"}     # the rule giving each via layer's cut size
CUT_SIZE_UP = {3: "Vn_a", 4: "Vn_a"}  # the same for the straps of a two-row cell (shapt.tall)
MAGIC_CUT = {1: "m2c", 2: "m3c", 3: "via3", 4: "via4"}     # each via layer in Magic's GDS input


@lru_cache(maxsize=None)
def join_numbers(via: int) -> tuple[float, float, float]:
    """(cut size, gap, overlap) of magic_join for Via<via>, read once."""
    return (getattr(R, {**CUT_SIZE, **CUT_SIZE_UP}[via]), *magic_join(via))


def cuts_join(via: int, xa: float, ya: float, xb: float, yb: float) -> bool:
    """Two cuts of Via<via> centred at (xa, ya) and (xb, yb) are one contact in Magic."""
    size, gap, overlap = join_numbers(via)
    across, along = sorted((abs(xa - xb), abs(ya - yb)))
    return along - size <= gap + 1e-9 and size - across >= overlap - 1e-9


def magic_merge_check(name: str, cuts: list[tuple[int, str, float, float]]):
    """Raise when two via cuts of different nets on one via layer would be one contact in
    Magic's extraction (magic_join), though the kit's rules allow them."""
    for i, (la, na, xa, ya) in enumerate(cuts):
        for lb, nb, xb, yb in cuts[i + 1:]:
            if la != lb or na == nb:
                continue
            if cuts_join(la, xa, ya, xb, yb):
                raise PdkError(f"{name}: Via{la} cuts of {na} and {nb} at ({xa:.3f}, {ya:.3f}) and "
                               f"({xb:.3f}, {yb:.3f}) would be one contact in Magic's extraction "
                               f"(ihp-sg13g2-cifin.tech)")


def dynamic_nodes(devs: list[Dev], rows: dict, clock: str | None) -> set[str]:
    """Nets precharged by a PMOS on the clock: the drain of each such device."""
    if not clock:
        return set()
    diff = rows["p"][1]
    return {diff[j] for d in devs if d.row == "p" and d.gate == clock
            for j in (d.slot - 1, d.slot + 1) if diff.get(j) not in (None, "~", *RAILS)}


def parse_row(row: str, s: str, wdef: float, cell: str):
    toks = s.split()
    if len(toks) % 2 == 0:
        raise PdkError(f"{cell}: row {row} must have an odd number of slots (D G ... D)")
    diff = {i: t for i, t in enumerate(toks) if i % 2 == 0 and t != "."}
    devs = []
    for i, t in enumerate(toks):
        if i % 2 == 0 or t == ".":
            continue
        m = _G.match(t)
        if not m:
            raise PdkError(f"{cell}: bad gate token '{t}' in row {row}")
        w, l = wdef, R.Gat_a
        for kv in filter(None, (m.group(2) or "").split(",")):
            k, v = kv.split("=")
            if k == "w":
                w = float(v)
            elif k == "l":
                l = float(v)
            else:
                raise PdkError(f"{cell}: unknown gate option '{k}'")
        if i - 1 not in diff or i + 1 not in diff:
            raise PdkError(f"{cell}: gate {m.group(1)} in row {row} slot {i} lacks diffusion")
        if w < R.Act_a or w > (T.yn_top - T.yn_bot if row == "n" else T.yp_top - T.yp_bot) + 1e-9:
            raise PdkError(f"{cell}: width {w} of {m.group(1)} outside Act_a..row height")
        if l < R.Gat_a or l / 2 + R.Cnt_f + R.Cnt_a / 2 > T.col + 1e-9:
            raise PdkError(f"{cell}: length {l} of {m.group(1)} outside Gat_a..column pitch")
        devs.append(Dev(row, i, m.group(1), snap(w), snap(l)))
    for i, net in diff.items():
        if net == "~" and sum(d.slot in (i - 1, i + 1) for d in devs) < 2:
            raise PdkError(f"{cell}: shared diffusion '~' at slot {i} of row {row} needs a gate each side")
    return toks, diff, devs


class Router:
    """Give each multi-column net one horizontal track: (layer, y), layer 2 = Metal2,
    3 = Metal3 (reached through a Via1 + Via2 stack in each of its columns).
    Landed pins (tree leaves) get a track too, one column or many: on Metal3 it is
    their landing from Metal4, on Metal2 a Via2 and a short Metal3 landing sit on it.
    Costs: the Metal1 a track adds to its columns' stubs (a gate is reached at its
    pad, a diffusion strip next to its contacts), and the length over which a track
    runs beside another net's at less than NEAR pitches (two nets keep apart where a
    track is free)."""

    STRETCH = 2       # how far (in landing lengths) a pin's Metal2 piece may stretch
    LANDINGS = 3      # landing positions offered along a pin's Metal2 piece
    EFFORT = 20       # CP-SAT deterministic time limit (about seconds)
    NEAR_EFFORT = 2   # the same for the second solve (tracks kept apart), from the first's answer
    NEAR = 2          # tracks closer than NEAR track pitches couple: their overlap costs
    COST_LEN = 20     # grid steps (0.1 um) per cost unit of length
    W_STUB = 10       # cost per COST_LEN of Metal1 a track adds to a column
    W_NEAR = 6        # cost per COST_LEN that two nets' tracks run side by side (at 1 pitch;
                      # half of it at 1.5 pitches)

    def __init__(self, name, width, terms, clock, pins=(), xs=(), land="every", quiet=(), apart=()):
        self.name, self.width, self.clock, self.xs = name, width, clock, xs
        self.quiet = set(quiet)     # nets kept apart from the others' tracks (dynamic nodes)
        self.apart = {frozenset(p) for p in apart}      # pairs kept apart (Spec.apart)
        for n in {n for p in apart for n in p} - {t.net for t in terms}:
            raise PdkError(f"{name}: net {n} of Spec.apart is not a net of the cell")
        self.vx, self.vy = prims.via_pad_half()
        self.terms = terms
        self.by_slot: dict[int, list[Term]] = {}
        for t in terms:
            self.by_slot.setdefault(t.slot, []).append(t)
        nets: dict[str, list[Term]] = {}
        for t in terms:
            if t.net not in RAILS:
                nets.setdefault(t.net, []).append(t)
        # a net gets a track when it spans columns, is the clock, or is a pin
        # (the pin's Metal2 piece crosses a vertical routing track wherever the cell sits)
        self.routed = {n: ts for n, ts in nets.items()
                       if len({t.slot for t in ts}) > 1 or n == clock or (land == "every" and n in pins)}
        self.pins = set(pins)
        # Metal3 landings: "every" pin gets a track and a landing (tree leaves, CLKBUF: the
        # tiler's Metal4 drops on it); "tracked": a pin that spans columns (a row cell's)
        # gets one over its track, where a block router's Via3 from the free Metal4 reaches
        # it (its Metal1 and Metal2 may lie among the cell's other tracks)
        if land not in ("every", "tracked"):
            raise PdkError(f"{name}: unknown landing style {land!r}")
        self.land = land
        # a row cell's pin on one gate (its pad, T.pin_pad) that another net's track crosses
        # (XOR2_X1's A, under B's two tracks) is tracked and landed too: a block router's Via1
        # on the pad would find the crossing Metal2 (OBS) over it and no access point (BUF_X1's
        # A, DRT-0073).  A drain stub runs the cell's height: a Via1 finds room between tracks
        if land == "tracked":
            span = {n: (min(xs[t.slot] for t in ts), max(xs[t.slot] for t in ts)) for n, ts in self.routed.items()}
            for n in sorted(self.pins - set(self.routed)):
                ts = nets.get(n, [])
                if ts and len({t.slot for t in ts}) == 1 and not any(t.diff for t in ts) and any(
                        a < xs[ts[0].slot] < b for m, (a, b) in span.items() if m != n):
                    self.routed[n] = ts
        self.foot: dict[tuple[str, int], list[tuple[float, float]]] = {}
        for n in self.routed:
            for layer in (2, 3):
                if n == clock and layer == 3:
                    continue
                self.foot[(n, layer)] = self._footprint(n, layer)
        # the farthest two cuts of one via layer may be and still be one in Magic
        self.join_reach = max(join_numbers(v)[0] + join_numbers(v)[1] for v in CUT_SIZE)
        # _clash's two bounds, read once a router (it runs millions of times a cell)
        self.mn_gap, self.pitch_gap = R.Mn_b - 1e-9, T.trk_pitch - 1e-9
        # Router.banned's answers for the one solve() of this router (its candidates), by
        # (a, b, kept apart): a further pass of the lazy Magic exclusion reuses them
        self.bans: dict[tuple[str, str, bool], list[tuple[int, int]]] = {}
        k = int(round((T.trk_hi - T.trk_lo) / T.trk_step))
        self.ys = [snap(T.trk_lo + i * T.trk_step) for i in range(k + 1)]
        # a row cell's pin on one gate and no track gets a pad (T.pin_pad_w, wider than a
        # stub) where its stub is (build): {slot: (lo, hi)}, kept from the Via1 pads of the
        # tracks in the columns beside it (pad_ok)
        self.pads = {}
        if land == "tracked":
            for n in self.pins - set(self.routed):
                ts = [t for t in nets.get(n, []) if not t.diff]
                if ts and len({t.slot for t in ts}) == 1 and len(ts) == len(nets[n]):
                    mid = (min(t.lo for t in ts) + max(t.hi for t in ts)) / 2
                    self.pads[ts[0].slot] = (snap(mid - T.pin_pad_h / 2), snap(mid + T.pin_pad_h / 2))

    def _piece(self, x0, x1, min_len):
        """An interval grown to min_len, kept Mn_b/2 inside the cell edges."""
        edge = R.Mn_b / 2
        if x1 - x0 < min_len:
            grow = snap_up((min_len - (x1 - x0)) / 2)
            x0, x1 = x0 - grow, x1 + grow
            shift = max(0.0, edge - x0) - max(0.0, x1 - (self.width - edge))
            x0, x1 = x0 + shift, x1 + shift
        if x0 < edge - 1e-9 or x1 > self.width - edge + 1e-9:
            raise PdkError(f"{self.name}: rule Mn_b cannot be met: a track reaches the cell edge")
        return snap(x0), snap(x1)

    def _footprint(self, n, layer):
        """{2: [...], 3: [...]} x-intervals the net occupies on Metal2 / Metal3 at its y."""
        if n == self.clock:     # the spine, R.Mn_b/2 inside each edge (the tiler joins spines)
            edge = snap_up(R.Mn_b / 2)
            return {2: [(edge, snap(self.width - edge))], 3: []}
        xs = sorted({self.xs[t.slot] for t in self.routed[n]})
        end = R.V1_a / 2 + R.Mn_c1
        area = R.Mn_d / R.Mn_a
        if layer == 2:
            return {2: [self._piece(xs[0] - end, xs[-1] + end, area)], 3: []}
        m3 = self._piece(xs[0] - end, xs[-1] + end, area)
        m2 = []
        for x in xs:           # a Metal2 landing (min area) under each Via2
            lo, hi = self._piece(x - end, x + end, area)
            if m2 and lo - m2[-1][1] < R.Mn_b - 1e-9:
                m2[-1] = (m2[-1][0], max(hi, m2[-1][1]))
            else:
                m2.append((lo, hi))
        return {2: m2, 3: [m3]}

    def pad_ok(self, n, trk) -> bool:
        """Net n's Via1 pads on track trk keep M1_b from the pin pads (self.pads) of the
        columns beside n's (a stub keeps it by the column pitch; a via pad and a pin pad,
        both wider, may not)."""
        y = trk[1]
        for s_ in {t.slot for t in self.routed[n]}:
            for p, (lo, hi) in self.pads.items():
                if p == s_ or abs(self.xs[p] - self.xs[s_]) - T.pin_pad_w / 2 - self.vx >= R.M1_b - 1e-9:
                    continue
                if y - self.vy < hi + R.M1_b - 1e-9 and y + self.vy > lo - R.M1_b + 1e-9:
                    return False
        return True

    def stub(self, t: Term, track):
        lo, hi = t.lo, t.hi
        if track is None:
            return lo, hi
        y = track[1]
        return min(lo, y - self.vy), max(hi, y + self.vy)

    def column_ok(self, slot, asg) -> bool:
        """_col_ok for a partial assignment: a column whose stub nets are routed but
        not yet assigned is not judged."""
        ts = self.by_slot.get(slot, [])
        for kind in ("b", "t"):
            k = [t for t in ts if t.kind == kind]
            if k and k[0].net in self.routed and k[0].net not in asg:
                return True
        return self._col_ok(slot, asg)

    def landing(self, m2, x):
        """Metal3 landing (Mn_d area) over a Via2 at x on the Metal2 piece m2."""
        half = R.Vn_a / 2 + R.Mn_c1
        return self._piece(x - half, x + half, R.Mn_d / R.Mn_a)

    def pin_pieces(self, m2):
        """(Metal2 piece, Via2 x) choices of a pin on Metal2: landings along its
        piece, and the piece stretched left or right to a landing past its end
        (where Metal3 above the piece is taken)."""
        half = R.Vn_a / 2 + R.Vn_c1
        lo, hi = snap_up(m2[0] + half), snap(m2[1] - half)
        k = max(1, min(self.LANDINGS, int((hi - lo) / T.trk_pitch) + 1))
        out = [(m2, snap(lo + (hi - lo) * i / (k - 1)) if k > 1 else snap((lo + hi) / 2)) for i in range(k)]
        step = snap_up(R.Mn_d / R.Mn_a + R.Mn_b)      # one landing length further out
        for j in range(1, self.STRETCH + 1):
            d = j * step
            if m2[0] - d >= R.Mn_b / 2 - 1e-9:
                out.append(((snap(m2[0] - d), m2[1]), snap(m2[0] - d + half)))
            if m2[1] + d <= self.width - R.Mn_b / 2 + 1e-9:
                out.append(((m2[0], snap(m2[1] + d)), snap(m2[1] + d - half)))
        return out

    def candidates(self, n):
        """(track, footprint, landing) choices of net n.  A pin on Metal2 reserves a
        Metal3 landing over its piece (a tile reaches it through Via2 + Via3); a
        pin on Metal3 lands on its own track."""
        if n == self.clock:
            return [((2, T.y_clk), self.foot[(n, 2)], None)]
        out = []
        # a row cell's pin runs on Metal2 under its one short landing: a Metal3 track as
        # port gives a block router's pin access an access point per Metal4 track along
        # it (CSEL4's cin on Metal3: OpenROAD's pin access 29 CPU-minutes, was 2)
        layers = (2,) if self.land == "tracked" and n in self.pins else (2, 3)
        for lay in layers:
            f = self.foot[(n, lay)]
            for y in self.ys:
                if lay == 3 or n not in self.pins:
                    out.append(((lay, y), f, None))
                    continue
                for m2, xv in self.pin_pieces(f[2][0]):
                    out.append(((lay, y), {2: [m2], 3: [self.landing(m2, xv)]}, (xv, self.landing(m2, xv))))
        return out

    def _clash(self, fa, ya, fb, yb) -> bool:
        """Footprints fa on the track at ya and fb on the track at yb break Mn_b (the rule
        and the track pitch read once a router: mn_gap, pitch_gap)."""
        if abs(ya - yb) >= self.pitch_gap:
            return False
        g = self.mn_gap
        for lay in (2, 3):
            for a0, a1 in fa[lay]:
                for b0, b1 in fb[lay]:
                    if a0 - b1 < g and b0 - a1 < g:
                        return True
        return False

    def banned(self, a, b, cand, kept, cuts, apart: bool) -> list[tuple[int, int]]:
        """(ka, kb) for every pair of kept choices of nets a and b that cannot both be
        taken, in the order of ka then kb: tracks that break Mn_b (_clash), a shared column
        that breaks M1_b (_col_ok), and if the two nets are kept apart cuts Magic would join
        (merged).  Only choices whose tracks lie near enough to clash (or join) are tested,
        unless the nets share a column."""
        shared = {t.slot for t in self.routed[a]} & {t.slot for t in self.routed[b]}
        # tracks a pitch apart never clash; cuts a join reach apart may join
        far = max(T.trk_pitch, self.join_reach) + 1e-9 if apart else T.trk_pitch - 1e-9
        if not shared and not apart and self._apart_by_extent(a, b, cand, kept):
            return []
        by_y: dict[float, list[int]] = {}
        for kb in kept[b]:
            by_y.setdefault(cand[b][kb][0][1], []).append(kb)
        col: dict[tuple, bool] = {}     # (track of a, track of b) -> the shared columns keep M1_b
        near: dict[float, list[int]] = {}   # y of a's track -> b's choices near enough, in order
        out = []
        for ka in kept[a]:
            ta, fa, _ = cand[a][ka]
            if shared:
                kbs = kept[b]
            else:
                if ta[1] not in near:
                    near[ta[1]] = sorted(kb for y, ks in by_y.items()
                                         if (abs(ta[1] - y) <= far if apart else abs(ta[1] - y) < far)
                                         for kb in ks)
                kbs = near[ta[1]]
            for kb in kbs:
                tb, fb, _ = cand[b][kb]
                bad = self._clash(fa, ta[1], fb, tb[1])
                if not bad and shared:
                    if (ta, tb) not in col:
                        col[(ta, tb)] = all(self._col_ok(s_, {a: ta, b: tb}) for s_ in shared)
                    bad = not col[(ta, tb)]
                if not bad and apart:
                    bad = self.merged(cuts[(a, ka)], cuts[(b, kb)])
                if bad:
                    out.append((ka, kb))
        return out

    def _apart_by_extent(self, a, b, cand, kept) -> bool:
        """No kept choice of a comes within Mn_b of one of b on either layer (their
        Metal2 and Metal3 x-extents over all choices): no pair of them can clash."""
        ext = {}
        for n in (a, b):
            for lay in (2, 3):
                ivs = [iv for k in kept[n] for iv in cand[n][k][1][lay]]
                ext[(n, lay)] = (min(a0 for a0, _ in ivs), max(a1 for _, a1 in ivs)) if ivs else None
        for lay in (2, 3):
            ea, eb = ext[(a, lay)], ext[(b, lay)]
            if ea and eb and ea[0] - eb[1] < self.mn_gap and eb[0] - ea[1] < self.mn_gap:
                return False
        return True

    def cuts(self, n, trk, land) -> list[tuple[int, float, float]]:
        """(via layer, x, y) of the cuts a choice draws: Via1 on each column (and Via2 on a
        Metal3 track), Via2 under a landing (build draws the same)."""
        layer, y = trk
        xs = sorted({self.xs[t.slot] for t in self.routed[n]}) if n != self.clock else []
        out = [(v, x, y) for x in xs for v in ((1, 2) if layer == 3 else (1,))]
        if land and layer == 2:
            out.append((2, land[0], y))
        return out

    def merged(self, ca, cb) -> bool:
        """Two choices' cuts of one via layer that Magic would read as one (magic_join)."""
        return any(la == lb and cuts_join(la, xa, ya, xb, yb) for la, xa, ya in ca for lb, xb, yb in cb)

    def added_m1(self, t: Term, track) -> float:
        """Metal1 that track adds to terminal t's stub (its via pad beyond the stub)."""
        lo, hi = self.stub(t, track)
        return (hi - lo) - (t.hi - t.lo)

    def near_terms(self, m, nets, cand, x) -> list:
        """Cost terms of tracks side by side, by (layer, y) per net (a pin's landing
        variants share their track's cost: the net's own footprint on that layer)."""
        on = {}
        for n in nets:
            by = {}
            for k, (trk, _f, _l) in enumerate(cand[n]):
                if (n, k) in x:
                    by.setdefault(trk, []).append(x[(n, k)])
            for trk, vs in by.items():
                u = m.NewBoolVar("")
                m.Add(sum(vs) == u)
                on[(n, trk)] = u
        ext = {n: (min(a0 for f in self.foot_of(n) for a0, _ in f), max(a1 for f in self.foot_of(n) for _, a1 in f))
               for n in nets}
        of = {}         # net -> its (track, variable) in the order of `on`
        costs = {}
        for (n, trk), u in on.items():
            of.setdefault(n, []).append((trk, u))
        terms = []
        for i, a in enumerate(nets):
            for b in nets[i + 1:]:
                if ext[a][1] <= ext[b][0] or ext[b][1] <= ext[a][0]:
                    continue
                if not ({a, b} & self.quiet) and frozenset((a, b)) not in self.apart:
                    continue
                for ta, ua in of.get(a, ()):
                    for tb, ub in of.get(b, ()):
                        if abs(ta[1] - tb[1]) >= self.NEAR * T.trk_pitch - 1e-9:
                            continue
                        # the cost depends on the two footprints and the distance alone
                        key = (a, ta[0], b, tb[0], abs(ta[1] - tb[1]))
                        if key not in costs:
                            costs[key] = self.near_cost(self.foot[(a, ta[0])], ta, self.foot[(b, tb[0])], tb)
                        w = costs[key]
                        if w:
                            z = m.NewBoolVar("")
                            m.AddBoolOr([ua.Not(), ub.Not(), z])
                            terms.append(w * z)
        return terms

    def foot_of(self, n):
        return [iv for lay in (2, 3) if (n, lay) in self.foot for iv in self.foot[(n, lay)].values() if iv]

    def near_cost(self, fa, ta, fb, tb) -> int:
        """Cost of two nets' tracks side by side: their overlap along x on one layer at
        less than NEAR pitches (full at one pitch, falling to 0 at NEAR), or on Metal2
        and Metal3 over each other at one y."""
        dy = abs(ta[1] - tb[1])
        span = (self.NEAR - 1) * T.trk_pitch
        k = min(1.0, (self.NEAR * T.trk_pitch - dy) / span) if dy > 1e-9 else 1.0
        pairs = [(2, 2), (3, 3)] if dy > 1e-9 else [(2, 3), (3, 2)]
        ov = sum(max(0.0, min(a1, b1) - max(a0, b0))
                 for la, lb in pairs for a0, a1 in fa[la] for b0, b1 in fb[lb])
        return round(self.W_NEAR * k * ov / (self.COST_LEN * R.grid))

    def _col_ok(self, slot, tracks) -> bool:
        """Column `slot` keeps M1_b between its two stubs, given {net: track}."""
        ts = self.by_slot.get(slot, [])
        b = [t for t in ts if t.kind == "b"]
        tt = [t for t in ts if t.kind == "t"]
        if not b or not tt or b[0].net == tt[0].net:
            return True
        _, bhi = self.stub(b[0], tracks.get(b[0].net))
        tlo, _ = self.stub(tt[0], tracks.get(tt[0].net))
        return tlo - bhi >= R.M1_b - 1e-9

    def solve(self) -> dict[str, tuple[int, float]]:
        """One track per routed net (and a landing per pin) by CP-SAT: every pair of
        choices that breaks Mn_b (tracks) or M1_b (the two stubs of a column) is
        excluded; among the legal assignments the cheapest (coarse grid, preferred
        layer, near the net's terminals) is taken.  Cuts that Magic would join
        (magic_join) are excluded lazily: where an answer has two nets' cuts joined,
        every joining pair of choices of those two nets is excluded and the model
        solved again.  Deterministic (one worker, deterministic time limit)."""
        if self.clock and self.clock not in self.routed:
            raise PdkError(f"{self.name}: clock net {self.clock} has no terminal")
        nets = sorted(self.routed)
        cand = {n: self.candidates(n) for n in nets}
        cuts = {(n, k): self.cuts(n, trk, land) for n in nets for k, (trk, _f, land) in enumerate(cand[n])}
        apart: set[tuple[str, str]] = set()
        for _ in range(len(nets) * (len(nets) - 1) // 2 + 1):
            pick = self._solve(nets, cand, cuts, apart)
            joined = {(a, b) for i, a in enumerate(nets) for b in nets[i + 1:]
                      if self.merged(cuts[(a, pick[a])], cuts[(b, pick[b])])}
            if not joined:
                break
            apart |= joined
        else:
            raise PdkError(f"{self.name}: the router kept joining via cuts (magic_join)")
        asg, self.landings = {}, {}
        for n in nets:
            trk, f, land = cand[n][pick[n]]
            asg[n] = trk
            self.foot[(n, trk[0])] = f
            if land:
                self.landings[n] = land
        return asg

    def _solve(self, nets, cand, cuts, apart) -> dict[str, int]:
        """The CP-SAT model and its answer: {net: index of its chosen candidate}; the net
        pairs in `apart` also keep their cuts from joining in Magic."""
        from ortools.sat.python import cp_model
        coarse = set(self.ys[::2])
        m = cp_model.CpModel()
        x = {}
        cost = []
        for n in nets:
            ts = self.routed[n]
            # a leaf's pin prefers Metal3 (its track is its landing); a row cell's Metal2
            first = 3 if n in self.pins and self.land == "every" else 2
            slots = {t.slot for t in ts}
            keep = []
            for k, (trk, f, land) in enumerate(cand[n]):
                # a column partner that has no track of its own is fixed: check alone
                if not all(self._col_ok(s_, {n: trk}) for s_ in slots) or not self.pad_ok(n, trk):
                    continue
                v = m.NewBoolVar(f"{n}_{k}")
                x[(n, k)] = v
                keep.append(v)
                added = sum(self.added_m1(t, trk) for t in ts)
                c = 40 * (trk[1] not in coarse) + 20 * (trk[0] != first) + round(self.W_STUB * added / (self.COST_LEN * R.grid))
                if land:
                    m0 = self.foot[(n, 2)][2][0]
                    c += round(10 * abs(land[0] - (m0[0] + m0[1]) / 2))
                cost.append(c * v)
            if not keep:
                raise PdkError(f"{self.name}: net {n} has no legal track (rule M1_b)")
            m.AddExactlyOne(keep)
        # pairs: tracks (Mn_b), shared columns (M1_b), and for the pairs in `apart` cuts
        # Magic would join (the same pairs every pass: kept in self.bans)
        kept = {n: [k for k in range(len(cand[n])) if (n, k) in x] for n in nets}
        nots = {key: v.Not() for key, v in x.items()}
        for i, a in enumerate(nets):
            for b in nets[i + 1:]:
                key = (a, b, (a, b) in apart)
                if key not in self.bans:
                    self.bans[key] = self.banned(a, b, cand, kept, cuts, key[2])
                for ka, kb in self.bans[key]:
                    m.add_bool_or([nots[(a, ka)], nots[(b, kb)]])
        # first the legal assignment with the least Metal1, then (from it) the dynamic
        # nodes kept apart from other tracks, within NEAR_EFFORT
        m.Minimize(sum(cost))
        what = f"{self.name} ({len(nets)} nets)"
        chosen = solve_cached(m, self.EFFORT, what)
        near = self.near_terms(m, nets, cand, x)
        if near:
            for v in x.values():
                m.AddHint(v, chosen[v.Index()])
            m.Minimize(sum(cost) + sum(near))
            chosen = solve_cached(m, self.NEAR_EFFORT, what)
        return {n: k for (n, k), v in x.items() if chosen[v.Index()]}


# Solutions of the router's CP-SAT models, kept in out/cache/cpsat/ by a hash of the
# model and the solver settings.  The solve is deterministic (one worker, fixed seed,
# deterministic time limit), so a stored answer is the answer the solver gives again;
# `make clean` removes the store, so CI solves every model from scratch once.
CACHE = Path(__file__).resolve().parents[1] / "out" / "cache" / "cpsat"


def solve_cached(m, effort: float, what: str) -> list[bool]:
    """Values of every variable of model m at the solver's answer."""
    from ortools.sat.python import cp_model
    import ortools
    key = hashlib.sha256(str(m.Proto()).encode()
                         + f"|{effort}|1|1|{ortools.__version__}".encode()).hexdigest()
    f = CACHE / f"{key}.json"
    if f.is_file():
        return json.loads(f.read_text())
    sol = cp_model.CpSolver()
    sol.parameters.num_workers = 1
    sol.parameters.random_seed = 1
    sol.parameters.max_deterministic_time = effort
    st = sol.Solve(m)
    if st not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise PdkError(f"{what}: no track assignment meets M1_b/Mn_b ({sol.StatusName(st)})")
    vals = [bool(v) for v in sol.ResponseProto().solution]
    CACHE.mkdir(parents=True, exist_ok=True)
    tmp = f.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")   # one writer per temporary
    tmp.write_text(json.dumps(vals))
    tmp.replace(f)          # atomic: a parallel reader sees the whole answer or none
    return vals


def strapped(devs: list[Dev], dev_at: dict) -> dict[int, int]:
    """Gate columns joined in poly (Spec.strap): a run of one-row gates of one net in
    neighbouring gate columns (one diffusion column between each two) gets one poly
    contact, at its middle gate; the others reach it by a GatPoly strap at T.y_pad over
    the channel.  {slot of a joined gate: slot of its run's contacted gate}."""
    def one_row(i):
        dn, dp = dev_at.get(("n", i)), dev_at.get(("p", i))
        return (dn or dp) if bool(dn) != bool(dp) else None
    out: dict[int, int] = {}
    slots = sorted({d.slot for d in devs})
    run: list[int] = []
    for i in slots + [None]:
        d = one_row(i) if i is not None else None
        if run and d and i == run[-1] + 2 and (one_row(run[-1]).row, one_row(run[-1]).gate,
                                                 one_row(run[-1]).l) == (d.row, d.gate, d.l):
            run.append(i)
            continue
        if len(run) > 1:
            lead = run[len(run) // 2]
            out.update({j: lead for j in run if j != lead})
        run = [i] if d else []
    return out


def join_aliases(spec: Spec, terms: list[Term], xs) -> dict[str, str]:
    """Spec.joined: for each (alias, net), a term of the alias in the column nearest to the
    alias's own terms where net is alone (its poly in both rows, or its diffusion in both
    rows), over the whole Metal1 of net there: the two tracks meet in that column.
    {alias: net}."""
    out = {}
    for a, n in spec.joined:
        own = [t for t in terms if t.net == a]
        if not own or a in spec.pins or a in RAILS or n in RAILS or a == n:
            raise PdkError(f"{spec.name}: second track {a} of {n}: {a} must be a gate net of "
                           f"the rows of its own, no pin, no rail")
        cols = {}
        for t in terms:
            cols.setdefault(t.slot, []).append(t)
        alone = [(s_, ts) for s_, ts in cols.items()
                 if all(t.net == n for t in ts)
                 and ({t.kind for t in ts} == {"f"} or {t.kind for t in ts} == {"b", "t"})]
        if not alone:
            raise PdkError(f"{spec.name}: second track {a} of {n}: {n} has no column alone")
        mid = sum(xs[t.slot] for t in own) / len(own)
        s_, ts = min(alone, key=lambda c: (abs(xs[c[0]] - mid), c[0]))
        lo, hi = min(t.lo for t in ts), max(t.hi for t in ts)
        terms.append(Term(a, s_, "f", lo, hi, lo, hi))
        out[a] = n
    return out


def build(spec: Spec) -> Built:
    name = spec.name
    rows = {}
    devs: list[Dev] = []
    for row, s, wd in (("n", spec.n, spec.wn), ("p", spec.p, spec.wp)):
        toks, diff, d = parse_row(row, s, wd, name)
        rows[row] = (toks, diff)
        devs += d
    nslots = max(len(rows["n"][0]), len(rows["p"][0]))
    dev_at = {(d.row, d.slot): d for d in devs}
    xs = column_xs(rows, dev_at)

    def _x(slot):
        return xs[slot]

    width = snap_up(_x(nslots - 1) + T.x0)
    width = max(spec.min_sites, -(-round(width / T.site, 6) // 1)) * T.site
    width = snap(width)
    cell = gdstk.Cell(name)

    # ---- diffusion -------------------------------------------------------
    def yspan(row, w):
        return (T.yn_bot, snap(T.yn_bot + w)) if row == "n" else (snap(T.yp_top - w), T.yp_top)

    cact = R.Cnt_a / 2 + R.Cnt_c          # half width of a contact column's Activ
    terms: list[Term] = []
    reach = {"n": {}, "p": {}}            # slot -> Activ edge facing the channel
    for row in ("n", "p"):
        toks, diff = rows[row]
        for d in (d for d in devs if d.row == row):
            y0, y1 = yspan(row, d.w)
            prims.rect(cell, L.Activ, _x(d.slot - 1), y0, _x(d.slot + 1), y1)
            reach[row][d.slot] = y1 if row == "n" else y0
        for i, net in diff.items():
            ws = [dev_at[(row, j)].w for j in (i - 1, i + 1) if (row, j) in dev_at]
            if not ws:
                raise PdkError(f"{name}: diffusion {net} at slot {i} of row {row} has no device")
            if net != "~":      # a contact column is at least one contact wide
                ws.append(R.Cnt_a + 2 * R.Cnt_c)
            y0, y1 = yspan(row, max(ws))
            reach[row][i] = y1 if row == "n" else y0
            x = _x(i)
            if net == "~":
                continue
            prims.rect(cell, L.Activ, x - cact, y0, x + cact, y1)
            if net in RAILS and RAILS[net] != row:
                raise PdkError(f"{name}: {net} diffusion in the {row} row")
            c_lo, c_hi = snap(y0 + R.Cnt_c), snap(y1 - R.Cnt_c)
            e = R.M1_c1
            if row == "n":
                lo, hi = c_lo - e, c_lo + R.Cnt_a + e
                flo, fhi = lo, c_hi + e
                if net == "VSS":
                    lo = flo = 0.0
            else:
                lo, hi = c_hi - R.Cnt_a - e, c_hi + e
                flo, fhi = c_lo - e, hi
                if net == "VDD":
                    hi = fhi = T.H
            terms.append(Term(net, i, "b" if row == "n" else "t", snap(lo), snap(hi),
                              snap(flo), snap(fhi), c_lo, c_hi, True, row))

    # ---- gates -----------------------------------------------------------
    pad_m1 = R.Cnt_a / 2 + R.M1_c1
    follow = strapped(devs, dev_at) if spec.strap else {}
    for lead in set(follow.values()):   # one poly strap along each run, as wide as a pad
        run = [lead] + [i for i, ld in follow.items() if ld == lead]
        e = R.Cnt_a / 2 + R.Cnt_d
        prims.rect(cell, L.GatPoly, _x(min(run)) - e, T.y_pad - e, _x(max(run)) + e, T.y_pad + e)
    for i in sorted({d.slot for d in devs}):
        dn, dp = dev_at.get(("n", i)), dev_at.get(("p", i))
        x = _x(i)
        if i in follow:     # a finger joined in poly to its run's contacted gate
            d = dn or dp
            if d.row == "n":
                prims.rect(cell, L.GatPoly, x - d.l / 2, T.yn_bot - R.Gat_c, x + d.l / 2, T.y_pad)
            else:
                prims.rect(cell, L.GatPoly, x - d.l / 2, T.y_pad, x + d.l / 2, T.yp_top + R.Gat_c)
            continue
        if dn and dp and dn.gate == dp.gate:
            if dn.l != dp.l:
                raise PdkError(f"{name}: slot {i} shares a poly line with two lengths")
            prims.rect(cell, L.GatPoly, x - dn.l / 2, T.yn_bot - R.Gat_c, x + dn.l / 2, T.yp_top + R.Gat_c)
            prims.poly_contact(cell, x, T.y_pad)
            terms.append(Term(dn.gate, i, "f", T.y_pad - pad_m1, T.y_pad + pad_m1,
                              T.y_pad - pad_m1, T.y_pad + pad_m1))
            continue
        single = not (dn and dp)
        # split column: each gate contact as close to its own row as the Activ of
        # the column and its neighbours allows (Cnt_e from the contact, Gat_d from the pad)
        clear = max(R.Cnt_e + R.Cnt_a / 2, R.Gat_d + R.Cnt_a / 2 + R.Cnt_d)
        y_n = snap_up(max(reach["n"].get(j, T.yn_bot) for j in (i - 1, i, i + 1)) + clear)
        y_p = snap(min(reach["p"].get(j, T.yp_top) for j in (i - 1, i, i + 1)) - clear)
        for d in (dn, dp):
            if d is None:
                continue
            yc = T.y_pad if single else (y_n if d.row == "n" else y_p)
            if d.row == "n":
                prims.rect(cell, L.GatPoly, x - d.l / 2, T.yn_bot - R.Gat_c, x + d.l / 2, yc)
            else:
                prims.rect(cell, L.GatPoly, x - d.l / 2, yc, x + d.l / 2, T.yp_top + R.Gat_c)
            prims.poly_contact(cell, x, yc)
            kind = "f" if single else ("b" if d.row == "n" else "t")
            terms.append(Term(d.gate, i, kind, yc - pad_m1, yc + pad_m1, yc - pad_m1, yc + pad_m1))
    for t in terms:
        if t.net in RAILS and not t.diff:
            raise PdkError(f"{name}: gate tied to {t.net} at slot {t.slot} is not supported")
    alias = join_aliases(spec, terms, xs)

    # ---- wiring ----------------------------------------------------------
    router = Router(name, width, terms, spec.clock,
                    [p for p in spec.pins if p not in RAILS], xs, "every" if spec.land_pins else "tracked",
                    dynamic_nodes(devs, rows, spec.clock), spec.apart)
    asg = router.solve()
    vx, vy = router.vx, router.vy
    built = Built(name, cell, width, devs, tracks=asg, clock=spec.clock, land_pins=spec.land_pins)
    stubs: dict[tuple[int, str], list] = {}   # (slot, net) -> [lo, hi]
    # grow contacts toward the channel, one at a time, while the column keeps M1_b
    step = prims.cnt_pitch()
    for t in (t for t in terms if t.diff):
        while True:
            old = (t.lo, t.hi)
            if t.row == "n" and t.hi + step <= t.full_hi + 1e-9:
                t.hi = snap(t.hi + step)
            elif t.row == "p" and t.lo - step >= t.full_lo - 1e-9:
                t.lo = snap(t.lo - step)
            else:
                break
            if not router.column_ok(t.slot, asg):
                t.lo, t.hi = old
                break
    for t in terms:
        lo, hi = router.stub(t, asg.get(t.net))
        key = (t.slot, t.net)
        if key in stubs:
            stubs[key][0] = min(stubs[key][0], lo)
            stubs[key][1] = max(stubs[key][1], hi)
        else:
            stubs[key] = [lo, hi]
        if t.diff:
            if t.row == "n":
                cl, ch = t.cut_lo, snap(t.hi - R.M1_c1)
            else:
                cl, ch = snap(t.lo + R.M1_c1), t.cut_hi
            prims.contact_column(cell, _x(t.slot), cl, ch, from_top=(t.row == "p"))
    # meet M1_d (area) inside the column's free span; a row cell's pin that is one gate
    # alone gets a pad a router's Via1 lands on (V1_c, V1_c1), of M1_d area
    gate_only = {(t.slot, t.net) for t in terms if not t.diff} - {(t.slot, t.net) for t in terms if t.diff}
    pads = {k for k in stubs if k in gate_only and k[1] in spec.pins and k[1] not in asg
            and not spec.land_pins}
    pad_w, pad_h = T.pin_pad_w, T.pin_pad_h
    for (slot, net), s in stubs.items():
        if net in RAILS:
            continue
        others = [v for (sl, n), v in stubs.items() if sl == slot and n != net]
        free_lo, free_hi = T.m1_lo, T.m1_hi
        for o in others:
            if o[1] <= s[0]:
                free_lo = max(free_lo, o[1] + R.M1_b)
            elif o[0] >= s[1]:
                free_hi = min(free_hi, o[0] - R.M1_b)
        need_len = R.M1_d / R.M1_a
        if (slot, net) in pads:
            mid = snap((s[0] + s[1]) / 2)
            s[0], s[1] = snap(mid - pad_h / 2), snap(mid + pad_h / 2)
            shift = max(0.0, free_lo - s[0]) - max(0.0, s[1] - free_hi)
            s[0], s[1] = snap(s[0] + shift), snap(s[1] + shift)
            if s[0] < free_lo - 1e-9 or s[1] > free_hi + 1e-9:
                raise PdkError(f"{name}: rule M1_b cannot be met: pin pad of {net} at slot {slot}")
        elif s[1] - s[0] < need_len:
            s[1] = min(free_hi, snap_up(s[0] + need_len))
            s[0] = min(s[0], snap(s[1] - snap_up(need_len)))
            if s[0] < free_lo - 1e-9:
                raise PdkError(f"{name}: rule M1_d cannot be met on {net} at slot {slot}")
    for (slot, net), (lo, hi) in stubs.items():
        x = _x(slot)
        hw = pad_w / 2 if (slot, net) in pads else R.M1_a / 2
        prims.rect(cell, L.Metal1, x - hw, snap(lo), x + hw, snap(hi))
        if net in spec.pins:
            built.pins.setdefault(net, []).append((x - hw, snap(lo), x + hw, snap(hi)))
    # vias and tracks
    cuts = []
    for net, (layer, y) in asg.items():
        slots = sorted({t.slot for t in router.routed[net]})
        last = None
        for s_ in slots:
            # a neighbour column of the same net closer than V1_b (Vn_b) shares
            # the previous via through a Metal1 bridge at the track
            if last is not None and _x(s_) - _x(last) < R.V1_a + max(R.V1_b, R.Vn_b) - 1e-9:
                prims.rect(cell, L.Metal1, _x(last), y - vy, _x(s_), y + vy)
                continue
            prims.via1(cell, _x(s_), y)
            cuts.append((1, net, _x(s_), y))
            if layer == 3:
                prims.via2(cell, _x(s_), y)
                cuts.append((2, net, _x(s_), y))
            last = s_
        for a, b in zip(slots, slots[1:]):      # bridge same-net pads closer than M1_b
            if _x(b) - _x(a) - 2 * vx < R.M1_b - 1e-9:
                prims.rect(cell, L.Metal1, _x(a), y - vy, _x(b), y + vy)
        foot = router.foot[(net, layer)]
        for x0, x1 in foot[2]:
            prims.m2_track(cell, x0, x1, y)
        for x0, x1 in foot[3]:
            prims.m3_track(cell, x0, x1, y)
        if net in spec.pins and net != spec.clock:
            if layer == 2:      # the landing: Via2 on the piece under a Metal3 piece (drawn above)
                prims.via2(cell, router.landings[net][0], y)
                cuts.append((2, net, router.landings[net][0], y))
            x0, x1 = foot[3][0]
            m3 = (x0, snap(y - R.Mn_a / 2), x1, snap(y + R.Mn_a / 2))
            prims.pin(cell, net, *m3, layer="Metal3")
            built.m3_pins[net] = m3
    magic_merge_check(name, [(v, alias.get(n, n), x, y) for v, n, x, y in cuts])
    for d in devs:          # a device on a second track is on its net
        d.gate = alias.get(d.gate, d.gate)
    # pins: the longest Metal1 stub (or pad) of each pin net
    for net, kind in spec.pins.items():
        if net in RAILS:
            continue
        rs = built.pins.get(net)
        if not rs:
            raise PdkError(f"{name}: pin {net} has no terminal")
        r = max(rs, key=lambda r: r[3] - r[1])
        prims.pin(cell, net, *r)
        built.pins[net] = [r]
    # a cell wider than the tap policy carries its own taps under the rails
    # (they take no row area), at the policy's pitch; Spec.taps sets their number
    n_taps = int(width // T.tap_every) if spec.taps is None else spec.taps
    for k in range(n_taps):
        x0 = round(width * (k + 1) / (n_taps + 1) / T.site) * T.site
        prims.tap_pair(cell, snap(x0 - T.tap_w / 2), snap(x0 + T.tap_w / 2))
        built.tap_xs.append(snap(x0))
    built.taps = n_taps
    prims.rails(cell, width)
    prims.wells(cell, width)
    prims.boundary(cell, width)
    return built


# ---- composing rows from gate fragments ------------------------------------

def join(*frags: tuple[str, str]) -> tuple[str, str]:
    """Concatenate (n, p) row fragments left to right.

    Each fragment is two slot strings (D G D ... D).  The shorter row of a
    fragment is padded with empty slots.  A fragment is mirrored when that lets
    it share its first column with the row so far.  Where the touching
    diffusions carry the same net in both rows (or a row is empty there) the
    fragments share that column; otherwise an empty gate slot breaks the
    diffusion (Act_b).
    """
    n_out: list[str] = []
    p_out: list[str] = []

    def fits(n, p):
        ln, lp = n_out[-1], p_out[-1]
        return all(a == "." or b == "." or a == b for a, b in ((ln, n[0]), (lp, p[0])))

    for fn, fp in frags:
        n, p = fn.split() or ["."], fp.split() or ["."]
        while len(n) < len(p):
            n += [".", "."]
        while len(p) < len(n):
            p += [".", "."]
        if n_out and not fits(n, p) and fits(n[::-1], p[::-1]):
            n, p = n[::-1], p[::-1]
        if n_out:
            if fits(n, p):
                ln, lp = n_out[-1], p_out[-1]
                n_out[-1] = n[0] if ln == "." else ln
                p_out[-1] = p[0] if lp == "." else lp
                n, p = n[1:], p[1:]
            else:
                n_out.append(".")
                p_out.append(".")
        n_out += n
        p_out += p
    return " ".join(n_out), " ".join(p_out)
