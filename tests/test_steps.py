"""Time steps and time limits of the ngspice benches (the specification §8.1, §8.5).

Every transient whose result is a delay, slew or energy takes at most a fifth of
the fastest edge it drives per step (``bench.tran``), or ngspice's own step
control at a stated reltol (shapt/sim/timing.py, shapt/views/liberty.py).  One
case per bench family is run again with half the maximum step (half the reltol)
and its delays must move by less than ``bench.STEP_TOL`` (1 %):

  leaf     shapt/sim/timing.py, extracted LEV1_CD, its designed GG vector, tt, 0.8 fF
  tree     shapt/sim/tree.py on the extracted BK32_MIX macro (`make trees`), critical vector, tt
  adder    shapt/compare/shapt_sim.py, the extracted SHAPT adder (wiring 'none'), critical vector, tt
  Liberty  shapt/views/liberty.py, INV_X1 A -> Y at tt (7 slews x 7 loads, both edges)

The step test (``bench.step_test``) also holds the bench's maximum step to T_EDGE/5:
the old tree bench (500 ps maximum step) fails it, and its carries are off by more
than 1 % against T_EDGE/5 (extracted BK32_DOM).  A run past its
timeout raises bench.SimTimeout instead of becoming failed samples.
"""
from __future__ import annotations

import inspect
import json
import time
from pathlib import Path

import pytest
from conftest import require_product

from shapt.sim import bench, mc, timing, tree as tree_sim, tree_post

ROOT = Path(__file__).resolve().parents[1]
OLD_TREE_TMAX = 500e-12          # shapt/sim/tree.py before commit ca654ff: period / 20 on the 10 ns cycle
HALF = 2 * bench.STEPS_PER_EDGE  # the step test: half the maximum step


def _tree_pex(name: str = "BK32_MIX") -> Path:
    """The extracted macro netlist `make trees` wrote (not extracted again here)."""
    pex = tree_post.OUT / name / "extract" / f"{name}_pex.spice"
    if not pex.is_file():
        pytest.fail(f"{pex} missing: run make trees first")
    return pex


def _report(what: str, d: dict, d_half: dict, seconds: float):
    worst = max(bench.step_change(d[k], d_half[k]) for k in d)
    print(f"{what}: largest change {100 * worst:.3f} % over {len(d)} delays ({seconds:.0f} s)")


def _assert_converged(d: dict, d_half: dict):
    assert d.keys() == d_half.keys() and d
    bad = {k: (d[k], d_half[k]) for k in d if not bench.step_converged(d[k], d_half[k])}
    assert not bad, f"moved by {bench.STEP_TOL:.0%} or more with half the step: {bad}"


# ------------------------------------------------------------------ the gate
def test_tran_line():
    assert bench.tran(50e-12, 10e-9) == "tran 1e-11 1e-08 0 1e-11"
    assert bench.tran(50e-12, 10e-9, HALF) == "tran 5e-12 1e-08 0 5e-12"
    with pytest.raises(bench.SimError):
        bench.tran(0, 10e-9)


def test_step_gate_both_ways():
    tol = bench.STEP_TOL
    assert bench.step_converged(1.0 + 0.99 * tol, 1.0)           # just inside
    assert bench.step_converged(1.0 - 0.99 * tol, 1.0)
    assert not bench.step_converged(1.0 + 1.01 * tol, 1.0)       # just past
    assert not bench.step_converged(1.0 - 1.01 * tol, 1.0)
    edge, h = 50e-12, 50e-12 / bench.STEPS_PER_EDGE
    assert bench.step_test(f"tran {h:g} 1e-08 0 {h:g}", edge, {}, {}) == []            # at the limit
    assert bench.step_test(f"tran {h:g} 1e-08 0 {h * 1.01:g}", edge, {}, {})           # just past
    assert bench.step_test(f"tran {h:g} 1e-08", edge, {}, {}) == []                     # ngspice's default
    assert bench.step_test("tran 10p 10n 0 10p", edge, {"d": 1.0}, {"d": 1.02})         # moved 2 %


