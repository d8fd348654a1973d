"""Post-layout timing (shapt.sim.timing) and mismatch Monte Carlo (shapt.sim.mc).

Needs out/gds/CELL_frame.gds (`make gds`), Magic and ngspice.

Timing: every output of every cell on its designed critical vector, as the CI
timing run (`make timing-ci`) measured it: finite and positive at tt and ss, ss
slower than tt, 0.8 fF slower than 0.4 fF; the CI run agrees with the committed
reports/cells_timing.md;
damaged netlists (planted faults of tests/faults/device_width.py: a keeper 10x wider,
an output inverter halved, an inverter's NMOS halved) must move the delay.
MC: same seed -> same numbers (and a sample does not depend on its chunk), a
different seed -> different numbers; the N_CI-sample run (the CI run, written to
out/mc/mc_ci.md) agrees with the committed reports/mc.md; agree() flags a
committed table whose mean is shifted by 5 sigma.
"""
import math
import random
import re
from pathlib import Path

import pytest
from conftest import require_product
from faults import device_width

from shapt import model
from shapt.sim import mc, timing

ROOT = Path(__file__).resolve().parents[1]
SCRATCH = ROOT / "out" / "timing" / "test"
COMMITTED = ROOT / "reports" / "mc.md"
CI_MD = ROOT / "out" / "mc" / "mc_ci.md"

pytestmark = pytest.mark.tools("ngspice", "magic")


# ------------------------------------------------------------------ timing
def _domino(cell, corner, load, netlist=None, tag="ok"):
    outs = model.CELL_MODEL[cell][2]
    vecs = []
    for o in outs:
        v = timing.CRITICAL[cell][o]
        if v not in vecs:
            vecs.append(v)
    r = timing.run_domino(cell, corner, load, vecs, netlist=netlist,
                          workdir=SCRATCH / cell / f"{corner}-{load * 1e15:g}-{tag}", check=netlist is None)
    return {o: r.delay[vecs.index(timing.CRITICAL[cell][o])][o] for o in outs}


@pytest.fixture(scope="module")
def delays():
    """{(cell, corner, load): {output: s}}: each domino output's delay on its designed
    critical vector and each static cell's rise and fall, as the CI timing run
    (`make timing-ci`, a prerequisite of `make test`) measured them."""
    if not timing.CI_REPORT.is_file():
        pytest.fail(f"{timing.CI_REPORT} missing: run `make timing-ci` first")
    out: dict = {}
    for key, v in timing._report_numbers(timing.CI_REPORT.read_text()).items():
        if len(key) != 5 or not key[3].endswith(" fF"):
            continue
        head, name, cor, ld, col = key
        ld = {"0.8 fF": 0.8e-15, "0.4 fF": 0.4e-15}.get(ld)
        if head == "Static cells" and col in ("rise [ps]", "fall [ps]"):
            out.setdefault((name, cor, ld), {})[col.split()[0]] = v * 1e-12
        elif head.split()[0] in timing.DOMINO and col == "designed [ps]":
            out.setdefault((head.split()[0], cor, ld), {})[name] = v * 1e-12
    return out


@pytest.mark.parametrize("cell", timing.ALL)
def test_delay_finite_positive_and_ordered(cell, delays):
    for cor in ("tt", "ss"):
        for ld in (0.8e-15, 0.4e-15):
            for o, d in delays[(cell, cor, ld)].items():
                assert d is not None and math.isfinite(d) and 0 < d < timing.PERIOD, \
                    f"{cell} {o} {cor} {ld * 1e15:g} fF: delay {d}"
    for o in delays[(cell, "tt", 0.8e-15)]:
        for ld in (0.8e-15, 0.4e-15):
            tt, ss = delays[(cell, "tt", ld)][o], delays[(cell, "ss", ld)][o]
            assert ss > 1.1 * tt, f"{cell} {o} {ld * 1e15:g} fF: ss {ss * 1e12:.1f} ps not slower than tt {tt * 1e12:.1f} ps"
        for cor in ("tt", "ss"):
            hi, lo = delays[(cell, cor, 0.8e-15)][o], delays[(cell, cor, 0.4e-15)][o]
            assert hi > lo, f"{cell} {o} {cor}: 0.8 fF {hi * 1e12:.2f} ps not slower than 0.4 fF {lo * 1e12:.2f} ps"


