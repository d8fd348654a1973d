"""Deliberate test bug: spine_to_edge.

A clocked cell's Metal2 clock spine drawn out to the cell's left and right edges, as every
clocked cell had it before the spine was moved R.Mn_b/2 inside them (two CLKBUFs side by
side then joined their outputs).  The damage is made in memory on a copy of a built cell
(a Metal2 piece from the spine's end to the edge, or to one grid step short of it: the
clean case just inside); GDS has no comment, so the layout written from it (in a test's
temporary folder only) carries no marker.

- one-row frame: CLKBUF with its spine to both edges beside a copy of itself: the abutment
  connectivity check (shapt/verify/abutnets.py) finds the clocks joined; one grid step
  short of the edges, or beside the clean cell, it finds no join
  (tests/test_abutnets.py).
"""
from __future__ import annotations

from . import FRAME1, FaultError

NAME = "spine_to_edge"
KINDS = {
    FRAME1: ["tests/test_abutnets.py::test_a_spine_at_the_edge_joins_and_one_step_short_does_not"],
}


def spine_to(cell, width: float, y: float, short: float):
    """A copy of gdstk cell ``cell`` (width ``width``) whose Metal2 spine at ``y`` reaches
    ``short`` from each edge (0: to the edge)."""
    from shapt.rules import L, R
    lay, dt = L.Metal2
    spine = [p for p in cell.polygons if (p.layer, p.datatype) == (lay, dt)
             and abs((p.bounding_box()[0][1] + p.bounding_box()[1][1]) / 2 - y) < 1e-6
             and p.bounding_box()[1][0] - p.bounding_box()[0][0] > width / 2]
    if len(spine) != 1:
        raise FaultError(f"{cell.name}: {len(spine)} Metal2 spines at y = {y}, not one")
    (x0, y0), (x1, y1) = spine[0].bounding_box()
    if x0 <= short + 1e-9 or x1 >= width - short - 1e-9:
        raise FaultError(f"{cell.name}: the spine already reaches {short} um from an edge")
    out = cell.copy(f"{cell.name}_spine_{round(short * 1000)}nm")
    import gdstk
    out.add(gdstk.rectangle((short, y0), (x0, y1), layer=lay, datatype=dt),
            gdstk.rectangle((x1, y0), (width - short, y1), layer=lay, datatype=dt))
    return out
