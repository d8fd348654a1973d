"""The CI savings of docs/ci_time.md, each held to the figure it could move.

A saving that can move a figure is held within a stated tolerance of the run before it
(tests/cases/savings/before.json: the figures of the clean-clone CI run of d3d7256 on 2
cores, read from that run's products by tests/cases/savings/README.md's command; the adder
leakage measured again on the redrawn XOR2_X1, as that README says), at
the case where it moves most, by reading this run's products:

  saving                                          figure held (tolerance)
  extracted fingers merged (timing benches), and  every cell's CI delays, C and energies
  each (predecessor, vector) pair once            (TIMING_TOL)
  tree check cycle (BENCH_CYCLE) and KLU          every extracted tree's worst carry (TREE_TOL),
                                                  energy / cycle (TREE_E_TOL), noise (NOISE_TOL);
                                                  the tree Monte Carlo's mu and sigma (TREE_TOL)
  adder leakage at a DC step (leak_tran)          the SHAPT adder's leakage (LEAK_TOL)
  extracted fingers merged (post-layout function  its outcome, every sampled output voltage and
  check, func.merged; nominal models only)        the smallest margin (FUNC_TOL) against the same
                                                  netlist with its fingers apart, run here
                                                  (FUNC_CELL at tt on FUNC_VECTORS)

The kit-only gcd made once per version moves no figure: tests/test_gcdblock.py checks its
versions against the installed tools.  The merged stacks of the function check (pass / fail)
keep a damaged stack apart (test_merge_stacks_keeps_a_damaged_finger_of_a_drive_apart), its
merged extracted fingers a damaged finger (test_func_deck_keeps_a_damaged_finger_apart), and a
deck on a mismatch section merges nothing (test_func_deck_keeps_every_finger_with_mismatch_models).
An extracted netlist's stacks are not merged: merge_stacks takes no line with diffusion areas,
and each extracted inner net carries its own parasitic C (with both left out, LEV3_CD_X4's
126 lines after merge_fingers would be 52: that is another circuit).  The unit tests of the
netlist transforms run here too.
"""
from __future__ import annotations

import json
from pathlib import Path

import pytest
from conftest import require_product

from shapt.sim import bench

ROOT = Path(__file__).resolve().parents[1]


# ------------------------------------------------------------------ merge_fingers
FINGERS = """.subckt C a y vdd vss
X0 y a vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.6u l=0.13u
X1 vss a y vss sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=0.6u l=0.13u
X2 y a vss vss sg13_lv_nmos ad=0.5p pd=5u as=0.6p ps=6u w=0.6u l=0.13u
X3 y a vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.7u l=0.13u
X4 y b vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.6u l=0.13u
X5 y a n1 vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.6u l=0.13u
C0 y vss 1f
.ends
"""


def _dev(text: str) -> dict[str, dict]:
    out = {}
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0].startswith("X"):
            out[t[0]] = {"nets": t[1:5], **{k: bench.parse_si(v) if k not in ("m",) else float(v)
                                            for k, v in (x.split("=") for x in t[6:])}}
    return out


def test_merge_fingers_sums_the_diffusion_on_each_side():
    """X0..X2 merge (X1 drain and source the other way round: its as goes to the drain side);
    a finger of another w, gate or source net stays apart; a capacitor passes through."""
    got = _dev(bench.merge_fingers(FINGERS))
    assert set(got) == {"X0", "X3", "X4", "X5"}
    x0 = got["X0"]
    assert x0["m"] == 3
    # drain side of X0 (y): X0 ad 0.1, X1 as 0.4, X2 ad 0.5; source side: 0.2, 0.3, 0.6
    assert x0["ad"] * 3 == pytest.approx(1.0e-12) and x0["as"] * 3 == pytest.approx(1.1e-12)
    assert x0["pd"] * 3 == pytest.approx(10e-6) and x0["ps"] * 3 == pytest.approx(11e-6)
    assert "m" not in got["X3"] and "m" not in got["X5"]
    assert "C0 y vss 1f" in bench.merge_fingers(FINGERS)


def test_merge_fingers_keeps_a_damaged_finger_apart():
    """A finger of a planted width fault differs in w: it is not merged into its neighbours."""
    bad = FINGERS.replace("X2 y a vss vss sg13_lv_nmos ad=0.5p pd=5u as=0.6p ps=6u w=0.6u",
                          "X2 y a vss vss sg13_lv_nmos ad=0.5p pd=5u as=0.6p ps=6u w=0.61u")
    got = _dev(bench.merge_fingers(bad))
    assert got["X0"]["m"] == 2 and "X2" in got


