"""The kit adder of the specification §6.5 (shapt/compare/kitadder.py): every figure of its
report present and sane, kit DRC 0 and LVS match, the STA delay within 15 % of
the ngspice cross-check, and a damaged netlist (the planted fault
tests/faults/cell_swap.py) caught by the gate-level simulation.

CI cannot afford the kit adder flow (ORFS + STA + ngspice), so the report and the
routed netlist it gate-simulates are committed fixtures, tests/fixtures/kitadder/
(README.md there: the command and commit that made them).  KITADDER_JSON=PATH
tests another report instead (out/compare/kitadder.json after `make kitadder`),
with the routed netlist that report names."""
from __future__ import annotations

import json
import math
import os
import re
from collections import Counter
from pathlib import Path

import pytest
from conftest import require_product

import faults
from faults import cell_swap

from shapt.compare import kitadder as K
from shapt.sim import fo4 as FO4

FIXTURE = Path(__file__).resolve().parent / "fixtures" / "kitadder"
FIXTURE_JSON = FIXTURE / "kitadder.json"
FIXTURE_NETLIST = FIXTURE / "kitadder_TIGHT.v"     # the report's TIGHT "netlist"
DATA = Path(os.environ.get("KITADDER_JSON", FIXTURE_JSON)).resolve()
REFRESH = "make kitadder` and the copy in `tests/fixtures/kitadder/README.md"
MAKE = "make kitadder" if DATA != FIXTURE_JSON else REFRESH


@pytest.fixture(scope="module")
def report() -> dict:
    return json.loads(require_product(DATA, MAKE).read_text())


def _variants(report: dict) -> list[str]:
    names = ["TIGHT"] + (["RELAXED"] if report["mode"] == "full" else [])
    for n in names:
        assert n in report, f"variant {n} missing from {DATA}"
    return names


def _pos(x) -> bool:
    return isinstance(x, (int, float)) and math.isfinite(x) and x > 0


def test_fo4(report):
    """The project's one yardstick (shapt/sim/fo4.py, tests/test_fo4.py checks its numbers)."""
    fo4 = report["fo4"]
    assert fo4["source"] == FO4.SOURCE
    for c in ("tt", "ss"):
        assert _pos(fo4[c]["fo4_ps"]) and _pos(fo4[c]["fall_ps"]) and _pos(fo4[c]["rise_ps"])
        assert 20 < fo4[c]["fo4_ps"] < fo4[c]["fo4x_ps"] < 400, fo4[c]
    assert fo4["ss"]["fo4_ps"] > fo4["tt"]["fo4_ps"]


def test_figures_present(report):
    plan = report["plan"]
    for n in _variants(report):
        r = report[n]
        for key in ("cells", "transistors", "area_um2"):
            assert _pos(r[key]), (n, key, r[key])
        assert sum(r["cells_by_master"].values()) == r["cells"]
        for c in ("tt", "ss"):
            assert _pos(r["sta"][c]["delay_ns"]), (n, c)
            assert _pos(r["sta"][c]["leakage_nw"]), (n, c)
            assert r["sta"][c]["unannotated_drivers"] == 0, (n, c, "SPEF does not cover every driver")
            assert _pos(r["sta_flow_spef_ns"][c])
        assert r["sta"]["ss"]["delay_ns"] > r["sta"]["tt"]["delay_ns"]
        for c in plan["energy_corners"]:
            e = r["energy"][c]
            assert e["vectors"] == plan["vectors"]
            assert _pos(e["energy_fj"]) and _pos(e["energy_min_fj"]), (n, c, e)
            assert _pos(r["leakage_ngspice"][c]["leakage_nw"])
        for c in plan["crit_corners"]:
            assert _pos(r["crit"][c]["ngspice_delay_ns"]), (n, c)
        assert r["spice_netlist"]["instances"] == r["cells"]


def test_spice_functional(report):
    """The routed netlist in ngspice adds: every output right at the end of every cycle,
    and every critical-vector transition toggles its endpoint."""
    for n in _variants(report):
        for c, e in report[n]["energy"].items():
            assert not e["mismatches"], (n, c, e["mismatches"][:3])
        for c, r in report[n]["crit"].items():
            assert r["untoggled"] == 0, (n, c, [m for m in r["transitions"] if not m["toggled"]])


def test_drc_clean(report):
    for n in _variants(report):
        d = report[n]["drc"]
        assert d["errors"] == 0, (n, d["by_rule"])


def test_lvs_match(report):
    for n in _variants(report):
        assert report[n]["lvs"]["match"] is True, (n, report[n]["lvs"]["summary"])


def test_sta_within_15pct_of_ngspice(report):
    for n in _variants(report):
        for c, r in report[n]["crit"].items():
            ratio = r["sta_delay_ns"] / r["ngspice_delay_ns"]
            assert abs(ratio - 1) <= 0.15, (n, c, r["sta_delay_ns"], r["ngspice_delay_ns"])


def test_gate_sim_recorded(report):
    for n in _variants(report):
        g = report[n]["gate_sim"]
        assert g["vectors"] > 1000 and g["mismatches"] == 0, (n, g)


def _netlist(report) -> Path:
    v = FIXTURE_NETLIST if DATA == FIXTURE_JSON else K.ROOT / report["TIGHT"]["netlist"]
    return require_product(v, MAKE)


def test_netlist_is_the_reports(report):
    """The gate-simulated netlist holds the report's TIGHT cells, master by master."""
    got = Counter(re.findall(r"^\s*(sg13g2_\w+)\s", _netlist(report).read_text(), re.M))
    logic = {m: n for m, n in got.items() if m not in K.FILLERS}
    assert logic == report["TIGHT"]["cells_by_master"]


def test_gate_sim_routed_netlist_adds(report, tmp_path):
    res = K.gate_sim(_netlist(report), tmp_path / "good", n=500)
    assert res["mismatches"] == 0, res


def test_gate_sim_catches_a_swapped_cell(report, tmp_path):
    """One NAND2 of the routed netlist made a NOR2: Icarus with the kit's models must
    see wrong sums."""
    text = _netlist(report).read_text()
    bad = faults.write(tmp_path / "bad.v", cell_swap.swap_cell(text, "sg13g2_nand2_1", "sg13g2_nor2_1"),
                       cell_swap.NAME, "kit adder routed netlist, first sg13g2_nand2_1 made sg13g2_nor2_1")
    res = K.gate_sim(bad, tmp_path / "bad", n=500)
    assert res["mismatches"] > 0, res


def test_swap_cell_rejects_missing_cell():
    with pytest.raises(faults.FaultError):
        cell_swap.swap_cell("module m; endmodule\n", "sg13g2_nand2_1", "sg13g2_nor2_1")


def test_bad_input_one_line_error(capsys):
    assert K.main(["--vectors", "0"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("error:")
