"""Cells two template rows high (shapt/tall.py; the specification §2.4's LEV1_CD_X4).

- the cell is flat, 2 H high, one prBoundary, rails VSS / VDD / VSS, its strap nets joined
  by Metal4 and not pins;
- the rows' piece order: bits 1..0 in node order have no track assignment, in BIT_ORDER they
  have one;
- a strap keeps Mn_b from another net's Metal4 (just at Mn_b: taken, a grid step closer:
  not), and a strap with no room raises naming the rule;
- the clock risers: a Metal2 shape Mn_b from the band between the spines is allowed, a grid
  step closer raises naming the rule.
DRC, LVS, function, keeper and Monte Carlo of the cell: tests/test_checks.py, test_post.py
and the drives' report (every cell of shapt.cells)."""
from __future__ import annotations

import dataclasses
from functools import lru_cache

import gdstk
import pytest

from shapt import cells, prims, sizing, stack, tall
from shapt.cells import lev1_cd
from shapt.pdk import PdkError
from shapt.rules import L, R, snap
from shapt.template import T

CELL = "LEV1_CD_X4"


@lru_cache(maxsize=None)
def built():
    return cells.get(CELL)


def rows():
    lo, up = lev1_cd.rows(4)
    a, b = tall._fit(dataclasses.replace(lo, name="A"), dataclasses.replace(up, name="B"))
    return tall.Rows("T", a, b)


def _boxes(cell, layer):
    return tall._boxes(cell, layer)


def test_two_rows_flat_and_railed():
    b = built()
    assert b.height == pytest.approx(2 * T.H)
    assert not b.cell.references
    assert _boxes(b.cell, L.prBoundary_boundary) == [(0, 0, b.width, pytest.approx(2 * T.H))]
    rails = {(lb.text, round(lb.origin[1], 3)) for lb in b.cell.labels if (lb.layer, lb.texttype) == L.Metal1_text
             and lb.text in ("VSS", "VDD")}
    assert rails == {("VSS", 0.0), ("VDD", T.H), ("VSS", round(2 * T.H, 3))}


def test_straps_joined_and_not_pins():
    b = built()
    texts = {lb.text for lb in b.cell.labels}
    assert not texts & set(lev1_cd.STRAPS)
    assert set(b.pins) == {f"{x}{i}" for x in "ab" for i in range(4)} | {"clk", "GP", "GG"}
    # each strap a Metal4 line from below the shared rail to above it
    lines = [r for r in _boxes(b.cell, L.Metal4) if r[1] < T.H < r[3]]
    assert len(lines) >= len(lev1_cd.STRAPS)


def _order_spec(order):
    _out, nodes, _inv = sizing.leaf(CELL)
    frags = lev1_cd.node_x("nG10", nodes) + lev1_cd.node_x("nP10", nodes)
    pins = {x: "input" for x in ("a0", "a1", "b0", "b1", "clk")}
    return lev1_cd._spec("ORDER", [frags[i] for i in order], pins, True)


def test_bit_order_routes_and_node_order_does_not():
    ok = stack.build(_order_spec(lev1_cd.BIT_ORDER))
    assert ok.tracks
    with pytest.raises(PdkError, match="no track assignment"):
        stack.build(_order_spec(range(len(lev1_cd.BIT_ORDER))))


@pytest.mark.parametrize("closer, ok", [(0, True), (1, False)])
def test_strap_keeps_mn_b_from_another_net(closer, ok):
    """Another net's Metal4 line Mn_b (just taken) or Mn_b - a grid step (not) from a strap."""
    r = rows()
    net = lev1_cd.STRAPS[0]
    ra, rb = r.landing(0, net), r.landing(1, net)
    ya, yb = (ra[1] + ra[3]) / 2, (rb[1] + rb[3]) / 2
    x = r._xs(max(ra[0], rb[0]), min(ra[2], rb[2]))[0]
    m4, m5, cuts = r._path(x, ya, x, yb, None)
    x1 = m4[0][2]
    gap = snap(R.Mn_b - closer * R.grid)
    r.m4.append(("other", (snap(x1 + gap), m4[0][1], snap(x1 + gap + R.Mn_a), m4[0][3])))
    assert r._path_ok(net, m4, m5, cuts) == ok


def test_a_strap_with_no_room_raises():
    r = rows()
    r.m4.append(("other", (0.0, -T.H, r.width, 3 * T.H)))
    with pytest.raises(PdkError, match="Mn_b"):
        r.strap(lev1_cd.STRAPS[0])


@pytest.mark.parametrize("closer, ok", [(0, True), (1, False)])
def test_riser_band_keeps_mn_b(closer, ok):
    """A Metal2 shape (not on a spine) whose top is Mn_b below the band between the spines
    (allowed) or a grid step closer (raises)."""
    r = rows()
    band_lo = snap(T.y_clk + R.Mn_a / 2)
    top = snap(band_lo - R.Mn_b + closer * R.grid)
    x = snap(r.width / 2)
    prims.rect(r.cell, L.Metal2, x, snap(top - R.Mn_a), snap(x + R.Mn_d / R.Mn_a), top)
    if ok:
        r.risers([T.x0])
    else:
        with pytest.raises(PdkError, match="Mn_b"):
            r.risers([T.x0])
