"""Tiler: a carry tree (shapt/tree.py) as a placed and routed macro on the bit pitch.

Floorplan (the specification §3.2), rows stacked as a block's (row 0 at y = 0, odd rows
mirrored, neighbours sharing a rail):

  - band 0, the LEV1 leaves: group g's leaf (RADIX bit pitches wide, on as many rows as it
    needs, shapt.tall.on_pitch) at x = core + g RADIX T.bit_pitch, in N;
  - band 1, one row above: each upper leaf over the LEV1 groups it reads (their middle,
    on the pitch grid; a leaf that reads no LEV1 output sits over those of the leaves it
    reads), the gaps filled with TAPs;
  - the clock column at the left end: each band's CLKBUF_X4s (shapt.tree clock_bands: as
    many as its load needs) over the band's rows in turn, side by side where a row holds
    more than one, between TAPs (TAPs fill a row with fewer); a TAP column at the right
    end.  Each row's Metal2 clock spine is drawn from its first clocked cell to its last
    (a cell's own spine stops short of its edges); the rows of a leaf of several rows are
    joined inside it, so each band is one spine.

Operand ports a_i / b_i sit on the bottom edge at x = core + i T.bit_pitch + OFF_A / OFF_B
(``operand_offsets``: per tree, the offsets whose Metal4 columns clear the LEV1 leaf's own
Metal4 over its lowest row, pass the fewest other landings there and lie nearest its
operand landings); any other port where the router puts it within PORT_REACH bit pitches
of its net's landings: the clock on the bottom edge, the outputs on the top edge.

Routing, on the two layers over the leaves' Metal1..Metal3 (``route``: one net at a time):
  - every pin has a Metal3 landing in its cell (shapt/stack.py); a Via3 on it starts a
    vertical Metal4 branch;
  - a net whose pins (and port) share an x in their landings is one Metal4 line where it
    finds room; any other gets one horizontal Metal5 trunk, each pin's branch from its
    landing to the trunk (Via4), on the free track of least branch length on which every
    branch finds room; carries first, then the other nets, the operands (on the lowest such
    track) last; a carry's trunk keeps the tracks beside it free of every other trunk but
    the operands' (spaced: no coupling between carries, nor from a switching net);
  - each branch at the leftmost x of its landing that keeps Mn_b from every Metal4 (the
    cells' own straps and links, the power straps, the other nets' branches; its own net's
    too unless they overlap) and every via cut apart (Vn_b, and never two cuts that Magic's
    GDS input would join); a net that finds no room takes up the nets in its way and is
    routed before them (``RIPUPS``);
  - power: a Metal4 strap over the left TAP column (VSS) and the right one (VDD), via
    stacks on its rails, and a TopMetal1 pad over each for a block's top-metal grid.
Nothing that cannot be met is drawn: the first pin, net or row without room raises, naming
it.  Every point of every row lies within LU_a (T.tap_every) of a tie (``tie_reach``).

    python3 -m shapt.macro BK32_MIX [--out out] [--lef out/lef]
        -> out/gds/BK32_MIX.gds, out/cdl/BK32_MIX.cdl, out/cdl/BK32_MIX.lvs.cdl, LEF
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import gdstk

from . import model, prims, tall, tree as treemod
from .pdk import PdkError
from .rules import R, L, snap, snap_up
from .stack import cuts_join, join_numbers
from .template import RADIX, T
from .views.lef_block import BlockView


@dataclass
class Place:
    inst: str
    cell: str
    x: float
    row: int            # the cell's lowest row (a cell of several rows starts on an even row, N)
    rows: int = 1
    width: float = 0.0


@dataclass
class Pin:
    net: str
    inst: str           # "" for a port on the edge
    pin: str
    lo: float           # range of the Via3 centre along the landing (a fixed port: lo == hi)
    hi: float
    y: float
    x: float | None = None
    span: tuple[float, float] | None = None   # Metal4 branch (centre line)

    @property
    def port(self) -> bool:
        return not self.inst


@dataclass
class Macro:
    name: str
    width: float
    height: float
    cell: gdstk.Cell
    placed: list = field(default_factory=list)      # Place
    pins: list = field(default_factory=list)        # Pin
    trunks: dict = field(default_factory=dict)      # net -> y of its Metal5 trunk
    ports: dict = field(default_factory=dict)       # net -> (layer, rect or [rects], direction)
    straps: list = field(default_factory=list)      # (net, x)
    top_pads: list = field(default_factory=list)    # (net, TopMetal1 rect, [Metal5 pad rects])
    metal4: list = field(default_factory=list)      # every Metal4 rect the tiler drew
    metal5: list = field(default_factory=list)      # every Metal5 rect the tiler drew
    cell_obs: dict = field(default_factory=dict)    # Metal4 / Metal5 of the placed cells
    offsets: tuple = (0.0, 0.0)                     # OFF_A, OFF_B of the operand ports
    core: tuple = (0.0, 0.0)                        # x of the core's left and right edges
    tie_reach: float = 0.0                          # farthest any point of a row lies from a tie


def _half_via() -> float:
    return R.Vn_a / 2 + R.Vn_c1          # via centre to the end of its metal


def _pitch() -> float:
    return R.Mn_a + R.Mn_b               # Metal4 / Metal5 line pitch


def _apart(a, b, gap: float) -> bool:
    return a[0] - b[2] >= gap - 1e-9 or b[0] - a[2] >= gap - 1e-9 or a[1] - b[3] >= gap - 1e-9 or b[1] - a[3] >= gap - 1e-9


# ------------------------------------------------------------------ floorplan
def pitch_grid() -> float:
    return T.bit_pitch


def _outputs(cell: str) -> set[str]:
    return set(model.CELL_MODEL[cell][2]) if cell in model.CELL_MODEL else set()


def upper_targets(t, lev1_x: dict[str, float], group_w: float) -> dict[str, float]:
    """x of the middle each upper leaf wants: the middle of the LEV1 groups it reads, else
    (it reads upper leaves only) of the leaves it reads."""
    drive = {net: inst for inst, cell, pins in t.insts for p, net in pins.items() if p in _outputs(cell)}
    reads = {inst: {drive[n] for p, n in pins.items() if n in drive and p not in _outputs(cell)}
             for inst, cell, pins in t.insts}
    upper = [i for i in t.bands[1] if i in reads and not i.startswith("CB")]
    out: dict[str, float] = {}

    def target(i, seen=()):
        if i in out:
            return out[i]
        ins = sorted(reads[i])          # one order: the mean is the same float every run
        lev1 = [lev1_x[j] + group_w / 2 for j in ins if j in lev1_x]
        if not lev1:
            lev1 = [target(j, seen + (i,)) for j in ins if j in upper and j not in seen]
        if not lev1:
            raise PdkError(f"{t.name}: upper leaf {i} reads no leaf")
        out[i] = snap(sum(lev1) / len(lev1))
        return out[i]
    for i in upper:
        target(i)
    return out


def legalize(items: list[tuple[str, float, float]], lo: float, hi: float, grid: float, what: str) -> dict[str, float]:
    """Left x of each (name, wanted middle, width) on the grid in [lo, hi], no overlap: in
    order of the wanted middles, each pushed right past its left neighbour, then the row
    pushed back left from hi."""
    order = sorted(items, key=lambda it: (it[1], it[0]))
    xs, end = [], lo
    for name, mid, w in order:
        x = lo + round(round((mid - w / 2 - lo) / grid, 6)) * grid
        x = max(x, end, lo)
        xs.append(snap(x))
        end = x + w
    limit = hi
    for k in range(len(order) - 1, -1, -1):
        w = order[k][2]
        xs[k] = snap(min(xs[k], limit - w))
        limit = xs[k]
    if xs and xs[0] < lo - 1e-6:
        raise PdkError(f"{what}: the leaves need {sum(w for *_x, w in order):.2f} um, the row has {hi - lo:.2f}")
    return {order[k][0]: xs[k] for k in range(len(order))}


def floorplan(t, builts: dict) -> tuple[list[Place], float, float, tuple[float, float]]:
    """(placements, width, height, (core left, core right)) of the tree on the bit pitch."""
    cell = {i: c for i, c, _ in t.insts}
    lev1 = [i for i in t.bands[0] if not i.startswith("CB")]
    bufs = [[i for i in band if i.startswith("CB")] for band in t.bands]
    h0 = {builts[cell[i]].rows for i in lev1}
    if len(h0) != 1:
        raise PdkError(f"{t.name}: LEV1 leaves of different heights {sorted(h0)}")
    h0 = h0.pop()
    group_w = RADIX * pitch_grid()
    for i in lev1:
        if abs(builts[cell[i]].width - group_w) > 1e-6:
            raise PdkError(f"{t.name}: {cell[i]} is {builts[cell[i]].width} um wide, not {RADIX} bit pitches ({group_w} um)")
    tap, buf = builts["TAP"], builts[treemod.CLOCK_BUFFER]
    nrows = h0 + 1
    band_rows = [list(range(h0)), [h0]]
    # each band's buffers over its rows in turn; the clock column: TAP | the most buffers a
    # row holds, side by side | TAP
    in_row = {r: [] for r in range(nrows)}
    for b, rows in enumerate(band_rows):
        for k, i in enumerate(bufs[b]):
            in_row[rows[k % len(rows)]].append(i)
    per_row = max(len(v) for v in in_row.values())
    col = snap(2 * tap.width + per_row * buf.width)
    core0 = col
    core1 = snap(core0 + len(lev1) * group_w)
    W = snap(core1 + tap.width)
    placed: list[Place] = []
    lev1_x = {}
    for g, i in enumerate(lev1):
        lev1_x[i] = snap(core0 + g * group_w)
        placed.append(Place(i, cell[i], lev1_x[i], 0, h0, group_w))
    targets = upper_targets(t, lev1_x, group_w)
    items = [(i, targets[i], builts[cell[i]].width) for i in targets]
    for i, _m, _w in items:
        if builts[cell[i]].rows != 1:
            raise PdkError(f"{t.name}: upper leaf {cell[i]} is {builts[cell[i]].rows} rows high; band 1 is one row")
    ux = legalize(items, core0, core1, pitch_grid(), f"{t.name} band 1")
    placed += [Place(i, cell[i], ux[i], h0, 1, builts[cell[i]].width) for i in ux]
    for r, names in in_row.items():             # the clock column
        x = tap.width
        placed.append(Place(f"TAP_c{r}_0", "TAP", 0.0, r, 1, tap.width))
        for i in names:
            placed.append(Place(i, treemod.CLOCK_BUFFER, x, r, 1, buf.width))
            x = snap(x + buf.width)
        placed += _taps(r, x, col, tap.width, f"c{r}")
    # the upper row's gaps, the right TAP column
    used = sorted((p.x, p.x + p.width) for p in placed if p.row == h0 and p.x >= core0 - 1e-9)
    x = core0
    for a, b in used + [(core1, core1)]:
        placed += _taps(h0, x, a, tap.width, f"g{h0}_{round(x / T.site)}")
        x = b
    for r in range(nrows):
        placed.append(Place(f"TAP_r{r}", "TAP", core1, r, 1, tap.width))
    return placed, W, nrows * T.H, (core0, core1)


def _taps(row: int, x0: float, x1: float, w: float, tag: str) -> list[Place]:
    n = round((x1 - x0) / w)
    if abs(n * w - (x1 - x0)) > 1e-6:
        raise PdkError(f"a gap of {x1 - x0:.3f} um in row {row} is not a whole number of TAPs")
    return [Place(f"TAP_{tag}_{k}", "TAP", snap(x0 + k * w), row, 1, w) for k in range(n)]


def to_macro(rect, p: Place) -> tuple:
    """A rectangle of the cell (its own coordinates) in the macro: rows of a cell of several
    rows as drawn (N), a one-row cell in an odd row mirrored."""
    x0, y0, x1, y1 = rect
    if p.rows > 1 or p.row % 2 == 0:
        return (snap(p.x + x0), snap(p.row * T.H + y0), snap(p.x + x1), snap(p.row * T.H + y1))
    top = (p.row + 1) * T.H
    return (snap(p.x + x0), snap(top - y1), snap(p.x + x1), snap(top - y0))


def reference(p: Place, cell: gdstk.Cell) -> gdstk.Reference:
    if p.rows > 1 or p.row % 2 == 0:
        return gdstk.Reference(cell, (p.x, p.row * T.H))
    return gdstk.Reference(cell, (p.x, (p.row + 1) * T.H), x_reflection=True)


def tie_reach(placed: list[Place], builts: dict, width: float, nrows: int) -> tuple[float, int, float]:
    """(the farthest any point of a row lies from a tie, that row, that x): the ties of a row
    are its TAPs and the in-cell tap pairs of the cells over it."""
    worst = (0.0, 0, 0.0)
    for r in range(nrows):
        ties = []
        for p in placed:
            if not p.row <= r < p.row + p.rows:
                continue
            if p.cell == "TAP":
                ties.append((p.x, p.x + p.width))
            ties += [(snap(p.x + c - T.tap_w / 2), snap(p.x + c + T.tap_w / 2)) for c in builts[p.cell].tap_xs]
        if not ties:
            return (float("inf"), r, 0.0)
        ties.sort()
        gaps = [(ties[0][0], 0.0)] + [((b0 - a1) / 2, (a1 + b0) / 2) for (_a0, a1), (b0, _b1) in zip(ties, ties[1:])]
        gaps.append((width - max(b for _a, b in ties), width))
        d, x = max(gaps)
        if d > worst[0]:
            worst = (round(d, 3), r, round(x, 3))
    return worst


def check_ties(name: str, reach: tuple[float, int, float]) -> None:
    d, r, x = reach
    if d > T.tap_every + 1e-9:
        raise PdkError(f"{name}: rule LU_a cannot be met: row {r} at x = {x} um lies {d} um from a tie "
                       f"(LU_a {T.tap_every} um)")


# ------------------------------------------------------------------ the cells' own shapes
def cell_shapes(placed: list[Place], builts: dict) -> dict:
    """{layer name: [rects]} of the placed cells' Metal4 / Metal5 and {Via3, Via4: [centres]}."""
    out = {"Metal4": [], "Metal5": [], "Via3": [], "Via4": []}
    for p in placed:
        c = builts[p.cell].cell
        for poly in c.polygons:
            lay = (poly.layer, poly.datatype)
            for name in out:
                if lay == getattr(L, name):
                    (a, b), (cx, d) = poly.bounding_box()
                    r = to_macro((a, b, cx, d), p)
                    out[name].append(r if name.startswith("Metal") else ((r[0] + r[2]) / 2, (r[1] + r[3]) / 2))
    return out


