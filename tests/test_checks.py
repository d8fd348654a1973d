"""Every frame and the array: DRC 0 and LVS match in both tools (results of `make drc lvs`),
and each check catches a damaged copy (planted faults of tests/faults: shape_moved,
shape_removed)."""
import json
from pathlib import Path

import gdstk
import pytest

import faults
from faults import shape_moved, shape_removed
from shapt import cells, flow, tile
from shapt.build import write_gds, write_text
from shapt.rules import R
from shapt.template import T
from shapt.verify import drc, lvs, magic, netgen

ROOT = Path(__file__).resolve().parents[1]
RES = ROOT / "out" / "results"


def _result(check, top):
    p = RES / check / f"{top}.json"
    assert p.is_file(), f"{p} missing: run `make drc lvs` first"
    return json.loads(p.read_text())


@pytest.mark.parametrize("top", flow.tops("drc"))
def test_drc_clean(top):
    r = _result("drc", top)
    assert r["errors"] == 0, r["by_rule"]


@pytest.mark.parametrize("top", flow.tops("lvs"))
def test_lvs_match_both_tools(top):
    r = _result("lvs", top)
    assert r["klayout"], r["klayout_summary"]
    assert r["netgen"]


def test_widths_on_site_grid_and_pins_on_metal1():
    """Every cell on whole sites; every pin one Metal1 shape; a tree leaf's (and
    CLKBUF's, BUF_X1's and BUF_X2's) pins each one Metal3 landing of Mn_d area, a row cell's those that span
    columns (their track's; a pin on one column is its Metal1, as in the kit's cells);
    no Metal1 stub of a pin runs the cell's height."""
    for n in cells.CELLS:
        b = cells.get(n)
        assert round(b.width / T.site, 6) % 1 == 0, n
        for net, rects in b.pins.items():
            assert len(rects) == 1
            x0, y0, x1, y1 = rects[0]
            assert y1 - y0 < T.m1_hi - T.m1_lo - 1e-9, (n, net, "pin stub over the cell's height")
        landed = set(b.m3_pins)
        if n in cells.ROW_CELLS and not b.land_pins:
            assert landed == set(b.pins) & set(b.tracks), n
        elif n != "TAP":        # a leaf, CLKBUF, BUF_X1/X2 (shapt/cells/buf.py: A on one gate)
            assert landed == set(b.pins) - {b.clock}, n
        for net, (x0, y0, x1, y1) in b.m3_pins.items():
            assert (x1 - x0) * (y1 - y0) >= R.Mn_d - 1e-9, (n, net)


@pytest.fixture(scope="module")
def spacing_cut(tmp_path_factory):
    """INV_X2's frame with one Metal1 stub moved toward its neighbour to M1_b - 10 nm:
    (gds, top name, the kit DRC of it alone)."""
    tmp_path = tmp_path_factory.mktemp("spacing_cut")
    b = cells.get("INV_X2")
    gap = shape_moved.metal1_stub_to_below_m1b(b)
    assert gap > R.M1_b - 2 * R.grid, "no neighbouring stubs found"
    gds = tmp_path / "bad.gds"
    top, _ = tile.frame(b, cells.get("TAP"))
    write_gds(gds, top)
    return gds, top.name, drc.run(gds, top.name, tmp_path / "drc")


def test_drc_catches_a_spacing_cut_below_its_rule(spacing_cut):
    """Move one Metal1 stub of INV_X2 toward its neighbour to M1_b - 10 nm."""
    r = spacing_cut[2]
    assert r.errors > 0 and "M1.b" in r.by_rule, r.by_rule


def test_drc_batch_gives_each_top_its_own_markers(spacing_cut, tmp_path):
    """`make drc` checks the frames, the array and the macros in one KLayout run
    (drc.run_batch): the damaged frame between two clean ones gets exactly the markers of
    its run alone, the clean ones none."""
    gds, name, alone = spacing_cut
    clean = [(ROOT / "out" / "gds" / f"{t}.gds", t) for t in ("INV_X1_frame", "BK32_MIX")]
    for p, _ in clean:
        assert p.is_file(), f"{p} missing: run `make gds` first"
    res = drc.run_batch([clean[0], (gds, name), clean[1]], tmp_path / "batch")
    assert res[name].by_rule == alone.by_rule and res[name].errors == alone.errors
    assert res["INV_X1_frame"].errors == 0 and res["BK32_MIX"].errors == 0