def _damaged(cell, tag, select, factor):
    src = timing.pex_netlist(cell)
    dst = SCRATCH / "damaged" / tag / src.name
    n = device_width.scale_devices(src, dst, select, factor, f"{cell}_frame extracted, {tag}")
    assert n > 0, f"damage {tag} changed no device of {src}"
    return dst


def test_keeper_10x_wider_is_seen():
    cell = "LEV2_DOM"
    good = _domino(cell, "tt", 0.8e-15)
    bad = _domino(cell, "tt", 0.8e-15, _damaged(cell, "keeper10x", device_width.is_keeper, 10.0), "keeper10x")
    for o in good:
        assert bad[o] is None or bad[o] > 1.2 * good[o], \
            f"{cell} {o}: keeper 10x wider, delay {bad[o]} vs {good[o]} (not seen)"


def test_output_inverter_halved_is_seen():
    cell, out = "LEV3_DOM", "c16"
    inv = device_width.drives(out)
    good = _domino(cell, "tt", 0.8e-15)
    bad = _domino(cell, "tt", 0.8e-15, _damaged(cell, "inv_half", inv, 0.5), "inv_half")
    assert bad[out] is not None and bad[out] > good[out] + 2e-12, \
        f"{cell} {out}: output inverter halved, {bad[out]} vs {good[out]} (not seen)"
    others = [o for o in good if o != out]
    assert all(abs(bad[o] - good[o]) < 0.05 * good[o] for o in others), \
        f"halving the {out} inverter moved other outputs: {bad} vs {good}"


def test_static_nmos_halved_is_seen():
    net = _damaged("INV_X1", "inv_n_half", device_width.is_nmos, 0.5)
    good = timing.run_static("INV_X1", "tt", 0.8e-15, workdir=SCRATCH / "INV_X1" / "ok")
    bad = timing.run_static("INV_X1", "tt", 0.8e-15, net, workdir=SCRATCH / "INV_X1" / "n_half")
    assert bad.fall > 1.2 * good.fall, f"NMOS halved: fall {bad.fall} vs {good.fall}"


def test_fo4_sane():
    f, r, fl = timing.fo4("tt", workdir=SCRATCH / "fo4" / "tt")      # not timing-ci's run folder
    fs, _, _ = timing.fo4("ss", workdir=SCRATCH / "fo4" / "ss")
    assert 5e-12 < f < 1e-9 and fs > f


# ------------------------------------------------------------------ Monte Carlo
def _numbers(res):
    return [(s.k, tuple(sorted(s.delay.items())), s.energy) for r in res.values() for s in r.samples]


def test_mc_same_seed_same_numbers(tmp_path):
    a = mc.run(["LEV2_DOM"], n=3, seed=11, jobs=2, outdir=tmp_path / "a")
    b = mc.run(["LEV2_DOM"], n=3, seed=11, jobs=1, outdir=tmp_path / "b")   # other chunking
    c = mc.run(["LEV2_DOM"], n=3, seed=12, jobs=1, outdir=tmp_path / "c")
    assert _numbers(a) == _numbers(b), "same seed, different numbers"
    na, nc = _numbers(a), _numbers(c)
    # seed 11 sample 1 is setseed 12, as is seed 12 sample 0
    assert na[1][1:] == nc[0][1:], "sample k must depend on seed + k only"
    assert na[0][1:] != na[1][1:], "two samples with different seeds gave the same numbers"
    assert all(s.delay[o] is not None for r in a.values() for s in r.samples for o in s.delay)


N_CI = 25       # CI's Monte Carlo samples (the committed report: 1000); mc.agree's z standard errors


@pytest.fixture(scope="module")
def ci_run():
    """The CI Monte Carlo, `make mc-ci`'s product (read, not run again): N_CI samples of the
    five leaves, seed 1, its report out/mc/mc_ci.md."""
    md = require_product(CI_MD, "make mc-ci").read_text()
    got = mc.parse_report(md)
    assert {c for c, _ in got} == set(mc.CELLS), sorted(got)
    assert all(s.n + s.fails == N_CI for s in got.values()), {k: (s.n, s.fails) for k, s in got.items()}
    return md


