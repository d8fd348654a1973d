"""The sized BK32_MIX schematic with the extracted wire loads (shapt/sim/tree_sized.py, the
specification §3.3).

The drive choice and the wire-C lumping from the tree description (no simulation); the
unmet reader on a worst carry just past and just within 10 FO4; this run's `make
sized-tree-ci` (the sized tree, tt, the critical vector): every carry right, the
netlists' capacitors equal to its wire JSON, its worst carries within 2 % of the committed
`make sized-tree` (reports/tree_sized.json), which must itself be right on every vector."""
import json
from pathlib import Path

import pytest

from conftest import require_product
from shapt import cells, sizing, tree, unmet
from shapt.sim import bench
from shapt.sim import tree as tree_sim
from shapt.sim import tree_sized as S

ROOT = Path(__file__).resolve().parents[1]
CI_JSON = ROOT / "out" / "tree_sized" / "tree_sized.json"
COMMITTED = ROOT / "reports" / "tree_sized.json"
REGEN_TOL = 0.02
MAKE_CI = "make sized-tree-ci"
BK = tree.describe("BK32_MIX")


def zero_wires(**nets) -> dict:
    w = {n: 0.0 for n in S.tree_nets(BK)}
    w.update(nets)
    return w


def ci_result() -> dict:
    return json.loads(require_product(CI_JSON, MAKE_CI).read_text())


# ------------------------------------------------------------------ drive choice
def test_drives_that_exist():
    assert S.drives("LEV2_DOM") == ["LEV2_DOM", "LEV2_DOM_X4"]
    assert S.drives("LEV1_CD") == ["LEV1_CD", "LEV1_CD_X4"]
    assert S.drives("LEV3_CD")[0] == "LEV3_CD"          # X4 once its generator takes a drive


@pytest.mark.parametrize("leaf", ["LEV1_CD", "LEV2_DOM"])
def test_pick_just_above_x1_rating_is_x4_just_below_x1(leaf):
    r1 = sizing.rated_load_ff(leaf)
    assert S.pick(r1 + 0.01, S.drives(leaf)) == f"{leaf}_X4"
    assert S.pick(r1 - 0.01, S.drives(leaf)) == leaf
    assert S.pick(r1, S.drives(leaf)) == leaf


def test_pick_over_every_rating_takes_the_largest():
    assert S.pick(1e3, S.drives("LEV2_DOM")) == "LEV2_DOM_X4"
    assert S.pick(1e3, ["LEV3_CD"]) == "LEV3_CD"


@pytest.mark.parametrize("delta,want", [(0.01, "LEV2_DOM_X4"), (-0.01, "LEV2_DOM")])
def test_choose_through_the_tree(delta, want):
    """GP16 (L2_hi's output, a tree output with the bench's 0.4 fF) with a wire that puts
    its load just past / just within LEV2_DOM's rating."""
    wire = sizing.rated_load_ff("LEV2_DOM") - tree_sim.C_LOAD * 1e15 + delta
    choice, ld = S.choose(BK, zero_wires(GP16=wire))
    assert choice["L2_hi"] == want
    assert ld["L2_hi"]["GGP"] == pytest.approx(wire + tree_sim.C_LOAD * 1e15, abs=1e-3)


def test_load_counts_the_gate_c_of_the_pins_driven():
    """GP_4 drives L3_hi P1 and L2_hi P0 (both X1): its load is their gate C."""
    choice, ld = S.choose(BK, zero_wires())
    want = S.pin_c_ff("LEV3_CD", "P1") + S.pin_c_ff(choice["L2_hi"], "P0")
    assert ld["L1_4"]["GP"] == pytest.approx(want, abs=1e-3)
    assert S.pin_c_ff("LEV3_CD", "P1") == pytest.approx(sizing.S.cg_ff_um * S.gate_um("LEV3_CD")["P1"])


