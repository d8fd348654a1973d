"""`make gcd` (shapt/gcdblock.py): the flow's gcd with SHAPT's row views beside the kit-only
gcd, both from one run, read from out/gcd/result.json; and the module's parsers and verdict
on small made-up inputs (garbled, missing, just past and just inside each limit)."""
import copy
import json

import pytest

from conftest import ROOT, require_product
from shapt import cells, gcdblock
from shapt.gcdblock import GcdError

RESULT = gcdblock.RESULT
# the SHAPT cells synthesis and the resizer can pick: one output with a function (TAP is a
# filler), and FA_X1 through the adder map blocks/gcd/config.mk names (CSEL4: no map)
SINGLE_OUTPUT = {"INV_X1", "INV_X2", "INV_X4", "CLKBUF", "XOR2_X1", "XOR2_X2",
                 "BUF_X1", "BUF_X2", "BUF_X4", "BUF_X8"}
MAPPED = {"FA_X1"}
# the kinds this run must hold (gcd's first runs placed these)
USED_KINDS = ("INV_X1", "XOR2_X1")


def _result() -> dict:
    require_product(RESULT, "make gcd")
    try:
        return gcdblock.load_result(RESULT)
    except GcdError as e:
        pytest.fail(str(e), pytrace=False)


# ---------------------------------------------------------------- the run's result
@pytest.mark.parametrize("variant", gcdblock.VARIANTS)
def test_gcd_drc_zero_lvs_match(variant):
    r = _result()["variants"][variant]
    assert r["drc"]["errors"] == 0, r["drc"]["by_rule"]
    assert r["lvs"]["match"] is True, r["lvs"].get("summary", "")


def test_gcd_result_is_good():
    r = _result()
    assert gcdblock.verdict(r) == []
    assert r["verdict"] == []


def test_gcd_counts_every_shapt_kind():
    """Every SHAPT row cell is counted in both blocks; the SHAPT block holds the kinds
    synthesis used here, the kit block none."""
    r = _result()
    for v in gcdblock.VARIANTS:
        assert set(r["variants"][v]["shapt_cells"]) == set(cells.ROW_CELLS)
    s = r["variants"]["shapt"]["shapt_cells"]
    for k in USED_KINDS:
        assert k in r["synth_kinds"] and s[k] > 0, (k, s)
    assert set(r["synth_kinds"]) == (SINGLE_OUTPUT | MAPPED) - set(r["variants"]["shapt"]["dont_use"])
    assert not any(r["variants"]["kit"]["shapt_cells"].values())


def test_gcd_figures_at_every_corner():
    r = _result()
    for v in gcdblock.VARIANTS:
        sta = r["variants"][v]["sta"]
        assert set(sta) == set(gcdblock.CORNERS)
        for c, s in sta.items():
            assert s["achieved_period_ns"] == pytest.approx(s["period_ns"] - s["worst_slack_ns"], abs=1e-4)
            assert s["liberty"][0] == gcdblock.kit_lib(c).name
            assert (len(s["liberty"]) == 2) == (v == "shapt")
        assert sta[gcdblock.POWER_CORNER]["power_w"]["total"] > 0
        assert r["variants"][v]["area"]["std_cell_um2"] > 0


def test_gcd_dont_use_the_kit_cells_shapt_replaces():
    r = _result()
    du = r["variants"]["shapt"]["dont_use"]
    for c in ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_inv_16", "sg13g2_xor2_1"):
        assert c in du
    assert set(du) & set(cells.ROW_CELLS) <= {"CLKBUF"}          # CLKBUF: see SINGLE_OUTPUT
    assert not any(c.startswith(("sg13g2_inv", "sg13g2_xor2")) for c in r["variants"]["kit"]["dont_use"])
    used = r["variants"]["shapt"]["instances"]
    assert not set(used) & set(du)


