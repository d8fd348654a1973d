"""CLKBUF_X4 on a clock spine of sized leaves (shapt/sim/spine.py, unmet row clkbuf_drive).

This run's `make spine-ci` (the spine reduced to one buffer's share, tt and ss) against the
committed `make spine` (reports/clkbuf.json: the whole spine); the committed report written
from its JSON; the two gates (delay in FO4, transition against the FO4 stage's edge) and the
CI tolerance just past and just inside their limits; the bench's step test; the unmet reader."""
import copy
import json
from pathlib import Path

import pytest

from conftest import require_product
from shapt import unmet
from shapt.sim import bench
from shapt.sim import spine as S

ROOT = Path(__file__).resolve().parents[1]
MAKE_CI = "make spine-ci"
pytestmark = pytest.mark.tools("ngspice", "magic")


def committed() -> dict:
    return json.loads(S.REPORT_JSON.read_text())


def ci_result() -> dict:
    return json.loads(require_product(S.CI_JSON, MAKE_CI).read_text())


# ------------------------------------------------------------------ CI against the committed run
def test_ci_spine_agrees_with_the_committed_run():
    ci, full = ci_result(), committed()
    assert ci["ci"] and not full["ci"]
    assert ci["spine"] == full["spine"], "CI chose another spine than the committed run"
    assert ci["buffer"] == full["buffer"] == S.BUFFER
    assert sorted(S.figure(ci)) == sorted(S.figure(full)) == sorted(S.CORNERS)
    assert S.agree(ci, full) == []
    for cor, r in S.figure(ci).items():          # the same load per buffer (the reduction is exact)
        assert r["load_per_buffer_ff"] == pytest.approx(S.figure(full)[cor]["load_per_buffer_ff"], rel=S.REGEN_TOL)


def test_ci_ran_the_spine_or_its_exact_reduction():
    """CI runs one buffer and one leaf where the spine is that many times one buffer with one leaf
    (S.reducible), else the whole spine."""
    ci = ci_result()
    the = next(sp for sp in ci["spines"] if (sp["tree"], sp["net"]) == (ci["spine"]["tree"], ci["spine"]["net"]))
    assert the["per_buffer_ff"] == max(sp["per_buffer_ff"] for sp in ci["spines"])
    want = (1, 1) if S.reducible(the) else (the["buffers"], len(the["leaves"]))
    assert all((r["buffers_simulated"], r["leaves_simulated"]) == want for r in S.figure(ci).values())


@pytest.mark.parametrize("case", ["spine", "rated", "before"])
def test_committed_run_has_every_case_at_every_corner(case):
    assert sorted(S.figure(committed(), case)) == sorted(S.CORNERS)


def test_committed_report_is_its_json():
    full = committed()
    assert S.REPORT.read_text() == S.report(full, full["command"])


def _shifted(full: dict, key: str, factor: float) -> dict:
    ci = copy.deepcopy(full)
    for r in ci["runs"]:
        if r["case"] == "spine" and r["corner"] == "ss":
            r[key] = round(r[key] * factor, 6)
    return ci


@pytest.mark.parametrize("key", ["delay_ps", "slew_ps"])
def test_agree_just_inside_passes_just_past_fails(key):
    full = committed()
    assert S.agree(_shifted(full, key, 1 + S.REGEN_TOL * 0.95), full) == []
    assert S.agree(_shifted(full, key, 1 - S.REGEN_TOL * 0.95), full) == []
    assert S.agree(_shifted(full, key, 1 + S.REGEN_TOL * 1.05), full) != []
    assert S.agree(_shifted(full, key, 1 - S.REGEN_TOL * 1.05), full) != []


def test_agree_needs_the_spine_runs():
    full = committed()
    none = {**full, "runs": [r for r in full["runs"] if r["case"] != "spine"]}
    assert S.agree(none, full) != []


# ------------------------------------------------------------------ the gates
FO4, EDGE = 78.0, 110.0


def test_delay_gate_just_inside_and_just_past():
    assert S.verdict(S.GOAL_FO4 * FO4 - 0.1, EDGE, FO4, EDGE)["delay_ok"]
    assert S.verdict(S.GOAL_FO4 * FO4, EDGE, FO4, EDGE)["delay_ok"]
    assert not S.verdict(S.GOAL_FO4 * FO4 + 0.1, EDGE, FO4, EDGE)["delay_ok"]


