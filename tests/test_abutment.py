"""The kit abutment layout (out/gds/kit_abutment.gds, `make gds`; its DRC is in
tests/test_checks.py): read from the GDS, every one of our cells has every kit cell a
placer or filler step may put beside it on its left and on its right, in each of the
four orientations a block gives it (N, FN in a row not mirrored; FS, S in a mirrored
row).  And the kit DRC catches the old cell edge: with the VSS pSD band taken out of
our cell, a kit sg13g2_fill_1 beside it raises pSD.k; with the band, 0 errors."""
import functools
import math
import re

import gdstk
import pytest

from conftest import ROOT, require_product
from faults import shape_moved, shape_removed
from shapt import cells, pdk, tile
from shapt.build import write_gds
from shapt.rules import L, R
from shapt.template import T
from shapt.verify import drc

GDS = ROOT / "out" / "gds" / "kit_abutment.gds"
EPS = 1e-6      # abutting: one footprint's right edge on the next one's left edge
# (x_reflection, quarter turns) of a gdstk reference -> DEF orientation
ORIENTS = {(False, 0): "N", (True, 2): "FN", (True, 0): "FS", (False, 2): "S"}
MIRRORED = {"N": False, "FN": False, "FS": True, "S": True}
LOGIC = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbp_1")   # the logic neighbours kept