def test_merge_fingers_refuses_other_diffusion_parameters():
    bad = FINGERS.replace("X2 y a vss vss sg13_lv_nmos ad=0.5p pd=5u as=0.6p ps=6u",
                          "X2 y a vss vss sg13_lv_nmos ad=0.5p pd=5u")
    with pytest.raises(bench.SimError, match="other diffusion parameters"):
        bench.merge_fingers(bad)


# ------------------------------------------------------------------ held figures
BEFORE = ROOT / "tests" / "cases" / "savings" / "before.json"
TIMING_TOL = (0.005, 0.05)     # relative, absolute (ps; fF and fJ: the same absolute in their unit)
TREE_TOL = 0.005               # worst carry and the Monte Carlo mean, relative
TREE_E_TOL = 0.02              # energy / cycle, relative: less leakage in the shorter cycle
NOISE_TOL = 0.01               # V
MC_SIGMA_TOL = 0.05            # the tree Monte Carlo's sigma, relative
LEAK_TOL = 0.02                # relative (shapt_sim.LEAK_POINTS: the evaluate current moves with the step)


def before() -> dict:
    return json.loads(require_product(BEFORE, "scripts/savings_before.py (tests/cases/savings/README.md)").read_text())


def within(now: float, then: float, rel: float, ab: float = 0.0) -> bool:
    return abs(now - then) <= rel * abs(then) + ab


@pytest.mark.parametrize("now,then,ok", [(100.25, 100.0, True), (100.26, 100.0, False),
                                         (99.75, 100.0, True), (99.74, 100.0, False)])
def test_within_both_sides(now, then, ok):
    assert within(now, then, 0.002, 0.05) == ok


def timing_disagreements(now: dict, then: dict) -> list[str]:
    """The delays ([ps]), C ([fF]) and energies ([fJ]) of the CI cell timing that moved past
    TIMING_TOL, and those of the run before that this run does not print."""
    bad = []
    for k, v in then.items():
        if not k.endswith(("[ps]", "[fF]", "[fJ]")):
            continue
        if k not in now:
            bad.append(f"{k}: not in this run")
        elif not within(now[k], v, *TIMING_TOL):
            bad.append(f"{k}: {now[k]:g} now, {v:g} before")
    return bad


def test_merged_fingers_and_distinct_pairs_hold_the_cell_timing():
    from shapt.sim import timing
    md = require_product(timing.CI_REPORT, "make timing-ci").read_text()
    now = {" / ".join(k): v for k, v in timing._report_numbers(md).items()}
    then = before()["timing"]
    assert any("LEV1_DOM_X4" in k for k in then)
    bad = timing_disagreements(now, then)
    assert not bad, "\n".join(bad)


def test_timing_disagreements_one_figure_past():
    then = {"LEV1_DOM_X4 / GP / tt / 0.8 fF / delay [ps]": 365.0, "LEV1_DOM_X4 / tt / 0.8 fF / C_clk [fF]": 131.4}
    assert timing_disagreements(dict(then), then) == []
    for k, v in then.items():
        edge = TIMING_TOL[0] * v + TIMING_TOL[1]
        assert timing_disagreements({**then, k: v + 0.99 * edge}, then) == []
        assert timing_disagreements({**then, k: v - 1.01 * edge}, then) == [f"{k}: {v - 1.01 * edge:g} now, {v:g} before"]
    assert timing_disagreements({}, then)


def tree_disagreements(now_runs: list[dict], then: dict) -> list[str]:
    now = {f"{r['tree']}/{r['corner']}": r for r in now_runs if r["kind"] == "post"}
    bad = []
    for k, v in then.items():
        r = now.get(k)
        if r is None:
            bad.append(f"{k}: not in this run")
            continue
        if not within(r["worst_ps"], v["worst_ps"], TREE_TOL):
            bad.append(f"{k}: worst carry {r['worst_ps']} ps now, {v['worst_ps']} before")
        if not within(r["energy_fj"], v["energy_fj"], TREE_E_TOL):
            bad.append(f"{k}: energy {r['energy_fj']} fJ now, {v['energy_fj']} before")
        if not within(r["noise_v"], v["noise_v"], 0.0, NOISE_TOL):
            bad.append(f"{k}: noise {r['noise_v']} V now, {v['noise_v']} before")
    return bad