def test_gcd_is_newer_than_its_inputs():
    _result()
    for f in (ROOT / "views/lef/shapt_row.lef", ROOT / "blocks/gcd/config.mk", ROOT / "blocks/gcd/kit.mk",
              *(gcdblock.row_lib(c) for c in gcdblock.CORNERS)):
        assert RESULT.stat().st_mtime >= f.stat().st_mtime, f"out/gcd/result.json is older than {f}"


# ---------------------------------------------------------------- result.json gates
@pytest.mark.parametrize("load,make", [(gcdblock.load_result, "make gcd"), (gcdblock.load_kit, "make gcd-kit")])
def test_load_missing_or_garbled(tmp_path, load, make):
    with pytest.raises(GcdError, match=f"missing: run `{make}`"):
        load(tmp_path / "result.json")
    f = tmp_path / "result.json"
    f.write_text('{"variants": {')
    with pytest.raises(GcdError, match="not JSON"):
        load(f)


def test_load_result_not_a_result(tmp_path):
    f = tmp_path / "result.json"
    f.write_text("[1, 2]")
    with pytest.raises(GcdError, match="not a gcd result"):
        gcdblock.load_result(f)


def good() -> dict:
    """A made-up result that passes the verdict."""
    def variant(shapt: bool) -> dict:
        sta = {c: {"period_ns": 2.8, "worst_slack_ns": 0.5, "achieved_period_ns": 2.3} for c in gcdblock.CORNERS}
        sta[gcdblock.POWER_CORNER]["power_w"] = {"internal": 1e-3, "switching": 5e-4, "leakage": 1e-7,
                                                 "total": 1.5001e-3}
        return {"drc": {"errors": 0, "by_rule": {}}, "lvs": {"match": True}, "sta": sta,
                "area": {"std_cell_um2": 3000.0},
                "shapt_cells": {n: (2 if shapt and n == "INV_X1" else 0) for n in cells.ROW_CELLS}}
    return {"variants": {"kit": variant(False), "shapt": variant(True)}, "synth_kinds": ["INV_X1", "XOR2_X1"]}


def test_verdict_good():
    assert gcdblock.verdict(good()) == []


@pytest.mark.parametrize("variant", gcdblock.VARIANTS)
@pytest.mark.parametrize("path,value,why", [
    (("drc", "errors"), 1, "DRC 1 errors"),
    (("drc", "errors"), -1, "DRC -1 errors"),
    (("drc", "errors"), None, "DRC None errors"),
    (("lvs", "match"), False, "LVS does not match"),
    (("lvs", "match"), "yes", "LVS does not match"),
    (("sta", "slow", "achieved_period_ns"), 0, "no achieved period at slow"),
    (("sta", "fast", "achieved_period_ns"), float("nan"), "no achieved period at fast"),
    (("sta", "typ", "power_w", "total"), 0.0, "no power at typ"),
    (("area", "std_cell_um2"), 0, "no standard-cell area"),
])
def test_verdict_fails_just_past(variant, path, value, why):
    r = good()
    d = r["variants"][variant]
    for k in path[:-1]:
        d = d[k]
    d[path[-1]] = value
    assert f"{variant}: {why}" in gcdblock.verdict(r)


@pytest.mark.parametrize("variant", gcdblock.VARIANTS)
@pytest.mark.parametrize("path,value", [
    (("sta", "slow", "achieved_period_ns"), 1e-9),
    (("sta", "typ", "power_w", "total"), 1e-12),
    (("area", "std_cell_um2"), 1e-9),
])
def test_verdict_passes_just_inside(variant, path, value):
    r = good()
    d = r["variants"][variant]
    for k in path[:-1]:
        d = d[k]
    d[path[-1]] = value
    assert gcdblock.verdict(r) == []


@pytest.mark.parametrize("variant", gcdblock.VARIANTS)
def test_verdict_missing_corner_or_variant(variant):
    r = good()
    del r["variants"][variant]["sta"]["slow"]
    assert f"{variant}: no achieved period at slow" in gcdblock.verdict(r)
    r = good()
    del r["variants"][variant]
    assert f"no {variant} variant" in gcdblock.verdict(r)