def test_transition_gate_just_inside_and_just_past():
    assert S.verdict(FO4, S.SLEW_LIMIT * EDGE - 0.1, FO4, EDGE)["slew_ok"]
    assert S.verdict(FO4, S.SLEW_LIMIT * EDGE, FO4, EDGE)["slew_ok"]
    assert not S.verdict(FO4, S.SLEW_LIMIT * EDGE + 0.1, FO4, EDGE)["slew_ok"]


def test_committed_verdicts_follow_the_figures():
    for r in committed()["runs"]:
        v = S.verdict(r["delay_ps"], r["slew_ps"], r["fo4_ps"], r["edge_in_ps"])
        assert (v["delay_ok"], v["slew_ok"]) == (r["delay_ok"], r["slew_ok"]), r


def test_right_drive_is_the_rated_load_at_four():
    """A load of RATED_FANOUT x k INV_X1 inputs wants CLKBUF_Xk; CLKBUF_X4's rated load wants 4."""
    assert S.right_drive(S.RATED * 4.0, 4.0) == pytest.approx(S.buffer_drive(S.BUFFER))
    assert S.buffer_drive("CLKBUF") == 1 and S.buffer_drive("CLKBUF_X4") == 4


# ------------------------------------------------------------------ the bench
def test_step_test_of_the_spine_bench():
    """The spine bench at tt on one buffer and one leaf of the spine with its share of the wire
    (the spine's exact reduction where it has one, else its per-buffer slice), at the bench's
    maximum step and at half of it: delay and transition within 1 %."""
    ci = ci_result()
    the = next(sp for sp in ci["spines"] if (sp["tree"], sp["net"]) == (ci["spine"]["tree"], ci["spine"]["net"]))
    r = S.figure(ci)["tt"]
    nb, leaves, lump = S.one_buffer_slice(the)
    full, half = (S.measure(S.BUFFER, nb, leaves, lump, "tt", S.OUT / "sim" / "tt" / f"spine-step{k}",
                            steps=k * S.STEPS) for k in (1, 2))
    ramp = r["edge_in_ps"] * 1e-12 / 0.8
    tran = bench.tran(ramp, S.T_START + 2 * S.T_HOLD, S.STEPS)
    assert bench.step_test(tran, ramp, {k: full[k] for k in ("delay_ps", "slew_ps")},
                           {k: half[k] for k in ("delay_ps", "slew_ps")}) == []


# ------------------------------------------------------------------ the unmet reader
def _reader(tmp_path, runs) -> unmet.Measured:
    f = tmp_path / "spine.json"
    f.write_text(json.dumps({"runs": runs}))
    fo4 = tmp_path / "fo4.json"
    fo4.write_text(json.dumps({"tt": {"fo4_ps": FO4}, "ss": {"fo4_ps": 120.0}}))
    return unmet.clkbuf_spine_fo4({"spine": f, "fo4": fo4}, corners=["tt", "ss"])


def _runs(tt, ss):
    return [{"case": "spine", "corner": "tt", "delay_ps": tt, "buffer": S.BUFFER, "load_per_buffer_ff": 1.0},
            {"case": "spine", "corner": "ss", "delay_ps": ss, "buffer": S.BUFFER, "load_per_buffer_ff": 1.0},
            {"case": "rated", "corner": "tt", "delay_ps": 1e6}]


def test_reader_takes_the_worse_corner_in_its_own_fo4(tmp_path):
    assert _reader(tmp_path, _runs(2 * FO4, 100.0)).value == pytest.approx(2.0)
    assert _reader(tmp_path, _runs(100.0, 241.0)).value == pytest.approx(241.0 / 120.0)


def test_reader_needs_every_corner(tmp_path):
    with pytest.raises(unmet.NotMeasured):
        _reader(tmp_path, _runs(100.0, 100.0)[:1])


def test_reader_on_the_committed_run_is_the_report():
    full = committed()
    fo4 = {c: r["fo4_ps"] for c, r in S.figure(full).items()}
    got = max(r["delay_ps"] / fo4[c] for c, r in S.figure(full).items())
    assert max(r["delay_fo4"] for r in S.figure(full).values()) == pytest.approx(got, abs=1e-4)