def test_drc_groups_run_every_top_once():
    names = flow.tops("drc")
    groups = flow.drc_groups(names)
    assert sorted(t for g in groups for t in g) == sorted(names)
    assert groups[0] == ["kit_abutment"] and groups[-1] == ["array"] and len(groups) == 4
    assert all(t.endswith("_frame") for t in groups[1])


def test_lvs_catches_the_only_contact_of_a_node_removed(tmp_path):
    """Remove the one poly contact of DOM_OR2's input B: both LVS tools must fail."""
    b = cells.get("DOM_OR2")
    shape_removed.input_contact(b, "B")
    top, cdl = tile.frame(b, cells.get("TAP"))
    gds, ref = tmp_path / "bad.gds", tmp_path / "DOM_OR2_frame.cdl"
    write_gds(gds, top)
    write_text(ref, tile.frame_cdl("DOM_OR2"))
    assert not lvs.run(gds, ref, top.name, tmp_path / "lvs").match
    ext = magic.extract(gds, top.name, tmp_path / "magic")
    faults.mark_outputs(tmp_path / "magic", shape_removed.NAME, "DOM_OR2_frame extracted without B's poly contact")
    assert not netgen.run(Path(ext["lvs"]), ref, top.name, tmp_path / "netgen").match


@pytest.mark.parametrize("across,along,joined", [
    (0.0, "gap", True),            # two cuts in one column at the kit's Vn_b: one contact in Magic
    (0.0, "gap+", False),          # one grid step further apart
    ("ov", "gap", True),           # offset across just inside the join's overlap
    ("ov+", "gap", False),         # one grid step past it
])
def test_magic_via_join_check(across, along, joined):
    """stack.magic_merge_check: different-net Via2 cuts that Magic's GDS input would join
    (the kit's cifin closing/opening) raise; one grid step further they pass; one net never."""
    from shapt import stack
    from shapt.pdk import PdkError
    gap, overlap = stack.magic_join(2)
    a, g = R.Vn_a, R.grid
    dy = {"gap": a + gap, "gap+": a + gap + g}[along]
    dx = {"ov": a - overlap, "ov+": a - overlap + g}.get(across, across)
    cuts = [(2, "n1", 1.0, 1.0), (2, "n2", 1.0 + dx, 1.0 + dy)]
    if joined:
        with pytest.raises(PdkError, match="one contact in Magic"):
            stack.magic_merge_check("X", cuts)
    else:
        stack.magic_merge_check("X", cuts)
    stack.magic_merge_check("X", [(2, "n1", 1.0, 1.0), (2, "n1", 1.0 + dx, 1.0 + dy)])


# XOR2_X1's NOR2 + AOI21 at its sizes (um) of commit f759c49: a router case of its own (test below)
FORMER_XOR2_X1 = dict(wn_nor=0.42, wp_nor=1.10, wn_a=0.42, wn_s=0.74, wp=1.10)


@pytest.mark.parametrize("lazy", [True, False])
def test_router_keeps_magic_joins_apart(lazy, monkeypatch):
    """The router's answer for XOR2_X1 as it was drawn at commit f759c49 (NOR2 + AOI21,
    rowgates.xor2 at its former sizes, FORMER_XOR2_X1) first puts A's and B's Metal3 landings
    one track pitch apart in one column (Via2 cuts Magic joins); the lazy exclusion solves
    again with those two nets kept apart and the cell builds.  With one pass only (the
    exclusion off) the build's own magic_merge_check refuses it.  (Today's XOR2_X1 is a
    transmission-gate multiplexer with no such first answer.)"""
    from shapt import stack
    from shapt.cells.rowgates import xor2
    from shapt.pdk import PdkError

    def former():
        n, p = xor2("A", "B", "Y", **FORMER_XOR2_X1)
        return stack.Spec("XOR2_X1", n=n, p=p, wn=0.74, wp=1.10,
                          pins={"A": "input", "B": "input", "Y": "output"}, land_pins=False)
    passes = []
    solve = stack.Router._solve

    def one(self, nets, cand, cuts, apart):
        passes.append(set(apart))
        return solve(self, nets, cand, cuts, apart if lazy else set())
    monkeypatch.setattr(stack.Router, "_solve", one)
    if lazy:
        b = stack.build(former())
        assert len(passes) >= 2 and passes[-1] >= {("A", "B")}, passes
        assert set(b.m3_pins) == {"A", "B", "Y"}
    else:
        monkeypatch.setattr(stack.Router, "merged", lambda self, ca, cb: False)
        with pytest.raises(PdkError, match="one contact in Magic"):
            stack.build(former())



