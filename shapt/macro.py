"""Tiler: a carry tree (shapt/tree.py) as a placed and routed macro.

Placement: the rows of the tree's floorplan (``Tree.rows``), row 0 at y = 0,
row 1 mirrored above it (the two share the VDD rail), each row
TAP | cells abutting ... | TAP, a TAP inserted wherever the next device would sit
more than ``T.tap_every`` from a tie (cells wider than that carry their own
taps).  The row's CLKBUFs drive one Metal2 clock spine that the tiler draws from
the row's first clocked cell to its last (the cells' own spines stop short of their
edges, so abutment alone joins no clock).  Upper rows place each leaf near the
row-0 leaves it talks to and fill the gaps with TAPs, so every row spans the macro.

Routing over the cells, on the two layers the leaves leave free:
  - every pin has a Metal3 landing in its cell (shapt/stack.py); a Via3 on it
    starts a vertical Metal4 branch;
  - a net with two or more pins gets one horizontal Metal5 trunk; each pin's
    branch runs from its landing to the trunk (Via4);
  - a macro input leaves on Metal4 through the bottom edge, an output through
    the top edge (from the pin nearest that edge);
  - power: a Metal4 strap over each end TAP of row 1 (VSS left, VDD right),
    via stacks on its rails.
Trunks take tracks by left edge, nearest the shared VDD rail first; branch x
positions are chosen pin by pin (earliest landing end first), each keeping
Mn_b from every branch it would pass.  Nothing that cannot be met is drawn:
the first pin or net without room raises, naming it.

    python3 -m shapt.macro BK32_MIX [--out out]   -> out/gds/BK32_MIX.gds, out/cdl/BK32_MIX.cdl,
                                                     views/lef/BK32_MIX.lef
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from . import prims, tree as treemod
from .pdk import PdkError
from .rules import R, L, snap, snap_up
from .template import T

VIA_END = None      # filled by _geom(): half via + end enclosure


@dataclass
class Pin:
    net: str
    inst: str
    pin: str
    lo: float           # range of the Via3 centre along the landing
    hi: float
    y: float
    x: float | None = None
    span: tuple[float, float] | None = None   # Metal4 branch (centre line)


@dataclass
class Macro:
    name: str
    width: float
    height: float
    cell: gdstk.Cell
    placed: list = field(default_factory=list)      # (inst, cellname, x, row)
    pins: list = field(default_factory=list)        # Pin
    trunks: dict = field(default_factory=dict)      # net -> (y, x0, x1)
    ports: dict = field(default_factory=dict)       # net -> (layer, rect, direction)
    straps: list = field(default_factory=list)      # (net, x)
    top_pads: list = field(default_factory=list)    # (net, TopMetal1 rect, [Metal5 pad rects])


def _half_via() -> float:
    return R.Vn_a / 2 + R.Vn_c1          # via centre to the end of its metal


def _pitch() -> float:
    return R.Mn_a + R.Mn_b               # Metal4 / Metal5 line pitch


def row_cells(names: list[str], cellname: dict, builts: dict) -> list[str]:
    """The row with its TAPs: a TAP at each end, and before a cell that would put
    two ties more than 2 tap_every apart (LU.a / LU.b: every device within
    tap_every of a tie; cells wider than that carry their own taps).  TAPs
    already in `names` (fillers) count as ties."""
    row, since = ["TAP"], 0.0
    for n in names:
        if n == "TAP":
            row.append(n)
            since = 0.0
            continue
        b = builts[cellname[n]]
        first = b.tap_xs[0] if b.tap_xs else b.width
        if since + first > 2 * T.tap_every:
            row.append("TAP")
            since = 0.0
        row.append(n)
        since = b.width - b.tap_xs[-1] if b.tap_xs else since + b.width
    row.append("TAP")
    return row


def _spread(t, names, cellname, builts, centre) -> list[str]:
    """An upper row: each leaf (with the CLKBUF before it) as near as it can sit to
    the centre of the row-0 leaves it talks to, the gaps filled with TAPs."""
    units = [names[k:k + 2] for k in range(0, len(names), 2)]
    nets = {i: set(p.values()) for i, _, p in t.insts}
    def target(u):
        xs = [centre[j] for j in centre if nets[j] & nets[u[-1]] - {"clk"}]
        return sum(xs) / len(xs) if xs else 0.0
    out, x = [], T.tap_w
    for u in sorted(units, key=target):
        w = sum(builts[cellname[n]].width for n in u)
        k = max(0, int((target(u) - w / 2 - x) / T.tap_w))
        out += ["TAP"] * k + u
        x += k * T.tap_w + w
    return out


def place(t: treemod.Tree, builts: dict) -> tuple[list, float]:
    cellname = {i: c for i, c, _ in t.insts}
    cellname["TAP"] = "TAP"
    tall = sorted({c for c in cellname.values() if builts[c].rows > 1})
    if tall:        # the tiler places one-row cells (a cell of two rows, shapt.tall: the specification §3.2)
        raise PdkError(f"{t.name}: {', '.join(tall)} two rows high; the tiler places one-row cells")
    row0 = row_cells(t.rows[0], cellname, builts)
    centre, x = {}, 0.0
    for n in row0:
        centre[n] = x + builts[cellname[n]].width / 2
        x += builts[cellname[n]].width
    centre = {n: c for n, c in centre.items() if n != "TAP"}
    rows = [row0] + [row_cells(_spread(t, r, cellname, builts, centre), cellname, builts) for r in t.rows[1:]]
    widths = [sum(builts[cellname[n]].width for n in r) for r in rows]
    W = max(widths)
    for r, names in enumerate(rows):     # fill every row to the macro's width (within a site) with TAPs
        while widths[r] + T.tap_w <= W + 1e-6:
            names.insert(len(names) - 1, "TAP")
            widths[r] += T.tap_w
    placed = []
    for r, names in enumerate(rows):
        x = 0.0
        for k, n in enumerate(names):
            inst = n if n != "TAP" else f"TAP_{r}_{k}"
            placed.append((inst, cellname[n], x, r))
            x = snap(x + builts[cellname[n]].width)
    return placed, W


def _to_macro(rect, x, r):
    x0, y0, x1, y1 = rect
    if r % 2 == 0:
        return (x + x0, r * T.H + y0, x + x1, r * T.H + y1)
    top = (r + 1) * T.H
    return (x + x0, top - y1, x + x1, top - y0)


def collect_pins(t, placed, builts) -> list[Pin]:
    pins_of = {i: p for i, _, p in t.insts}
    hv = _half_via()
    out = []
    for inst, cname, x, r in placed:
        if cname == "TAP":
            continue
        b = builts[cname]
        for pin, net in pins_of[inst].items():
            if pin == b.clock:
                continue            # the spine
            if pin not in b.m3_pins:
                raise PdkError(f"{t.name}: pin {cname}.{pin} has no Metal3 landing (land_pins)")
            x0, y0, x1, y1 = _to_macro(b.m3_pins[pin], x, r)
            out.append(Pin(net, inst, pin, snap_up(x0 + hv), snap(x1 - hv), snap((y0 + y1) / 2)))
    return out


def assign_trunks(t, pins, H2) -> dict:
    """Metal5 trunk per multi-pin net: left edge order, the free track nearest the
    shared VDD rail (y = H); the clock first, on the bottom edge track with its
    neighbour track kept empty."""
    by_net: dict[str, list[Pin]] = {}
    for p in pins:
        by_net.setdefault(p.net, []).append(p)
    hv, pitch = _half_via(), _pitch()
    lo_y = snap_up(R.Mn_b / 2 + R.Mn_a / 2)
    ys = [snap(lo_y + k * pitch) for k in range(int((H2 - 2 * lo_y) / pitch) + 1)]
    ys.sort(key=lambda y: abs(y - T.H))
    used: dict[float, list[tuple[float, float]]] = {y: [] for y in ys}
    trunks = {}
    clocks = {pins["A"] for _, c, pins in t.insts if c == "CLKBUF"}
    nets = [n for n, ps in by_net.items() if len(ps) > 1]
    nets.sort(key=lambda n: (n not in clocks, min(p.lo for p in by_net[n])))
    for n in nets:
        ps = by_net[n]
        x0 = min(p.lo for p in ps) - hv
        x1 = max(p.hi for p in ps) + hv
        if x1 - x0 < R.Mn_d / R.Mn_a:
            x1 = x0 + R.Mn_d / R.Mn_a
        if n in clocks:
            # the clock trunk runs the macro's length beside every carry trunk: it takes
            # the bottom edge track and keeps the next one empty along it, so no signal
            # trunk runs next to it (its edge coupling would kick the carries at each
            # clock edge)
            edge, keep = sorted(ys)[:2]
            if used[edge] or used[keep]:
                raise PdkError(f"{t.name}: clock net {n}: the edge tracks are taken")
            used[edge].append((x0, x1))
            used[keep].append((x0, x1))
            trunks[n] = edge
            continue
        for y in ys:
            if all(x0 - b1 >= R.Mn_b - 1e-9 or b0 - x1 >= R.Mn_b - 1e-9 for b0, b1 in used[y]):
                used[y].append((x0, x1))
                trunks[n] = y
                break
        else:
            raise PdkError(f"{t.name}: no Metal5 track left for the trunk of net {n} (rule Mn_b)")
    return trunks


def branch_spans(t, pins, trunks, H2):
    """Each pin's Metal4 branch (centre-line y range) and the exit pin of each port."""
    by_net: dict[str, list[Pin]] = {}
    for p in pins:
        by_net.setdefault(p.net, []).append(p)
    exits = {}
    for n, ps in by_net.items():
        for p in ps:
            if n in trunks:
                p.span = (min(p.y, trunks[n]), max(p.y, trunks[n]))
            else:
                p.span = (p.y, p.y)
        if n in t.inputs:
            e = min(ps, key=lambda p: p.y)
            e.span = (0.0, e.span[1])
            exits[n] = (e, "bottom")
        elif n in t.outputs:
            e = max(ps, key=lambda p: p.y)
            e.span = (e.span[0], H2)
            exits[n] = (e, "top")

    for n in list(t.inputs) + list(t.outputs):
        if n not in by_net:
            raise PdkError(f"{t.name}: port {n} reaches no pin")
    return exits


