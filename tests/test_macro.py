"""The tiled trees (shapt/macro.py): DRC / LVS clean, LEF committed = regenerated and
on the layout's pins, extracted runs equal the reference adder; damaged copies (planted
faults of tests/faults: lef_pin, shape_removed, net_swap) caught.

Needs `make gds drc lvs trees` (as `make test` runs them) for the result files."""
import json
import re
from pathlib import Path

import gdstk
import pytest

import faults
from faults import lef_pin, net_swap, shape_removed
from shapt import macro, tree
from shapt.pdk import PdkError
from shapt.rules import L

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "out"
NAMES = [*tree.VARIANTS, *tree.NEXT]


def _json(*p):
    f = OUT.joinpath(*p)
    if not f.is_file():
        pytest.fail(f"{f} missing: run make drc lvs trees first")
    return json.loads(f.read_text())


@pytest.mark.parametrize("name", NAMES)
def test_macro_drc_clean(name):
    r = _json("results", "drc", f"{name}.json")
    assert r["errors"] == 0, r["by_rule"]


@pytest.mark.parametrize("name", NAMES)
def test_macro_lvs_match_both_tools(name):
    r = _json("results", "lvs", f"{name}.json")
    assert r["klayout"] and r["netgen"], r


@pytest.mark.parametrize("name", NAMES)
def test_committed_lef_equals_regenerated(name):
    assert (ROOT / "views/lef" / f"{name}.lef").read_text() == (OUT / "lef" / f"{name}.lef").read_text()


def lef_pins(text):
    """{pin: [rect]} of the LEF's PIN ... PORT ... RECT lines."""
    pins, cur = {}, None
    for line in text.splitlines():
        m = re.match(r"\s*PIN (\S+)", line)
        if m:
            cur = m.group(1)
            continue
        if re.match(r"\s*END (\S+)", line) and cur and line.split()[1] == cur:
            cur = None
            continue
        m = re.match(r"\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", line)
        if m and cur:
            pins.setdefault(cur, []).append(tuple(float(v) for v in m.groups()))
    return pins


def pins_off_shape(lef_text, gds: Path, top: str) -> list[str]:
    """LEF pin rects not covered by a Metal4 pin shape of the same net in the GDS."""
    lib = gdstk.read_gds(str(gds))
    cell = next(c for c in lib.top_level() if c.name == top)
    shapes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == L.Metal4_pin]
    labels = {(round(l.origin[0], 3), round(l.origin[1], 3)): l.text for l in cell.labels
              if (l.layer, l.texttype) == L.Metal4_text}
    bad = []
    for net, rects in lef_pins(lef_text).items():
        for x0, y0, x1, y1 in rects:
            hit = [s for s in shapes if abs(s[0][0] - x0) < 1e-3 and abs(s[0][1] - y0) < 1e-3
                   and abs(s[1][0] - x1) < 1e-3 and abs(s[1][1] - y1) < 1e-3]
            name = labels.get((round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)))
            if not hit or name != net:
                bad.append(f"{net} {x0} {y0} {x1} {y1}")
    return bad


@pytest.mark.parametrize("name", NAMES)
def test_lef_pins_sit_on_layout_pins(name):
    lef = (ROOT / "views/lef" / f"{name}.lef").read_text()
    assert len(lef_pins(lef)) == len(tree.describe(name).inputs) + len(tree.describe(name).outputs) + 2
    assert pins_off_shape(lef, OUT / "gds" / f"{name}.gds", name) == []


def test_lef_pin_moved_off_its_shape_is_caught():
    lef = (ROOT / "views/lef" / "BK32_MIX.lef").read_text()
    moved = lef_pin.block_pin_x0_moved(lef, "c8", 0.48)
    bad = pins_off_shape(moved, OUT / "gds" / "BK32_MIX.gds", "BK32_MIX")
    assert len(bad) == 1 and bad[0].startswith("c8 ")