def test_second_track_joins_its_net_where_it_is_alone():
    """Spec.joined: XOR2_X1's B and nB each have a second track (B_2, nB_2: the gates of its
    second transmission gate), joined to the first in the column where the net is alone (B's
    inverter gate, nB's drain column); the devices name the net itself.  An alias that is a
    pin, or a net with no column alone, is refused."""
    import dataclasses
    from shapt import stack
    from shapt.cells import xor2
    from shapt.pdk import PdkError
    s = xor2.spec(1)
    assert dict(s.joined) == {"B_2": "B", "nB_2": "nB"}
    b = stack.build(s)
    assert {"B", "B_2", "nB", "nB_2"} <= set(b.tracks)
    assert {d.gate for d in b.devices} == {"A", "B", "nA", "nB"}
    with pytest.raises(PdkError, match="second track A of B"):
        stack.build(dataclasses.replace(s, joined=(*s.joined, ("A", "B"))))
    with pytest.raises(PdkError, match="nB_2 has no column alone"):
        stack.build(dataclasses.replace(s, joined=(("B_2", "nB_2"),)))



def test_via_pads_keep_clear_of_a_pin_pad():
    """A row cell's pin on one gate gets a pad wider than a stub (T.pin_pad_w); the Via1 pads of
    the tracks in the columns beside it keep M1_b from it (Router.pad_ok).  The case: a buffer
    whose A (one gate, no track over it) sits beside the drain of its inner net q, whose track
    runs the other way to q's gate: with the check off, q's via lands at the pad's height,
    0.155 um from it (BUF_X1's M1.b of docs/notes.md)."""
    from shapt import stack
    from shapt.rules import L
    spec = stack.Spec("BUF_T", n="VSS [A] q . VSS [q] Y", p="VDD [A] q . VDD [q] Y", wn=0.74, wp=1.16,
                      pins={"A": "input", "Y": "output"}, land_pins=False)

    def gap(b):
        """The least Metal1 distance from A's pad to a Via1 pad (V1_a wide up to a pin pad's
        width) of another column."""
        (ax0, ay0, ax1, ay1), = b.pins["A"]
        assert ax1 - ax0 == pytest.approx(T.pin_pad_w)
        out = []
        for p in b.cell.polygons:
            (x0, y0), (x1, y1) = p.bounding_box()
            if (p.layer, p.datatype) != L.Metal1 or not R.V1_a - 1e-6 <= x1 - x0 <= T.pin_pad_w + 1e-6:
                continue
            if abs((x0 + x1) / 2 - (ax0 + ax1) / 2) < 1e-6:
                continue
            dx, dy = max(x0 - ax1, ax0 - x1, 0.0), max(y0 - ay1, ay0 - y1, 0.0)
            out.append((dx ** 2 + dy ** 2) ** 0.5)
        return min(out)
    assert gap(stack.build(spec)) >= R.M1_b - 1e-9
    orig = stack.Router.pad_ok
    try:
        stack.Router.pad_ok = lambda self, n, trk: True
        bad = gap(stack.build(spec))
    finally:
        stack.Router.pad_ok = orig
    assert bad < R.M1_b - 1e-9, bad


def test_a_one_gate_pin_under_a_track_is_landed():
    """XOR2_X1's A is one gate under B's two tracks: it gets a track and a Metal3 landing of its
    own (no pad a block router's Via1 could not reach); INV_X1's A, with no track over it, keeps
    its pad; a drain stub (XOR2_X1's Y) stays Metal1."""
    from shapt.cells import inv, xor2
    from shapt import stack
    x = stack.build(xor2.spec(1))
    assert "A" in x.tracks and "A" in x.m3_pins and "Y" not in x.tracks
    (x0, _y0, x1, _y1), = x.pins["A"]
    assert x1 - x0 == pytest.approx(R.M1_a)
    i = stack.build(inv.spec(1))
    assert not i.tracks and not i.m3_pins
    (x0, _y0, x1, _y1), = i.pins["A"]
    assert x1 - x0 == pytest.approx(T.pin_pad_w)