def test_tree_cycle_and_klu_hold_the_trees():
    from shapt import trees_report
    now = json.loads(require_product(ROOT / trees_report.RESULTS, "make trees").read_text())
    b = before()
    bad = tree_disagreements(now["runs"], b["trees"])
    for name, m in b["trees_mc"].items():
        got = now["mc"].get(name)
        if got is None or got["n"] != m["n"]:
            bad.append(f"{name} Monte Carlo: {got} now, {m} before")
            continue
        if got["fails"] or not within(got["mu"], m["mu"], TREE_TOL):
            bad.append(f"{name} Monte Carlo: mu {got['mu']:.1f} ps now, {m['mu']:.1f} before, {got['fails']} failed")
        if not within(got["sigma"], m["sigma"], MC_SIGMA_TOL):
            bad.append(f"{name} Monte Carlo: sigma {got['sigma']:.2f} ps now, {m['sigma']:.2f} before")
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("field,factor,ok", [
    ("worst_ps", 1 + 0.99 * TREE_TOL, True), ("worst_ps", 1 - 1.01 * TREE_TOL, False),
    ("energy_fj", 1 - 0.99 * TREE_E_TOL, True), ("energy_fj", 1 + 1.01 * TREE_E_TOL, False)])
def test_tree_disagreements_one_figure_past(field, factor, ok):
    then = {"BK32_MIX/tt": {"worst_ps": 1708.0, "energy_fj": 1467.0, "noise_v": 0.07},
            "BK32_DOM/ss": {"worst_ps": 2951.0, "energy_fj": 1682.0, "noise_v": 0.06}}
    runs = [{"kind": "post", "tree": k.split("/")[0], "corner": k.split("/")[1], **v} for k, v in then.items()]
    assert tree_disagreements(runs, then) == []
    runs[1] = {**runs[1], field: runs[1][field] * factor}
    assert (tree_disagreements(runs, then) == []) == ok
    runs[1] = {**runs[1], "noise_v": 0.06 + 1.01 * NOISE_TOL}
    assert tree_disagreements(runs, then)
    assert tree_disagreements(runs[:1], then) == ["BK32_DOM/ss: not in this run"]


def test_leakage_step_holds_the_adder_leakage():
    from shapt.compare import shapt_sim
    comp = json.loads(require_product(ROOT / "out" / "compare" / "compare_ci.json", "make compare-ci").read_text())
    bad = []
    for key, v in before()["leakage"].items():
        variant, corner = key.split("/")
        got = comp["shapt"][variant]["leakage"].get(corner)
        for f in ("precharge_nw", "evaluate_nw"):
            if got is None or not within(got[f], v[f], LEAK_TOL):
                bad.append(f"{key} {f}: {got and got[f]} nW now, {v[f]} before")
    assert not bad, "\n".join(bad)
    assert shapt_sim.leak_tran(20e-9, 80e-9) == "tran 1e-11 8e-08 0 5e-11"


# ------------------------------------------------------------------ merge_stacks (the function check)
STACKS = """.subckt C a b y vdd vss
X1 y a n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
X2 n1 b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
X3 y a n2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
X4 vss b n2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
X5 y a n3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
X6 n3 b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
X7 y a n4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
X8 n4 b vss vss sg13_lv_nmos w=0.61u l=0.13u ng=1
X9 y b n5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
X10 n5 a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
X11 y a n6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
X12 n6 b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
C1 n6 vss 1f
.ends
"""


def test_merge_stacks_takes_identical_stacks_only():
    """X1-X2, X3-X4 (drain and source the other way round) and X5-X6 are one stack of m = 3;
    X7-X8 (a finger 0.01 um wider), X9-X10 (the gates in the other order) and X11-X12 (its inner
    net on a capacitor too) stay as they are."""
    got = bench.merge_stacks(STACKS)
    names = [ln.split()[0] for ln in got.splitlines() if ln.startswith("X")]
    assert names == ["X1", "X2", "X7", "X8", "X9", "X10", "X11", "X12"]
    assert got.splitlines()[1].endswith(" m=3") and got.splitlines()[2].endswith(" m=3")
    assert "C1 n6 vss 1f" in got


def test_merge_stacks_multiplies_an_m_and_keeps_extracted_lines():
    two = ".subckt C a y vss\nX1 y a n1 vss sg13_lv_nmos w=1u l=0.13u m=2\nX2 n1 a vss vss sg13_lv_nmos w=1u l=0.13u m=2\n" \
          "X3 y a n2 vss sg13_lv_nmos w=1u l=0.13u m=2\nX4 n2 a vss vss sg13_lv_nmos w=1u l=0.13u m=2\n.ends\n"
    got = [ln for ln in bench.merge_stacks(two).splitlines() if ln.startswith("X")]
    assert got == ["X1 y a n1 vss sg13_lv_nmos w=1u l=0.13u m=4", "X2 n1 a vss vss sg13_lv_nmos w=1u l=0.13u m=4"]
    ext = two.replace("w=1u", "ad=0.1p w=1u")
    assert bench.merge_stacks(ext) == ext