def metal_span(span, H2):
    """Metal extent of a branch: via ends, min area, inside the macro."""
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


def assign_x(t, pins, straps, H2):
    """Branch x per pin: pins by landing end, leftmost x that keeps Mn_b to every
    branch (and strap) whose metal it would pass."""
    pitch = _pitch()
    done: list[tuple[float, tuple[float, float]]] = [(x, (0.0, H2)) for _, x in straps]
    for p in sorted(pins, key=lambda p: (p.hi, p.lo)):
        a, b = metal_span(p.span, H2)
        x = p.lo
        while x <= p.hi + 1e-9:
            block = [bx for bx, (c, d) in done
                     if abs(bx - x) < pitch - 1e-9 and a - d < R.Mn_b - 1e-9 and c - b < R.Mn_b - 1e-9]
            if not block:
                break
            x = snap_up(max(block) + pitch)
        else:
            raise PdkError(f"{t.name}: no Metal4 room for pin {p.inst}.{p.pin} (net {p.net}) "
                           f"in x {p.lo:.3f}..{p.hi:.3f} (rule Mn_b)")
        p.x = snap(x)
        done.append((p.x, (a, b)))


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


def draw_spines(top, placed, builts, n_rows: int) -> None:
    """Each row's Metal2 clock spine: one track from its first clocked cell to its last,
    R.Mn_b/2 inside their outer edges as in a cell, over the gaps between the cells'
    own spines (a cell's spine stops R.Mn_b/2 inside its edges, shapt/stack.py) and the
    TAPs between them."""
    edge = snap_up(R.Mn_b / 2)
    for r in range(n_rows):
        run = sorted((x, x + builts[c].width) for _, c, x, rr in placed if rr == r and builts[c].clock)
        if not run:
            continue
        y = r * T.H + T.y_clk if r % 2 == 0 else (r + 1) * T.H - T.y_clk
        prims.m2_track(top, snap(run[0][0] + edge), snap(run[-1][1] - edge), y)