def test_verdict_shapt_cells():
    r = good()
    r["variants"]["shapt"]["shapt_cells"]["INV_X1"] = 0
    assert "shapt: no SHAPT cell that synthesis can use was placed" in gcdblock.verdict(r)
    r["variants"]["shapt"]["shapt_cells"]["XOR2_X1"] = 1          # one instance: enough
    assert gcdblock.verdict(r) == []
    r["variants"]["kit"]["shapt_cells"]["TAP"] = 1
    assert "kit: SHAPT cells in the kit-only block" in gcdblock.verdict(r)


# ---------------------------------------------------------------- STA output
STA_LOG = """\
=== ANNOTATION
Found 2 unannotated drivers.
 clkload0/Y
 clkload1/Y
Found 0 partially unannotated drivers.
=== CLOCKS
clock core_clock 2.800000
=== SLACK
worst slack max 0.4995
=== PATH
Startpoint: dpath.b_reg.out[0]$_DFFE_PP_
            (rising edge-triggered flip-flop clocked by core_clock)
Endpoint: resp_msg[15] (output port clocked by core_clock)
             2.2400   data required time
            -1.7405   data arrival time
-------------------------------------------------------------
             0.4995   slack (MET)

=== POWER
Group                      Internal      Switching        Leakage          Total
                              Power          Power          Power          Power (Watts)
--------------------------------------------------------------------------------
Sequential           7.39671465e-04 4.21342011e-05 1.77061317e-08 7.81823357e-04  44.6%
--------------------------------------------------------------------------------
Total                1.29496178e-03 4.58884460e-04 7.18217734e-08 1.75391801e-03 100.0%
                              73.8%          26.2%           0.0%
=== END
"""


def test_parse_sta():
    r = gcdblock.parse_sta(STA_LOG, power=True)
    assert r["period_ns"] == 2.8 and r["worst_slack_ns"] == 0.4995
    assert r["achieved_period_ns"] == pytest.approx(2.3005)
    assert r["unannotated_drivers"] == ["clkload0/Y", "clkload1/Y"]
    assert r["power_w"]["total"] == 1.75391801e-03 and r["power_w"]["leakage"] == 7.18217734e-08
    assert "power_w" not in gcdblock.parse_sta(STA_LOG, power=False)


def test_parse_sta_negative_slack_lengthens_the_period():
    text = STA_LOG.replace("worst slack max 0.4995", "worst slack max -0.4995") \
                  .replace("0.4995   slack (MET)", "-0.4995   slack (VIOLATED)")
    r = gcdblock.parse_sta(text, power=False)
    assert r["achieved_period_ns"] == pytest.approx(3.2995)


@pytest.mark.parametrize("damage,why", [
    (lambda t: t.replace("=== END\n", ""), "no END section"),
    (lambda t: t.replace("=== POWER", "=== POWR"), "no POWER section"),
    (lambda t: t.replace("=== CLOCKS", "=== CLOCK"), "no CLOCKS section"),
    (lambda t: t.replace("=== ANNOTATION\n", ""), "no ANNOTATION section"),
    (lambda t: t.replace("Found 2 unannotated", "Found 3 unannotated"), "3 unannotated drivers, 2 listed"),
    (lambda t: t.replace("Found 2 unannotated", "Found 1 unannotated"), "1 unannotated drivers, 2 listed"),
    (lambda t: t.replace("Found 0 partially", "Found 1 partially"), "1 drivers with part of their parasitics"),
    (lambda t: t.replace("Found 0 partially unannotated drivers.\n", ""), "no 'Found N unannotated drivers' report"),
    (lambda t: t.replace("clock core_clock 2.800000\n", ""), "0 clocks reported"),
    (lambda t: t.replace("clock core_clock 2.800000", "clock core_clock 2.8\nclock c2 1.0"), "2 clocks reported"),
    (lambda t: t.replace("clock core_clock 2.800000", "clock core_clock 2,8"), "clock period '2,8' is not a number"),
    (lambda t: t.replace("clock core_clock 2.800000", "clock core_clock 0"), "clock period 0"),
    (lambda t: t.replace("worst slack max 0.4995", "worst slack max nan"), "worst slack is nan"),
    (lambda t: t.replace("worst slack max 0.4995", "worst slack max 0.4995 ns"), "no 'worst slack' line"),
    (lambda t: t.replace("0.4995   slack (MET)", "0.4995   slack"), "no worst path reported"),
    (lambda t: t.replace("0.4995   slack (MET)", "0.49944   slack (MET)"), "is not the worst slack"),
    (lambda t: t.replace("0.4995   slack (MET)", "0.49956   slack (MET)"), "is not the worst slack"),
    (lambda t: t.replace("Total     ", "Totals    "), "no Total line"),
    (lambda t: t.replace("1.75391801e-03 100.0%", "0.00000000e+00 100.0%"), "is not a power"),
    (lambda t: t.replace("7.18217734e-08 1.75", "-7.18217734e-08 1.75"), "is not a power"),
    (lambda t: t + "Error: sg13g2_xyz not found\n", "STA error"),
])
def test_parse_sta_garbled_fails(damage, why):
    with pytest.raises(GcdError, match=why.replace("(", r"\(").replace("'", ".")):
        gcdblock.parse_sta(damage(STA_LOG), power=True)