# ------------------------------------------------------------------ leaf
def test_leaf_step(tmp_path):
    """timing.py (own step control at RELTOL): LEV1_CD's designed GG vector."""
    cell, out = "LEV1_CD", "GG"
    start = time.monotonic()
    net, buf = timing.pex_netlist(cell), timing.pex_netlist("CLKBUF")
    c_rated = timing.RATED_FANOUT * timing.pin_cap("INV_X1", "A", "tt", timing.pex_netlist("INV_X1"),
                                                   workdir=tmp_path / "cap_inv")
    c_rest = max(0.0, c_rated - timing.pin_cap(cell, "clk", "tt", net, workdir=tmp_path / "cap_clk"))
    vec = timing.CRITICAL[cell][out]
    d = {}
    for key, rt in (("h", timing.RELTOL), ("half", timing.RELTOL / 2)):
        r = timing.run_domino(cell, "tt", 0.8e-15, [vec], netlist=net, buf_netlist=buf,
                              c_rest=c_rest, workdir=tmp_path / key, options=timing.options(rt))
        d[key] = {o: v for o, v in r.delay[0].items() if v is not None}
    assert out in d["h"]
    _report(f"leaf {cell}", d["h"], d["half"], time.monotonic() - start)
    _assert_converged(d["h"], d["half"])


# ------------------------------------------------------------------ tree
OLD_TREE_TSTEP = tree_sim.T_EDGE / bench.STEPS_PER_EDGE   # the old deck: tran 10p <stop> 0 500p


def _deck_tran(deck: Path) -> str:
    """The tran line of a deck that ran."""
    return next(line.strip() for line in deck.read_text().splitlines() if line.strip().startswith("tran "))


def _tree_arrivals(steps: float, name: str = "BK32_MIX", tstep: float | None = None):
    """(arrivals on the critical vector, the deck's tran line) of the extracted tree at tt."""
    tag = f"steps{steps:g}" + (f"-tstep{tstep:g}" if tstep else "")
    r = tree_post.check(name, "tt", tree_sim.CRITICAL_ONLY, pex=_tree_pex(name), tag=tag, steps=steps,
                        tstep=tstep)
    assert r.ok, r.mismatches[:3]
    return r.arrival_ps, _deck_tran(bench.OUT_DIR / "tree" / name / f"tt-{tag}" / "deck.sp")


def _trees_run(name: str):
    """(arrivals on the critical vector, the deck's tran line) of `make trees`' own extracted run
    of the tree at tt (its first vector is the critical one, after the same start: the arrivals
    are those of a run of that vector alone), read instead of run again."""
    from shapt import trees_report
    res = require_product(ROOT / trees_report.RESULTS, "make trees")
    run = next((x for x in json.loads(res.read_text())["runs"]
                if (x["kind"], x["tree"], x["corner"]) == ("post", name, "tt")), None)
    if run is None or not run["ok"]:
        pytest.fail(f"{trees_report.RESULTS}: no good extracted {name} run at tt", pytrace=False)
    return run["arrival_ps"], _deck_tran(bench.OUT_DIR / "tree" / name / "tt-extracted" / "deck.sp")


def test_tree_step():
    """tree.py at T_EDGE/5 (`make trees`' run) and T_EDGE/10: the step test passes (every
    carry within 1 %)."""
    start = time.monotonic()
    (d, line), (d_half, _) = _trees_run("BK32_MIX"), _tree_arrivals(HALF)
    _report("tree BK32_MIX", d, d_half, time.monotonic() - start)
    assert bench.step_test(line, tree_sim.T_EDGE, d, d_half) == []


