"""The adder comparison of the specification §6.5 (shapt/compare): the SHAPT adder's Verilog
adds, the shared block is DRC 0 / LVS match with the macro powered from the block's grid,
the extracted SHAPT adder equals a + b in ngspice, the kit adder in the block is timed, and
reports/compare.md is written from one run. Each check is also run on a damaged copy (a
planted fault of tests/faults), which must fail.

Needs `make compare-ci` (or `make compare`) for the result files (out/compare)."""
from __future__ import annotations

import json
import math
import os
import re
from pathlib import Path

import gdstk
import pytest

import faults
from faults import cell_swap, lef_pin, net_swap, reconnect_pin
from shapt.compare import adder, block, report, run as crun, shapt_sim
from shapt.rules import L
from shapt.sim import fo4

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "out" / "compare"


@pytest.fixture(scope="module")
def res() -> dict:
    env = os.environ.get("COMPARE_JSON")
    for f in ([Path(env)] if env else []) + [OUT / "compare_ci.json", OUT / "compare.json"]:
        if f.is_file():
            return json.loads(f.read_text())
    pytest.fail("out/compare/compare_ci.json missing: run make compare-ci first")


def _pos(x) -> bool:
    return isinstance(x, (int, float)) and math.isfinite(x) and x > 0


# ------------------------------------------------------------------ Verilog
@pytest.mark.parametrize("variant", list(adder.TREES))
def test_committed_verilog_equals_generated(variant):
    f = adder.VIEWS / f"{adder.top_name(variant)}.v"
    assert f.read_text() == adder.verilog(variant)


@pytest.mark.parametrize("variant", list(adder.TREES))
def test_adder_verilog_adds(variant, tmp_path):
    r = adder.sim(variant, n=200, work=tmp_path)
    assert r["mismatches"] == 0 and r["vectors"] == 268, r


def test_damaged_adder_verilog_fails(tmp_path):
    """Group 3 of the sum stage fed (buffered) c8 in place of c12: Icarus must see wrong sums."""
    text = (adder.VIEWS / "SHAPT_ADD32_MIX.v").read_text()
    bad = reconnect_pin.adder_cin_cb8(text)
    assert bad != text
    f = faults.write(tmp_path / "SHAPT_ADD32_MIX.v", bad, reconnect_pin.NAME,
                     "SHAPT_ADD32_MIX Verilog, CSEL4 u_s3 cin cb12 -> cb8")
    r = adder.sim("MIX", f, n=200, work=tmp_path)
    assert r["mismatches"] > 0, r


def test_adder_verilog_with_a_swapped_cell_fails(tmp_path):
    """The sum stage's first kit AND2 (a group generate) made an OR2: Icarus must see wrong
    sums (the clean file adds: test_adder_verilog_adds)."""
    text = (adder.VIEWS / "SHAPT_ADD32_MIX.v").read_text()
    bad = cell_swap.swap_cell(text, adder.KIT_AND, "sg13g2_or2_1")
    assert bad != text
    f = faults.write(tmp_path / "SHAPT_ADD32_MIX.v", bad, cell_swap.NAME,
                     f"SHAPT_ADD32_MIX Verilog, the first {adder.KIT_AND} made sg13g2_or2_1")
    r = adder.sim("MIX", f, n=200, work=tmp_path)
    assert r["mismatches"] > 0, r


def test_describe_is_a_full_adder_structure():
    insts = adder.describe("MIX")
    cells = [i.cell for i in insts]
    assert cells.count("XOR2_X1") == 32 and cells.count("CSEL4") == 8
    assert cells.count(adder.KIT_AND) == 24 and cells.count(adder.KIT_AO) == 1
    assert cells.count("CLKBUF") == 7
    cins = [i.pins["cin"] for i in insts if i.cell == "CSEL4"]
    assert cins == ["tie0"] + [f"cb{4 * k}" for k in range(1, 8)]
    bufs = {i.pins["CK"]: i.pins["A"] for i in insts if i.cell == "CLKBUF"}
    assert bufs == {f"cb{4 * k}": f"c{4 * k}" for k in range(1, 8)}


