"""The adder map views/yosys/shapt_adders.v (the flow's ADDER_MAP_FILE; shapt/views/adder_map.py).

- An 8-bit y = a + b (9 sum bits) synthesized in the flow's order (synth, extract_fa, techmap
  with the map, techmap, abc on the kit's Liberty) holds 7 FA_X1: one per bit with a carry
  in (bits 1..7); bit 0 has none, and its half adder is a kit XOR2 and AND2 by the map's
  design.  The gate is "at least width - 1 FA cells": the netlist with one FA instance
  removed (6) fails, the clean one (7) passes.
- The netlist, FA_X1 from views/verilog/shapt_row.v and the kit cells from the kit Liberty's
  functions, is proved equal to a + b (Yosys miter + sat).
- A damaged map (the planted fault net_swap: FA_X1's S and CO nets exchanged) is not
  proved; a garbled map (cut short) and a map that maps no $fa fail; a missing map, no
  yosys on PATH, a wrong kit (PDK_ROOT without ihp-sg13g2) and a FLOW_HOME without the
  flow's files each fail with one line naming the thing.
- OpenROAD takes FA_X2 as equivalent to FA_X1 (also under -match_cell_footprint), so the
  resizer can upsize what the map writes.
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

import faults
from faults import net_swap
from shapt import pdk
from shapt.views import adder_map
from shapt.views.adder_map import ADDER_MAP, AdderMapError

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "out" / "adder_map"
DAMAGED = OUT / "damaged"
WIDTH = 8

pytestmark = pytest.mark.tools("yosys")


@pytest.fixture(scope="module")
def clean():
    return adder_map.run(WIDTH, ADDER_MAP, OUT / "clean")


def test_fa_cells_in_a_plus_b(clean):
    # bits 1..7 each one FA_X1 (X1 by the map), bit 0's half adder two kit gates, nothing else
    assert clean.fa == WIDTH - 1
    assert clean.cells == {"FA_X1": WIDTH - 1, "sg13g2_xor2_1": 1, "sg13g2_and2_1": 1}, clean.cells


def test_proved_equal_to_a_plus_b(clean):
    log = (OUT / "clean" / f"shapt_add{WIDTH}_prove.log").read_text()
    assert adder_map.PROVED in log


def _without_one_fa(text: str) -> str:
    m = re.search(r"^\s*FA_X1\s+\S+\s*\(.*?\);\n", text, re.M | re.S)
    assert m, "no FA_X1 instance in the netlist"
    return text[:m.start()] + text[m.end():]


def test_count_gate_just_inside_passes_just_past_fails(clean):
    text = clean.netlist.read_text()
    assert adder_map.check_fa_count(adder_map.cell_counts(text), WIDTH) == WIDTH - 1
    fewer = adder_map.cell_counts(_without_one_fa(text))
    assert fewer["FA_X1"] == WIDTH - 2
    with pytest.raises(AdderMapError, match=rf"^{WIDTH - 2} FA cells in the {WIDTH}-bit a \+ b, fewer than {WIDTH - 1}"):
        adder_map.check_fa_count(fewer, WIDTH)


def test_count_gate_reads_no_netlist_as_zero():
    with pytest.raises(AdderMapError, match="^0 FA cells"):
        adder_map.check_fa_count(adder_map.cell_counts(""), WIDTH)


def test_damaged_map_s_co_swapped():
    text = net_swap.swap_port_nets(ADDER_MAP.read_text(), "FA_X1", "S", "CO")
    bad = faults.write(DAMAGED / "shapt_adders_s_co.v", text, "net_swap", "FA_X1 S <-> CO in the adder map")
    try:
        with pytest.raises(AdderMapError, match=r"^shapt_add8_mapped\.v is not proved equal to a \+ b"):
            adder_map.run(WIDTH, bad, DAMAGED / "s_co")
    finally:    # the netlist synthesized from the damaged map carries the marker too
        for v in (DAMAGED / "s_co").glob("*_mapped.v"):
            if not faults.is_marked(v):
                faults.write(v, v.read_text(), "net_swap", "netlist from the adder map with FA_X1 S <-> CO")


def test_garbled_map_fails(tmp_path):
    text = ADDER_MAP.read_text()
    bad = tmp_path / "shapt_adders.v"
    bad.write_text(text[: text.index("endgenerate")])        # cut short: no endgenerate, no endmodule
    with pytest.raises(AdderMapError, match=r"^yosys failed on shapt_add8_synth\.ys: ERROR"):
        adder_map.run(WIDTH, bad, tmp_path / "out")


def test_map_of_no_fa_fails(tmp_path):
    bad = tmp_path / "shapt_adders.v"
    bad.write_text(ADDER_MAP.read_text().replace('techmap_celltype = "$fa"', 'techmap_celltype = "$nofa"'))
    with pytest.raises(AdderMapError, match=r"^0 FA cells in the 8-bit a \+ b"):
        adder_map.run(WIDTH, bad, tmp_path / "out")


def test_missing_map_fails(tmp_path):
    with pytest.raises(AdderMapError, match=r"^adder map not found: .*nomap\.v$"):
        adder_map.run(WIDTH, tmp_path / "nomap.v", tmp_path / "out")


def test_wrong_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(pdk.PdkError, match="^PDK not found: .*nokit"):
        adder_map.run(WIDTH, ADDER_MAP, tmp_path / "out")


def test_flow_home_without_the_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(AdderMapError, match=r"^flow file \(FLOW_HOME\) not found: .*lcu_kogge_stone\.v$"):
        adder_map.run(WIDTH, ADDER_MAP, tmp_path / "out")


def test_width_below_two_fails(tmp_path):
    with pytest.raises(AdderMapError, match="^width 1:"):
        adder_map.run(1, ADDER_MAP, tmp_path / "out")


def test_cli(tmp_path):
    r = subprocess.run([sys.executable, "-m", "shapt.views.adder_map", "--out", str(tmp_path)],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert f"{WIDTH - 1} FA cells in the {WIDTH}-bit a + b" in r.stdout and "proved equal" in r.stdout


def test_cli_missing_yosys(tmp_path):
    """No yosys on PATH: exit 1, one line naming it (never a skip or a pass)."""
    r = subprocess.run([sys.executable, "-m", "shapt.views.adder_map", "--out", str(tmp_path)],
                       cwd=ROOT, capture_output=True, text=True, env={"PATH": str(tmp_path)})
    assert r.returncode == 1
    assert r.stderr.strip().splitlines() == ["error: yosys not found on PATH"]


def test_cli_missing_map(tmp_path):
    r = subprocess.run([sys.executable, "-m", "shapt.views.adder_map", "--map", str(tmp_path / "nomap.v"),
                        "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 1
    assert r.stderr.strip().splitlines() == [f"error: adder map not found: {tmp_path / 'nomap.v'}"]


EQUIV_TCL = """read_liberty {kit_lib}
read_liberty {lib}
read_lef {lef_dir}/sg13g2_tech.lef
read_lef {lef_dir}/sg13g2_stdcell.lef
read_lef {row_lef}
read_verilog {v}
link_design t
report_equiv_cells -match_cell_footprint [get_lib_cells */FA_X1]
"""


def _equiv_of_fa_x1(lib: Path, tmp_path: Path) -> list:
    """The cells OpenROAD lists as equivalent to FA_X1 with matching cell_footprint, row
    Liberty ``lib`` beside the kit's."""
    lef_dir = pdk.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lef"
    for f in ("sg13g2_tech.lef", "sg13g2_stdcell.lef"):
        assert (lef_dir / f).is_file(), f"kit file not found: {lef_dir / f}"
    v = tmp_path / "t.v"
    v.write_text("module t (input a, input b, input c, output s, output co);\n"
                 "  FA_X1 u (.A(a), .B(b), .CI(c), .S(s), .CO(co));\nendmodule\n")
    tcl = tmp_path / "equiv.tcl"
    tcl.write_text(EQUIV_TCL.format(kit_lib=adder_map.kit_liberty(), lib=lib, lef_dir=lef_dir,
                                    row_lef=ROOT / "views" / "lef" / "shapt_row.lef", v=v))
    r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                       cwd=tmp_path, timeout=300)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    assert "equivalent to FA_X1 with matching cell_footprint" in r.stdout, r.stdout[-2000:]
    return re.findall(r"^(FA_X\d)\s+\d", r.stdout, re.M)


@pytest.mark.tools("openroad")
def test_resizer_may_swap_fa_x1_for_fa_x2(tmp_path):
    """OpenROAD's equivalent cells of FA_X1, with matching cell_footprint (MATCH_CELL_FOOTPRINT):
    FA_X1 and FA_X2 (neither has a cell_footprint)."""
    assert _equiv_of_fa_x1(adder_map.ROW_LIB, tmp_path) == ["FA_X1", "FA_X2"]


@pytest.mark.tools("openroad")
def test_fa_x2_with_s_co_swapped_is_no_longer_equivalent(tmp_path):
    """The planted fault net_swap on the Liberty: FA_X2's pins S and CO exchanged in its cell
    block; OpenROAD no longer lists it beside FA_X1."""
    text = net_swap.swap_in_liberty_cell(adder_map.ROW_LIB.read_text(), "FA_X2", "S", "CO")
    bad = faults.write(DAMAGED / "shapt_row_typ_fa_x2_s_co.lib", text, "net_swap", "FA_X2 S <-> CO")
    assert _equiv_of_fa_x1(bad, tmp_path) == ["FA_X1"]
