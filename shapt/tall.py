"""Cells two template rows high: a leaf whose devices do not fit one row (the specification §2.1, §2.4).

Two stack.Spec rows, each routed by stack.build alone, stacked as two rows of a block:
the lower one as any cell (VSS on y = 0, VDD on y = H), the upper one mirrored about the
shared VDD rail (VSS on y = 2 H).  Then

* the narrower row is built again at the wider's width (Spec.min_sites);
* each strap net (a net of both rows) is a pin of both row Specs, so the router gives it
  a Metal3 landing in each; a Via3 on each landing and one Metal4 line join them where one
  x lands on both, else a Metal4 line on each and a Metal5 jog between them; their pin
  shapes and texts are taken off (they are not the cell's pins);
* the two rows' clock spines (T.y_clk and 2 H - T.y_clk) are joined by Metal2 risers
  across the band between them, which holds no other Metal2 of either row (every track is
  at or below T.trk_hi = T.y_clk): at each end of the cell and at each in-cell tap.

A strap that finds no room raises naming the rule.  The cell is flat (one GDS cell, no
row subcells); its Built has height 2 H.  Both VSS rails (y = 0 and 2 H) reach the one
substrate through the rows' in-cell taps, as the rows of a block do.
"""
from __future__ import annotations

import dataclasses
import itertools

import gdstk

from . import prims
from .pdk import PdkError
from .rules import R, L, snap, snap_up
from .stack import Built, Spec, build as row_build, cuts_join, magic_merge_check
from .template import T

ROWS = 2


def _fit(lo: Spec, up: Spec) -> tuple[Built, Built]:
    """Both rows built, the narrower again at the wider's width."""
    a, b = row_build(lo), row_build(up)
    w = max(a.width, b.width)
    sites = round(w / T.site)
    if a.width < w - 1e-9:
        a = row_build(dataclasses.replace(lo, min_sites=sites))
    if b.width < w - 1e-9:
        b = row_build(dataclasses.replace(up, min_sites=sites))
    return a, b


def _flat(name: str, lo: Built, up: Built) -> gdstk.Cell:
    """One flat cell: lower row as drawn, upper row mirrored about y = H; shapes that the
    two rows both draw (the shared VDD rail and its pin) kept once; one prBoundary."""
    top = gdstk.Cell(name)
    top.add(gdstk.Reference(lo.cell, (0, 0)))
    top.add(gdstk.Reference(up.cell, (0, ROWS * T.H), x_reflection=True))
    top.flatten()
    seen, keep = set(), []
    for p in top.polygons:
        key = (p.layer, p.datatype, tuple(map(tuple, p.points.round(4).tolist())))
        if (p.layer, p.datatype) != L.prBoundary_boundary and key not in seen:
            seen.add(key)
            keep.append(p)
    labels, lseen = [], set()
    for lb in top.labels:
        key = (lb.text, lb.layer, lb.texttype, round(lb.origin[0], 4), round(lb.origin[1], 4))
        if key not in lseen:
            lseen.add(key)
            labels.append(lb)
    cell = gdstk.Cell(name)
    cell.add(*keep, *labels)
    prims.rect(cell, L.prBoundary_boundary, 0, 0, lo.width, ROWS * T.H)
    return cell


def _boxes(cell, layer) -> list[tuple[float, float, float, float]]:
    out = []
    for p in cell.polygons:
        if (p.layer, p.datatype) == layer:
            (x0, y0), (x1, y1) = p.bounding_box()
            out.append((x0, y0, x1, y1))
    return out


def _apart(a, b, gap: float) -> bool:
    """Two rectangles at least gap apart (x or y)."""
    return a[0] - b[2] >= gap - 1e-9 or b[0] - a[2] >= gap - 1e-9 or a[1] - b[3] >= gap - 1e-9 or b[1] - a[3] >= gap - 1e-9


