"""Abutment connectivity: two cells that abut join no net but their rails (the specification §2.1).

    python3 -m shapt.verify.abutnets [--gds out/gds] [--out out/abutment]

DRC cannot see it: two shapes of one layer that touch across the common edge are one
shape to DRC, and a short to the circuit (two CLKBUFs side by side once joined their
outputs: the block's LVS failed, its DRC passed).  So every pair is extracted:

1. Layout (gdstk): every ordered pair (a, b) of our cells, b's left edge on a's right
   edge, in the four orientation pairs of a row (N N, N FN, FN N, FN FN; a mirrored
   row's FS / S pairs are the same edges mirrored about the rail), and every cell with
   every kit neighbour (shapt.tile.KIT_NEIGHBOURS) on each side.  A cell two or more rows
   high pairs with the other tall cells from its lowest row (the four orientation pairs);
   the one-row cells beside it sit in each of its rows (N, FN in an even row, FS, S in an
   odd one).  Each pair stands alone on a grid, GAP apart.
2. Extraction (KLayout LayoutToNetlist, hierarchical): the conductors and cuts of the
   kit's connectivity from the diffusion to Metal5 (source / drain = Activ not under
   GatPoly; the wells are left out: they are meant to merge), the pin texts naming nets.
3. Verdict: a net of a pair that reaches both cells is a join, unless it is the same
   rail in both (VDD with VDD, VSS with VSS).  out/abutment/abutnets.json lists every
   join (pair, orientations, the nets on each side); the run fails on any join, and on
   a layout in which no rail joined (an extraction that saw no abutment at all).
"""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from ..rules import L
from ..template import T
from .. import tile

ROOT = Path(__file__).resolve().parents[2]
RAILS = ("VDD", "VSS")
GAP = 4 * T.H                   # between pairs: far past any rule's reach
ROW_PAIRS = (("N", "N"), ("N", "FN"), ("FN", "N"), ("FN", "FN"))
UPPER = {"N": "FS", "FN": "S"}  # the same orientation in a mirrored (upper) row
# conductors, bottom up, and the cut joining each to the next (the kit's connectivity)
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CUTS = ("Via1", "Via2", "Via3", "Via4")


@dataclass(frozen=True)
class Part:
    """A cell as the check places it."""
    name: str
    cell: gdstk.Cell
    width: float
    rows: int = 1


@dataclass(frozen=True)
class Pair:
    left: str
    right: str
    orients: tuple[str, str]
    row: int = 0                # the row (of a tall cell's) the one-row cell sits in


def pairs_of(parts: dict[str, Part], kit: tuple[str, ...] = ()) -> list[Pair]:
    """Every ordered pair of parts (kit neighbours on both sides of each part) in the
    four orientation pairs; a tall part with each one-row part in each of its rows."""
    ours = [n for n in parts if n not in kit]
    out = []
    for a in ours:
        for b in ours + [k for k in kit]:
            for left, right in ((a, b), (b, a)) if b in kit else ((a, b),):
                hs = {parts[left].rows, parts[right].rows}
                rows = tuple(range(max(hs))) if min(hs) == 1 else (0,)
                out += [Pair(left, right, o, r) for o in ROW_PAIRS for r in rows]
    return out


def layout(parts: dict[str, Part], pairs: list[Pair], top_name: str = "abutnets") -> tuple[gdstk.Cell, list]:
    """The pairs on a grid: one per slot of width (widest pair + GAP), the tallest part + GAP high.
    Returns the top cell and, per pair, its slot's box."""
    top = gdstk.Cell(top_name)
    pitch_x = 2 * max(p.width for p in parts.values()) + GAP
    pitch_y = max(p.rows for p in parts.values()) * T.H + GAP
    cols = max(1, int(len(pairs) ** 0.5))
    boxes = []
    for k, pr in enumerate(pairs):
        x, y = (k % cols) * pitch_x, (k // cols) * pitch_y
        for part, o, xp in ((parts[pr.left], pr.orients[0], x), (parts[pr.right], pr.orients[1], None)):
            if xp is None:
                xp = x + parts[pr.left].width
            h = part.rows * T.H
            if part.rows == 1 and pr.row:
                top.add(tile.place(part.cell, part.width, xp, y + pr.row * T.H, UPPER[o] if pr.row % 2 else o))
            else:
                top.add(tile.place(part.cell, part.width, xp, y, o, h))
        boxes.append((x, y, x + pitch_x - GAP, y + pitch_y - GAP))
    return top, boxes


def _l2n(ly, top_cell):
    import klayout.db as kdb
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top_cell, []))

    def layer(name, purpose="drawing"):
        lay, dt = getattr(L, name if purpose == "drawing" else f"{name}_{purpose}")
        return l2n.make_layer(ly.layer(lay, dt), f"{name}.{purpose}")

    activ, poly, cont = layer("Activ"), layer("GatPoly"), layer("Cont")
    sd = activ - poly
    l2n.register(sd, "sd")
    metals = [layer(m) for m in METALS]
    cuts = [layer(c) for c in CUTS]
    for cond in (sd, poly, *metals, cont, *cuts):
        l2n.connect(cond)
    l2n.connect(sd, cont)
    l2n.connect(poly, cont)
    l2n.connect(cont, metals[0])
    for lo, cut, hi in zip(metals, cuts, metals[1:]):
        l2n.connect(lo, cut)
        l2n.connect(cut, hi)
    for m, lay in zip(METALS, metals):
        for purpose in ("text", "pin"):
            t = l2n.make_text_layer(ly.layer(*getattr(L, f"{m}_{purpose}")), f"{m}.{purpose}.t")
            l2n.connect(lay, t)
    l2n.extract_netlist()
    return l2n


