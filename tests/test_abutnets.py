"""Abutment connectivity (shapt/verify/abutnets.py, `make abutnets` ->
out/abutment/abutnets.json): every ordered pair of our cells, and each of ours beside every
kit neighbour, in the four orientation pairs of a row, joins no net but the rails.  The check
itself: a clock spine drawn to the cell edge joins two abutting cells (fails), one grid
step short of the edge it does not (passes), on each side; a rail against the other rail,
an unnamed net and two same-named signals are joins; a missing input fails."""
import json

import pytest

from conftest import ROOT, require_product
from faults import spine_to_edge
from shapt import cells, tile
from shapt.rules import R
from shapt.template import T
from shapt.verify import abutnets

RESULT = ROOT / "out" / "abutment" / "abutnets.json"
GDS = ROOT / "out" / "gds"


def test_no_two_abutting_cells_join_a_net():
    res = json.loads(require_product(RESULT, "make abutnets").read_text())
    parts = abutnets.parts_from_gds(GDS, list(cells.CELLS))
    kw = tile.kit_cells(tile.KIT_NEIGHBOURS)[1]
    parts |= {k: abutnets.Part(k, None, kw[k]) for k in tile.KIT_NEIGHBOURS}
    assert res["pairs"] == len(abutnets.pairs_of(parts, tile.KIT_NEIGHBOURS))
    assert res["joins"] == [], abutnets.verdict(res)
    # every pair joins its two VDD rails and its two VSS rails (a tall cell beside a
    # one-row cell: one row's rails), so the extraction saw every abutment
    assert res["rail_nets"] >= 2 * res["pairs"], res["rail_nets"]
    assert abutnets.verdict(res) is None


def test_every_cell_and_orientation_pair_is_placed():
    parts = abutnets.parts_from_gds(GDS, ["CLKBUF", "INV_X1"])
    pairs = abutnets.pairs_of(parts)
    assert {(p.left, p.right) for p in pairs} == {(a, b) for a in parts for b in parts}
    assert {p.orients for p in pairs} == set(abutnets.ROW_PAIRS)
    assert len(pairs) == 4 * len(parts) ** 2


@pytest.fixture(scope="module")
def clkbuf():
    return abutnets.parts_from_gds(require_product(GDS, "make gds"), ["CLKBUF"])["CLKBUF"]


def _run(tmp_path, clkbuf, left_short, right_short, name):
    """CLKBUF copies whose spines reach left_short / right_short from the edges (None:
    the clean cell), side by side in N N."""
    def part(short, tag):
        if short is None:
            return clkbuf
        c = spine_to_edge.spine_to(clkbuf.cell, clkbuf.width, T.y_clk, short)
        c.name = f"{c.name}_{tag}"
        return abutnets.Part(c.name, c, clkbuf.width)
    a, b = part(left_short, "a"), part(right_short, "b")
    parts = {a.name: a, b.name: b}
    pairs = [abutnets.Pair(a.name, b.name, ("N", "N"))]
    return abutnets.run(parts, pairs, tmp_path / name)


def test_a_spine_at_the_edge_joins_and_one_step_short_does_not(tmp_path, clkbuf):
    g = R.grid
    at = _run(tmp_path, clkbuf, 0.0, 0.0, "at_edge")
    assert len(at["joins"]) == 1 and abutnets.verdict(at), at
    assert {e["net"] for e in at["joins"][0]["ends"]} == {"CK"}
    for left, right in ((g, g), (0.0, g), (g, 0.0), (0.0, None), (None, 0.0)):
        res = _run(tmp_path, clkbuf, left, right, f"short_{left}_{right}")
        assert res["joins"] == [] and abutnets.verdict(res) is None, (left, right, res)
        assert res["rail_nets"] == 2


def test_a_rail_on_the_other_rail_an_unnamed_net_or_a_signal_is_a_join():
    def net(*names):
        return {"ends": [{"inst": k, "cell": "X", "net": n, "at": (0, 0)} for k, n in enumerate(names)]}
    for names in (("VDD", "VSS"), ("VSS", "VDD"), ("CK", "CK"), ("", ""), ("VDD", "")):
        joins, rails = abutnets.judge([net(*names)])
        assert len(joins) == 1 and rails == 0, names
    for names in (("VDD", "VDD"), ("VSS", "VSS")):
        assert abutnets.judge([net(*names)]) == ([], 1), names
    assert abutnets.verdict({"pairs": 3, "rail_nets": 0, "joins": []})
    assert abutnets.verdict({"pairs": 3, "rail_nets": 6, "joins": []}) is None


def test_a_missing_input_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        abutnets.parts_from_gds(tmp_path, ["CLKBUF"])
    (tmp_path / "CLKBUF.gds").write_bytes(b"not a gds")
    with pytest.raises(Exception):
        abutnets.parts_from_gds(tmp_path, ["CLKBUF"])
    gds = require_product(GDS / "CLKBUF.gds", "make gds")
    with pytest.raises(SystemExit, match="nokit_top"):
        abutnets.extract(gds, "nokit_top")
