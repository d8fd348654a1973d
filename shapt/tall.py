"""Cells more than one template row high: a leaf whose devices do not fit one row, and a
leaf drawn to the bit pitch (the specification §2.1, §2.4, §3.2).

Each row is a stack.Spec routed by stack.build alone; the rows are stacked as the rows of a
block: row 0 as any cell (VSS on y = 0, VDD on y = H), row 1 mirrored about the shared VDD
rail, row 2 as row 0 on the shared VSS rail (y = 2 H), and so on.  Then

* every row is built at the widest row's width (Spec.min_sites), or at the width
  ``on_pitch`` asks;
* each strap net (a net of two neighbouring rows) is a pin of both row Specs, so the router
  gives it a Metal3 landing in each; a Via3 on each landing and one Metal4 line join them
  where one x lands on both, else a Metal4 line on each and a Metal5 jog between them (near
  the rail the two rows share); their pin shapes and texts are taken off (they are not the
  cell's pins);
* the clock spines of rows 2k and 2k+1 (both near their shared VDD rail) are joined by
  Metal2 risers across the band between them, which holds no other Metal2 of either row
  (every track is at or below T.trk_hi = T.y_clk): at each end of the cell and at each
  in-cell tap.  The spine of row 2k+2 is joined to row 2k+1's (the two spines lie on
  either side of their shared VSS rail, a row height apart) by one Metal4 line with a
  Via2 / Via3 stack on each spine, at the leftmost x where it keeps the rules.

The VDD rails of a cell of three or more rows lie in NWells of their own (rows 2k and 2k+1
share one): one Metal4 line with a Via1 / Via2 / Via3 stack on each joins them, so the cell
has one VDD standing alone (in its frame) as in a block.  A strap, a spine link or a rail
link that finds no room raises naming the rule.  The cell is flat (one GDS cell, no row
subcells); its Built has height rows x H.  Every VSS rail reaches the one substrate through
the rows' in-cell taps, as the rows of a block do.

``on_pitch`` draws a leaf to a whole number of bit pitches (T.bit_pitch): every row at that
width with one tap pair; a row whose devices need more sites raises, naming the pitch.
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


def row_y(k: int, y: float) -> float:
    """y of row k's point y (row coordinates) in the cell: odd rows mirrored."""
    return snap(k * T.H + y) if k % 2 == 0 else snap((k + 1) * T.H - y)


def _place(r, k: int):
    """A rectangle of row k in the cell's coordinates."""
    x0, y0, x1, y1 = r
    a, b = row_y(k, y0), row_y(k, y1)
    return (x0, min(a, b), x1, max(a, b))


def _fit(specs: list[Spec], built: list[Built] | None = None) -> list[Built]:
    """Every row built (or as given, built from specs), the narrower ones again at the
    widest's width."""
    built = built or [row_build(s) for s in specs]
    w = max(b.width for b in built)
    sites = round(w / T.site)
    return [b if b.width >= w - 1e-9 else row_build(dataclasses.replace(s, min_sites=sites))
            for s, b in zip(specs, built)]


def _flat(name: str, rows: list[Built]) -> gdstk.Cell:
    """One flat cell: even rows as drawn, odd rows mirrored; shapes that two rows both draw
    (a shared rail and its pin) kept once; one prBoundary."""
    top = gdstk.Cell(name)
    for k, b in enumerate(rows):
        if k % 2 == 0:
            top.add(gdstk.Reference(b.cell, (0, k * T.H)))
        else:
            top.add(gdstk.Reference(b.cell, (0, (k + 1) * T.H), x_reflection=True))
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
    prims.rect(cell, L.prBoundary_boundary, 0, 0, rows[0].width, len(rows) * T.H)
    return cell


def boxes(cell, layer) -> list[tuple[float, float, float, float]]:
    out = []
    for p in cell.polygons:
        if (p.layer, p.datatype) == layer:
            (x0, y0), (x1, y1) = p.bounding_box()
            out.append((x0, y0, x1, y1))
    return out


def _apart(a, b, gap: float) -> bool:
    """Two rectangles at least gap apart (x or y)."""
    return a[0] - b[2] >= gap - 1e-9 or b[0] - a[2] >= gap - 1e-9 or a[1] - b[3] >= gap - 1e-9 or b[1] - a[3] >= gap - 1e-9


def _centres(cell, layer) -> list[tuple[float, float]]:
    return [((b[0] + b[2]) / 2, (b[1] + b[3]) / 2) for b in boxes(cell, layer)]