def test_tree_product_is_the_critical_vector_alone():
    """`make trees`' first period equals a run of the critical vector alone (the step tests
    read it instead of running it): BK32_DOM, every carry within 0.1 ps."""
    (d, _), (alone, _) = _trees_run("BK32_DOM"), _tree_arrivals(bench.STEPS_PER_EDGE, "BK32_DOM")
    assert d.keys() == alone.keys() and d
    assert all(abs(d[k] - alone[k]) <= 0.1 for k in d), {k: (d[k], alone[k]) for k in d}


def test_tree_old_step_fails():
    """The old tree bench (``tran 10p <stop> 0 500p``) fails the step test: its maximum
    step is 50 times T_EDGE/5 (the step test's first term), and its figures are off against
    the bench's own step (on the one-row macro of 79894e5: c4 870 ps against 953 ps at T_EDGE/5).
    Halving the old step alone would not show the error (500 -> 250 ps moved BK32_DOM's
    carries by 0.3 %: the points that matter are already shorter); that halved run is not made
    here: it is no figure of the test, and at 250 ps the extracted BK32_DOM stopped with
    "timestep too small" in the 2-core clean-clone run of 9fbd37f (Newton at a coarse step,
    on that run's Magic netlist order)."""
    old = tree_sim.T_EDGE / OLD_TREE_TMAX
    start = time.monotonic()
    d, line = _tree_arrivals(old, "BK32_DOM", OLD_TREE_TSTEP)
    fine, fine_line = _trees_run("BK32_DOM")
    _report("tree BK32_DOM, old step against T_EDGE/5", d, fine, time.monotonic() - start)
    assert line == f"tran 1e-11 {tree_post.bench_cycle('BK32_DOM', 'tt'):g} 0 5e-10"
    bad = bench.step_test(line, tree_sim.T_EDGE, d, d)
    assert bad and bad[0].startswith("maximum step 500 ps"), bad
    assert bench.step_test(fine_line, tree_sim.T_EDGE, fine, fine) == []
    assert any(not bench.step_converged(d[k], fine[k]) for k in d), "the old step gave the same carries"


# ------------------------------------------------------------------ adder
def test_adder_step(tmp_path):
    """shapt_sim.py: the extracted SHAPT adder (macro, row cells, kit cells; no wiring)."""
    from shapt.compare import shapt_sim
    start = time.monotonic()
    info = shapt_sim.build("MIX", "none", dest=tmp_path / "adder", tree_pex=_tree_pex())
    net = Path(info["netlist"])
    d, lines = {}, {}
    for key, steps in (("h", bench.STEPS_PER_EDGE), ("half", HALF)):
        r = shapt_sim.run("MIX", "tt", shapt_sim.CRITICAL_ONLY, "none", netlist=net, steps=steps)
        assert r["ok"], r["mismatches"][:3]
        d[key] = {"critical": r["delay_critical_ns"]}
        lines[key] = _deck_tran(net.parent / f"sim_tt_{shapt_sim.CRITICAL_ONLY}" / "deck.sp")
    _report("adder MIX", d["h"], d["half"], time.monotonic() - start)
    assert bench.step_test(lines["h"], shapt_sim.T_EDGE, d["h"], d["half"]) == []


# ------------------------------------------------------------------ Liberty
def test_liberty_step(tmp_path):
    """liberty.py (own step control at RELTOL): INV_X1 A -> Y, every table point."""
    from shapt.sim import post
    from shapt.views import liberty as lib
    start = time.monotonic()
    gds = ROOT / "out" / "gds" / "INV_X1_frame.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} missing: run make gds first")
    net = post.extracted_netlists("INV_X1", gds, tmp_path / "ext")["pex"]
    g = lib.groups("INV_X1")[0]
    d = {}
    for key, rt in (("h", lib.RELTOL), ("half", lib.RELTOL / 2)):
        r = lib._run_group(g, "tt", net, 1, reltol=rt, work=tmp_path / key)
        d[key] = {(arc, tab, k, j): v
                  for arc, tabs in r["arcs"].items() for tab in ("cell_rise", "cell_fall")
                  for k, row in enumerate(tabs[tab]) for j, v in enumerate(row)}
    _report("Liberty INV_X1", d["h"], d["half"], time.monotonic() - start)
    _assert_converged(d["h"], d["half"])


