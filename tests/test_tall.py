"""Cells of several template rows (shapt/tall.py; the specification §2.4's LEV1_CD_X4, §3.2's
leaves on the bit pitch).

- the cell is flat, 2 H high, one prBoundary, rails VSS / VDD / VSS, its strap nets joined
  by Metal4 and not pins;
- a cell of three rows (LEV1_DOM on the pitch): rails VSS / VDD / VSS / VDD, its two VDD rails
  joined by one Metal4 line, row 2's clock spine joined to row 1's, every landing a clear
  Metal4 column to its edge (down for an input, up for an output);
- on_pitch: a row that needs one site more than its pitches give raises naming the pitch,
  the same row at exactly its pitches builds;
- the rows' piece order: bits 1..0 in node order have no track assignment, in BIT_ORDER they
  have one;
- a strap keeps Mn_b from another net's Metal4 (just at Mn_b: taken, a grid step closer:
  not), and a strap with no room raises naming the rule;
- the clock risers: a Metal2 shape Mn_b from the band between the spines is allowed, a grid
  step closer raises naming the rule.
DRC, LVS, function, keeper and Monte Carlo of the cell: tests/test_checks.py, test_post.py
(test_post_drives_dom.py / _cd.py for the sized drives) and the drives' report (every cell of shapt.cells)."""
from __future__ import annotations

import dataclasses
from functools import lru_cache

import gdstk
import pytest

from shapt import cells, prims, sizing, stack, tall
from shapt.cells import lev1_cd, lev1_dom
from shapt.pdk import PdkError
from shapt.rules import L, R, snap
from shapt.template import T

CELL = "LEV1_CD_X4"


@lru_cache(maxsize=None)
def built():
    return cells.get(CELL)


def rows():
    lo, up = lev1_cd.rows(4)
    a, b = tall._fit([dataclasses.replace(lo, name="A"), dataclasses.replace(up, name="B")])
    return tall.Rows("T", [a, b])


def _boxes(cell, layer):
    return tall.boxes(cell, layer)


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


# ------------------------------------------------------------------ three rows, on the pitch
@lru_cache(maxsize=None)
def dom():
    return cells.get("LEV1_DOM")


def test_three_rows_railed_and_vdd_joined():
    b = dom()
    assert b.rows == 3 and b.height == pytest.approx(3 * T.H)
    rails = {(lb.text, round(lb.origin[1], 3)) for lb in b.cell.labels if (lb.layer, lb.texttype) == L.Metal1_text
             and lb.text in ("VSS", "VDD")}
    assert rails == {("VSS", 0.0), ("VDD", T.H), ("VSS", round(2 * T.H, 3)), ("VDD", round(3 * T.H, 3))}
    # one Metal4 line from the VDD rail at H to the one at 3 H (the rail link)
    lines = [r for r in _boxes(b.cell, L.Metal4) if r[1] <= T.H + 1e-6 and r[3] >= 3 * T.H - 1e-6]
    assert len(lines) == 1


def test_three_rows_spines_joined():
    """Row 2's spine (2 H + y_clk) and row 1's (2 H - y_clk) meet a Metal4 line through a
    Via2 / Via3 stack on each."""
    b = dom()
    ya, yb = tall.row_y(1, T.y_clk), tall.row_y(2, T.y_clk)
    v3 = {(round((r[0] + r[2]) / 2, 3), round((r[1] + r[3]) / 2, 3)) for r in _boxes(b.cell, L.Via3)}
    v2 = {(round((r[0] + r[2]) / 2, 3), round((r[1] + r[3]) / 2, 3)) for r in _boxes(b.cell, L.Via2)}
    xs = {x for x, y in v3 if abs(y - ya) < 1e-6} & {x for x, y in v3 if abs(y - yb) < 1e-6}
    assert xs and all((x, round(ya, 3)) in v2 and (x, round(yb, 3)) in v2 for x in xs)


