"""Tiling: a cell in its tap frame, and the abutment array.

Frame: TAP | CELL | TAP, top cell CELL_frame.  Array: rows of every cell side by
side with taps by the template's policy (a TAP at each row end and before a
cell that would leave more than T.tap_every um of row since the last TAP);
row 1 is mirrored about y=H so rows 0/1 share VDD, rows 1/2 share VSS.
Each layout comes with its schematic netlist (from the hand CDLs, never from
the layout).
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import gdstk

from . import cells
from .rules import L
from .template import T


def subckt_pins(cdl_text: str, name: str) -> list[str]:
    m = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s+(.*)$", cdl_text, re.M | re.I)
    if not m:
        raise ValueError(f".SUBCKT {name} not found in its CDL")
    return m.group(1).split()


def cdl_text(name: str) -> str:
    return cells.cdl_path(name).read_text()


def row_ref(cell, x: float, r: int) -> gdstk.Reference:
    """cell (one row high) at x in row r of a block's stacking (odd rows mirrored)."""
    return gdstk.Reference(cell, (x, (r + 1) * T.H if r % 2 else r * T.H), x_reflection=bool(r % 2))


def frame(built, tap):
    """TAP | cell | TAP; a cell of several rows gets a TAP in each row on each side."""
    top = gdstk.Cell(f"{built.name}_frame")
    rows = range(built.rows)
    top.add(*[row_ref(tap.cell, 0, r) for r in rows])
    top.add(gdstk.Reference(built.cell, (T.tap_w, 0)))
    top.add(*[row_ref(tap.cell, T.tap_w + built.width, r) for r in rows])
    # the frame's own ports: the cell's pin labels, repeated at the top level
    lay, dt = L.Metal1_text
    for net, rects in built.pins.items():
        x0, y0, x1, y1 = rects[0]
        top.add(gdstk.Label(net, (T.tap_w + (x0 + x1) / 2, (y0 + y1) / 2), layer=lay, texttype=dt))
    for net, y in (("VSS", 0.0), ("VDD", T.H)):
        top.add(gdstk.Label(net, (T.tap_w / 2, y), layer=lay, texttype=dt))
    return top, frame_cdl(built.name)


def subckt_body(cdl: str, name: str) -> list[str]:
    """The device lines of .SUBCKT name (comments dropped)."""
    m = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\b.*?$(.*?)^\.ENDS", cdl, re.M | re.I | re.S)
    if not m:
        raise ValueError(f".SUBCKT {name} not found in its CDL")
    return [l for l in m.group(1).splitlines() if l.strip() and not l.startswith("*")]


def flat_devices(name: str, inst: str, ports: dict[str, str]) -> list[str]:
    """Device lines of cell `name` as instance `inst`: ports mapped, inner nets and
    device names suffixed with the instance name."""
    out = []
    for line in subckt_body(cdl_text(name), name):
        dev, d, g, s_, b, *rest = line.split()
        nodes = [ports.get(x, f"{x}_{inst}") for x in (d, g, s_, b)]
        out.append(" ".join([f"{dev}_{inst}", *nodes, *rest]))
    return out


def frame_cdl(name: str) -> str:
    """The hand netlist flattened into CELL_frame.  The taps add no devices; they give
    the tapless cell's bulks (NMOS -> VSS, PMOS -> VDD), as its hand netlist already says."""
    text = cdl_text(name)
    pins = subckt_pins(text, name)
    return (f"* {name} in its tap frame: TAP | {name} | TAP\n"
            f".SUBCKT {name}_frame {' '.join(pins)}\n" +
            "\n".join(subckt_body(text, name)) + "\n.ENDS\n")


def _row_with_taps(names: list[str], builts: dict) -> list[str]:
    row, since = ["TAP"], 0.0
    for n in names:
        w = builts[n].width
        if since + w > T.tap_every:
            row.append("TAP")
            since = 0.0
        row.append(n)
        since += w
    row.append("TAP")
    return row