# ------------------------------------------------------------------ the shared block
def test_block_drc_clean_and_lvs_match(res):
    b = res["block"]
    assert b["drc_errors"] == 0, b["drc_by_rule"]
    assert b["lvs_match"] is True, b.get("lvs_summary")
    inst = b["instances"]
    assert inst.get("BK32_MIX") == 1 and inst.get("CSEL4") == 8 and inst.get("XOR2_X1") == 32
    assert inst.get("CLKBUF", 0) >= 7


def top_pads_off_shape(lef_text: str, gds: Path, top: str) -> list[str]:
    """TopMetal1 rects of the LEF's VDD / VSS ports not on a TopMetal1 pin of that net."""
    lib = gdstk.read_gds(str(gds))
    cell = next(c for c in lib.cells if c.name == top)
    shapes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == L.TopMetal1_pin]
    labels = {(round(l.origin[0], 3), round(l.origin[1], 3)): l.text for l in cell.labels
              if (l.layer, l.texttype) == L.TopMetal1_text}
    bad, net, layer = [], None, None
    for line in lef_text.splitlines():
        m = re.match(r"\s*PIN (\S+)", line)
        if m:
            net = m.group(1)
        m = re.match(r"\s*LAYER (\S+)", line)
        if m:
            layer = m.group(1)
        if re.match(r"\s*OBS", line):
            net = None
        m = re.match(r"\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", line)
        if m and net in ("VDD", "VSS") and layer == "TopMetal1":
            x0, y0, x1, y1 = (float(v) for v in m.groups())
            hit = any(abs(s[0][0] - x0) < 1e-3 and abs(s[0][1] - y0) < 1e-3 and abs(s[1][0] - x1) < 1e-3
                      and abs(s[1][1] - y1) < 1e-3 for s in shapes)
            if not hit or labels.get((round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3))) != net:
                bad.append(f"{net} {x0} {y0} {x1} {y1}")
    return bad


def test_block_lef_power_pads_on_the_layout():
    lef = (block.OUT / "in" / "BK32_MIX.lef").read_text()
    gds = block.OUT / "in" / "shapt.gds"
    assert lef.count("LAYER TopMetal1") >= 2
    assert top_pads_off_shape(lef, gds, "BK32_MIX") == []
    # damaged: the VDD pad's LEF rect moved by one TopMetal1 width
    moved = lef_pin.block_pin_x0_moved(lef, "VDD", -2.0, layer="TopMetal1")
    assert len(top_pads_off_shape(moved, gds, "BK32_MIX")) == 1


def test_committed_macro_lef_keeps_power_on_metal4():
    """The committed LEF lists the TopMetal1 pads as obstructions, the block's view as ports."""
    text = (ROOT / "views/lef/BK32_MIX.lef").read_text()
    pins = text.split("  OBS")[0]
    assert "TopMetal1" not in pins and "TopMetal1" in text.split("  OBS")[1]


def test_block_pdn_reaches_the_macro_pads(res):
    """The block's TopVia2 over each pad (flow log of the PDN step names the macro grid)."""
    log = (block.OUT / "flow" / "logs" / "ihp-sg13g2" / "compare" / "base" / "2_4_floorplan_pdn.log").read_text()
    assert re.search(r"Inserting grid: macro - u_shapt.u_tree", log)


def test_block_netlist_check_catches_a_swap():
    insts, _ = shapt_sim.block_shapt()
    assert shapt_sim.check_block_netlist("MIX", insts) == []
    net_swap.swap_instance_pins(insts, "u_s2", "u_s3", "cin")
    bad = shapt_sim.check_block_netlist("MIX", insts)
    assert len(bad) == 2 and all("cin" in b for b in bad), bad


def test_block_netlist_check_catches_a_swapped_cell():
    """One XOR2_X1 of the block made an XOR2_X2 (same pins, another drive): the check names it."""
    insts, _ = shapt_sim.block_shapt()
    assert shapt_sim.check_block_netlist("MIX", insts) == []
    cell_swap.swap_master(insts, "u_p0", "XOR2_X2")
    bad = shapt_sim.check_block_netlist("MIX", insts)
    assert len(bad) == 1 and "u_p0: XOR2_X2 in the block, XOR2_X1 in the adder" in bad[0], bad