def extract(gds: Path, top_name: str) -> list[dict]:
    """Per net of the top circuit that reaches two or more instances: the instances'
    cells and the inner nets' names.  Raises when the top cell is missing."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top_cell = ly.cell(top_name)
    if top_cell is None:
        raise SystemExit(f"error: cell {top_name} not in {gds}")
    l2n = _l2n(ly, top_cell)
    nl = l2n.netlist()
    top = nl.circuit_by_name(top_name)
    if top is None:
        raise SystemExit(f"error: no circuit {top_name} extracted from {gds}")
    out = []
    for net in top.each_net():
        ends = []
        for ref in net.each_subcircuit_pin():
            sc = ref.subcircuit()
            inner = sc.circuit_ref().net_for_pin(ref.pin_id())
            bb = sc.trans.disp
            ends.append({"inst": sc.id(), "cell": sc.circuit_ref().name,
                         "net": inner.name if inner is not None else "",
                         "at": (round(bb.x, 3), round(bb.y, 3))})
        if len({e["inst"] for e in ends}) > 1:
            out.append({"ends": ends})
    return out


def judge(nets: list[dict]) -> tuple[list[dict], int]:
    """(joins, rail nets): a net over two instances is a rail net when every end is one
    rail name, else a join."""
    joins, rails = [], 0
    for n in nets:
        names = {e["net"] for e in n["ends"]}
        if len(names) == 1 and names <= set(RAILS):
            rails += 1
        else:
            joins.append(n)
    return joins, rails


def run(parts: dict[str, Part], pairs: list[Pair], out: Path, top_name: str = "abutnets") -> dict:
    """Lay out the pairs, extract, judge; write out/abutnets.json (tmp, then rename)."""
    out.mkdir(parents=True, exist_ok=True)
    top, boxes = layout(parts, pairs, top_name)
    lib = gdstk.Library("abutnets", unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    gds = out / f"{top_name}.gds"
    lib.write_gds(str(gds))
    joins, rails = judge(extract(gds, top_name))
    for j in joins:                 # the pair each join lies in
        x, y = j["ends"][0]["at"]
        k = next((i for i, (x0, y0, x1, y1) in enumerate(boxes)
                  if x0 - 1e-6 <= x <= x1 + 1e-6 and y0 - 1e-6 <= y <= y1 + 1e-6), None)
        j["pair"] = None if k is None else vars(pairs[k]) | {"orients": list(pairs[k].orients)}
    res = {"pairs": len(pairs), "rail_nets": rails, "joins": joins}
    tmp = out / f"{top_name}.json.tmp"
    tmp.write_text(json.dumps(res, indent=1) + "\n")
    tmp.replace(out / f"{top_name}.json")
    return res


def verdict(res: dict) -> str | None:
    """None when clean, else one line naming the first join (or why nothing was seen)."""
    if res["joins"]:
        j = res["joins"][0]
        p = j.get("pair") or {}
        sides = ", ".join(f"{e['cell']}.{e['net'] or '(unnamed)'}" for e in j["ends"])
        return (f"{len(res['joins'])} join(s) across abutting cells; first: "
                f"{p.get('left')} | {p.get('right')} {'/'.join(p.get('orients', []))}: {sides}")
    if res["pairs"] and res["rail_nets"] == 0:
        return "no rail joined in any pair: the extraction saw no abutment"
    return None


def parts_from_gds(gds_dir: Path, names: list[str]) -> dict[str, Part]:
    """Our cells from out/gds/CELL.gds (height from the boundary: 1 or 2 rows)."""
    parts = {}
    for n in names:
        f = gds_dir / f"{n}.gds"
        if not f.is_file():
            raise SystemExit(f"error: {f} missing (make gds)")
        cell = next((c for c in gdstk.read_gds(str(f)).cells if c.name == n), None)
        if cell is None:
            raise SystemExit(f"error: cell {n} not in {f}")
        (x0, y0), (x1, y1) = [p.bounding_box() for p in cell.polygons
                              if (p.layer, p.datatype) == L.prBoundary_boundary][0]
        parts[n] = Part(n, cell, round(x1 - x0, 3), round((y1 - y0) / T.H))
    return parts


def main(argv=None) -> int:
    from .. import cells
    ap = argparse.ArgumentParser(prog="python3 -m shapt.verify.abutnets")
    ap.add_argument("--gds", default=str(ROOT / "out" / "gds"))
    ap.add_argument("--out", default=str(ROOT / "out" / "abutment"))
    a = ap.parse_args(argv)
    parts = parts_from_gds(Path(a.gds), list(cells.CELLS))
    kc, kw = tile.kit_cells(tile.KIT_NEIGHBOURS)
    parts |= {k: Part(k, kc[k], kw[k]) for k in tile.KIT_NEIGHBOURS}
    res = run(parts, pairs_of(parts, tile.KIT_NEIGHBOURS), Path(a.out))
    bad = verdict(res)
    print(f"abutnets: {res['pairs']} pairs, {res['rail_nets']} rail nets, {len(res['joins'])} joins")
    if bad:
        print(f"error: {bad}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