def array(builts: dict, names: list[str], nrows: int = 3):
    """Every one-row cell side by side in each row (rotated order per row), rows mirrored
    in turn; the cells of several rows (shapt.tall) above them, one band per height, each
    band starting at an even row (VSS below, its rows stacked as a block's), with a TAP in
    each of its rows where a row of one-row cells has one.  Every cell's pins and clock
    are nets of their own in the CDL (only the rails are shared), so the array's LVS
    fails where two abutting cells join a net."""
    top = gdstk.Cell("array")
    insts = []
    single = [n for n in names if builts[n].rows == 1]
    bands, r0 = {}, nrows + nrows % 2               # height -> (its band's lower row, its cells)
    for h in sorted({builts[n].rows for n in names} - {1}):
        bands[h] = (r0, [n for n in names if builts[n].rows == h])
        r0 += h + h % 2
    used = list(range(nrows)) + [b + k for h, (b, _c) in bands.items() for k in range(h)]
    # VDD rails: one per pair of rows sharing it (separate NWells), one for a band whose cells
    # join their VDD rails (shapt.tall: three rows or more); VSS: one net (all p-taps sit in
    # the one substrate).  Each rail gets a label at the top.
    lay, dt = L.Metal1_text
    vdd_of_row = {r: f"VDD{r // 2}" if r >= 2 else "VDD" for r in used}
    for h, (b, _c) in bands.items():
        vdd_of_row.update({b + k: vdd_of_row[b] for k in range(h)})
    for r in used:
        y_vdd = T.H * (r + 1) if r % 2 == 0 else T.H * r
        top.add(gdstk.Label(vdd_of_row[r], (T.tap_w / 2, y_vdd), layer=lay, texttype=dt))
    for k in sorted({r + r % 2 for r in used}):     # row r's VSS rail
        top.add(gdstk.Label("VSS", (T.tap_w / 2, T.H * k), layer=lay, texttype=dt))
    runs = [(r, 1, single[r % len(single):] + single[:r % len(single)]) for r in range(nrows)]
    runs += [(b, h, cs) for h, (b, cs) in bands.items()]
    for r, h, order in runs:
        if r % 2:
            order = order[::-1]
        x = 0.0
        for i, n in enumerate(_row_with_taps(order, builts)):
            b = builts[n]
            if h > 1 and b.rows == 1:      # a TAP of a band: one in each of its rows
                for k in range(h):
                    top.add(row_ref(b.cell, x, r + k))
                    insts.append((f"r{r + k}_{i}", n))
            else:
                top.add(row_ref(b.cell, x, r))
                insts.append((f"r{r}_{i}", n))
            x += b.width
    lines = [f".SUBCKT array {' '.join(sorted(set(vdd_of_row.values())))} VSS"]
    for inst, n in insts:
        ports = {}
        for p in subckt_pins(cdl_text(n), n):
            if p == "VDD":
                ports[p] = vdd_of_row[int(inst[1:].split("_")[0])]
            elif p == "VSS":
                ports[p] = p
            else:
                ports[p] = f"{p}_{inst}"
        lines += flat_devices(n, inst, ports)
    lines.append(".ENDS")
    return top, "\n".join(lines) + "\n"


# Every kit cell a placer or a filler step may put beside one of ours: the fillers and
# decaps (LEF CLASS CORE SPACER), the antenna diode (CORE ANTENNACELL), the ties, and
# three logic cells.  The kit has no tap cell (see kit_abutment).
KIT_FILLERS = ("sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_fill_8")
KIT_DECAPS = ("sg13g2_decap_4", "sg13g2_decap_8")
KIT_ANTENNA_TIES = ("sg13g2_antennanp", "sg13g2_tiehi", "sg13g2_tielo")
KIT_LOGIC = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbp_1")
KIT_NEIGHBOURS = KIT_FILLERS + KIT_DECAPS + KIT_ANTENNA_TIES + KIT_LOGIC

# DEF orientations of a row not mirrored (N, and FN: flipped in x) and of a mirrored
# row (FS, and S: FS flipped in x), as gdstk (x_reflection, rotation in half turns)
ROW_ORIENTS = (("N", "FN"), ("FS", "S"))
ORIENT = {"N": (False, 0), "FN": (True, 1), "FS": (True, 0), "S": (False, 1)}


def place(cell, w: float, x: float, y0: float, orient: str, h: float = T.H) -> gdstk.Reference:
    """cell (width w, height h) with its footprint [x, x+w] x [y0, y0+h] in a DEF
    orientation: FN and S swap the cell's left and right edges."""
    refl, half_turns = ORIENT[orient]
    ox = x + w if orient in ("FN", "S") else x
    oy = y0 + h if orient in ("FS", "S") else y0
    return gdstk.Reference(cell, (ox, oy), rotation=math.pi * half_turns, x_reflection=refl)