@pytest.mark.parametrize("cell", ["LEV1_DOM", "LEV1_CD"])
def test_every_landing_keeps_a_column(cell):
    """Each pin's Metal3 landing keeps an x whose Metal4 column to the cell's bottom (an
    input) or top (an output) edge is Mn_b from every Metal4 of the cell."""
    b = cells.get(cell)
    m4 = _boxes(b.cell, L.Metal4)
    e, w = R.Vn_a / 2 + R.Mn_c1, R.Mn_a / 2
    outs = {"GP", "GG"}
    for n, (x0, y0, x1, y1) in b.m3_pins.items():
        y = (y0 + y1) / 2
        xs = [x0 + e + k * R.grid for k in range(int((x1 - x0 - 2 * e) / R.grid) + 1)]
        col = (lambda x: (x - w, y - e, x + w, b.height)) if n in outs else (lambda x: (x - w, 0.0, x + w, y + e))
        assert any(all(tall._apart(col(x), o, R.Mn_b) for o in m4) for x in xs), n


def test_columns_check_refuses_a_strap_over_a_landing():
    """The column rule of a leaf on the pitch: a Metal4 line over the whole of a landing's x
    (just inside: one grid step clear of Mn_b beside it; just past: over it) is refused."""
    lo, up = lev1_cd.rows_x1()
    a, b = tall._fit([dataclasses.replace(s, name=f"C{k}", min_sites=40, taps=1) for k, s in enumerate((lo, up))])
    x0, y0, x1, y1 = tall._place(b.m3_pins["GP"], 1)
    r = tall.Rows("C", [a, b], {"GP": (x0, x1, (y0 + y1) / 2, "up")})
    over = [(snap(x0 - R.Mn_a), 0.0, snap(x1 + R.Mn_a), 2 * T.H)]
    assert not r._columns_ok("other", over)
    beside = [(snap(x1 + R.Mn_b + 2 * R.grid), 0.0, snap(x1 + R.Mn_b + 2 * R.grid + R.Mn_a), 2 * T.H)]
    assert r._columns_ok("other", beside)


@pytest.mark.parametrize("sites, ok", [(40, True), (39, False)])
def test_on_pitch_raises_one_site_short(sites, ok, monkeypatch):
    """LEV1_DOM's first row needs 40 sites: at a pitch of 10 sites (RADIX pitches = 40) it
    builds; at 39 / 4 sites it raises naming the pitch (the pitch made one site short by a
    row of 39 sites over the same RADIX pitches)."""
    spec = lev1_dom.rows_x1()[0]
    monkeypatch.setattr(tall, "pitch_sites", lambda: sites / 4)
    if ok:
        b = tall.on_pitch("P0", [spec], 4)
        assert round(b.width / T.site) == 40 and b.taps == 1
    else:
        with pytest.raises(PdkError, match="bit pitch"):
            tall.on_pitch("P0", [spec], 4)


@pytest.mark.parametrize("cell, pitches", [("LEV1_DOM", 4), ("LEV1_CD", 4), ("LEV2_DOM", 3), ("LEV3_DOM", 5),
                                           ("LEV3_CD", 6)])
def test_leaves_are_whole_pitches_with_a_tap_pair_a_row(cell, pitches):
    b = cells.get(cell)
    assert b.width == pytest.approx(pitches * T.bit_pitch)
    assert b.taps == b.rows and len(b.tap_xs) == 1


def _three_rows():
    rows = [dataclasses.replace(s, name=f"D{k}", min_sites=40, taps=1) for k, s in enumerate(lev1_dom.rows_x1())]
    return tall.Rows("D", tall._fit(rows))


@pytest.mark.parametrize("what", ["spine_link", "rail_link"])
def test_a_link_with_no_room_raises(what):
    """A Metal4 obstacle over the whole cell: neither the spine link of rows 1 / 2 nor the VDD
    rail link finds an x; each raises naming the rule."""
    r = _three_rows()
    r.m4.append(("other", (0.0, -T.H, r.width, 4 * T.H)))
    with pytest.raises(PdkError, match="Mn_b"):
        if what == "spine_link":
            r.spine_link(1, "clk")
        else:
            r.rail_link("VDD", [T.H, 3 * T.H])


def test_spine_link_joins_odd_rows_only():
    with pytest.raises(PdkError, match="odd row"):
        _three_rows().spine_link(0, "clk")