def kit_neighbours() -> set[str]:
    """From the kit LEF: every filler and decap (CLASS CORE SPACER), antenna cell,
    tap or end cap (WELLTAP, ENDCAP: the kit has none), every tie cell, and the
    logic neighbours."""
    lef = (pdk.pdk_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef").read_text()
    classes = dict(re.findall(r"^MACRO (\S+)\s+CLASS ([^;]+);", lef, re.M))
    assert len(classes) > 50, "kit LEF macros not read"
    picked = {m for m, c in classes.items()
              if re.search(r"SPACER|ANTENNACELL|WELLTAP|ENDCAP", c) or "tie" in m}
    return picked | set(LOGIC)


def placements(top: gdstk.Cell):
    """(cell name, orientation, x0, x1, y0, rows) of every reference of top, its footprint
    read from the referenced cell's prBoundary (rows: 1, or more for a cell of shapt.tall)."""
    out = []
    for r in top.references:
        q = round(r.rotation / (math.pi / 2)) % 4
        o = ORIENTS.get((bool(r.x_reflection), q))
        assert o, f"{r.cell.name}: orientation {r.x_reflection, r.rotation} is no row orientation"
        boxes = [p.bounding_box() for p in r.get_polygons(layer=L.prBoundary_boundary[0],
                                                          datatype=L.prBoundary_boundary[1])]
        assert boxes, f"{r.cell.name}: no prBoundary"
        x0, y0 = min(b[0][0] for b in boxes), min(b[0][1] for b in boxes)
        x1, y1 = max(b[1][0] for b in boxes), max(b[1][1] for b in boxes)
        k = round((y1 - y0) / T.H)
        assert k >= 1 and abs(y1 - y0 - k * T.H) < EPS, f"{r.cell.name}: footprint not whole rows high"
        out.append((r.cell.name, o, x0, x1, y0, k))
    return out


def abutments(top: gdstk.Cell) -> set[tuple]:
    """(our cell, its orientation, side, kit cell) for every kit cell abutting one of
    ours in the same row -- in each row it spans, for a cell of several rows.  Every
    placement sits in a row of the block's stacking (row k at y = k H, mirrored when k is
    odd); a cell of several rows starts on an even row (VSS below), in an orientation its
    height allows (tile.tall_orients)."""
    rows: dict[int, list] = {}
    height = {}
    for name, o, x0, x1, y0, n in placements(top):
        k = round(y0 / T.H)
        assert abs(y0 - k * T.H) < EPS and (k % 2 == 0 and o in tile.tall_orients(n) if n > 1
                                            else MIRRORED[o] == (k % 2 == 1)), (name, o, y0)
        height[name] = n
        for j in range(n):
            rows.setdefault(k + j, []).append((x0, x1, name, o, j))
    seen: dict[tuple, set] = {}
    for row in rows.values():
        row.sort()
        for (ax0, ax1, a, ao, aj), (bx0, bx1, b, bo, bj) in zip(row, row[1:]):
            if abs(bx0 - ax1) > EPS:
                continue
            if a in cells.CELLS and b not in cells.CELLS:
                seen.setdefault((a, ao, "right", b), set()).add(aj)
            if b in cells.CELLS and a not in cells.CELLS:
                seen.setdefault((b, bo, "left", a), set()).add(bj)
    return {key for key, js in seen.items() if js == set(range(height[key[0]]))}


@functools.lru_cache(maxsize=None)
def orients(cell: str) -> tuple[str, ...]:
    """The orientations a cell is placed in: all four, or those its height allows."""
    rows = cells.get(cell).rows
    return tuple(MIRRORED) if rows == 1 else tile.tall_orients(rows)


def missing(top: gdstk.Cell) -> set[tuple]:
    want = {(c, o, side, k) for c in cells.CELLS for o in orients(c)
            for side in ("left", "right") for k in kit_neighbours()}
    return want - abutments(top)


def _top():
    gds = require_product(GDS, "make gds")
    return next(c for c in gdstk.read_gds(str(gds)).top_level() if c.name == "kit_abutment")


def test_kit_neighbours_read_from_the_lef():
    ks = kit_neighbours()
    for n in ("sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_fill_8",
              "sg13g2_decap_4", "sg13g2_decap_8", "sg13g2_antennanp", "sg13g2_tiehi", "sg13g2_tielo"):
        assert n in ks
    assert ks == set(tile.KIT_NEIGHBOURS), "tile.KIT_NEIGHBOURS and the kit LEF disagree"


def test_every_kit_neighbour_on_both_sides_in_every_orientation():
    assert missing(_top()) == set()


def _fill1_right_of_first(top, orient):
    """The sg13g2_fill_1 reference just right of the first INV_X1 in that orientation."""
    pl = placements(top)
    inv = min((p for p in pl if p[0] == "INV_X1" and p[1] == orient), key=lambda p: (p[4], p[2]))
    i = next(i for i, p in enumerate(pl) if p[0] == "sg13g2_fill_1" and abs(p[2] - inv[3]) < EPS
             and abs(p[4] - inv[4]) < EPS)
    return top.references[i]


@pytest.mark.parametrize("shift, gap", [(0, False), (1, True), (None, True)])
def test_a_moved_or_missing_neighbour_is_found(shift, gap):
    """Just inside: the fill_1 right of the first FS INV_X1 in place; just past: moved
    right by one grid step (not abutting) or removed.  Either way exactly the two
    sides it served (INV_X1 FS right, INV_X1 S left) go missing."""
    top = _top()
    ref = _fill1_right_of_first(top, "FS")
    if shift is None:
        shape_removed.reference_removed(top, ref)
    elif shift:
        shape_moved.reference_moved(ref, shift * R.grid)
    want = {("INV_X1", "FS", "right", "sg13g2_fill_1"), ("INV_X1", "S", "left", "sg13g2_fill_1")}
    assert missing(top) == (want if gap else set())


@pytest.mark.parametrize("removed", [False, True])
def test_a_two_row_cell_needs_its_neighbour_in_both_rows(removed):
    """Just inside: the sg13g2_fill_1 right of the first LEV1_CD_X4 in N in both of its
    rows; just past: the one in its upper row removed.  Then exactly the two sides it
    served (N right, FN left) go missing, though the lower row's neighbour is there."""
    top = _top()
    pl = placements(top)
    cell = min((p for p in pl if p[0] == "LEV1_CD_X4" and p[1] == "N"), key=lambda p: (p[4], p[2]))
    assert cell[5] == 2
    right = [i for i, p in enumerate(pl) if p[0] == "sg13g2_fill_1" and abs(p[2] - cell[3]) < EPS
             and min(abs(p[4] - cell[4]), abs(p[4] - cell[4] - T.H)) < EPS]
    assert len(right) == 2
    if removed:
        shape_removed.reference_removed(top, top.references[max(right, key=lambda i: pl[i][4])])
    want = {("LEV1_CD_X4", "N", "right", "sg13g2_fill_1"), ("LEV1_CD_X4", "FN", "left", "sg13g2_fill_1")}
    assert missing(top) == (want if removed else set())


@pytest.mark.parametrize("row", [None, 0, 1, 2])
def test_a_three_row_cell_needs_its_neighbour_in_every_row(row):
    """Just inside: the sg13g2_fill_1 right of the first LEV1_DOM in N in each of its three
    rows; just past: the one in a single row removed (each row in turn). Then exactly the two
    sides it served (N right, FN left) go missing."""
    top = _top()
    pl = placements(top)
    cell = min((p for p in pl if p[0] == "LEV1_DOM" and p[1] == "N"), key=lambda p: (p[4], p[2]))
    assert cell[5] == 3
    right = sorted((i for i, p in enumerate(pl) if p[0] == "sg13g2_fill_1" and abs(p[2] - cell[3]) < EPS
                    and any(abs(p[4] - cell[4] - k * T.H) < EPS for k in range(3))), key=lambda i: pl[i][4])
    assert len(right) == 3
    if row is not None:
        shape_removed.reference_removed(top, top.references[right[row]])
    want = {("LEV1_DOM", "N", "right", "sg13g2_fill_1"), ("LEV1_DOM", "FN", "left", "sg13g2_fill_1")}
    assert missing(top) == (want if row is not None else set())


def _small_row(tmp_path, damaged: bool):
    """INV_X1 (plain and flipped) between kit sg13g2_fill_1 cells, in a row and a mirrored
    row: the kit abutment layout for one cell and one neighbour.  damaged: the VSS pSD
    band [-T.ptap_psd, +T.ptap_psd] taken out of INV_X1 (the cell edge before commit 9e10305;
    the planted fault tests/faults/shape_removed.py)."""
    b = cells.get("INV_X1")
    if damaged:
        shape_removed.vss_psd_band(b)
    top = tile.kit_abutment({"INV_X1": b}, ["INV_X1"], neighbours=("sg13g2_fill_1",), top_name="abut_small")
    gds = tmp_path / "abut_small.gds"
    write_gds(gds, top)
    return drc.run(gds, top.name, tmp_path / "drc")


def test_drc_catches_a_lone_fill1_beside_the_old_cell_edge(tmp_path):
    r = _small_row(tmp_path, damaged=True)
    assert r.by_rule.get("pSD.k", 0) > 0, r.by_rule


def test_drc_clean_fill1_beside_the_cell_edge(tmp_path):
    r = _small_row(tmp_path, damaged=False)
    assert r.errors == 0, r.by_rule