# ------------------------------------------------------------------ pins and ports
def landing_range(rect) -> tuple[float, float, float]:
    hv = _half_via()
    x0, y0, x1, y1 = rect
    return snap_up(x0 + hv), snap(x1 - hv), snap((y0 + y1) / 2)


def collect_pins(t, placed: list[Place], builts: dict) -> list[Pin]:
    pins_of = {i: p for i, _, p in t.insts}
    out = []
    for p in placed:
        if p.cell == "TAP":
            continue
        b = builts[p.cell]
        for pin, net in pins_of[p.inst].items():
            if pin == b.clock:
                continue            # the spine
            if pin not in b.m3_pins:
                raise PdkError(f"{t.name}: pin {p.cell}.{pin} has no Metal3 landing (land_pins)")
            lo, hi, y = landing_range(to_macro(b.m3_pins[pin], p))
            out.append(Pin(net, p.inst, pin, lo, hi, y))
    return out


def operand_offsets(builts: dict, lev1_cell: str) -> tuple[float, float]:
    """(OFF_A, OFF_B): the x in each bit pitch of the operand ports a_i / b_i.  Each must keep
    a Metal4 column of every bit over the LEV1 leaf's lowest row clear of the leaf's own
    Metal4 (Mn_b; an operand's jog to its landing runs on a low Metal5 track), and the two
    columns a Metal4 pitch apart around the pitch; among those, the offset whose columns
    come within a Metal4 pitch of the fewest other landings in that row (their branches
    run down past the ports), then nearest the leaf's own landings of that operand (the
    mean distance over its RADIX bits)."""
    b = builts[lev1_cell]
    own = tall.boxes(b.cell, L.Metal4)
    w, pitch = R.Mn_a / 2, pitch_grid()
    step = R.grid * 5
    cands = [snap(w + R.Mn_b / 2 + k * step) for k in range(int((pitch - 2 * w - R.Mn_b) / step) + 1)]

    def clear(off):
        return all(_apart((snap(j * pitch + off - w), 0.0, snap(j * pitch + off + w), T.H), o, R.Mn_b)
                   for j in range(RADIX) for o in own)

    def cost(op, off):
        d = []
        for j in range(RADIX):
            lo, hi, _y = landing_range(b.m3_pins[f"{op}{j}"])
            x = j * pitch + off
            d.append(0.0 if lo <= x <= hi else min(abs(x - lo), abs(x - hi)))
        return sum(d) / len(d)
    low = [(n, landing_range(r)) for n, r in b.m3_pins.items() if (r[1] + r[3]) / 2 < T.H]

    def crowd(op, off):
        return sum(1 for j in range(RADIX) for n, (lo, hi, _y) in low if n != f"{op}{j}"
                   and lo - _pitch() < j * pitch + off < hi + _pitch())
    ok = [o for o in cands if clear(o)]
    if not ok:
        raise PdkError(f"{lev1_cell}: rule Mn_b cannot be met: no operand port column clears its Metal4")
    best_a = sorted(ok, key=lambda o: (crowd("a", o), cost("a", o), o))
    best_b = sorted(ok, key=lambda o: (crowd("b", o), cost("b", o), o))
    p4 = _pitch()
    for oa in best_a:
        for ob in best_b:
            d = abs(oa - ob)
            if min(d, pitch - d) >= p4 - 1e-9:
                return oa, ob
    raise PdkError(f"{lev1_cell}: rule Mn_b cannot be met: no two operand port columns a Metal4 pitch apart")