class Rows:
    """The flat cell of the routed rows and what is drawn on it after routing."""

    STEP = 10       # grid steps between the strap positions tried along a landing
    TRIES = 40      # positions tried on each landing for a strap with a jog (nearest its middle)

    def __init__(self, name: str, rows: list[Built], columns: dict | None = None):
        self.name, self.rows, self.width = name, list(rows), rows[0].width
        self.cell = _flat(name, self.rows)
        # {net: (x0, x1, y, 'down' | 'up')}: landings that must keep a clear Metal4 column to
        # the cell's bottom (an input) or top (an output) edge for a tiler's branch
        self.columns = columns or {}
        self.m4: list[tuple] = []
        self.m5: list[tuple] = []
        self.cuts: dict[int, list] = {3: [], 4: []}
        self.new_cuts: list[tuple[int, str, float, float]] = []

    def landing(self, k: int, net: str) -> tuple:
        """net's Metal3 landing in row k, in the cell's coordinates."""
        r = self.rows[k].m3_pins.get(net)
        if r is None:
            raise PdkError(f"{self.name}: strap net {net} has no Metal3 landing in row {k} (a pin of both rows)")
        return _place(r, k)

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
                and all(self._cut_ok(v, x, y, net) for v, x, y in cuts)
                and self._columns_ok(net, m4))

    def _columns_ok(self, net, m4) -> bool:
        """Every landing of self.columns (of another net) keeps an x whose Metal4 column to its
        edge stays Mn_b from all Metal4 drawn so far and m4."""
        if not self.columns:
            return True
        e, w = R.Vn_a / 2 + R.Mn_c1, R.Mn_a / 2
        height = len(self.rows) * T.H
        for n, (x0, x1, y, way) in self.columns.items():
            if n == net:
                continue
            others = [o for nn, o in self.m4 if nn != n] + list(m4)
            ok = False
            for x in self._xs(x0, x1):
                col = (snap(x - w), 0.0, snap(x + w), snap(y + e)) if way == "down" else \
                      (snap(x - w), snap(y - e), snap(x + w), height)
                if all(_apart(col, o, R.Mn_b) for o in others):
                    ok = True
                    break
            if not ok:
                return False
        return True

    def strap(self, net: str, k: int = 0):
        """Join net's landings in rows k and k+1: one Metal4 line where one x lands on both,
        else a Metal4 line on each and a Metal5 jog between them (nearest the shared rail)."""
        ra, rb = self.landing(k, net), self.landing(k + 1, net)
        ya, yb = (ra[1] + ra[3]) / 2, (rb[1] + rb[3]) / 2
        xa_s, xb_s = self._xs(ra[0], ra[2])[:self.TRIES], self._xs(rb[0], rb[2])[:self.TRIES]
        both = self._xs(max(ra[0], rb[0]), min(ra[2], rb[2]))     # over both landings
        rail = (k + 1) * T.H
        jogs = [snap(rail + s * i * T.trk_step) for i in range(int(abs(yb - ya) / 2 / T.trk_step) + 1) for s in (1, -1)]
        tries = itertools.chain(((x, x, None) for x in both),
                                ((xa, xb, yj) for xa in xa_s for xb in sorted(xb_s, key=lambda x: abs(x - xa))
                                 for yj in jogs))
        found = next((t for t in tries if self._path_ok(net, *self._path(t[0], ya, t[1], yb, t[2]))), None)
        if found is None:
            raise PdkError(f"{self.name}: rule Mn_b cannot be met: no Metal4/Metal5 strap joins net {net}'s "
                           f"landings in rows {k} and {k + 1}")
        m4, m5, cuts = self._path(found[0], ya, found[1], yb, found[2])
        self._draw(net, m4, m5, cuts)

    def _draw(self, net, m4, m5, cuts):
        for v, x, y in cuts:
            {2: prims.via2, 3: prims.via3, 4: prims.via4}[v](self.cell, x, y)
            self.cuts.setdefault(v, []).append((net, x, y))
            self.new_cuts.append((v, net, x, y))
        for r in m4:
            prims.rect(self.cell, L.Metal4, *r)
            self.m4.append((net, r))
        for r in m5:
            prims.rect(self.cell, L.Metal5, *r)
            self.m5.append((net, r))

    def spine_y(self, k: int) -> float:
        """y of row k's clock spine in the cell."""
        return row_y(k, T.y_clk)

    def risers(self, xs: list[float], k: int = 0):
        """Metal2 from row k's clock spine to row k+1's at each x (k even: the two spines
        lie on either side of their shared VDD rail)."""
        if k % 2:
            raise PdkError(f"{self.name}: risers join an even row's spine to the next row's")
        lo, hi = self.spine_y(k), self.spine_y(k + 1)
        y0, y1 = snap(lo - R.Mn_a / 2), snap(hi + R.Mn_a / 2)
        band = (0, snap(lo + R.Mn_a / 2), self.width, snap(hi - R.Mn_a / 2))
        spines = (lo, hi)     # only the clock has Metal2 on these
        for o in boxes(self.cell, L.Metal2):
            if not _apart(band, o, R.Mn_b) and min(abs((o[1] + o[3]) / 2 - y) for y in spines) > 1e-6:
                raise PdkError(f"{self.name}: rule Mn_b cannot be met: Metal2 at {o} between the clock spines")
        for x in xs:
            prims.rect(self.cell, L.Metal2, snap(x - R.Mn_a / 2), y0, snap(x + R.Mn_a / 2), y1)

    def _link(self, x: float, ya: float, yb: float):
        """The Metal3 pads, Metal4 line and cuts of a spine link at x from ya to yb."""
        half = snap_up(R.Mn_d / R.Mn_a / 2)
        w = R.Mn_a / 2
        m3 = [(snap(x - half), snap(y - w), snap(x + half), snap(y + w)) for y in (ya, yb)]
        m4 = self._path(x, ya, x, yb, None)[0]
        cuts = [(v, x, y) for y in (ya, yb) for v in (2, 3)]
        return m3, m4, cuts

    def spine_link(self, k: int, clock: str):
        """Join row k+1's clock spine to row k's (k odd: the spines on either side of their
        shared VSS rail) by one Metal4 line, a Via2 / Via3 stack on each spine, at the
        leftmost x where the Metal3 pads, the line and the cuts keep the rules."""
        if k % 2 == 0:
            raise PdkError(f"{self.name}: a spine link joins an odd row's spine to the next row's")
        ya, yb = self.spine_y(k), self.spine_y(k + 1)
        m3_other = boxes(self.cell, L.Metal3)
        for v in (2, 3):
            self.cuts.setdefault(v, [])
        for v, lay in ((2, L.Via2), (3, L.Via3)):
            have = {(round(x, 4), round(y, 4)) for _n, x, y in self.cuts[v]}
            self.cuts[v] += [("?", x, y) for x, y in _centres(self.cell, lay) if (round(x, 4), round(y, 4)) not in have]
        edge = snap_up(R.Mn_b / 2 + R.Mn_d / R.Mn_a / 2)
        x = T.x0
        while x <= self.width - edge + 1e-9:
            if x >= edge - 1e-9:
                m3, m4, cuts = self._link(x, ya, yb)
                if (all(_apart(a, o, R.Mn_b) for a in m3 for o in m3_other)
                        and self._path_ok(clock, m4, [], cuts)):
                    for r in m3:
                        prims.rect(self.cell, L.Metal3, *r)
                    self._draw(clock, m4, [], cuts)
                    return x
            x = snap(x + self.STEP * R.grid)
        raise PdkError(f"{self.name}: rule Mn_b cannot be met: no Metal4 line joins the clock spines "
                       f"of rows {k} and {k + 1}")

    def _rail_stack(self, x: float, y: float):
        """(Metal2, Metal3 pieces, cuts) of a Via1 / Via2 / Via3 stack on the rail at y."""
        half, w = snap_up(R.Mn_d / R.Mn_a / 2), R.Mn_a / 2
        piece = (snap(x - half), snap(y - w), snap(x + half), snap(y + w))
        return piece, piece, [(1, x, y), (2, x, y), (3, x, y)]

    def _v1_ok(self, x: float, y: float, others) -> bool:
        return all(not cuts_join(1, x, y, cx, cy) and max(abs(x - cx), abs(y - cy)) - R.V1_a >= R.V1_b - 1e-9
                   for cx, cy in others)

    def rail_link(self, net: str, ys: list[float]):
        """Join the rails of net at ys (rows of their own wells) by one Metal4 line, a Via1 /
        Via2 / Via3 stack on each rail (Metal2 and Metal3 pieces of Mn_d area along it), at the
        leftmost x away from the in-cell taps where it keeps the rules."""
        m2_other, m3_other = boxes(self.cell, L.Metal2), boxes(self.cell, L.Metal3)
        v1_other = _centres(self.cell, L.Via1)
        for v, lay in ((2, L.Via2), (3, L.Via3)):
            self.cuts.setdefault(v, [])
            have = {(round(x, 4), round(y, 4)) for _n, x, y in self.cuts[v]}
            self.cuts[v] += [("?", x, y) for x, y in _centres(self.cell, lay) if (round(x, 4), round(y, 4)) not in have]
        taps = [x for b in self.rows for x in b.tap_xs]
        clear = T.tap_w / 2 + R.Mn_d / R.Mn_a / 2 + R.Mn_b
        edge = snap_up(R.Mn_b / 2 + R.Mn_d / R.Mn_a / 2)
        x = snap_up(max(T.x0, edge))
        while x <= self.width - edge + 1e-9:
            if all(abs(x - t) >= clear for t in taps):
                stacks = [self._rail_stack(x, y) for y in ys]
                m4 = self._path(x, min(ys), x, max(ys), None)[0]
                cuts = [c for s in stacks for c in s[2]]
                if (all(_apart(s[0], o, R.Mn_b) for s in stacks for o in m2_other)
                        and all(_apart(s[1], o, R.Mn_b) for s in stacks for o in m3_other)
                        and all(self._v1_ok(cx, cy, v1_other) for v, cx, cy in cuts if v == 1)
                        and self._path_ok(net, m4, [], [c for c in cuts if c[0] != 1])):
                    for m2, m3, _c in stacks:
                        prims.rect(self.cell, L.Metal2, *m2)
                        prims.rect(self.cell, L.Metal3, *m3)
                    for _v, cx, cy in (c for c in cuts if c[0] == 1):
                        prims.via1(self.cell, cx, cy)
                    self._draw(net, m4, [], [c for c in cuts if c[0] != 1])
                    return x
            x = snap(x + self.STEP * R.grid)
        raise PdkError(f"{self.name}: rule Mn_b cannot be met: no Metal4 line joins the {net} rails at {ys}")


