"""The two 32-bit trees from one description: model, Verilog and the pre-layout
schematic in ngspice all equal the reference adder; damaged copies (planted faults of
tests/faults: net_swap, reconnect_pin) are caught."""
import json
import random
from pathlib import Path

import pytest
from conftest import require_product

import faults
from faults import net_swap, reconnect_pin
from shapt import refadd, tree
from shapt.sim import tree as tree_sim, tree_post

ROOT = Path(__file__).resolve().parents[1]
RNG = random.Random(7)
VECS = [refadd.critical_vector(), (0, 0), (2**32 - 1, 2**32 - 1)] + \
       [(RNG.getrandbits(32), RNG.getrandbits(32)) for _ in range(300)]


def test_reference_adder_is_plain_addition():
    assert refadd.carry_into(0xF, 0x1, 4) == 1 and refadd.carry_into(0xE, 0x1, 4) == 0
    a, b = refadd.critical_vector()
    assert all(v == 1 for k, v in refadd.tree_carries(a, b).items() if k.startswith("c"))


@pytest.mark.parametrize("name", [*tree.VARIANTS, *tree.NEXT])
def test_model_tree_equals_reference_adder(name):
    t = tree.describe(name)
    rng = random.Random(t.width)
    vecs = [refadd.critical_vector(t.width)] + [(rng.getrandbits(t.width), rng.getrandbits(t.width))
                                                for _ in range(300)]
    for a, b in vecs:
        assert tree.evaluate(t, a, b) == refadd.reference(a, b, t.outputs, t.width), (hex(a), hex(b))


@pytest.mark.parametrize("name", [*tree.VARIANTS, *tree.NEXT])
def test_committed_verilog_is_regenerated(name):
    assert (ROOT / "views/verilog" / f"{name}.v").read_text() == tree.verilog(tree.describe(name))


@pytest.mark.parametrize("name", [*tree.VARIANTS, *tree.NEXT])
def test_verilog_tree_equals_reference_adder(name):
    n = tree.describe(name).width
    rng = random.Random(n)
    vecs = [refadd.critical_vector(n), (0, 0), (2**n - 1, 2**n - 1)] + \
           [(rng.getrandbits(n), rng.getrandbits(n)) for _ in range(100)]
    assert tree.verilog_check(name, vecs) == []


def test_verilog_check_catches_a_miswired_tree(tmp_path):
    bad = net_swap.swap_tree_pins(tree.describe("BK32_MIX"), "L3_lo", "P1", "G1")   # swap two inputs
    views = tmp_path / "v"
    views.mkdir()
    (views / "shapt_cells.v").write_text((ROOT / "views/verilog/shapt_cells.v").read_text())
    faults.write(views / "BK32_MIX.v", tree.verilog(bad), net_swap.NAME, "BK32_MIX tree Verilog, L3_lo P1 <-> G1")
    assert tree.verilog_check("BK32_MIX", VECS[:50], views=views, work=tmp_path / "w")


def test_unknown_tree_names_itself():
    with pytest.raises(ValueError, match="no tree named 'BK99'"):
        tree.describe("BK99")


@pytest.mark.parametrize("name", list(tree.VARIANTS))
def test_prelayout_schematic_equals_reference_adder(name):
    r = tree_sim.run(name, "tt", n_random=4)
    assert r.ok, r.mismatches[:5]
    # on the critical vector every carry rises (GG16 stays low: no generate in bits 16..31)
    assert {k for k in r.arrival_ps if k.startswith("c")} == {f"c{k}" for k in tree.CARRIES}
    assert "GG16" not in r.arrival_ps


# the first vector of tree_sim.vectors(0, ...) on which L3_hi's G0 on c12 shows: kill@3 (a
# carry born in bit 0 and killed in bits 12..15: c12 high, c16 low; c20..c28 then come out
# high); the run on all 11 vectors (commit 6fc98db) had its mismatches there alone
MISWIRED_FIRST = "kill@3"


def test_prelayout_check_catches_a_miswired_schematic(tmp_path, monkeypatch):
    """The schematic check fails on BK32_DOM with L3_hi's G0 (c16) from c12.  Its one
    assertion is that the fault is caught: the run stops at the first vector that shows it
    (MISWIRED_FIRST; faults.vectors_up_to), 7 of the 11 vectors; the clean schematic runs
    every vector (test_prelayout_schematic_equals_reference_adder)."""
    bad = reconnect_pin.tree_pin(tree.describe("BK32_DOM"), "L3_hi", "G0", "c12")   # its G0 (c16) from the wrong net
    cdl = faults.write(tmp_path / "BK32_DOM.cdl", tree.schematic(bad), reconnect_pin.NAME,
                       "BK32_DOM schematic, L3_hi G0 on c12")
    for leaf in ("LEV1_DOM", "LEV2_DOM", "LEV3_DOM", "CLKBUF"):
        (tmp_path / f"{leaf}.cdl").write_text((ROOT / "shapt/cells" / f"{leaf}.cdl").read_text())
    monkeypatch.setattr(tree_sim, "vectors", faults.vectors_up_to(tree_sim.vectors, MISWIRED_FIRST))
    r = tree_sim.run("BK32_DOM", "tt", n_random=0, cdl=cdl)
    assert not r.ok
    assert any(m.startswith(MISWIRED_FIRST + " ") for m in r.mismatches), r.mismatches[:3]



