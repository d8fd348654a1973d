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
clock net on the template's clock spine track, full width, so clocks abut
like rails.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

import gdstk

from . import prims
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


@dataclass
class Built:
    name: str
    cell: gdstk.Cell
    width: float
    devices: list[Dev]
    pins: dict[str, list[tuple[float, float, float, float]]] = field(default_factory=dict)
    tracks: dict[str, float] = field(default_factory=dict)
    clock: str | None = None     # net on the Metal2 clock spine (abuts)
    m2_pins: dict[str, tuple] = field(default_factory=dict)   # pin net -> its Metal2 piece


_G = re.compile(r"^\[([A-Za-z_][\w]*)(?::(.*))?\]$")


def _x(slot: int) -> float:
    return snap(T.x0 + slot * T.col)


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
    """Assign one Metal2 track to each multi-column net (depth-first search)."""

    def __init__(self, name, width, terms, clock, pins=()):
        self.name, self.width, self.clock = name, width, clock
        self.vx, self.vy = prims.via_pad_half()
        self.terms = terms
        self.by_slot: dict[int, list[Term]] = {}
        for t in terms:
            self.by_slot.setdefault(t.slot, []).append(t)
        nets: dict[str, list[Term]] = {}
        for t in terms:
            if t.net not in RAILS:
                nets.setdefault(t.net, []).append(t)
        # a net gets a Metal2 track when it spans columns, is the clock, or is a pin
        # (the pin's Metal2 piece crosses a vertical routing track wherever the cell sits)
        self.routed = {n: ts for n, ts in nets.items()
                       if len({t.slot for t in ts}) > 1 or n == clock or n in pins}
        self.span = {}
        m2_end = R.V1_a / 2 + R.Vn_c1
        edge = R.Mn_b / 2
        for n, ts in self.routed.items():
            if n == clock:
                self.span[n] = (0.0, width)
                continue
            min_len = max(R.Mn_d / R.Mn_a, T.pin_m2 if n in pins else 0)
            x0 = _x(min(t.slot for t in ts)) - m2_end
            x1 = _x(max(t.slot for t in ts)) + m2_end
            if x1 - x0 < min_len:
                grow = snap_up((min_len - (x1 - x0)) / 2)
                x0, x1 = x0 - grow, x1 + grow
                shift = max(0.0, edge - x0) - max(0.0, x1 - (width - edge))
                x0, x1 = x0 + shift, x1 + shift
            if x0 < edge - 1e-9 or x1 > width - edge + 1e-9:
                raise PdkError(f"{name}: rule Mn_b cannot be met: Metal2 of {n} reaches the cell edge")
            self.span[n] = (snap(x0), snap(x1))
        k = int(round((T.trk_hi - T.trk_lo) / T.trk_step))
        self.ys = [snap(T.trk_lo + i * T.trk_step) for i in range(k + 1)]

    def stub(self, t: Term, y):
        lo, hi = t.lo, t.hi
        if y is None:
            return lo, hi
        return min(lo, y - self.vy), max(hi, y + self.vy)

    def column_ok(self, slot, asg) -> bool:
        ts = self.by_slot.get(slot, [])
        b = [t for t in ts if t.kind == "b"]
        tt = [t for t in ts if t.kind == "t"]
        if not b or not tt or b[0].net == tt[0].net:
            return True
        bn, tn = b[0].net, tt[0].net
        if bn in self.routed and bn not in asg or tn in self.routed and tn not in asg:
            return True
        _, bhi = self.stub(b[0], asg.get(bn))
        tlo, _ = self.stub(tt[0], asg.get(tn))
        return tlo - bhi >= R.M1_b - 1e-9

    def m2_ok(self, net, y, asg) -> bool:
        a0, a1 = self.span[net]
        for o, yo in asg.items():
            b0, b1 = self.span[o]
            if a0 - b1 < R.Mn_b - 1e-9 and b0 - a1 < R.Mn_b - 1e-9 and abs(y - yo) < T.trk_pitch - 1e-9:
                return False
        return True

    def solve(self) -> dict[str, float]:
        asg: dict[str, float] = {}
        if self.clock:
            if self.clock not in self.routed:
                raise PdkError(f"{self.name}: clock net {self.clock} has no terminal")
            asg[self.clock] = T.y_clk
        order = sorted((n for n in self.routed if n not in asg),
                       key=lambda n: -(self.span[n][1] - self.span[n][0]))

        def pref(n, y):
            ts = self.routed[n]
            mid = sum((t.lo + t.hi) / 2 for t in ts) / len(ts)
            return abs(y - mid)

        def dfs(i):
            if i == len(order):
                return True
            n = order[i]
            for y in sorted(self.ys, key=lambda y: pref(n, y)):
                if not self.m2_ok(n, y, asg):
                    continue
                asg[n] = y
                if all(self.column_ok(t.slot, asg) for t in self.routed[n]) and dfs(i + 1):
                    return True
                del asg[n]
            return False

        if not dfs(0):
            raise PdkError(f"{self.name}: no Metal2 track assignment meets M1_b/Mn_b "
                           f"(nets {', '.join(order)})")
        return asg