def kit_cells(names) -> tuple[dict, dict]:
    """The kit's sg13g2_stdcell GDS cells by name, and their widths (prBoundary)."""
    from . import pdk
    kit = gdstk.read_gds(str(pdk.pdk_root() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
    kc = {c.name: c for c in kit.cells}
    missing = [n for n in names if n not in kc]
    if missing:
        raise pdk.PdkError(f"kit cell(s) not in sg13g2_stdcell.gds: {', '.join(missing)}")
    kw = {}
    for n in names:
        (x0, _), (x1, _) = [p.bounding_box() for p in kc[n].polygons
                            if (p.layer, p.datatype) == L.prBoundary_boundary][0]
        kw[n] = round(x1 - x0, 3)
    return kc, kw


def kit_abutment(builts: dict, names: list[str], neighbours=KIT_NEIGHBOURS, top_name="kit_abutment"):
    """Our cells beside kit sg13g2_stdcell cells (referenced as they are, for a DRC
    of the abutment only).  Two rows per kit neighbour K, stacked as a block's rows
    (odd rows mirrored, rows sharing rails): in each, every cell c of `names` twice,
    plain and flipped in x, with K between and at both ends:
        K c K c' K d K d' ... K      (row not mirrored: c in N, c' in FN;
                                      mirrored row: FS and S; K in the same turns)
    so every one of our cells has every K on its left and on its right, in all four
    orientations a placer gives it.  A row pair per neighbour keeps the layout (and
    its DRC run) small: each (cell, orientation, side, neighbour) is placed once.  The kit LEF has no tap cell (no CLASS
    CORE WELLTAP or ENDCAP, no macro named *tap*; its cells carry their own taps), so
    the only tap a row holds is ours, TAP, which is one of `names`.
    A cell of several rows (shapt.tall) starts on the pair's lower row, after the one-row
    cells, with K in each of its rows on each side, in every orientation its height allows
    (``tall_orients``):  ... K | c (N) | K | c (FN) | K | c (FS) | K | c (S) | K.  A
    neighbour's block has as many rows as the tallest cell (rounded up to a pair)."""
    kc, kw = kit_cells(neighbours)
    top = gdstk.Cell(top_name)
    single = [n for n in names if builts[n].rows == 1]
    tall = [n for n in names if builts[n].rows > 1]
    hmax = max([builts[n].rows for n in names] + [2])
    block = hmax + hmax % 2
    for k, n_kit in enumerate(neighbours):
        for m, orients in enumerate(ROW_ORIENTS):
            y0, x = (block * k + m) * T.H, 0.0
            seq = [(cell, o) for cell in single for o in orients]
            for n, o in seq:
                top.add(place(kc[n_kit], kw[n_kit], x, y0, o))
                x += kw[n_kit]
                top.add(place(builts[n].cell, builts[n].width, x, y0, o))
                x += builts[n].width
            top.add(place(kc[n_kit], kw[n_kit], x, y0, orients[0]))
        x += kw[n_kit]
        k_end = {0: x, 1: x}            # row -> where its last K ends
        for n, o in ((n, o) for n in tall for o in tall_orients(builts[n].rows)):
            b = builts[n]
            for m in range(b.rows):       # a K left of c in each of its rows
                if abs(k_end.get(m, -1.0) - x) > 1e-6:
                    top.add(place(kc[n_kit], kw[n_kit], x - kw[n_kit], (block * k + m) * T.H, ROW_ORIENTS[m % 2][0]))
            top.add(place(b.cell, b.width, x, block * k * T.H, o, b.height))
            x += b.width
            for m in range(b.rows):
                top.add(place(kc[n_kit], kw[n_kit], x, (block * k + m) * T.H, ROW_ORIENTS[m % 2][0]))
                k_end[m] = x + kw[n_kit]
            x += kw[n_kit]
    return top


def tall_orients(rows: int) -> tuple[str, ...]:
    """The orientations a cell of `rows` rows takes starting on an even row (VSS below): all
    four when its rails are symmetric about its middle (an even number of rows: VSS at both
    ends), N and FN when they are not (VSS below, VDD on top)."""
    return tuple(ORIENT) if rows % 2 == 0 else ("N", "FN")