# ------------------------------------------------------------------ limits by count
TINY = 0.05      # s: far less than ngspice needs to load the kit models


def test_tree_mc_timeout_raises(tmp_path):
    """A tree Monte Carlo chunk past its timeout stops the run; no failed samples."""
    with pytest.raises(bench.SimTimeout, match="timed out"):
        tree_post.mc("BK32_MIX", 2, jobs=1, pex=_tree_pex(), timeout=TINY, work=tmp_path)


def test_leaf_mc_timeout_raises(tmp_path):
    """A leaf Monte Carlo chunk past its timeout stops the run (no retry, no failed samples)."""
    cell = "LEV1_CD"
    nets = {c: timing.pex_netlist(c) for c in (cell, "CLKBUF")}
    with pytest.raises(bench.SimTimeout, match="timed out"):
        mc.run_chunk(cell, [0, 1], 1, nets, 0.0, 0.0, tmp_path, timeout=TINY)
    assert not list(tmp_path.glob("retry*"))


def test_timeout_is_a_sim_error_but_not_a_convergence_error():
    assert issubclass(bench.SimTimeout, bench.SimError)
    assert not issubclass(bench.SimTimeout, bench.ConvergenceError)


# ------------------------------------------------------------------ J
def test_jobs_default_is_fixed():
    assert bench.JOBS == 2
    assert inspect.signature(tree_post.mc).parameters["jobs"].default == bench.JOBS
    assert inspect.signature(mc.run).parameters["jobs"].default == bench.JOBS
    for mod in (timing, mc, tree_post):
        assert "cpu_count" not in inspect.getsource(mod), mod.__name__


def test_timing_report_loads_parse():
    """`make timing` (--loads 0.8f,0.4f, parsed) writes the committed report; other loads do not."""
    loads = [timing.parse_value(x) for x in "0.8f,0.4f".split(",")]
    assert loads != [0.8e-15, 0.4e-15]          # the float comparison that never matched
    assert timing.is_whole_run(timing.ALL, ["tt", "ss"], loads, True)
    assert not timing.is_whole_run(timing.ALL, ["tt", "ss"], [0.8e-15, 0.41e-15], True)
    assert not timing.is_whole_run(timing.ALL, ["tt", "ss"], loads, False)


# ------------------------------------------------------------------ 0 F capacitors
def test_zero_caps_dropped_others_kept():
    """bench.drop_zero_caps (the tree and adder benches): a 0 F capacitor goes, any other
    element stays, and a 0 F capacitor that is the only element on a node stays."""
    text = "\n".join([".subckt T a b c", "XM1 a b 0 0 sg13_lv_nmos w=1u l=0.13u", "C1 a b 0",
                      "C2 a 0 0.5f", "C3 b c 0", "C4 a b 0.0f", "R1 a b 10", ".ends"]) + "\n"
    got = bench.drop_zero_caps(text).splitlines()
    assert "C1 a b 0" not in got and "C4 a b 0.0f" not in got
    assert "C2 a 0 0.5f" in got and "R1 a b 10" in got and got[1].startswith("XM1")
    assert "C3 b c 0" in got          # c is on nothing else


def test_zero_caps_of_the_extracted_tree():
    """The extracted BK32_MIX `make trees` simulates: only its 0 F capacitors go."""
    sub, _ = bench.load_cdl(_tree_pex(), "BK32_MIX")
    kept = bench.drop_zero_caps(sub).splitlines()
    gone = set(sub.splitlines()) - set(kept)
    assert gone and all(ln.split()[0][0] == "C" and bench.parse_si(ln.split()[3]) == 0 for ln in gone)
    assert sum(1 for ln in kept if ln.startswith("X")) == sum(1 for ln in sub.splitlines() if ln.startswith("X"))