def test_merge_stacks_keeps_a_damaged_finger_of_a_drive_apart():
    """LEV3_CD_X4's eleven stacks from nG10 through P1 and G0: one stack of m = 11; with the
    first one's P1 gate moved to P0 (the planted fault move_gate) that stack stays a stack of
    its own and the other ten merge."""
    from faults import move_gate
    from shapt.sim.bench import CELLS_DIR
    sub, _ = bench.load_cdl(CELLS_DIR / "LEV3_CD_X4.cdl", "LEV3_CD_X4")
    sub = bench.merge_parallel(sub)
    on_p1 = lambda text: [ln for ln in bench.merge_stacks(text).splitlines()
                          if ln.split()[2:3] == ["P1"] and ln.split()[3] == "nG10"]
    good = on_p1(sub)
    assert len(good) == 1 and good[0].endswith(" m=11"), good
    bad = move_gate.move_terminal(sub, "XMNP1_1", "P1", "P0")
    assert "XMNP1_1 n86_ P0 nG10" in bench.merge_stacks(bad)
    left = on_p1(bad)
    assert len(left) == 1 and left[0].endswith(" m=10"), left


# ------------------------------------------------------------------ merge_fingers (the function check)
FUNC_CELL = "LEV1_DOM_X4"      # the drive whose extracted netlist merge_fingers shortens most (170 -> 97 lines)
# per output pair (GP, GG) of FUNC_CELL, the two vectors whose samples moved most and the one of the
# smallest margin between the all-vector checks at tt with its fingers apart and merged (1024
# samples: at most 0.056 mV apart; the five X4 drives at tt and ss: at most 0.63 mV, LEV3_CD_X4's c16)
FUNC_VECTORS = [105, 156, 160, 173, 194, 205, 208, 210, 220, 233, 240, 253]
FUNC_TOL = 1e-3                # V: every sampled output voltage, and the smallest margin


@pytest.fixture(scope="module")
def func_extracted(tmp_path_factory) -> dict:
    """Magic's netlists of this run's FUNC_CELL frame (`make gds`), in a folder of this
    worker's own (with -n, each worker that runs a test of this file extracts)."""
    from shapt.sim import post
    gds = require_product(post.frame_gds(FUNC_CELL), "make gds")
    return post.extracted_netlists(FUNC_CELL, gds, tmp_path_factory.mktemp(FUNC_CELL))


def _device_lines(text: str) -> list[list[str]]:
    return [ln.split() for ln in text.splitlines() if ln[:1] in "Xx" and len(ln.split()) > 5
            and ln.split()[5] in bench.KIT_DEVICES]


def func_volts(r, netlist: Path, vectors: list[int]) -> dict[tuple, float]:
    """{(vector index, phase, output): V} of a func.check run, read from its func.dat at the
    check's sample times (which depend on the corner's cycle and the vectors only)."""
    from shapt import model
    from shapt.sim import func
    cor = bench.corner(r.corner.split("/")[0])
    _deck, _vecs, samples = func.build_deck(FUNC_CELL, netlist, cor, cor.cycle, 50e-12, 100e-12,
                                            0.8e-15, vectors)
    _names, cols = bench.read_wrdata(r.workdir / "func.dat")
    outs = model.CELL_MODEL[FUNC_CELL][2]
    return {(vectors[k], phase, o): bench.sample(cols[0], cols[1 + i], t)
            for k, phase, t in samples for i, o in enumerate(outs)}


def func_disagreements(now: dict, then: dict, tol: float = FUNC_TOL) -> list[str]:
    """The samples of a function check that moved by more than ``tol`` V, and those missing."""
    bad = [f"{k}: not in this run" for k in then if k not in now]
    return bad + [f"{k}: {now[k]:.4f} V merged, {v:.4f} V apart" for k, v in then.items()
                  if k in now and not within(now[k], v, 0.0, tol)]