def _unpin_flat(cell, rows: list[Built], nets) -> None:
    """Take the pin shapes and texts of nets off the flat cell: they are straps, not pins."""
    key = lambda lay, r: (lay, tuple(round(v, 3) for v in r))
    pins = set()
    for k, b in enumerate(rows):
        pins |= {key(L.Metal1_pin, _place(r, k)) for n in nets for r in b.pins.get(n, [])}
        pins |= {key(L.Metal3_pin, _place(b.m3_pins[n], k)) for n in nets if n in b.m3_pins}
    box = lambda p: (*p.bounding_box()[0], *p.bounding_box()[1])
    drop = [p for p in cell.polygons if key((p.layer, p.datatype), box(p)) in pins]
    if len(drop) != len(pins):
        raise PdkError(f"{cell.name}: pin shapes of the straps not found ({len(drop)} of {len(pins)})")
    cell.remove(*drop, *[lb for lb in cell.labels if lb.text in nets])


def _strap_rows(name: str, specs: list[Spec], straps) -> list[tuple[str, int]]:
    """(net, k) of every strap: net joins rows k and k+1 (a pin of both)."""
    out = []
    for net in straps:
        ks = [k for k, s in enumerate(specs) if net in s.pins]
        if len(ks) < 2:
            raise PdkError(f"{name}: strap net {net} is not a pin of two rows (the router lands pins)")
        for a, b in zip(ks, ks[1:]):
            if b != a + 1:
                raise PdkError(f"{name}: strap net {net} joins rows {a} and {b}, which are not neighbours")
            out.append((net, a))
    return out