def test_mc_agrees_with_committed(ci_run):
    require_product(COMMITTED, "make mc N=1000")
    dis = mc.agree(ci_run, COMMITTED)
    assert not dis, f"{N_CI}-sample run disagrees with reports/mc.md:\n" + "\n".join(dis)


def _edit(md: str, key, edit) -> str:
    """The report with row (cell, output) (output 'E': the energy row) passed through
    ``edit(row: dict, mu_column, sigma_column)``."""
    out = []
    header = None
    for line in md.splitlines():
        if line.startswith("|"):
            cells = [x.strip() for x in line.strip().strip("|").split("|")]
            if header is None:
                header = cells
            elif not set(line.replace("|", "").strip()) <= {"-", " "}:
                row = dict(zip(header, cells))
                hit = row.get("cell") == key[0] and (row.get("output") == key[1] if "output" in row
                                                     else key[1] == "E" and "mu [fJ]" in row)
                if hit:
                    unit = "ps" if "mu [ps]" in row else "fJ"
                    edit(row, f"mu [{unit}]", f"sigma [{unit}]")
                    line = "| " + " | ".join(row[h] for h in header) + " |"
        else:
            header = None
        out.append(line)
    return "\n".join(out) + "\n"


def _shift(md: str, key, by_sigma: float) -> str:
    """The mean of (cell, output) moved by ``by_sigma`` sigma."""
    def edit(row, mu, sg):
        row[mu] = f"{float(row[mu]) + by_sigma * float(row[sg]):.4f}"
    return _edit(md, key, edit)


def test_agree_flags_shifted_mean(ci_run):
    committed = require_product(COMMITTED, "make mc N=1000").read_text()
    for key in [("LEV1_CD", "GG"), ("LEV3_DOM", "c16"), ("LEV2_DOM", "E")]:
        damaged = _shift(committed, key, 5.0)
        assert damaged != committed, f"could not damage {key}"
        dis = mc.agree(ci_run, damaged)
        name = f"{key[0]} {'energy' if key[1] == 'E' else key[1]}"
        assert any(d.startswith(name + ":") and "mean" in d for d in dis), \
            f"mean of {key} shifted by 5 sigma not flagged: {dis}"


def test_agree_unit():
    """agree() on hand-made tables: equal -> nothing; 5 sigma -> flagged; missing row -> flagged."""
    res = {}
    rng = random.Random(3)
    r = mc.CellMC("LEV2_DOM", 50, 1)
    for k in range(50):
        r.samples.append(mc.Sample(k, {"GGP": 400e-12 + rng.gauss(0, 20e-12),
                                       "GGG": 300e-12 + rng.gauss(0, 15e-12)},
                                   50e-15 + rng.gauss(0, 0.5e-15)))
    res["LEV2_DOM"] = r
    md = mc.write_report(res, SCRATCH / "agree_unit.md", 0, 0)
    assert mc.agree(res, md) == []
    assert mc.agree(md, md) == []
    assert any("GGP" in d for d in mc.agree(res, _shift(md, ("LEV2_DOM", "GGP"), 5.0)))
    assert any("energy" in d for d in mc.agree(res, _shift(md, ("LEV2_DOM", "E"), -5.0)))
    gone = "\n".join(l for l in md.splitlines() if "| GGG |" not in l)
    assert any("GGG: not in the committed report" in d for d in mc.agree(res, gone))
    # sigma three times larger in the committed table: flagged as a sigma disagreement
    def triple(row, mu, sg):
        row[sg] = f"{3 * float(row[sg]):.4f}"
    wide = _edit(md, ("LEV2_DOM", "GGG"), triple)
    assert wide != md
    assert any("GGG: sigma" in d for d in mc.agree(res, wide))


# ------------------------------------------------------------------ CI timing run
def test_ci_timing_run_agrees_with_committed_report():
    """`make timing-ci` (out/timing/cells_timing.md) reproduces every number of the
    committed reports/cells_timing.md that it measures, within timing.TOL."""
    if not timing.CI_REPORT.is_file():
        pytest.fail(f"{timing.CI_REPORT} missing: run `make timing-ci` (a prerequisite of `make test`)")
    dis = timing.agree(timing.CI_REPORT.read_text(), timing.REPORT.read_text())
    assert not dis, "CI timing run disagrees with reports/cells_timing.md:\n" + "\n".join(dis)