def test_parse_sta_path_slack_just_inside():
    """The worst path's printed slack and report_worst_slack agree to half a digit."""
    for s in ("0.49946", "0.49954"):
        assert gcdblock.parse_sta(STA_LOG.replace("0.4995   slack (MET)", f"{s}   slack (MET)"), False)


def test_dangling_drivers():
    v = "module gcd (a);\n sg13g2_inv_1 clkload0 (.A(n1));\n INV_X1 clkload1 (.A(n2), .Y());\n" \
        " INV_X1 u3 (.A(n2), .Y(n3));\nendmodule\n"
    gcdblock.dangling(v, ["clkload0/Y", "clkload1/Y"])
    with pytest.raises(GcdError, match="u3/Y has a net but no parasitics"):
        gcdblock.dangling(v, ["clkload0/Y", "u3/Y"])
    with pytest.raises(GcdError, match="no instance u4"):
        gcdblock.dangling(v, ["u4/Y"])


# ---------------------------------------------------------------- DEF, LEF and area
DEF = """\
VERSION 5.8 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 10000 ) ;
COMPONENTS 4 ;
    - u1 INV_X1 + PLACED ( 0 0 ) N ;
    - u2 sg13g2_nand2_1 + PLACED ( 0 0 ) N ;
    - u3 sg13g2_nand2_1 + PLACED ( 0 0 ) N ;
    - TAP_1 TAP + SOURCE DIST + PLACED ( 0 0 ) N ;
END COMPONENTS
"""
LEF = """\
MACRO INV_X1
  SIZE 1.44 BY 3.78 ;
END INV_X1
MACRO sg13g2_nand2_1
  SIZE 1.92 BY 3.78 ;
END sg13g2_nand2_1
MACRO TAP
  SIZE 0.96 BY 3.78 ;
END TAP
"""


def test_area_from_def():
    counts = gcdblock.def_components(DEF)
    assert counts == {"INV_X1": 1, "sg13g2_nand2_1": 2, "TAP": 1}
    a = gcdblock.area(counts, gcdblock.lef_sizes([LEF]), ["TAP", "sg13g2_fill_1"])
    assert a["std_cell_um2"] == pytest.approx((1.44 + 2 * 1.92) * 3.78)
    assert a["std_cells"] == 3 and a["fillers"] == {"TAP": 1}
    assert a["filler_um2"] == pytest.approx(0.96 * 3.78)
    assert gcdblock.die_area(DEF) == pytest.approx(200.0)


@pytest.mark.parametrize("n", [3, 5])
def test_def_count_just_past_each_side(n):
    with pytest.raises(GcdError, match=f"COMPONENTS says {n}, 4 read"):
        gcdblock.def_components(DEF.replace("COMPONENTS 4 ;", f"COMPONENTS {n} ;"))