def build(name: str, builts: dict | None = None) -> Macro:
    from . import cells
    t = treemod.describe(name)
    if builts is None:
        need = {c for _, c, _ in t.insts} | {"TAP"}
        builts = {c: cells.get(c) for c in need}
    H2 = len(t.rows) * T.H
    placed, W = place(t, builts)
    top = gdstk.Cell(name)
    m = Macro(name, W, H2, top, placed)
    for inst, cname, x, r in placed:
        mirrored = r % 2 == 1
        top.add(gdstk.Reference(builts[cname].cell, (x, (r + 1) * T.H if mirrored else r * T.H),
                                x_reflection=mirrored))
    draw_spines(top, placed, builts, len(t.rows))
    # power straps over the end TAPs of the upper row: VSS at the left end, VDD at the
    # right end (far apart, so a block's top-metal stripes can land on each alone)
    row1_taps = [x for inst, c, x, r in placed if c == "TAP" and r == len(t.rows) - 1]
    m.straps = [("VSS", snap(row1_taps[0] + T.tap_w / 2)), ("VDD", snap(row1_taps[-1] + T.tap_w / 2))]
    # routing
    pins = collect_pins(t, placed, builts)
    count: dict[str, int] = {}
    for p in pins:
        count[p.net] = count.get(p.net, 0) + 1
    ports = set(t.inputs) | set(t.outputs)
    pins = [p for p in pins if count[p.net] > 1 or p.net in ports]   # an unused output stays open
    trunks = assign_trunks(t, pins, H2)
    exits = branch_spans(t, pins, trunks, H2)
    assign_x(t, pins, m.straps, H2)
    m.pins, m.trunks = pins, trunks
    hv = _half_via()
    w = R.Mn_a / 2
    for p in pins:
        a, b = metal_span(p.span, H2)
        prims.rect(top, L.Metal4, p.x - w, a, p.x + w, b)
        via3(top, p.x, p.y)
        if p.net in trunks:
            via4(top, p.x, trunks[p.net])
    by_net: dict[str, list[Pin]] = {}
    for p in pins:
        by_net.setdefault(p.net, []).append(p)
    for n, y in trunks.items():
        prims.rect(top, L.Metal5, *trunk_rect(by_net[n], y))
    # ports: the exit end of each port's branch, one Metal4 pitch long
    plen = snap_up(max(_pitch(), R.Mn_d / R.Mn_a))
    for n, (p, edge) in exits.items():
        y0, y1 = (0.0, plen) if edge == "bottom" else (H2 - plen, H2)
        rect = (snap(p.x - w), y0, snap(p.x + w), y1)
        prims.pin(top, n, *rect, layer="Metal4")
        m.ports[n] = ("Metal4", rect, "INPUT" if edge == "bottom" else "OUTPUT")
    for net, x in m.straps:
        prims.rect(top, L.Metal4, x - w, 0.0, x + w, H2)
        for k in range(len(t.rows) + 1):
            y = k * T.H
            if (net == "VSS") == (k % 2 == 0):   # inside the macro: the Metal4 end cap fits
                rail_stack(top, x, y, min(max(y, hv), H2 - hv))
        rect = (snap(x - w), 0.0, snap(x + w), H2)
        prims.pin(top, net, *rect, layer="Metal4")
        m.ports.setdefault(net, ("Metal4", [], "INOUT"))[1].append(rect)
    m.top_pads = top_power_pads(t, top, m.straps, trunks, by_net, W, H2)
    prims.rect(top, L.prBoundary_boundary, 0, 0, W, H2)
    return m