def build(name: str, rows: list[Spec], straps: tuple[str, ...], columns: bool = False,
          built: list[Built] | None = None) -> Built:
    """A cell of len(rows) rows, each routed alone; the nets in straps (pins of neighbouring
    rows: the router lands them) joined by Metal4 (and Metal5), the clock spines by Metal2
    risers and Metal4 links.  The clock is a pin of row 0 only.  columns: every pin's landing
    keeps a clear Metal4 column to the bottom edge (an input) or the top edge (an output), so
    a tiler's branch reaches it from below or leaves it upward (a leaf of the tree macros).
    built: the rows already built from rows (each named NAME_rK), as ``on_pitch`` has them."""
    rows = list(rows)
    if len(rows) < 2:
        raise PdkError(f"{name}: a cell of shapt.tall has two or more rows")
    clock = rows[0].clock
    if any(s.clock != clock for s in rows):
        raise PdkError(f"{name}: the rows carry different clocks")
    if clock and any(clock in s.pins for s in rows[1:]):
        raise PdkError(f"{name}: the clock {clock} is a pin of row 0 only")
    pairs = _strap_rows(name, rows, straps)
    built = _fit([dataclasses.replace(s, name=f"{name}_r{k}") for k, s in enumerate(rows)], built)
    cols = {}
    if columns:
        for k, (s, b) in enumerate(zip(rows, built)):
            for n, r in b.m3_pins.items():
                if n in straps:
                    continue
                x0, y0, x1, y1 = _place(r, k)
                cols[n] = (x0, x1, (y0 + y1) / 2, "up" if s.pins.get(n) == "output" else "down")
    cell = Rows(name, built, cols)
    for net, k in pairs:
        cell.strap(net, k)
    if clock:
        for k in range(0, len(built) - 1, 2):
            ends = [T.x0, snap(cell.width - T.x0)]
            cell.risers(sorted(set(ends + list(built[k].tap_xs) + list(built[k + 1].tap_xs))), k)
        for k in range(1, len(built) - 1, 2):
            cell.spine_link(k, clock)
    vdd = [k * T.H for k in range(1, len(built) + 1, 2)]      # each pair of rows has a well of its own
    if len(vdd) > 1:
        cell.rail_link("VDD", vdd)
    magic_merge_check(name, cell.new_cuts)
    _unpin_flat(cell.cell, built, straps)
    pins, m3_pins = {}, {}
    for k, b in enumerate(built):
        for n, rs in b.pins.items():
            pins.setdefault(n, []).extend(_place(r, k) for r in rs)
        m3_pins.update({n: _place(r, k) for n, r in b.m3_pins.items()})
    for net in straps:
        pins.pop(net, None)
        m3_pins.pop(net, None)
    return Built(name, cell.cell, cell.width, [d for b in built for d in b.devices], pins=pins, clock=clock,
                 land_pins=rows[0].land_pins, m3_pins=m3_pins, taps=sum(b.taps for b in built),
                 tap_xs=sorted({x for b in built for x in b.tap_xs}), height=len(built) * T.H)