def test_def_and_lef_garbled():
    with pytest.raises(GcdError, match="no COMPONENTS section"):
        gcdblock.def_components(DEF.replace("END COMPONENTS", "END"))
    with pytest.raises(GcdError, match="no UNITS or DIEAREA"):
        gcdblock.die_area(DEF.replace("DIEAREA", "DIE"))
    with pytest.raises(GcdError, match="no LEF size for TAP, sg13g2_nand2_1"):
        gcdblock.area(gcdblock.def_components(DEF), gcdblock.lef_sizes([LEF.split("MACRO sg13g2")[0]]), ["TAP"])
    with pytest.raises(GcdError, match="INV_X1 has no SIZE"):
        gcdblock.lef_sizes([LEF.replace("  SIZE 1.44 BY 3.78 ;\n", "")])
    with pytest.raises(GcdError, match="no MACRO"):
        gcdblock.lef_sizes([""])
    with pytest.raises(GcdError, match="no standard cell"):
        gcdblock.area(gcdblock.def_components(DEF), gcdblock.lef_sizes([LEF]), ["TAP", "INV_X1", "sg13g2_nand2_1"])


def test_synth_kinds_from_liberty():
    """Single-output cells with a function, less DONT_USE: FA (two outputs) is not one, but
    for the cells an adder map instantiates."""
    lib = gcdblock.row_lib("typ").read_text()
    single = ["INV_X1", "INV_X2", "INV_X4", "CLKBUF", "XOR2_X1", "XOR2_X2", "BUF_X1", "BUF_X2", "BUF_X4", "BUF_X8"]
    assert gcdblock.synth_kinds(lib, []) == single
    assert "CLKBUF" not in gcdblock.synth_kinds(lib, ["CLKBUF"])
    amap = (ROOT / "views" / "yosys" / "shapt_adders.v").read_text()
    assert gcdblock.map_cells(amap) == ["FA_X1"]
    assert set(gcdblock.synth_kinds(lib, [], gcdblock.map_cells(amap))) == set(single) | {"FA_X1"}
    assert "FA_X1" not in gcdblock.synth_kinds(lib, ["FA_X1"], ["FA_X1"])
    with pytest.raises(GcdError, match="no SHAPT row cell"):
        gcdblock.map_cells(amap.replace("FA_X1 fa (", "nokit_fa fa ("))


BUF_LEF = "MACRO BUF_X1\n  SIZE 1.44 BY 3.78 ;\nEND BUF_X1\n"
BUF_LIB = """cell (BUF_X1) {
  pin (A) { direction : input; }
  pin (Y) { direction : output; function : "(A)"; }
}
"""


def test_buffer_list():
    """A SHAPT buffer must be a row cell with LEF and Liberty views, Y = A."""
    gcdblock.check_buffers(["BUF_X1"], BUF_LEF, BUF_LIB, ("BUF_X1",))
    for lef, lib, rows in ((BUF_LEF, BUF_LIB, ("INV_X1",)), ("", BUF_LIB, ("BUF_X1",)),
                           (BUF_LEF, BUF_LIB.replace('"(A)"', '"(!A)"'), ("BUF_X1",)),
                           (BUF_LEF, BUF_LIB.replace("pin (Y)", "pin (X)"), ("BUF_X1",)),
                           (BUF_LEF, "", ("BUF_X1",))):
        with pytest.raises(GcdError, match="SHAPT buffer BUF_X1: not a row cell"):
            gcdblock.check_buffers(["BUF_X1"], lef, lib, rows)
    with pytest.raises(GcdError, match="SHAPT buffer CLKBUF"):       # a buffer, but its output is CK
        gcdblock.check_buffers(["CLKBUF"])
    with pytest.raises(GcdError, match="SHAPT buffer BUF_X9"):
        gcdblock.check_buffers(["BUF_X9"])
    gcdblock.check_buffers([])