def test_sinks_first_a_bigger_sink_loads_its_driver_more():
    """L2_hi in X4 loads GP_4..7 with its X4 inputs; L1_4 sees them."""
    small, _ = S.choose(BK, zero_wires())
    big, ld = S.choose(BK, zero_wires(GP16=100.0))
    assert small["L2_hi"] == "LEV2_DOM" and big["L2_hi"] == "LEV2_DOM_X4"
    assert ld["L1_4"]["GP"] > S.loads(BK, small, zero_wires())["L1_4"]["GP"]


# ------------------------------------------------------------------ netlists
def test_wire_c_lumped_on_every_net():
    w = zero_wires(c16=12.345, ck0=76.5, GP_3=0.125)
    text = S.netlist(S.variant(BK, {}), w, "test")
    for n in S.tree_nets(BK):
        assert S.cap_ff(text, n) * 1e15 == pytest.approx(w[n], abs=1e-9), n


def test_sized_netlist_is_the_tree_with_other_cells():
    choice = {"L1_0": "LEV1_CD_X4", "L2_hi": "LEV2_DOM_X4"}
    t = S.variant(BK, choice)
    leaves = lambda tr: [(i, p) for i, _c, p in tr.insts if not i.startswith("CB")]
    assert leaves(t) == leaves(BK)
    cell = {i: c for i, c, _ in t.insts}
    assert cell["L1_0"] == "LEV1_CD_X4" and cell["L2_hi"] == "LEV2_DOM_X4" and cell["L3_lo"] == "LEV3_CD"
    text = S.netlist(t, zero_wires(), "test")
    assert ".SUBCKT LEV1_CD_X4 " in text and ".SUBCKT LEV2_DOM_X4 " in text
    assert "XL1_0 a0 a1 a2 a3 b0 b1 b2 b3 ck0 GP_0 c4 VDD VSS LEV1_CD_X4" in text


def _widths(cdl: str) -> dict:
    """{(gate, sorted diffusion nets, model): total width x m [um]}."""
    out: dict = {}
    for ln in cdl.splitlines():
        tok = ln.split()
        if tok and tok[0][0] == "M":
            par = dict(x.split("=", 1) for x in tok[6:])
            key = (tok[2], tuple(sorted((tok[1], tok[3]))), tok[5])
            out[key] = round(out.get(key, 0.0) + float(par["w"].rstrip("u")) * int(par["m"]), 4)
    return out


@pytest.mark.parametrize("cell", ["LEV1_CD_X4", "LEV2_DOM_X4"])
def test_parallel_fingers_merged_the_same_devices(cell):
    gen = sizing.sized_cdl(cell)
    merged = bench.merge_parallel(gen)
    assert _widths(merged) == _widths(gen)
    n = lambda c: sum(1 for ln in c.splitlines() if ln.startswith("M"))
    assert n(merged) < n(gen)
    assert S.cell_cdl(cell) == merged


def test_series_fingers_are_not_merged():
    cdl = ("MA x a n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1\nMB n1 b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1\n"
           "MC x a n2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1\nMD x a n1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1\n"
           "ME n1 a x VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2\n")
    got = bench.merge_parallel(cdl).splitlines()
    assert got[0].endswith("m=3") and len(got) == 4      # ME (drain and source swapped) joins MA


def test_clock_buffer_is_a_parameter():
    t = S.variant(BK, {}, clkbuf="CLKBUF_BIG")
    assert {c for i, c, _ in t.insts if i.startswith("CB")} == {"CLKBUF_BIG"}


def test_sized_leaves_get_their_bands_buffers():
    """The band buffers follow the leaves' clock load: all X4 LEV1 leaves need more than the X1's."""
    x1 = S.variant(BK, {})
    x4 = S.variant(BK, {i: "LEV1_CD_X4" for i, c, _ in BK.insts if c == "LEV1_CD"})
    n = lambda t: sum(1 for i in t.bands[0] if i.startswith("CB"))
    assert n(x4) > n(x1) >= 1


