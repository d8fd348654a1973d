"""LEF abstracts of the row cells (views/lef/shapt_row.lef), from the generated layout.

    python3 -m shapt.views.lef [--out views/lef/shapt_row.lef]

Each macro: CLASS CORE (TAP: CORE WELLTAP), SITE CoreSite, SYMMETRY X Y, SIZE from
the cell's prBoundary.  Metal is split into connected pieces (Metal1, Via1,
Metal2, Via2, Metal3 rectangles, joined where they overlap or a via lands);
the piece that holds a pin's label shape (its Metal1 stub or pad) is that pin's
metal: its Metal1 (as in the kit's cells) and its Metal3 landing are the PORT
(SIGNAL_PIN_LAYERS), its track and vias OBS; VDD/VSS are the rails and everything
joined to them (Metal1).
All other metal and cuts are OBS, the metal of each piece as its bounding box where
that keeps clear of the PORTs (OBS_SPACING).  Output is
deterministic (sorted, fixed number format): a test diffs it against the
committed file.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ..rules import L, R
from ..template import T

ROOT = Path(__file__).resolve().parents[2]
DEFAULT_OUT = ROOT / "views" / "lef" / "shapt_row.lef"
LAYERS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
# which metal layers each cut joins (Via3 .. Metal5: the straps of a two-row cell, shapt.tall)
CUTS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
        "Via4": ("Metal4", "Metal5")}
POWER = {"VDD": "POWER", "VSS": "GROUND"}
# A signal pin's PORT is its Metal1, as in the kit's cells -- short stubs and gate pads
# (shapt/stack.py), each holding the kit's Via1 (Via1_YY: a 0.21 x 0.29 Metal1 pad) where
# it keeps M1_b from its neighbours -- and, where the pin reaches several columns, the one
# Metal3 landing on the Metal2 track that joins them: the router lands a Via1 on the
# Metal1 or drops a Via3 from the free Metal4 on the landing.  The track itself is an
# obstruction: as PORT, the row cells' long Metal2 tracks (CSEL4's run up to 60 um among
# its other tracks) gave OpenROAD's pin access an access point per crossing Metal2 track
# and took it from seconds to minutes; with Metal1 + Metal2 ports alone OpenROAD left
# CSEL4's g1 jogging 35 nm from another net's Metal2 after 60 iterations.  Before the wiring change
# after commit 9e10305 the PORT was a Metal2 piece 0.68 um long per pin, with a Metal3 landing; earlier,
# Metal1 + Metal2 + Metal3 pins running the cell's height gave OpenROAD's pin access 22
# minutes on CSEL4's long pins.  CLKBUF, BUF_X1 and BUF_X2 (pins landed as a tree leaf's,
# Spec.land_pins) keep their whole pin metal as PORT: CLKBUF's clock is the Metal2 spine, the
# two buffers' A is one gate under nA's track (shapt/cells/buf.py).
SIGNAL_PIN_LAYERS = ("Metal1", "Metal3")
LANDED_PIN_LAYERS = ("Metal1", "Metal2", "Metal3")
# An obstruction's metal is written per layer as the bounding box of each touching piece
# where that box comes no nearer to the layer's PORT metal (pins, rails) than OBS_SPACING
# (or than the drawn piece came); elsewhere as drawn.  Why: OpenROAD's pin access runs a
# design-rule check per candidate via and per pair of vias of neighbouring pins, and each
# check's set-up (FlexGCWorker's polygon-corner pass) re-merges a polygon set once per
# corner, so it grows with the square of the obstruction corners in its window.  CSEL4's
# 270 Metal1 obstruction rectangles (1052 corners, 141 rectangles / 576 corners boxed) took
# its pin access from 14.6 s to 9.2 s an instance (one CSEL4 of the compare block's 4_cts
# placement), the compare block's detailed-route pin access from 321 s to 266 s (its 5_1_grt,
# one thread, OpenROAD 26Q2), the access points as before.  The rule names:
# the layer's minimum spacing and its spacing to wide metal (a box may be wider than the
# drawn wire), the larger of the two.
OBS_SPACING = {"Metal1": ("M1_b", "M1_e"), "Metal2": ("Mn_b", "Mn_e"), "Metal3": ("Mn_b", "Mn_e"),
               "Metal4": ("Mn_b", "Mn_e"), "Metal5": ("Mn_b", "Mn_e")}


def _f(v: float) -> str:
    s = f"{round(v, 4):.4f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _rects(cell) -> list[tuple[str, tuple[float, float, float, float]]]:
    out = []
    for lay in LAYERS:
        ld = getattr(L, lay)
        for p in cell.polygons:
            if (p.layer, p.datatype) != ld:
                continue
            (x0, y0), (x1, y1) = p.bounding_box()
            if len(p.points) != 4:
                raise ValueError(f"{cell.name}: non-rectangular {lay} shape")
            out.append((lay, (round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4))))
    return sorted(set(out))


def _touch(a, b) -> bool:
    return a[0] <= b[2] + 1e-9 and b[0] <= a[2] + 1e-9 and a[1] <= b[3] + 1e-9 and b[1] <= a[3] + 1e-9


def _overlap(a, b) -> bool:
    return a[0] < b[2] - 1e-9 and b[0] < a[2] - 1e-9 and a[1] < b[3] - 1e-9 and b[1] < a[3] - 1e-9


def _gap(a, b) -> float:
    """Euclidean distance between two rectangles (0 where they touch or overlap)."""
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return (dx * dx + dy * dy) ** 0.5


def _bbox(rs):
    return (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs))


def _pieces(rs):
    """The rectangles of one layer grouped into touching pieces."""
    comp = components([("Metal", r) for r in rs])
    by = {}
    for r, c in zip(rs, comp):
        by.setdefault(c, []).append(r)
    return list(by.values())


def _box_keeps_clear(box, piece, others, space: float) -> bool:
    """True if no rectangle of others comes nearer to box than space unless it came as
    near to the drawn piece."""
    for o in others:
        g = _gap(box, o)
        if g < space - 1e-9 and g < min(_gap(r, o) for r in piece) - 1e-9:
            return False
    return True


def obs_boxes(lay: str, own, others):
    """An obstruction's rectangles on a metal layer, each touching piece as its bounding box
    where the box comes no nearer to any rectangle of others than OBS_SPACING[lay] (or
    than the piece as drawn came); the other pieces as drawn."""
    space = max(getattr(R, n) for n in OBS_SPACING[lay])
    out = []
    for piece in _pieces(own):
        box = _bbox(piece)
        out += [box] if _box_keeps_clear(box, piece, others, space) else piece
    return out


def components(rects):
    """Union-find over the rectangles: same metal layer touching, or a cut overlapping metal."""
    parent = list(range(len(rects)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, (la, ra) in enumerate(rects):
        for j in range(i + 1, len(rects)):
            lb, rb = rects[j]
            if la == lb and la.startswith("Metal") and _touch(ra, rb):
                pass
            elif la in CUTS and lb in CUTS[la] and _overlap(ra, rb):
                pass
            elif lb in CUTS and la in CUTS[lb] and _overlap(ra, rb):
                pass
            else:
                continue
            parent[find(i)] = find(j)
    return [find(i) for i in range(len(rects))]


def macro(name: str, built) -> list[str]:
    rects = _rects(built.cell)
    comp = components(rects)
    owner: dict[int, str] = {}

    def claim(net, lay, r):
        for i, (l2, r2) in enumerate(rects):
            if l2 == lay and _overlap(r, r2) or (l2 == lay and r2 == tuple(round(v, 4) for v in r)):
                c = comp[i]
                if owner.get(c, net) != net:
                    raise ValueError(f"{name}: pins {owner[c]} and {net} share metal")
                owner[c] = net
                return
        raise ValueError(f"{name}: pin {net} has no {lay} shape under its label")

    for net, rs in sorted(built.pins.items()):
        claim(net, "Metal1", rs[0])
    for net, r in sorted(built.m3_pins.items()):
        claim(net, "Metal3", r)
    h = T.rail_w / 2
    for k in range(built.rows + 1):      # rails on every row edge: VSS, VDD, VSS ...
        claim("VDD" if k % 2 else "VSS", "Metal1", (0.0, k * T.H - h, built.width, k * T.H + h))

    def shapes(pred, layers=LAYERS, boxed=False):
        by = {}
        for i, (lay, r) in enumerate(rects):
            if pred(comp[i], lay) and lay in layers:
                by.setdefault(lay, []).append(r)
        if boxed:
            by = {lay: boxed_layer(lay, rs, pred) for lay, rs in by.items()}
        out = []
        for lay in LAYERS:
            if lay in by:
                out.append(f"      LAYER {lay} ;")
                out += [f"        RECT {' '.join(_f(v) for v in r)} ;" for r in sorted(by[lay])]
        return out

    def boxed_layer(lay, rs, pred):
        """OBS rectangles of one layer, boxed per component (obs_boxes) against the layer's
        PORT metal (the router checks an obstruction against pins and rails, not against
        the cell's other obstructions: one owner); cuts as drawn."""
        if lay not in OBS_SPACING:
            return rs
        by_comp = {}
        for i, (l2, r) in enumerate(rects):
            if l2 == lay and pred(comp[i], l2):
                by_comp.setdefault(comp[i], []).append(r)
        ports = [r for i, (l2, r) in enumerate(rects) if l2 == lay and not pred(comp[i], l2)]
        out = []
        for own in by_comp.values():
            out += obs_boxes(lay, own, ports)
        return sorted(set(out))

    tap = name == "TAP"
    pin_layers = LANDED_PIN_LAYERS if built.land_pins else SIGNAL_PIN_LAYERS
    lines = [f"MACRO {name}",
             f"  CLASS {'CORE WELLTAP' if tap else 'CORE'} ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {_f(built.width)} BY {_f(built.height)} ;",
             "  SYMMETRY X Y ;",
             "  SITE CoreSite ;"]
    from .. import model
    ins, outs = ([], [])
    if name in model.CELL_MODEL:
        _fn, ins, outs = model.CELL_MODEL[name]
    order = [p for p in ins + outs if p in built.pins] + ["VDD", "VSS"]
    missing = set(built.pins) - set(order)
    if missing:
        raise ValueError(f"{name}: pins {sorted(missing)} not in shapt.model")
    for net in order:
        lines.append(f"  PIN {net}")
        if net in POWER:
            lines += ["    DIRECTION INOUT ;", f"    USE {POWER[net]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {'INPUT' if net in ins else 'OUTPUT'} ;", "    USE SIGNAL ;"]
        lines.append("    PORT")
        lines += shapes(lambda c, _l, n=net: owner.get(c) == n,
                        LAYERS if net in POWER else pin_layers)
        lines += ["    END", f"  END {net}"]
    obs = shapes(lambda c, lay: c not in owner or owner[c] not in POWER and lay not in pin_layers,
                 boxed=True)
    if obs:
        lines += ["  OBS"] + [l[2:] for l in obs] + ["  END"]
    lines.append(f"END {name}")
    return lines


def lef_text(names=None) -> str:
    from .. import cells
    names = names or cells.ROW_CELLS
    out = ["# SHAPT row cells: LEF abstracts written by shapt/views/lef.py from the generated layouts.",
           "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    for n in names:
        out += macro(n, cells.get(n)) + [""]
    out.append("END LIBRARY")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shapt.views.lef")
    ap.add_argument("--out", default=str(DEFAULT_OUT))
    a = ap.parse_args(argv)
    from ..pdk import PdkError
    try:
        text = lef_text()
    except (PdkError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    p = Path(a.out)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    print(f"wrote {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