def test_result_written_whole(tmp_path, monkeypatch):
    """write_json leaves the old file when the write fails, never half a file."""
    f = tmp_path / "result.json"
    gcdblock.write_json(f, {"a": 1})

    def boom(self, *a, **k):
        raise OSError("disk full")
    monkeypatch.setattr(type(f), "write_text", boom)
    with pytest.raises(OSError):
        gcdblock.write_json(f, {"a": 2})
    assert json.loads(f.read_text()) == {"a": 1}


def test_measure_without_a_flow_fails(tmp_path):
    """Figures are never read from a folder the flow did not finish in (no flow.json), nor
    from a flow whose DEF is gone."""
    with pytest.raises(GcdError, match="flow.json missing: run the flow first"):
        gcdblock.measure("kit", tmp_path)
    (tmp_path / "kit").mkdir()
    (tmp_path / "kit" / "flow.json").write_text('{"fill_cells": []}')
    with pytest.raises(GcdError, match="6_final.def missing"):
        gcdblock.measure("kit", tmp_path)
    with pytest.raises(GcdError, match="6_final.v missing"):
        gcdblock.sta_script("kit", "typ", tmp_path)


# ---------------------------------------------------------------- the kit variant, once per version
def test_kit_case_was_made_with_the_installed_versions():
    """tests/cases/gcd/kit.json (`make gcd-kit`): every version it names equals the installed
    one, else `make gcd` would take figures made with other tools or another kit."""
    require_product(gcdblock.KIT_CASE, "make gcd-kit")
    case = gcdblock.load_kit()          # raises, naming the versions, on a mismatch
    assert set(case["versions"]) == set(gcdblock.versions())
    assert case["kit"]["lvs"]["match"] is True and case["kit"]["drc"]["errors"] == 0


def test_gcd_run_took_the_kit_variant_from_the_case():
    r = _result()
    case = json.loads(gcdblock.KIT_CASE.read_text())
    assert r["kit_case"]["versions"] == case["versions"] == gcdblock.versions()
    assert r["variants"]["kit"] == case["kit"]


@pytest.mark.parametrize("key", ["openroad", "kit_stdcell", "flow_platform", "kit_mk"])
def test_check_versions_one_version_past(key):
    """One version changed (a tool, the kit, the flow's platform, the kit-only config) stops
    the run naming it; the same versions pass."""
    now = {"openroad": "26Q2", "yosys": "Yosys 0.69", "klayout": "KLayout 0.30.8", "sta": "3.1.0",
           "kit_stdcell": "a" * 64, "kit_klayout_tech": "b" * 64, "flow_platform": "c" * 64,
           "flow_gcd": "d" * 64, "kit_mk": "e" * 64}
    gcdblock.check_versions(dict(now), now)
    made = dict(now, **{key: now[key][:-1] + "0"})
    with pytest.raises(GcdError, match=f"{key} .*make gcd-kit"):
        gcdblock.check_versions(made, now)
    less = {k: v for k, v in now.items() if k != key}
    with pytest.raises(GcdError, match=key):
        gcdblock.check_versions(less, now)


def test_load_kit_not_a_case(tmp_path):
    """Missing and garbled files: test_load_missing_or_garbled (the same reader)."""
    f = tmp_path / "kit.json"
    f.write_text('{"kit": {}}')
    with pytest.raises(GcdError, match="no kit or versions"):
        gcdblock.load_kit(f)


def test_tree_hash_sees_a_changed_byte(tmp_path):
    (tmp_path / "d").mkdir()
    (tmp_path / "d" / "f.lib").write_text("cell (x) { }")
    (tmp_path / "d" / "__pycache__").mkdir()
    (tmp_path / "d" / "__pycache__" / "m.pyc").write_bytes(b"1")
    h = gcdblock.tree_hash(tmp_path / "d")
    (tmp_path / "d" / "__pycache__" / "m.pyc").write_bytes(b"2")      # a byte-code cache: not counted
    assert gcdblock.tree_hash(tmp_path / "d") == h
    (tmp_path / "d" / "f.lib").write_text("cell (y) { }")
    assert gcdblock.tree_hash(tmp_path / "d") != h
    with pytest.raises(GcdError, match="not found"):
        gcdblock.tree_hash(tmp_path / "nothing")