# ------------------------------------------------------------------ SHAPT in ngspice
def test_shapt_adds_extracted(res):
    for v, d in res["shapt"].items():
        assert d["runs"], v
        for c, r in d["runs"].items():
            assert r["ok"], (v, c, r["mismatches"])
            assert r["vectors"] >= 3 + (2 if res["mode"] == "ci" else 20)
            assert _pos(r["delay_critical_ns"]) and r["delay_critical_ns"] < r["cycle_ns"] / 2
            assert _pos(r["energy_fj"])
            lk = d["leakage"][c]
            assert _pos(lk["precharge_nw"]) and _pos(lk["evaluate_nw"])
        if "ss" in d["runs"]:
            assert d["runs"]["ss"]["delay_critical_ns"] > d["runs"]["tt"]["delay_critical_ns"]
    assert res["shapt"]["MIX"]["runs"]["tt"]["wiring"] == "spef"
    assert res["shapt"]["MIX"]["runs"]["tt"]["netlist"]["resistors"] > 100


def test_extracted_adder_catches_a_cut_group_carry(tmp_path):
    """The extracted netlist with CSEL4 group 3's carry-in cut from c12 (tied low) must fail
    (the critical vector carries into every group)."""
    src = shapt_sim.OUT / "MIX_spef" / "adder.sp"
    if not src.is_file():
        pytest.fail(f"{src} missing: run make compare-ci first")
    text = src.read_text()
    assert len([ln for ln in text.splitlines() if ln.startswith("Xs") and ln.endswith(" CSEL4")]) == 8
    bad = faults.write(tmp_path / "adder.sp", reconnect_pin.extracted_cin_low(text), reconnect_pin.NAME,
                       "extracted SHAPT adder, CSEL4 group 3 cin tied to vss")
    r = shapt_sim.run("MIX", "tt", shapt_sim.CRITICAL_ONLY, "spef", netlist=bad)
    assert not r["ok"] and r["n_mismatches"] > 0


# ------------------------------------------------------------------ kit adder in the block
def test_kit_adder_in_block(res):
    kb = res["kit_block"]
    assert _pos(kb["cells"]) and _pos(kb["transistors"]) and _pos(kb["area_um2"])
    assert kb["sta"]["ss"]["delay_ns"] > kb["sta"]["tt"]["delay_ns"] > 0.3
    cr = kb["crit"]["tt"]
    assert _pos(cr["ngspice_delay_ns"])
    assert abs(cr["sta_delay_ns"] / cr["ngspice_delay_ns"] - 1) < 0.15, cr
    e = kb["energy"]["tt"]
    assert e["mismatches"] == [] and _pos(e["energy_fj"])


def test_fo4(res):
    """The report's FO4 is the project's one yardstick (shapt/sim/fo4.py)."""
    assert 20 < res["fo4"]["tt"]["fo4_ps"] < res["fo4"]["ss"]["fo4_ps"] < 400
    assert res["fo4"] == fo4.table(("tt", "ss"))


# ------------------------------------------------------------------ the report
def test_report_from_one_run(res):
    md = report.markdown(res)
    # "Table III": the section beside Table III (Section 4) of *Design of high-speed low-power
    # parallel-prefix adder trees in nanometer technologies*
    for key in ("FO4", "Ratios SHAPT / kit", "Table III", "What differs", "errors", "match"):
        assert key in md, key
    assert report.ok(res)
    if res["mode"] == "full":
        assert (ROOT / "reports" / "compare.md").read_text() == md
    else:
        assert (OUT / "compare_ci.md").read_text() == md


def test_report_flags_a_damaged_result(res):
    bad = json.loads(json.dumps(res))
    bad["block"]["drc_errors"] = 3
    assert not report.ok(bad)
    bad = json.loads(json.dumps(res))
    bad["shapt"]["MIX"]["runs"]["tt"]["ok"] = False
    assert not report.ok(bad)


def test_committed_report_is_a_full_run():
    text = (ROOT / "reports" / "compare.md").read_text()
    assert "full run" in text and "kit RELAXED" in text and "SHAPT DOM" in text
    assert re.search(r"\*\*0 errors\*\*", text) and "**match**" in text