def test_timing_agree_flags_a_changed_delay_and_a_missing_row():
    committed = timing.REPORT.read_text()
    assert timing.agree(committed, committed) == []
    row = next(l for l in committed.splitlines() if l.startswith("| GG | tt | 0.8 fF |"))
    cells = row.split("|")
    cells[4] = f" {float(cells[4]) * 1.05:.1f} "          # the delay 5 % slower
    slower = committed.replace(row, "|".join(cells), 1)
    assert any("GG / tt / 0.8 fF / delay [ps]" in d for d in timing.agree(slower, committed))
    gone = committed.replace(row + "\n", "", 1)
    assert any("row missing" in d for d in timing.agree(gone, committed))


def test_committed_ref_reads_the_reports_worst_vectors(tmp_path):
    """CI measures a sized drive on the committed report's worst vectors (timing.committed_ref):
    every output's vector as the report prints it; a cell or load the report lacks gives None."""
    rep = timing.REPORT.read_text()
    for cell in [c for c in timing.DOMINO if c in rep]:
        r = timing.committed_ref(cell, "tt", timing.REPORT_LOADS[0])
        assert r is not None, cell
        outs = model.CELL_MODEL[timing.leaf_name(cell)][2]
        assert set(r.vector) == set(outs)
        for o, v in r.vector.items():
            assert f"| {o} | tt | 0.8 fF |" in rep and timing._vec_str(v) in rep
    assert timing.committed_ref("LEV2_DOM", "tt", 7e-15) is None
    cut = tmp_path / "cells_timing.md"
    gone = re.sub(r"^### LEV2_DOM\b", "### LEV2_DOM_GONE", rep, flags=re.M)
    assert gone != rep
    cut.write_text(gone)
    assert timing.committed_ref("LEV2_DOM", "tt", 0.8e-15, cut) is None


A_ = {"a0": 1, "b0": 0}
B_ = {"a0": 0, "b0": 1}
C_ = {"a0": 1, "b0": 1}


@pytest.mark.parametrize("rows", [[(581.3, A_), (581.4, B_), (500.0, C_)],
                                  [(500.0, C_), (581.4, B_), (581.3, A_)]])
def test_near_worst_keeps_the_near_ties_slowest_first_in_both_orders(rows):
    """A run at another load measures every vector within NEAR of the worst at the ref run
    (timing.near_worst), the slowest first, whatever the order of the rows; a vector just
    past NEAR stays out and one just inside stays in, on the band's edge of each side."""
    assert timing.near_worst(rows) == [B_, A_]
    assert timing.near_worst(rows, band=0.0) == [B_]
    edge = 581.4 * (1 - timing.NEAR)
    for d, ok in ((edge * 1.0001, True), (edge * 0.9999, False)):
        got = timing.near_worst([(d, C_) if v is C_ else (x, v) for x, v in rows])
        assert (C_ in got) == ok, d
    assert timing.near_worst([(100.0, A_), (100.0, A_), (99.0, B_)], band=0.02) == [A_, B_]


def test_a_ref_run_passes_its_near_ties_to_the_next_load(monkeypatch, tmp_path):
    """characterize with a ref measures each of ref.near[o] (and the designed vector), not
    only ref.vector[o]: the sequence the bench receives holds them all."""
    cell = "LEV1_CD"
    allv = timing.all_vectors(cell)
    outs = model.CELL_MODEL[cell][2]
    ref = timing.CellTiming(cell, "tt", 0.8e-15, "domino",
                            vector={o: allv[5] for o in outs},
                            near={o: [allv[5], allv[9]] for o in outs})
    seen = {}

    def fake(cell_, corner, load, seq, **kw):
        seen["seq"] = list(seq)
        raise timing.SimError("stop")

    monkeypatch.setattr(timing, "run_domino", fake)
    with pytest.raises(timing.SimError, match="stop"):
        timing.characterize(cell, "tt", 3e-15, netlist=tmp_path / "x.spice", c_clk=1e-15,
                            c_rated=3e-15, ref=ref, workdir=tmp_path)
    assert allv[5] in seen["seq"] and allv[9] in seen["seq"] and allv[8] in seen["seq"]