class Rows:
    """The flat cell of two routed rows and what is drawn on it after routing."""

    STEP = 10       # grid steps between the strap positions tried along a landing
    TRIES = 40      # positions tried on each landing for a strap with a jog (nearest its middle)

    def __init__(self, name: str, lo: Built, up: Built):
        self.name, self.rows, self.width = name, (lo, up), lo.width
        self.cell = _flat(name, lo, up)
        self.m4: list[tuple] = []
        self.m5: list[tuple] = []
        self.cuts: dict[int, list] = {3: [], 4: []}
        self.new_cuts: list[tuple[int, str, float, float]] = []

    def landing(self, k: int, net: str) -> tuple:
        """net's Metal3 landing in row k, in the cell's coordinates."""
        r = self.rows[k].m3_pins.get(net)
        if r is None:
            raise PdkError(f"{self.name}: strap net {net} has no Metal3 landing in row {k} (a pin of both rows)")
        return r if k == 0 else _mirror(r)

    def _xs(self, x0: float, x1: float) -> list[float]:
        """x of a Via3 on Metal3 from x0 to x1 (Vn_c1 end caps), the middle first."""
        e = R.Vn_a / 2 + R.Vn_c1
        x, out = snap_up(x0 + e), []
        while x <= x1 - e + 1e-9:
            out.append(x)
            x = snap(x + self.STEP * R.grid)
        mid = (x0 + x1) / 2
        return sorted(out, key=lambda x: (abs(x - mid), x))

    def _cut_ok(self, via: int, x: float, y: float, net: str) -> bool:
        return all(n == net or (not cuts_join(via, x, y, cx, cy)
                                and max(abs(x - cx), abs(y - cy)) - R.Vn_a >= R.Vn_b - 1e-9)
                   for n, cx, cy in self.cuts[via])

    def _path(self, xa, ya, xb, yb, yj):
        """Metal4 / Metal5 rectangles and Via3 / Via4 cuts of a strap from (xa, ya) to
        (xb, yb): one Metal4 line if xa == xb, else Metal4 to a Metal5 jog at yj."""
        ends, hw = R.Vn_a / 2 + R.Mn_c1, R.Mn_a / 2
        vert = lambda x, y0, y1: (snap(x - hw), snap(min(y0, y1) - ends), snap(x + hw), snap(max(y0, y1) + ends))
        if abs(xa - xb) < 1e-9:
            return [vert(xa, ya, yb)], [], [(3, xa, ya), (3, xb, yb)]
        m5 = (snap(min(xa, xb) - ends), snap(yj - hw), snap(max(xa, xb) + ends), snap(yj + hw))
        return ([vert(xa, ya, yj), vert(xb, yj, yb)], [m5],
                [(3, xa, ya), (3, xb, yb), (4, xa, yj), (4, xb, yj)])

    def _path_ok(self, net, m4, m5, cuts) -> bool:
        return (all(_apart(a, o, R.Mn_b) for a in m4 for n, o in self.m4 if n != net)
                and all(_apart(a, o, R.Mn_b) for a in m5 for n, o in self.m5 if n != net)
                and all(self._cut_ok(v, x, y, net) for v, x, y in cuts))

    def strap(self, net: str):
        """Join net's landings in the two rows: one Metal4 line where one x lands on both,
        else a Metal4 line on each and a Metal5 jog between them (nearest the shared rail)."""
        ra, rb = self.landing(0, net), self.landing(1, net)
        ya, yb = (ra[1] + ra[3]) / 2, (rb[1] + rb[3]) / 2
        xa_s, xb_s = self._xs(ra[0], ra[2])[:self.TRIES], self._xs(rb[0], rb[2])[:self.TRIES]
        both = self._xs(max(ra[0], rb[0]), min(ra[2], rb[2]))     # over both landings
        jogs = [snap(T.H + s * i * T.trk_step) for i in range(int((yb - ya) / 2 / T.trk_step) + 1) for s in (1, -1)]
        tries = itertools.chain(((x, x, None) for x in both),
                                ((xa, xb, yj) for xa in xa_s for xb in sorted(xb_s, key=lambda x: abs(x - xa))
                                 for yj in jogs))
        found = next((t for t in tries if self._path_ok(net, *self._path(t[0], ya, t[1], yb, t[2]))), None)
        if found is None:
            raise PdkError(f"{self.name}: rule Mn_b cannot be met: no Metal4/Metal5 strap joins net {net}'s "
                           f"landings in the two rows")
        m4, m5, cuts = self._path(found[0], ya, found[1], yb, found[2])
        for v, x, y in cuts:
            (prims.via3 if v == 3 else prims.via4)(self.cell, x, y)
            self.cuts[v].append((net, x, y))
            self.new_cuts.append((v, net, x, y))
        for r in m4:
            prims.rect(self.cell, L.Metal4, *r)
            self.m4.append((net, r))
        for r in m5:
            prims.rect(self.cell, L.Metal5, *r)
            self.m5.append((net, r))

    def risers(self, xs: list[float]):
        """Metal2 from the lower row's clock spine to the upper row's at each x."""
        y0, y1 = snap(T.y_clk - R.Mn_a / 2), snap(ROWS * T.H - T.y_clk + R.Mn_a / 2)
        band = (0, snap(T.y_clk + R.Mn_a / 2), self.width, snap(ROWS * T.H - T.y_clk - R.Mn_a / 2))
        spines = (T.y_clk, ROWS * T.H - T.y_clk)     # only the clock has Metal2 on these
        for o in _boxes(self.cell, L.Metal2):
            if not _apart(band, o, R.Mn_b) and min(abs((o[1] + o[3]) / 2 - y) for y in spines) > 1e-6:
                raise PdkError(f"{self.name}: rule Mn_b cannot be met: Metal2 at {o} between the clock spines")
        for x in xs:
            prims.rect(self.cell, L.Metal2, snap(x - R.Mn_a / 2), y0, snap(x + R.Mn_a / 2), y1)