def test_lef_pins_swapped_are_caught():
    """The names of pins c8 and c12 exchanged in the LEF: both are off the layout's labels."""
    lef = (ROOT / "views/lef" / "BK32_MIX.lef").read_text()
    bad = pins_off_shape(net_swap.swap_lef_pins(lef, "c8", "c12"), OUT / "gds" / "BK32_MIX.gds", "BK32_MIX")
    assert sorted(b.split()[0] for b in bad) == ["c12", "c8"], bad


def test_unknown_tree_is_one_line_error():
    with pytest.raises(ValueError, match="no tree named 'BK64_X'"):
        macro.build("BK64_X")


@pytest.mark.parametrize("name", NAMES)
def test_extracted_tree_equals_reference_adder(name):
    r = _json("results", "trees.json")
    runs = {(x["kind"], x["corner"]): x for x in r["runs"] if x["tree"] == name}
    # `make trees`: the 32-bit trees at tt, ss and ff, the wider ones at tt (`make trees-full`: tt, ss)
    need = ("tt", "ss", "ff") if name in tree.VARIANTS else ("tt",)
    assert {("post", c) for c in need} <= runs.keys(), sorted(runs)
    for x in runs.values():
        assert x["ok"], (x["kind"], x["corner"], x["mismatches"])
    assert set(k for k in runs[("post", "tt")]["arrival_ps"] if k.startswith("c")) >= \
        set(tree.carries(tree.describe(name)))
    if name in tree.VARIANTS:
        mc = r["mc"].get(name)
        assert mc and mc["fails"] == 0 and mc["sigma"] > 0


def test_lvs_catches_a_missing_trunk_via(tmp_path):
    """One Via4 (branch to trunk) of BK32_MIX removed: the kit LVS sees an open."""
    from shapt.verify import lvs
    lib = gdstk.read_gds(str(OUT / "gds" / "BK32_MIX.gds"))
    top = next(c for c in lib.top_level() if c.name == "BK32_MIX")
    shape_removed.middle_via4(top)
    bad = tmp_path / "BK32_MIX.gds"
    lib.write_gds(str(bad))
    r = lvs.run(bad, OUT / "cdl" / "BK32_MIX.lvs.cdl", "BK32_MIX", tmp_path / "lvs")
    assert not r.match


# the first vector of tree_sim.vectors(0, ...) on which c8 <-> c12 shows: kill@2 (a carry born
# in bit 0 and killed in bits 8..11: c8 high, c12 low; every vector before it has c8 = c12)
SWAPPED_FIRST = "kill@2"


def test_extracted_check_catches_swapped_carries(tmp_path, monkeypatch):
    """The extracted BK32_MIX netlist with the nets behind ports c8 and c12 swapped must fail.
    Its one assertion is that the fault is caught: the run stops at the first vector that
    shows it (SWAPPED_FIRST; faults.vectors_up_to), 6 of the 11 vectors; the clean extracted
    macro runs every vector in `make trees`."""
    from shapt.sim import tree as tree_sim
    from shapt.sim import tree_post
    pex = OUT / "sim" / "trees" / "BK32_MIX" / "extract" / "BK32_MIX_pex.spice"
    if not pex.is_file():
        pytest.fail(f"{pex} missing: run make trees first")
    # the body's nets swapped, the ports left: the ports now reach the other net
    bad = faults.write(tmp_path / "BK32_MIX.cdl", net_swap.swap_in_body(pex.read_text(), "BK32_MIX", "c8", "c12"),
                       net_swap.NAME, "BK32_MIX extracted netlist, c8 <-> c12 in its body, ports kept")
    monkeypatch.setattr(tree_sim, "vectors", faults.vectors_up_to(tree_sim.vectors, SWAPPED_FIRST))
    r = tree_post.check("BK32_MIX", "tt", n_random=0, pex=bad, tag="swapped")   # not make trees' run folder
    assert not r.ok
    assert any(m.startswith(SWAPPED_FIRST + " ") for m in r.mismatches), r.mismatches[:3]