# how far (bit pitches) a port other than an operand may sit from its net's landings
PORT_REACH = 2


def port_pins(t, core0: float, offsets: tuple[float, float], by_net: dict[str, list[Pin]],
              W: float, H2: float) -> list[Pin]:
    """A pin on the edge for each port: an operand's at its fixed x on the bottom edge; any
    other input's on the bottom edge, an output's on the top edge, anywhere within
    PORT_REACH bit pitches of its net's landings (the router picks the x)."""
    out = []
    for i in range(t.width):
        for op, off in zip("ab", offsets):
            x = snap(core0 + i * pitch_grid() + off)
            out.append(Pin(f"{op}{i}", "", f"{op}{i}", x, x, 0.0))
    edge = snap_up(R.Mn_b / 2 + R.Mn_a / 2)
    reach = PORT_REACH * pitch_grid()
    for n in [p for p in t.inputs if p not in {q.net for q in out}] + list(t.outputs):
        ps = by_net.get(n)
        if not ps:
            raise PdkError(f"{t.name}: port {n} reaches no pin")
        lo = max(edge, snap(min(p.lo for p in ps) - reach))
        hi = min(snap(W - edge), snap(max(p.hi for p in ps) + reach))
        out.append(Pin(n, "", n, lo, hi, H2 if n in t.outputs else 0.0))
    return out