def trunk_rect(pins, y) -> tuple:
    """The Metal5 trunk at y over its pins' branches: via ends, minimum area."""
    hv, w = _half_via(), R.Mn_a / 2
    xs = [p.x for p in pins]
    x0, x1 = min(xs) - hv, max(xs) + hv
    if x1 - x0 < R.Mn_d / R.Mn_a:
        g = (R.Mn_d / R.Mn_a - (x1 - x0)) / 2
        x0, x1 = x0 - g, x1 + g
    return snap(x0), y - w, snap_up(x1), y + w


def top_power_pads(t, cell, straps, trunks, by_net, W, H2) -> list:
    """A TopMetal1 pad over each power strap, for a block's top-metal grid to land on
    (a TopVia2 needs TV2_a + 2 TV2_c of TopMetal1): at the macro's end, the full height,
    joined to the strap by Via4 / Metal5 pad / TopVia1 stacks wherever the Metal5 pad
    keeps Mn_b from every trunk.  Nothing of the macro's cells is on TopMetal1."""
    trunk_rects = [trunk_rect(by_net[n], y) for n, y in trunks.items()]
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
            clear = all(pad[0] - r[2] >= R.Mn_b - 1e-9 or r[0] - pad[2] >= R.Mn_b - 1e-9 or
                        pad[1] - r[3] >= R.Mn_b - 1e-9 or r[1] - pad[3] >= R.Mn_b - 1e-9
                        for r in trunk_rects)
            if clear:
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


def write(m: Macro, out: Path, lef_dir: Path | None = None):
    from .build import write_gds, write_text
    t = treemod.describe(m.name)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "cdl").mkdir(parents=True, exist_ok=True)
    write_gds(out / "gds" / f"{m.name}.gds", m.cell)
    write_text(out / "cdl" / f"{m.name}.cdl", treemod.schematic(t))
    write_text(out / "cdl" / f"{m.name}.lvs.cdl", flat_schematic(t))
    if lef_dir is not None:
        from .views import lef_block
        lef_dir.mkdir(parents=True, exist_ok=True)
        write_text(lef_dir / f"{m.name}.lef", lef_block.lef(m))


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
    except PdkError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


def _build_one(args) -> str:
    """Build, write and describe one macro (a process of main's map)."""
    n, out, lef = args
    for ext in ("gds", "cdl"):
        (Path(out) / ext / f"{n}.{ext}").unlink(missing_ok=True)
    m = build(n)
    write(m, Path(out), Path(lef) if lef else None)
    return f"{n}: {m.width:.2f} x {m.height:.2f} um, {len(m.pins)} pins, {len(m.trunks)} trunks"


if __name__ == "__main__":
    sys.exit(main())
