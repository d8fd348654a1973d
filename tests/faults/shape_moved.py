"""Deliberate test bug: shape_moved.

One shape, or one placed cell, of a layout moved (in memory, or a GDS written from a
damaged copy of the cell; GDS has no comment, so it carries no marker: it is written in a
test's temporary folder only).

- one-row frame: the Metal1 stub of INV_X2 nearest to its neighbour moved toward it to
  M1_b - 10 nm: the kit DRC raises M1.b, alone and inside the batched run of `make drc`
  (the damaged frame between two clean tops gets exactly its own markers)
  (tests/test_checks.py); in the kit abutment layout (out/gds/kit_abutment.gds, read into
  memory) the sg13g2_fill_1 right of the first FS INV_X1 moved right by one grid step (no
  longer abutting; in place, the clean case, nothing is missing): the abutment check finds
  exactly the two sides it served missing (tests/test_abutment.py); a Metal1 shape of
  BUF_X1 off the rails moved onto the cell's left edge: the edge check of the data buffers
  finds it (tests/test_rowcells.py).
"""
from __future__ import annotations

from . import FRAME1, FaultError

NAME = "shape_moved"
KINDS = {
    FRAME1: ["tests/test_checks.py::test_drc_catches_a_spacing_cut_below_its_rule",
             "tests/test_checks.py::test_drc_batch_gives_each_top_its_own_markers",
             "tests/test_abutment.py::test_a_moved_or_missing_neighbour_is_found",
             "tests/test_rowcells.py::test_edge_shape_is_caught"],
}


def metal1_to_left_edge(b) -> tuple:
    """Move, in place, the first Metal1 shape of built cell ``b`` that is not a rail onto its
    left edge (x0 = 0); returns its bounding box before."""
    from shapt.rules import L
    from shapt.template import T
    h = T.rail_w / 2
    inner = [p for p in b.cell.polygons if (p.layer, p.datatype) == L.Metal1
             and p.bounding_box()[0][1] > h + 1e-6 and p.bounding_box()[1][1] < T.H - h - 1e-6]
    if not inner:
        raise FaultError(f"{b.name}: no Metal1 shape off the rails")
    box = inner[0].bounding_box()
    inner[0].translate(-box[0][0], 0)
    return box


def metal1_stub_to_below_m1b(b) -> float:
    """Move, in place, the Metal1 stub of built cell ``b`` nearest to a neighbouring stub
    toward it, to M1_b - 2 grid steps; returns the gap before."""
    from shapt.rules import L, R
    from shapt.template import T
    l, d = L.Metal1
    stubs = [p for p in b.cell.polygons if p.layer == l and p.datatype == d
             and p.bounding_box()[1][0] - p.bounding_box()[0][0] <= R.M1_a + 1e-6
             and p.bounding_box()[0][1] > -1e-6 and p.bounding_box()[1][1] < T.H]
    best = None
    for a in stubs:
        for c in stubs:
            (ax0, ay0), (ax1, ay1) = a.bounding_box()
            (cx0, cy0), (cx1, cy1) = c.bounding_box()
            gap = cx0 - ax1
            if gap > 0 and min(ay1, cy1) - max(ay0, cy0) > 0.1 and (best is None or gap < best[0]):
                best = (gap, c)
    if not best:
        raise FaultError(f"{b.name}: no neighbouring Metal1 stubs found")
    gap, victim = best
    victim.translate(-(gap - (R.M1_b - 2 * R.grid)), 0)
    return gap


def reference_moved(ref, dx: float) -> None:
    """Move, in place, the placed cell ``ref`` by ``dx`` in x."""
    if dx == 0:
        raise FaultError("a move by 0 changes nothing")
    ref.origin = (ref.origin[0] + dx, ref.origin[1])