def build(spec: Spec) -> Built:
    name = spec.name
    rows = {}
    devs: list[Dev] = []
    for row, s, wd in (("n", spec.n, spec.wn), ("p", spec.p, spec.wp)):
        toks, diff, d = parse_row(row, s, wd, name)
        rows[row] = (toks, diff)
        devs += d
    nslots = max(len(rows["n"][0]), len(rows["p"][0]))
    width = snap_up(_x(nslots - 1) + T.x0)
    width = max(spec.min_sites, -(-round(width / T.site, 6) // 1)) * T.site
    width = snap(width)
    cell = gdstk.Cell(name)
    dev_at = {(d.row, d.slot): d for d in devs}

    # ---- diffusion -------------------------------------------------------
    def yspan(row, w):
        return (T.yn_bot, snap(T.yn_bot + w)) if row == "n" else (snap(T.yp_top - w), T.yp_top)

    cact = R.Cnt_a / 2 + R.Cnt_c          # half width of a contact column's Activ
    terms: list[Term] = []
    for row in ("n", "p"):
        toks, diff = rows[row]
        for d in (d for d in devs if d.row == row):
            y0, y1 = yspan(row, d.w)
            prims.rect(cell, L.Activ, _x(d.slot) - T.col, y0, _x(d.slot) + T.col, y1)
        for i, net in diff.items():
            ws = [dev_at[(row, j)].w for j in (i - 1, i + 1) if (row, j) in dev_at]
            if not ws:
                raise PdkError(f"{name}: diffusion {net} at slot {i} of row {row} has no device")
            if net != "~":      # a contact column is at least one contact wide
                ws.append(R.Cnt_a + 2 * R.Cnt_c)
            y0, y1 = yspan(row, max(ws))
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
    for i in sorted({d.slot for d in devs}):
        dn, dp = dev_at.get(("n", i)), dev_at.get(("p", i))
        x = _x(i)
        if dn and dp and dn.gate == dp.gate:
            if dn.l != dp.l:
                raise PdkError(f"{name}: slot {i} shares a poly line with two lengths")
            prims.rect(cell, L.GatPoly, x - dn.l / 2, T.yn_bot - R.Gat_c, x + dn.l / 2, T.yp_top + R.Gat_c)
            prims.poly_contact(cell, x, T.y_pad)
            terms.append(Term(dn.gate, i, "f", T.y_pad - pad_m1, T.y_pad + pad_m1,
                              T.y_pad - pad_m1, T.y_pad + pad_m1))
            continue
        single = not (dn and dp)
        for d in (dn, dp):
            if d is None:
                continue
            yc = T.y_pad if single else (T.y_pad_n if d.row == "n" else T.y_pad_p)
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

    # ---- wiring ----------------------------------------------------------
    router = Router(name, width, terms, spec.clock,
                    [p for p in spec.pins if p not in RAILS])
    asg = router.solve()
    vx, vy = router.vx, router.vy
    built = Built(name, cell, width, devs, tracks=asg, clock=spec.clock)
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
    # stretch pin stubs (router access) and meet M1_d (area) inside the column's free span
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
        if net in spec.pins:
            s[0], s[1] = min(s[0], free_lo), max(s[1], free_hi)
        elif s[1] - s[0] < need_len:
            s[1] = min(free_hi, snap_up(s[0] + need_len))
            s[0] = min(s[0], snap(s[1] - snap_up(need_len)))
            if s[0] < free_lo - 1e-9:
                raise PdkError(f"{name}: rule M1_d cannot be met on {net} at slot {slot}")
    hw = R.M1_a / 2
    for (slot, net), (lo, hi) in stubs.items():
        x = _x(slot)
        prims.rect(cell, L.Metal1, x - hw, snap(lo), x + hw, snap(hi))
        if net in spec.pins:
            built.pins.setdefault(net, []).append((x - hw, snap(lo), x + hw, snap(hi)))
    # vias and tracks
    m2_end = R.V1_a / 2 + R.Vn_c1
    for net, y in asg.items():
        slots = sorted({t.slot for t in router.routed[net]})
        for s in slots:
            prims.via1(cell, _x(s), y)
        for a, b in zip(slots, slots[1:]):      # bridge same-net pads closer than M1_b
            if _x(b) - _x(a) - 2 * vx < R.M1_b - 1e-9:
                prims.rect(cell, L.Metal1, _x(a), y - vy, _x(b), y + vy)
        x0, x1 = router.span[net]
        prims.m2_track(cell, x0, x1, y)
        if net in spec.pins:
            m2 = (x0, snap(y - R.Mn_a / 2), x1, snap(y + R.Mn_a / 2))
            prims.pin(cell, net, *m2, layer="Metal2")
            built.m2_pins[net] = m2
    # pins: the longest stub of each pin net; the clock also on its Metal2 spine
    for net, kind in spec.pins.items():
        if net in RAILS:
            continue
        rs = built.pins.get(net)
        if not rs:
            raise PdkError(f"{name}: pin {net} has no terminal")
        r = max(rs, key=lambda r: r[3] - r[1])
        prims.pin(cell, net, *r)
        built.pins[net] = [r]
    prims.rails(cell, width)
    prims.wells(cell, width)
    prims.boundary(cell, width)
    return built