def test_clock_load_per_buffer():
    t = S.variant(BK, {})
    cl = S.clock_loads(t, zero_wires(ck0=80.0))
    pins = 8 * S.pin_c_ff("LEV1_CD", "clk")
    n = sum(1 for i in t.bands[0] if i.startswith("CB"))
    assert cl["ck0"]["buffers"] == n
    assert cl["ck0"]["per_buffer_ff"] == pytest.approx((80.0 + pins) / n, abs=0.01)


# ------------------------------------------------------------------ the unmet reader
def _reader_files(tmp_path, worst_ps, ok=True) -> dict:
    (tmp_path / "s.json").write_text(json.dumps({"runs": [
        {"schematic": "sized", "corner": "tt", "ok": ok, "worst_ps": worst_ps, "worst_carry": "c24"}]}))
    (tmp_path / "fo4.json").write_text(json.dumps({"tt": {"fo4_ps": 78.0}}))
    return {"sized": tmp_path / "s.json", "fo4": tmp_path / "fo4.json"}


@pytest.mark.parametrize("ps,met", [(779.9, True), (780.0, True), (780.1, False), (781.0, False)])
def test_reader_flags_just_above_ten_fo4(tmp_path, ps, met):
    g = next(g for g in unmet.load_goals(unmet.GOALS) if g.id == "bk32_mix_sized_pre")
    assert (g.kind, g.value, g.args) == ("<=", 10.0, {"schematic": "sized", "corner": "tt"})
    m = unmet.READERS["sized_tree_fo4"][1](_reader_files(tmp_path, ps), **g.args)
    assert unmet.KINDS[g.kind](m.value, g.value) == met


def test_reader_failed_run_is_not_measured(tmp_path):
    with pytest.raises(unmet.NotMeasured, match="failed its check"):
        unmet.READERS["sized_tree_fo4"][1](_reader_files(tmp_path, 700.0, ok=False), "sized", "tt")
    files = _reader_files(tmp_path, 700.0)
    files["sized"].unlink()
    with pytest.raises(unmet.NotMeasured, match="missing"):
        unmet.READERS["sized_tree_fo4"][1](files, "sized", "tt")


# ------------------------------------------------------------------ this run's products
def test_ci_run_every_carry_right():
    res = ci_result()
    runs = {(r["schematic"], r["corner"]): r for r in res["runs"]}
    assert set(runs) == {("sized", "tt")}
    for key, r in runs.items():
        assert r["ok"] and not r["mismatches"], (key, r["mismatches"])
        assert set(tree.carries(BK)) <= set(r["arrival_ps"]), key


def test_ci_netlists_carry_the_wire_json():
    res = ci_result()
    wires = json.loads(require_product(S.wires_path(), MAKE_CI).read_text())["nets"]
    assert set(wires) == set(S.tree_nets(BK))
    for key in res["clock"]:
        text = require_product(S.cdl_path("BK32_MIX", key), MAKE_CI).read_text()
        for n, v in wires.items():
            assert S.cap_ff(text, n) * 1e15 == pytest.approx(v, abs=1e-9), (key, n)
    assert all(cells.drive(c) in (1, *sizing.RATED_FF) for c in res["choice"].values())


def test_committed_full_run_right_on_every_vector():
    res = json.loads(COMMITTED.read_text())
    assert res["runs"] and all(r["ok"] and not r["mismatches"] for r in res["runs"])
    assert {r["corner"] for r in res["runs"]} >= {"tt"}
    assert all(r["n_vectors"] >= 31 for r in res["runs"])


def test_ci_run_reproduces_the_committed_worst_carries():
    """Both runs start with the critical vector, whose arrivals are the worst carry."""
    ci = {(r["schematic"], r["corner"]): r for r in ci_result()["runs"]}
    full = {(r["schematic"], r["corner"]): r for r in json.loads(COMMITTED.read_text())["runs"]}
    for key, r in ci.items():
        assert r["worst_ps"] == pytest.approx(full[key]["worst_ps"], rel=REGEN_TOL), key