def _unpin_flat(cell, lo: Built, up: Built, nets) -> None:
    """Take the pin shapes and texts of nets off the flat cell: they are straps, not pins."""
    key = lambda lay, r: (lay, tuple(round(v, 3) for v in r))
    pins = {key(L.Metal1_pin, r) for n in nets for r in lo.pins.get(n, [])}
    pins |= {key(L.Metal1_pin, _mirror(r)) for n in nets for r in up.pins.get(n, [])}
    pins |= {key(L.Metal3_pin, lo.m3_pins[n]) for n in nets if n in lo.m3_pins}
    pins |= {key(L.Metal3_pin, _mirror(up.m3_pins[n])) for n in nets if n in up.m3_pins}
    box = lambda p: (*p.bounding_box()[0], *p.bounding_box()[1])
    drop = [p for p in cell.polygons if key((p.layer, p.datatype), box(p)) in pins]
    if len(drop) != len(pins):
        raise PdkError(f"{cell.name}: pin shapes of the straps not found ({len(drop)} of {len(pins)})")
    cell.remove(*drop, *[lb for lb in cell.labels if lb.text in nets])


def _mirror(r):
    x0, y0, x1, y1 = r
    return (x0, snap(ROWS * T.H - y1), x1, snap(ROWS * T.H - y0))


def build(name: str, lower: Spec, upper: Spec, straps: tuple[str, ...]) -> Built:
    """A cell of two rows: lower and upper (mirrored) routed alone, the nets in straps
    (pins of both rows: the router lands them) joined by Metal4 (and Metal5), the clock
    spines by Metal2 risers.  The clock is a pin of the lower row only."""
    if lower.clock != upper.clock:
        raise PdkError(f"{name}: the two rows carry different clocks")
    if upper.clock and upper.clock in upper.pins:
        raise PdkError(f"{name}: the clock {upper.clock} is a pin of the lower row only")
    for net in straps:
        if net not in lower.pins or net not in upper.pins:
            raise PdkError(f"{name}: strap net {net} is not a pin of both rows (the router lands pins)")
    lo, up = _fit(dataclasses.replace(lower, name=f"{name}_r0"), dataclasses.replace(upper, name=f"{name}_r1"))
    rows = Rows(name, lo, up)
    for net in straps:
        rows.strap(net)
    if lower.clock:
        ends = [T.x0, snap(lo.width - T.x0)]
        rows.risers(sorted(set(ends + list(lo.tap_xs) + list(up.tap_xs))))
    magic_merge_check(name, rows.new_cuts)
    _unpin_flat(rows.cell, lo, up, straps)
    pins = {**lo.pins, **{n: [_mirror(r) for r in rs] for n, rs in up.pins.items()}}
    m3_pins = {**lo.m3_pins, **{n: _mirror(r) for n, r in up.m3_pins.items()}}
    for net in straps:
        pins.pop(net, None)
        m3_pins.pop(net, None)
    return Built(name, rows.cell, lo.width, lo.devices + up.devices, pins=pins, clock=lower.clock,
                 land_pins=lower.land_pins, m3_pins=m3_pins, taps=lo.taps + up.taps,
                 tap_xs=sorted(set(lo.tap_xs) | set(up.tap_xs)), height=ROWS * T.H)