@pytest.mark.parametrize("dv,ok", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_func_disagreements_one_sample_past(dv, ok):
    then = {(0, "precharge", "GP"): 0.0003, (0, "evaluate", "GG"): 1.1998}
    assert func_disagreements(dict(then), then) == []
    now = {**then, (0, "evaluate", "GG"): 1.1998 + dv * FUNC_TOL}
    assert (func_disagreements(now, then) == []) == ok
    assert func_disagreements({}, then)


@pytest.mark.tools("ngspice", "magic")
def test_merged_fingers_hold_the_post_layout_function_check(func_extracted, monkeypatch):
    """The extracted FUNC_CELL at tt on FUNC_VECTORS, its fingers merged (the check as CI runs
    it) and apart (merge_fingers left out: the deck before it, merge_parallel's identical lines
    only): the same outcome, every sampled output and the smallest margin within FUNC_TOL."""
    from shapt.sim import post
    pex = Path(func_extracted["pex"])
    merged = post.check_post(FUNC_CELL, "tt", "pex", extracted=func_extracted, vectors=FUNC_VECTORS,
                             workdir=pex.parents[1] / "merged")
    with monkeypatch.context() as m:
        m.setattr(bench, "merge_fingers", lambda text: text)
        apart = post.check_post(FUNC_CELL, "tt", "pex", extracted=func_extracted, vectors=FUNC_VECTORS,
                                workdir=pex.parents[1] / "apart")
    n = {k: len(_device_lines((r.workdir / "func.sp").read_text())) for k, r in (("merged", merged), ("apart", apart))}
    assert n["merged"] < n["apart"], n
    assert merged.ok and apart.ok, merged.summary() + "\n" + apart.summary()
    bad = func_disagreements(func_volts(merged, pex, FUNC_VECTORS), func_volts(apart, pex, FUNC_VECTORS))
    assert within(merged.min_margin, apart.min_margin, 0.0, FUNC_TOL), (merged.min_margin, apart.min_margin)
    assert not bad, "\n".join(bad)


@pytest.mark.tools("magic")
def test_func_deck_keeps_a_damaged_finger_apart(func_extracted, tmp_path):
    """The extracted FUNC_CELL's largest group of fingers, one of them 0.01 um wider: the
    function check's deck keeps that finger a line of its own and merges the others."""
    from collections import Counter
    from shapt.sim import func
    pex = Path(func_extracted["pex"])
    text = pex.read_text()
    dev = _device_lines(text)
    key = lambda t: (tuple(sorted((t[1], t[3]))), t[2], t[4], t[5], next(x for x in t if x.startswith("w=")))
    group, n = Counter(key(t) for t in dev).most_common(1)[0]
    assert n > 2, (group, n)
    first = next(t for t in dev if key(t) == group)
    w = bench.parse_si(group[-1].split("=")[1])
    wider = " ".join(x if not x.startswith("w=") else f"w={(w + 0.01e-6) * 1e6:.2f}u" for x in first)
    bad = tmp_path / pex.name
    bad.write_text("\n".join(wider if ln.split() == first else ln for ln in text.splitlines()) + "\n")
    cor = bench.corner("tt")
    deck = lambda p: _device_lines(func.build_deck(FUNC_CELL, p, cor, cor.cycle, 50e-12, 100e-12, 0.8e-15, [0])[0])
    on = lambda lines: [t for t in lines if key(t)[:4] == group[:4]]
    good = on(deck(pex))
    assert len(good) == 1 and good[0][-1] == f"m={n}", good
    left = on(deck(bad))
    assert sorted(t[-1] for t in left) == ["m=1", f"m={n - 1}"], left
    assert [t[0] for t in left if t[-1] == "m=1"] == [first[0]], left
    assert f"w={(w + 0.01e-6) * 1e6:.2f}u" in next(t for t in left if t[0] == first[0]), left


@pytest.mark.tools("magic")
def test_func_deck_keeps_every_finger_with_mismatch_models(func_extracted):
    """A deck on a mismatch section (one deviation per device line) merges nothing; on the
    nominal section it merges FUNC_CELL's fingers."""
    from shapt.sim import func
    pex = Path(func_extracted["pex"])
    raw = len(_device_lines(bench.load_cdl(pex, FUNC_CELL)[0]))
    tt = bench.corner("tt")
    for lib, fewer in (("mos_tt_mismatch", False), ("mos_tt", True)):
        cor = bench.Corner("tt", lib, tt.vdd, tt.temp, tt.cycle)
        n = len(_device_lines(func.build_deck(FUNC_CELL, pex, cor, cor.cycle, 50e-12, 100e-12, 0.8e-15, [0])[0]))
        assert (n < raw) == fewer, (lib, n, raw)