OUTS = ("GP", "GG", "GGP", "GGG", "PP", "c8", "c12", "c16")


def hc_violations(t) -> list[str]:
    """What keeps tree t from being the radix-4 Han-Carlson of shapt/tree.py: c24..c32
    must come from c8 through the window over groups 2..5 (not from c16, as in
    Brent-Kung), and every carry must be three leaf levels deep."""
    drives = {net: pins for _, _, pins in t.insts for p, net in pins.items() if p in OUTS}
    ins = lambda pins: [n for p, n in pins.items() if p[0] in "PG" and p not in OUTS]

    def cone(net, seen):
        if net in drives and net not in seen:
            seen.add(net)
            for n in ins(drives[net]):
                cone(n, seen)
        return seen

    def depth(net):
        return 1 + max((depth(n) for n in ins(drives[net])), default=0) if net in drives else 0

    bad = []
    for c in ("c24", "c28", "c32"):
        k = cone(c, set()) if c in drives else set()
        if "c8" not in k or "c16" in k or not {"GG_2", "GG_5"} <= k:
            bad.append(f"{c} not from c8 over groups 2..5")
    if max(depth(c) for c in tree.carries(t)) != 3:
        bad.append("not three levels deep")
    return bad


@pytest.mark.parametrize("name", list(tree.HC))
def test_han_carlson_structure(name):
    assert hc_violations(tree.describe(name)) == []


def test_han_carlson_check_refuses_brent_kung():
    assert hc_violations(tree.describe("BK32_MIX"))


# ------------------------------------------------------------------ the check's cycle
def cycle_shortfalls(runs: list[dict], mc: dict) -> list[str]:
    """Extracted runs (and the tree Monte Carlo's mu + 3 sigma, at tt) whose slowest carry
    times tree_post.BENCH_MARGIN does not fit the evaluate half of the check's cycle."""
    bad = []
    for r in runs:
        if r["kind"] != "post":
            continue
        half = tree_post.bench_cycle(r["tree"], r["corner"]) / 2 * 1e12
        if not r["worst_ps"] * tree_post.BENCH_MARGIN <= half:
            bad.append(f"{r['tree']} {r['corner']}: {r['worst_ps']} ps x {tree_post.BENCH_MARGIN:g} > {half:g} ps")
    for name, m in mc.items():
        half = tree_post.bench_cycle(name, "tt") / 2 * 1e12
        top = m["mu"] + 3 * m["sigma"]
        if not top * tree_post.BENCH_MARGIN <= half:
            bad.append(f"{name} Monte Carlo: mu + 3 sigma {top:.0f} ps x {tree_post.BENCH_MARGIN:g} > {half:g} ps")
    return bad


def test_check_cycle_leaves_its_margin():
    """The check's cycle (tree_post.BENCH_CYCLE) gives every carry of `make trees` its margin."""
    from shapt import trees_report
    f = require_product(ROOT / trees_report.RESULTS, "make trees")
    res = json.loads(f.read_text())
    assert [r for r in res["runs"] if r["kind"] == "post"]
    assert cycle_shortfalls(res["runs"], res["mc"]) == []


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_cycle_shortfalls_just_past(corner):
    half = tree_post.BENCH_CYCLE[corner] / 2 * 1e12
    edge = half / tree_post.BENCH_MARGIN
    run = lambda w, tree_="BK32_MIX": {"kind": "post", "tree": tree_, "corner": corner, "worst_ps": w}
    assert cycle_shortfalls([run(edge * 0.999), run(2 * edge * 0.999, "BK64_DOM")], {}) == []
    assert cycle_shortfalls([run(edge * 0.999), run(edge * 1.001)], {})
    assert cycle_shortfalls([run(2 * edge * 1.001, "BK64_DOM")], {})
    if corner == "tt":
        assert cycle_shortfalls([], {"BK32_DOM": {"mu": edge * 0.999 - 30, "sigma": 10}}) == []
        assert cycle_shortfalls([], {"BK32_DOM": {"mu": edge * 1.001 - 30, "sigma": 10}})