# ------------------------------------------------------------------ routing
def straight(ps: list[Pin]) -> bool:
    """The net's pins share an x in their landings: one Metal4 line may join them."""
    return max(p.lo for p in ps) <= min(p.hi for p in ps) + 1e-9


def tracks(H2: float) -> list[float]:
    lo = snap_up(R.Mn_b / 2 + R.Mn_a / 2)
    return [snap(lo + k * _pitch()) for k in range(int((H2 - 2 * lo) / _pitch() + 1e-9) + 1)]


@lru_cache(maxsize=None)
def metal_span(span, H2):
    """Metal extent of a branch: via ends, min area, inside the macro (kept by span: a
    branch's is asked at every x of its landing)."""
    hv = _half_via()
    a, b = span[0] - hv, span[1] + hv
    need = R.Mn_d / R.Mn_a
    if b - a < need:
        g = (need - (b - a)) / 2
        a, b = a - g, b + g
    if a < 0:
        a, b = 0.0, max(b - a, need)
    if b > H2:
        a, b = min(a, H2 - need), H2
    return snap(a), snap_up(b)


class Board:
    """What a branch must keep apart from: Metal4 rects and via cuts by net, bucketed in x;
    additions since a mark can be taken back (a net's trial on one track)."""

    def __init__(self):
        self.m4: dict[int, list] = {}
        self.cuts: dict[int, dict[int, list]] = {3: {}, 4: {}}
        self.log: list = []
        # cuts farther apart in y than this can neither break Vn_b nor join in Magic (cut_ok)
        self.reach = {v: max(sum(join_numbers(v)[:2]), R.Vn_a + R.Vn_b) + 1e-6 for v in self.cuts}
        # a lookup searches one bucket either side of its own: a bucket is as wide as the
        # farthest a Metal4 shape (Mn_b) or a cut (reach) must be looked for
        self.bucket = max(R.Mn_b, *self.reach.values())

    def _keys(self, x0, x1):
        return range(int(x0 // self.bucket) - 1, int(x1 // self.bucket) + 2)

    def add_m4(self, net, r):
        for k in range(int(r[0] // self.bucket), int(r[2] // self.bucket) + 1):
            self.m4.setdefault(k, []).append((net, r))
            self.log.append(self.m4[k])

    def add_cut(self, via, net, x, y):
        lst = self.cuts[via].setdefault(int(x // self.bucket), [])
        lst.append((net, x, y))
        self.log.append(lst)

    def mark(self) -> int:
        return len(self.log)

    def rollback(self, mark: int):
        while len(self.log) > mark:
            self.log.pop().pop()

    def remove(self, nets: set[str]):
        """Take every shape and cut of these nets off the board (a rip-up)."""
        for lst in list(self.m4.values()) + [l for d in self.cuts.values() for l in d.values()]:
            lst[:] = [e for e in lst if e[0] not in nets]
        self.log = []

    def near(self, box) -> set[str]:
        """The nets whose Metal4 comes within Mn_b of box."""
        return {n for k in self._keys(box[0], box[2]) for n, o in self.m4.get(k, []) if not _apart(box, o, R.Mn_b)}

    def m4_ok(self, net, r) -> bool:
        """r keeps Mn_b from every Metal4 of another net, and from its own net's unless the
        two overlap (one shape: two lines of a net side by side closer than Mn_b are a
        notch, M4.b)."""
        for k in self._keys(r[0], r[2]):
            for n, o in self.m4.get(k, []):
                if _apart(r, o, R.Mn_b):
                    continue
                if n != net or _apart(r, o, 1e-9):
                    return False
        return True

    def cut_ok(self, via, net, x, y) -> bool:
        """A cut at (x, y) keeps Vn_b from every other cut (its own net's too, unless it is the
        same cut) and never joins another net's in Magic's GDS input."""
        reach = self.reach[via]
        for k in self._keys(x, x):
            for n, cx, cy in self.cuts[via].get(k, []):
                if abs(y - cy) > reach:
                    continue
                if n == net and abs(x - cx) < 1e-9 and abs(y - cy) < 1e-9:
                    continue
                if (n != net and cuts_join(via, x, y, cx, cy)) or max(abs(x - cx), abs(y - cy)) - R.Vn_a < R.Vn_b - 1e-9:
                    return False
        return True


class Tracks:
    """The Metal5 tracks: the trunks on each, and the cells' own Metal5.  A carry's trunk keeps
    the tracks beside it free of every other trunk but the operands'."""

    def __init__(self, H2: float, obs5: list):
        self.ys = tracks(H2)
        self.used: dict[float, list] = {y: [] for y in self.ys}     # y -> [(x0, x1, kind)]
        self.obs5 = obs5

    def free(self, x0: float, x1: float, y: float, kind: str) -> bool:
        w, pitch = R.Mn_a / 2, _pitch()
        sep = lambda b0, b1: x0 - b1 >= R.Mn_b - 1e-9 or b0 - x1 >= R.Mn_b - 1e-9
        if any(not sep(b0, b1) for b0, b1, _k, _n in self.used[y]):
            return False
        if any(not _apart((x0, y - w, x1, y + w), o, R.Mn_b) for o in self.obs5):
            return False
        for yy in (snap(y - pitch), snap(y + pitch)):
            for b0, b1, k, _n in self.used.get(yy, []):
                if not sep(b0, b1) and "operand" not in (k, kind) and "carry" in (k, kind):
                    return False
        return True

    def take(self, x0: float, x1: float, y: float, kind: str, net: str = ""):
        self.used[y].append((x0, x1, kind, net))

    def remove(self, nets: set[str]):
        for y, lst in self.used.items():
            lst[:] = [e for e in lst if e[3] not in nets]


def _pin_shapes(p: Pin, x: float, trunk: float | None, H2: float):
    """(Metal4 rect, cuts) of pin p's branch at x."""
    w = R.Mn_a / 2
    a, b = metal_span(p.span, H2)
    cuts = [] if p.port else [(3, x, p.y)]
    if trunk is not None:
        cuts.append((4, x, trunk))
    return (snap(x - w), a, snap(x + w), b), cuts


@lru_cache(maxsize=None)
def _xs(lo: float, hi: float) -> tuple[float, ...]:
    """The grid points of [lo, hi] (kept: a landing's are asked once a trunk tried)."""
    out, x = [], lo
    while x <= hi + 1e-9:
        out.append(x)
        x = snap(x + R.grid)
    return tuple(out)


def _place(board: Board, pins: list[Pin], lo: float, hi: float, trunk, H2: float) -> float | None:
    """The leftmost x in [lo, hi] where every pin's branch keeps Mn_b to every other net's
    Metal4 and its cuts apart from every other net's; drawn on the board."""
    net = pins[0].net
    for x in _xs(lo, hi):
        shapes = [_pin_shapes(p, x, trunk, H2) for p in pins]
        if all(board.m4_ok(net, r) and all(board.cut_ok(v, net, cx, cy) for v, cx, cy in cuts)
               for r, cuts in shapes):
            for r, cuts in shapes:
                board.add_m4(net, r)
                for v, cx, cy in cuts:
                    board.add_cut(v, net, cx, cy)
            return snap(x)
    return None


def _spans(ps: list[Pin], trunk: float | None):
    """Each pin's branch centre line: to the trunk, or over all pins (one straight line)."""
    lo, hi = min(p.y for p in ps), max(p.y for p in ps)
    for p in ps:
        p.span = (min(p.y, trunk), max(p.y, trunk)) if trunk is not None else (lo, hi)


def _free(board: Board, p: Pin, trunk: float, H2: float) -> int:
    """How many x of p's landing its branch could take now."""
    net = p.net
    n = 0
    for x in _xs(p.lo, p.hi):
        r, cuts = _pin_shapes(p, x, trunk, H2)
        n += board.m4_ok(net, r) and all(board.cut_ok(v, net, cx, cy) for v, cx, cy in cuts)
    return n


def _try_net(board: Board, ps: list[Pin], trunk: float | None, H2: float) -> bool:
    """Place every pin's branch (one x for all when there is no trunk), the pins with the
    fewest free x first; on a failure nothing of the net stays on the board."""
    _spans(ps, trunk)
    mark = board.mark()
    if trunk is None:
        x = _place(board, ps, max(p.lo for p in ps), min(p.hi for p in ps), None, H2)
        if x is None:
            board.rollback(mark)
            return False
        for p in ps:
            p.x = x
        return True
    free = {id(p): _free(board, p, trunk, H2) for p in ps}
    if not all(free.values()):
        return False
    for p in sorted(ps, key=lambda p: (free[id(p)], p.lo, p.inst, p.pin)):
        x = _place(board, [p], p.lo, p.hi, trunk, H2)
        if x is None:
            board.rollback(mark)
            return False
        p.x = x
    return True


RIPUPS = 6         # times a net may be taken up again for another net's room


def route(t, by_net: dict[str, list[Pin]], board: Board, tracks5: Tracks, operands: set[str], H2: float):
    """Every net, one at a time: one straight Metal4 line where its pins share an x and the
    line finds room, else a Metal5 trunk on the free track of least branch length (an
    operand's jog: the lowest such track; another net's: nearest its pins' middle) on
    which every branch finds room.  Carries first, then the other nets, the operands last;
    in each, the nets whose narrowest landing is narrowest first.  A net that finds no room
    takes up the nets whose Metal4 crosses its landings (none: that lies in their columns
    within half a row), each at most RIPUPS times, is routed, and they are routed again
    after it.  Returns {net: trunk y}."""
    carries = set(treemod.carries(t)) | (set(t.outputs) - operands)
    kind = lambda n: "carry" if n in carries else ("operand" if n in operands else "net")
    queue = sorted(by_net, key=lambda n: ({"carry": 0, "net": 1, "operand": 2}[kind(n)],
                                          min(p.hi - p.lo for p in by_net[n]), n))
    trunks: dict[str, float] = {}
    ripped: dict[str, int] = {}
    while queue:
        n = queue.pop(0)
        y = _route_net(t, n, by_net[n], board, tracks5, kind(n), H2)
        if y is not False:
            if y is not None:
                trunks[n] = y
            continue
        blockers = [b for b in sorted(_blockers(board, by_net[n], 0.0)) if ripped.get(b, 0) < RIPUPS]
        if not blockers:        # nothing over a landing: the nets in its column, half a row each way
            blockers = [b for b in sorted(_blockers(board, by_net[n], T.H / 2)) if ripped.get(b, 0) < RIPUPS]
        if not blockers:
            raise PdkError(f"{t.name}: no Metal5 track on which every branch of net {n} finds room (rule Mn_b)")
        for b in blockers:
            ripped[b] = ripped.get(b, 0) + 1
            trunks.pop(b, None)
        board.remove(set(blockers))
        tracks5.remove(set(blockers))
        queue = [n] + [b for b in blockers if b not in queue] + [q for q in queue if q not in blockers]
    return trunks


def _blockers(board: Board, ps: list[Pin], reach: float) -> set[str]:
    """The nets whose Metal4 lies in these pins' columns within reach of their landings (or a
    port's column end)."""
    hv, w = _half_via(), R.Mn_a / 2
    out = set()
    first = tracks(0.0 + 2 * T.H)[0]
    for p in ps:
        if p.port and p.y == 0.0:       # a bottom port: its column up to the lowest track
            out |= board.near((p.lo - w, 0.0, p.hi + w, first + hv))
        elif p.port:                    # a top port: its column down from the highest
            out |= board.near((p.lo - w, p.y - first - hv, p.hi + w, p.y))
        else:
            out |= board.near((p.lo - w, p.y - hv - reach, p.hi + w, p.y + hv + reach))
    return {n for n in out if not n.startswith("?") and n not in ("VDD", "VSS") and n != ps[0].net}


def _route_net(t, n: str, ps: list[Pin], board: Board, tracks5: Tracks, kind: str, H2: float):
    """Route one net: None (one straight line), its trunk's y, or False (no room)."""
    hv = _half_via()
    if len(ps) < 2:
        p = ps[0]
        raise PdkError(f"{t.name}: net {n} has one pin ({p.inst or 'port'}.{p.pin})")
    if straight(ps) and _try_net(board, ps, None, H2):
        return None
    x0, x1 = snap(min(p.lo for p in ps) - hv), snap_up(max(p.hi for p in ps) + hv)
    if x1 - x0 < R.Mn_d / R.Mn_a:
        x1 = snap_up(x0 + R.Mn_d / R.Mn_a)
    mid = sum(p.y for p in ps if not p.port) / max(1, sum(not p.port for p in ps))
    tie = (lambda y: y) if kind == "operand" else (lambda y: abs(y - mid))
    cands = sorted((y for y in tracks5.ys if tracks5.free(x0, x1, y, kind)),
                   key=lambda y: (round(sum(abs(y - p.y) for p in ps), 3), tie(y), y))
    y = next((y for y in cands if _try_net(board, ps, y, H2)), None)
    if y is None:
        return False
    tracks5.take(x0, x1, y, kind, n)
    return y


def trunk_rect(pins, y) -> tuple:
    """The Metal5 trunk at y over its pins' branches: via ends, minimum area."""
    hv, w = _half_via(), R.Mn_a / 2
    xs = [p.x for p in pins]
    x0, x1 = min(xs) - hv, max(xs) + hv
    if x1 - x0 < R.Mn_d / R.Mn_a:
        g = (R.Mn_d / R.Mn_a - (x1 - x0)) / 2
        x0, x1 = x0 - g, x1 + g
    return snap(x0), snap(y - w), snap_up(x1), snap(y + w)


# ------------------------------------------------------------------ drawing
def via3(cell, x, y):
    v = R.Vn_a / 2
    prims.rect(cell, L.Via3, x - v, y - v, x + v, y + v)


def via4(cell, x, y):
    v = R.Vn_a / 2
    prims.rect(cell, L.Via4, x - v, y - v, x + v, y + v)


def rail_stack(cell, x, y_rail, y):
    """Metal1 rail (centre y_rail) up to a vertical Metal4 strap, Via2/Via3 at (x, y)
    where the strap's end cap fits inside the macro; the Via1 sits where its Metal1
    pad stays inside the rail (end caps along it); Metal2 / Metal3 pieces of
    minimum area join them."""
    need = R.Mn_d / R.Mn_a
    v = R.V1_a / 2
    inside = T.rail_w / 2 - v - R.V1_c
    y1 = min(max(y, y_rail - inside), y_rail + inside)
    prims.rect(cell, L.Via1, x - v, y1 - v, x + v, y1 + v)
    prims.rect(cell, L.Metal1, x - v - R.V1_c1, y1 - v - R.V1_c, x + v + R.V1_c1, y1 + v + R.V1_c)
    prims.via2(cell, x, y)
    via3(cell, x, y)
    w = R.Mn_a / 2
    prims.rect(cell, L.Metal2, snap(x - need / 2), min(y, y1) - w, snap_up(x + need / 2), max(y, y1) + w)
    prims.m3_track(cell, snap(x - need / 2), snap_up(x + need / 2), y)


def draw_spines(top, placed: list[Place], builts: dict, n_rows: int) -> None:
    """Each row's Metal2 clock spine: one track from its first clocked cell to its last,
    R.Mn_b/2 inside their outer edges as in a cell, over the gaps between the cells'
    own spines (a cell's spine stops R.Mn_b/2 inside its edges, shapt/stack.py) and the
    TAPs between them."""
    edge = snap_up(R.Mn_b / 2)
    for r in range(n_rows):
        run = sorted((p.x, p.x + p.width) for p in placed if p.row <= r < p.row + p.rows and builts[p.cell].clock)
        if not run:
            continue
        y = r * T.H + T.y_clk if r % 2 == 0 else (r + 1) * T.H - T.y_clk
        prims.m2_track(top, snap(run[0][0] + edge), snap(run[-1][1] - edge), y)


def draw_power(m: Macro, board: Board, n_rows: int) -> None:
    """A Metal4 strap over the left TAP column (VSS) and the right one (VDD), full height,
    with a via stack on each of its rails; both are ports."""
    w, hv, H2 = R.Mn_a / 2, _half_via(), m.height
    tap_w = T.tap_w
    m.straps = [("VSS", snap(tap_w / 2)), ("VDD", snap(m.width - tap_w / 2))]
    for net, x in m.straps:
        rect = (snap(x - w), 0.0, snap(x + w), H2)
        prims.rect(m.cell, L.Metal4, *rect)
        board.add_m4(net, rect)
        for k in range(n_rows + 1):
            y = k * T.H
            if (net == "VSS") == (k % 2 == 0):   # inside the macro: the Metal4 end cap fits
                yc = min(max(y, hv), H2 - hv)
                rail_stack(m.cell, x, y, yc)
                board.add_cut(3, net, x, yc)
        prims.pin(m.cell, net, *rect, layer="Metal4")
        m.ports.setdefault(net, ("Metal4", [], "INOUT"))[1].append(rect)
        m.metal4.append(rect)


def needs(t) -> set[str]:
    """The cells a tree's macro places: its leaves, the TAP and the clock buffer."""
    return {c for _, c, _ in t.insts} | {"TAP", treemod.CLOCK_BUFFER}


def build(name: str, builts: dict | None = None) -> Macro:
    from . import cells
    t = treemod.describe(name)
    if builts is None:
        builts = {c: cells.get(c) for c in needs(t)}
    placed, W, H2, core = floorplan(t, builts)
    n_rows = round(H2 / T.H)
    top = gdstk.Cell(name)
    m = Macro(name, W, H2, top, placed, core=core)
    m.tie_reach = tie_reach(placed, builts, W, n_rows)
    check_ties(name, m.tie_reach)
    for p in placed:
        top.add(reference(p, builts[p.cell].cell))
    draw_spines(top, placed, builts, n_rows)
    shapes = cell_shapes(placed, builts)
    m.cell_obs = {"Metal4": shapes["Metal4"], "Metal5": shapes["Metal5"]}
    board = Board()
    for r in shapes["Metal4"]:
        board.add_m4("?cell", r)
    for v in (3, 4):
        for x, y in shapes[f"Via{v}"]:
            board.add_cut(v, "?cell", x, y)
    draw_power(m, board, n_rows)
    lev1_cell = next(p.cell for p in placed if p.inst.startswith("L1_"))
    m.offsets = operand_offsets(builts, lev1_cell)
    pins = collect_pins(t, placed, builts)
    count: dict[str, int] = {}
    for p in pins:
        count[p.net] = count.get(p.net, 0) + 1
    ports = set(t.inputs) | set(t.outputs)
    pins = [p for p in pins if count[p.net] > 1 or p.net in ports]   # an unused output stays open
    by_net: dict[str, list[Pin]] = {}
    for p in pins:
        by_net.setdefault(p.net, []).append(p)
    for p in port_pins(t, core[0], m.offsets, by_net, W, H2):
        by_net.setdefault(p.net, []).append(p)
        pins.append(p)
    operands = {f"{op}{i}" for op in "ab" for i in range(t.width)}
    m.trunks = route(t, by_net, board, Tracks(H2, shapes["Metal5"]), operands, H2)
    m.pins = pins
    draw_routing(m, by_net)
    from .stack import magic_merge_check
    magic_merge_check(name, [(v, n, x, y) for n, ps in by_net.items() for p in ps
                             for v, x, y in _pin_shapes(p, p.x, m.trunks.get(n), H2)[1]])
    m.top_pads = top_power_pads(t, top, m.straps, [trunk_rect(by_net[n], y) for n, y in m.trunks.items()]
                                + shapes["Metal5"], W, H2)
    m.metal5 += [r for _n, _r, pads in m.top_pads for r in pads]
    prims.rect(top, L.prBoundary_boundary, 0, 0, W, H2)
    return m


def draw_routing(m: Macro, by_net: dict) -> None:
    """Branches, vias, trunks and the signal ports."""
    top, H2, w = m.cell, m.height, R.Mn_a / 2
    for n, ps in by_net.items():
        for p in ps:
            r, cuts = _pin_shapes(p, p.x, m.trunks.get(n), H2)
            prims.rect(top, L.Metal4, *r)
            m.metal4.append(r)
            for v, x, y in cuts:
                (via3 if v == 3 else via4)(top, x, y)
    for n, y in m.trunks.items():
        r = trunk_rect(by_net[n], y)
        prims.rect(top, L.Metal5, *r)
        m.metal5.append(r)
    plen = snap_up(max(_pitch(), R.Mn_d / R.Mn_a))
    for p in sorted((p for ps in by_net.values() for p in ps if p.port), key=lambda p: p.net):
        bottom = p.y < H2 / 2
        y0, y1 = (0.0, plen) if bottom else (H2 - plen, H2)
        rect = (snap(p.x - w), y0, snap(p.x + w), y1)
        prims.pin(top, p.net, *rect, layer="Metal4")
        m.ports[p.net] = ("Metal4", rect, "INPUT" if bottom else "OUTPUT")


def top_power_pads(t, cell, straps, metal5, W, H2) -> list:
    """A TopMetal1 pad over each power strap, for a block's top-metal grid to land on
    (a TopVia2 needs TV2_a + 2 TV2_c of TopMetal1): at the macro's end, the full height,
    joined to the strap by Via4 / Metal5 pad / TopVia1 stacks wherever the Metal5 pad
    keeps Mn_b from every other Metal5 (trunks, the cells').  Nothing of the macro's cells
    is on TopMetal1."""
    pad_w = snap_up(max(R.TM1_a, R.TV2_a + 2 * R.TV2_c))
    v4, tv = R.Vn_a / 2, R.TV1_a / 2
    half_h = snap_up(max(v4 + R.Mn_c, tv + R.TV1_c))       # Metal5 pad half height
    off = snap_up(tv + R.TV1_d)                             # TopVia1 centre from the pad's edge
    pitch = snap_up(max(2 * half_h + R.Mn_b, R.TV1_a + R.TV1_b, R.Vn_a + R.Vn_b))
    out = []
    for net, xs in straps:
        left = xs < W / 2
        tx0, tx1 = (0.0, pad_w) if left else (snap(W - pad_w), W)
        xv = snap_up(tx0 + off) if left else snap(tx1 - off)
        mx0 = min(xs - v4 - R.Mn_c1, xv - tv - R.TV1_c)
        mx1 = max(xs + v4 + R.Mn_c1, xv + tv + R.TV1_c)
        mx0, mx1 = snap(mx0), snap_up(mx1)
        pads, y = [], max(half_h, off)          # TopVia1 inside the pad by TV1_d, also at its ends
        while y + max(half_h, off) <= H2 + 1e-9:
            pad = (mx0, snap(y - half_h), mx1, snap_up(y + half_h))
            if all(_apart(pad, r, R.Mn_b) for r in metal5):
                pads.append(pad)
                y = snap(y + pitch)
            else:
                y = snap(y + R.grid * 10)
        if not pads:
            raise PdkError(f"{t.name}: no room for a Metal5 pad on the {net} strap (rule Mn_b to the trunks)")
        for pad in pads:
            yc = snap((pad[1] + pad[3]) / 2)
            prims.rect(cell, L.Metal5, *pad)
            via4(cell, xs, yc)
            prims.rect(cell, L.TopVia1, xv - tv, yc - tv, xv + tv, yc + tv)
        prims.rect(cell, L.TopMetal1, tx0, 0.0, tx1, H2)
        prims.pin(cell, net, tx0, 0.0, tx1, H2, layer="TopMetal1")
        out.append((net, (tx0, 0.0, tx1, H2), pads))
    return out


# ------------------------------------------------------------------ views
def view(m: Macro) -> BlockView:
    """The macro as the LEF writer takes it: size, ports, obstructions (data, no geometry code)."""
    obs = {"Metal4": sorted(set(m.metal4) | set(m.cell_obs.get("Metal4", []))),
           "Metal5": sorted(set(m.metal5) | set(m.cell_obs.get("Metal5", [])))}
    return BlockView(m.name, m.width, m.height, dict(m.ports),
                     [(n, r) for n, r, _p in m.top_pads], obs)


def carry_nets(m: Macro) -> list[dict]:
    """Per carry (the tree's carry outputs): its Metal5 trunk length and Metal4 length (um)."""
    t = treemod.describe(m.name)
    out = []
    by_net: dict[str, list[Pin]] = {}
    for p in m.pins:
        by_net.setdefault(p.net, []).append(p)
    for c in treemod.carries(t):
        ps = by_net.get(c, [])
        trunk = 0.0
        if c in m.trunks:
            r = trunk_rect(ps, m.trunks[c])
            trunk = r[2] - r[0]
        m4 = sum(b - a for a, b in (metal_span(p.span, m.height) for p in ps))
        out.append({"net": c, "pins": sum(not p.port for p in ps), "trunk_um": round(trunk, 2),
                    "metal4_um": round(m4, 2)})
    return out


def summary(m: Macro) -> dict:
    """The macro's floorplan and routing figures as data (out/macro/NAME.json, read by the
    trees report): size, operand port offsets, the farthest point from a tie, every leaf's
    cell (its drive) and place, and each carry's trunk and Metal4 length."""
    return {"name": m.name, "width_um": m.width, "height_um": m.height, "bit_pitch_um": T.bit_pitch,
            "core_um": list(m.core), "operand_offsets_um": list(m.offsets),
            "tie_reach": {"um": m.tie_reach[0], "row": m.tie_reach[1], "x_um": m.tie_reach[2]},
            "leaves": [{"inst": p.inst, "cell": p.cell, "x_um": p.x, "width_um": p.width,
                        "pitch": round((p.x - m.core[0]) / T.bit_pitch, 3), "row": p.row, "rows": p.rows}
                       for p in m.placed if p.cell != "TAP"],
            "trunks": {n: list(trunk_rect([p for p in m.pins if p.net == n], y)) for n, y in sorted(m.trunks.items())},
            "carries": carry_nets(m)}


def write(m: Macro, out: Path, lef_dir: Path | None = None):
    import json
    from .build import write_gds, write_text
    t = treemod.describe(m.name)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "cdl").mkdir(parents=True, exist_ok=True)
    (out / "macro").mkdir(parents=True, exist_ok=True)
    write_text(out / "macro" / f"{m.name}.json", json.dumps(summary(m), indent=1) + "\n")
    write_gds(out / "gds" / f"{m.name}.gds", m.cell)
    write_text(out / "cdl" / f"{m.name}.cdl", treemod.schematic(t))
    write_text(out / "cdl" / f"{m.name}.lvs.cdl", flat_schematic(t))
    if lef_dir is not None:
        from .views import lef_block
        lef_dir.mkdir(parents=True, exist_ok=True)
        write_text(lef_dir / f"{m.name}.lef", lef_block.lef(view(m)))


def flat_schematic(t: treemod.Tree) -> str:
    """The tree's schematic (its description over the hand CDLs) flattened for the
    kit LVS: the tapless leaves have no bulk of their own to compare by cell."""
    from . import tile
    ports = treemod._ports(t)
    lines = [f"* {t.name}: flat schematic from shapt/tree.py and the hand leaf CDLs (for LVS)",
             f".SUBCKT {t.name} {' '.join(ports)}"]
    for inst, cell, pins in t.insts:
        lines += tile.flat_devices(cell, inst, {**pins, "VDD": "VDD", "VSS": "VSS"})
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("trees", nargs="*")
    ap.add_argument("--out", default="out")
    ap.add_argument("--lef", default="views/lef")
    ap.add_argument("-j", type=int, default=1, help="macros built at once (processes)")
    a = ap.parse_args(argv)
    from .jobs import pmap
    names = a.trees or [*treemod.VARIANTS, *treemod.NEXT]
    try:
        for line in pmap(_build_one, [(n, a.out, a.lef) for n in names], a.j, processes=True):
            print(line)
    except (PdkError, treemod.ClockError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


@lru_cache(maxsize=None)
def _built(cell: str):
    """A cell built once a process of main's map: the macros it builds share their cells."""
    from . import cells
    return cells.get(cell)


def _build_one(args) -> str:
    """Build, write and describe one macro (a process of main's map)."""
    n, out, lef = args
    for ext in ("gds", "cdl"):
        (Path(out) / ext / f"{n}.{ext}").unlink(missing_ok=True)
    (Path(out) / "macro" / f"{n}.json").unlink(missing_ok=True)
    m = build(n, {c: _built(c) for c in needs(treemod.describe(n))})
    write(m, Path(out), Path(lef) if lef else None)
    return (f"{n}: {m.width:.2f} x {m.height:.2f} um, {len(m.pins)} pins, {len(m.trunks)} trunks, "
            f"operand ports at +{m.offsets[0]:.3f} / +{m.offsets[1]:.3f} um, ties within {m.tie_reach[0]} um")


if __name__ == "__main__":
    sys.exit(main())