def pitch_sites() -> int:
    """Sites in one bit pitch."""
    k = round(T.bit_pitch / T.site)
    if abs(k * T.site - T.bit_pitch) > 1e-6:
        raise PdkError(f"T.bit_pitch {T.bit_pitch} is not a whole number of sites ({T.site})")
    return k


def on_pitch(name: str, rows: list[Spec], pitches: int, straps: tuple[str, ...] = ()) -> Built:
    """A leaf drawn to `pitches` bit pitches: every row that wide, with one tap pair.  A row
    whose devices need more sites raises, naming the pitch."""
    sites = pitches * pitch_sites()
    specs = [dataclasses.replace(s, min_sites=sites, taps=1) for s in rows]
    if len(specs) == 1:
        b = row_build(dataclasses.replace(specs[0], name=name))
        _fits(name, 0, b, sites, pitches)
        return b
    # each row built once: the check of its width, then the cell from the same rows
    built = [row_build(dataclasses.replace(s, name=f"{name}_r{k}")) for k, s in enumerate(specs)]
    for k, b in enumerate(built):
        _fits(name, k, b, sites, pitches)
    return build(name, specs, straps, columns=True, built=built)


def _fits(name: str, k: int, b: Built, sites: int, pitches: int) -> None:
    got = round(b.width / T.site)
    if got > sites:
        raise PdkError(f"{name}: row {k} needs {got} sites, more than {pitches} bit pitches "
                       f"(T.bit_pitch {T.bit_pitch} um = {sites // pitches} sites) give")


_NATURAL: dict[tuple, int] = {}


def fit_pitch(spec: Spec) -> Spec:
    """A one-row leaf's Spec drawn to the fewest whole bit pitches that hold its devices (the
    row built once at its own width to count them), with one tap pair."""
    key = (spec.name, spec.n, spec.p, spec.wn, spec.wp, tuple(sorted(spec.pins.items())))
    if key not in _NATURAL:
        _NATURAL[key] = round(row_build(dataclasses.replace(spec, min_sites=1, taps=1)).width / T.site)
    ps = pitch_sites()
    return dataclasses.replace(spec, min_sites=-(-_NATURAL[key] // ps) * ps, taps=1)
