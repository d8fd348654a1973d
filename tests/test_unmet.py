"""The unmet list (shapt/unmet.py) from docs/goals.yaml and small measured results of
tests/cases/unmet/ (every goal just met there), and from the real products."""
import json
import re
import shutil
from pathlib import Path

import pytest
import yaml

from shapt import unmet

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "unmet"


def case_goals(case: Path, entries=None) -> Path:
    """docs/goals.yaml (or entries) with every file path replaced by case/<its name>."""
    entries = entries if entries is not None else yaml.safe_load(unmet.GOALS.read_text())
    for e in entries:
        for role, p in e.get("measured", {}).get("files", {}).items():
            names = [p] if isinstance(p, str) else p
            e["measured"]["files"][role] = [str(case / Path(n).name) for n in names]
    f = case / "goals.yaml"
    f.write_text(yaml.safe_dump(entries, sort_keys=False))
    return f


@pytest.fixture
def case(tmp_path) -> Path:
    d = tmp_path / "case"
    shutil.copytree(CASE, d)
    _every_leaf_drive(d / "leaf_rated.json")
    return d


def _every_leaf_drive(f: Path):
    """Every leaf drive this code has (shapt.sim.timing.LEAVES: drives added later too) in the
    case's leaf_rated.json, the ones it does not name at its fastest entry."""
    from shapt.sim import timing
    d = json.loads(f.read_text())
    low = min(d["cells"].values(), key=lambda x: x["delay_ps"])
    for c in timing.LEAVES:
        d["cells"].setdefault(c, dict(low))
    f.write_text(json.dumps(d))


def rows(case: Path, entries=None) -> dict:
    got, text = unmet.build(case_goals(case, entries))
    return {r.goal.id: r for r in got}


def unmet_ids(rs: dict) -> set:
    return {i for i, r in rs.items() if r.goal.built and not r.met}


# ---------------------------------------------------------------- mutations of the case
def set_tree(case, tree, corner, field, value, kind="post"):
    f = case / "trees.json"
    d = json.loads(f.read_text())
    for r in d["runs"]:
        if (r["kind"], r["tree"], r["corner"]) == (kind, tree, corner):
            r[field] = value
    f.write_text(json.dumps(d))


def set_sized(case, schematic, corner, field, value):
    f = case / "tree_sized.json"
    d = json.loads(f.read_text())
    for r in d["runs"]:
        if (r["schematic"], r["corner"]) == (schematic, corner):
            r[field] = value
    f.write_text(json.dumps(d))


def set_compare(case, shapt_delay=None, shapt_energy=None):
    f = case / "compare_ci.json"
    d = json.loads(f.read_text())
    run = d["shapt"]["MIX"]["runs"]["tt"]
    if shapt_delay is not None:
        run["delay_worst_ns"] = shapt_delay
    if shapt_energy is not None:
        run["energy_fj"] = shapt_energy
    f.write_text(json.dumps(d))


def set_lef_width(case, name, w):
    f = case / f"{name}.lef"
    f.write_text(f.read_text().replace("SIZE 55.000", f"SIZE {w:.3f}").replace("SIZE 100.000", f"SIZE {w:.3f}"))


def set_inv_fo4(case, ps):
    f = case / "cells_timing.md"
    f.write_text(f.read_text().replace("| tt | 96.8 |", f"| tt | {ps} |"))


def set_mc_gg(case, n, fails):
    f = case / "mc.md"
    f.write_text(f.read_text().replace("| LEV1_CD | New_CD | GG | 1000 | 0 |", f"| LEV1_CD | New_CD | GG | {n} | {fails} |"))


def set_drive_mc(case, n, fails):
    """The case's LEV3_CD_X4 c12 row of the drives' Monte Carlo at n good samples, fails failing."""
    f = case / "mc_drives.md"
    f.write_text(f.read_text().replace("| LEV3_CD_X4 | | c12 | 50 | 0 |", f"| LEV3_CD_X4 | | c12 | {n} | {fails} |"))


def set_leaf_wire(case, wire):
    """The case's worst dynamic node (LEV1_CD nG10, 6 fF before) at ``wire`` fF now."""
    f = case / "parasitics.json"
    d = json.loads(f.read_text())
    d["cells"]["LEV1_CD"]["nets"]["nG10"]["wire"] = wire
    f.write_text(json.dumps(d))


def set_leaf_rated(case, ps):
    """The case's slowest leaf drive at its rated load (LEV3_CD c16, 156.0 ps = 2 FO4 of 78 ps) at ``ps``."""
    f = case / "leaf_rated.json"
    d = json.loads(f.read_text())
    d["cells"]["LEV3_CD"]["delay_ps"] = ps
    f.write_text(json.dumps(d))


def set_leaf_delay(case, ps):
    """The case's LEV1_CD GP delay now (500.0 ps before)."""
    f = case / "cells_timing.md"
    f.write_text(re.sub(r"\| GP \| tt \| 0\.8 fF \| 49\d\.\d \| 49\d\.\d \||\| GP \| tt \| 0\.8 fF \| 500\.0 \| 500\.0 \|",
                        f"| GP | tt | 0.8 fF | {ps} | {ps} |", f.read_text()))


def set_spine(case, ps):
    """The case's CLKBUF_X4 spine delay at tt (the worse corner once past 2 FO4 of 78 ps) at ``ps``."""
    f = case / "spine.json"
    d = json.loads(f.read_text())
    next(r for r in d["runs"] if (r["case"], r["corner"]) == ("spine", "tt"))["delay_ps"] = ps
    f.write_text(json.dumps(d))


# goal: (set it just met, set it just past: one ps / one percent / one sample)
EDGES = {
    "bk32_mix_delay_tt": (lambda c: set_tree(c, "BK32_MIX", "tt", "worst_ps", 624.0),   # 8 x 78 ps
                          lambda c: set_tree(c, "BK32_MIX", "tt", "worst_ps", 625.0)),
    "bk32_dom_delay_tt": (lambda c: set_tree(c, "BK32_DOM", "tt", "worst_ps", 780.0),
                          lambda c: set_tree(c, "BK32_DOM", "tt", "worst_ps", 781.0)),
    "bk32_mix_delay_ss": (lambda c: set_tree(c, "BK32_MIX", "ss", "worst_ps", 960.0),   # 8 x 120 ps
                          lambda c: set_tree(c, "BK32_MIX", "ss", "worst_ps", 961.0)),
    "bk32_dom_delay_ss": (lambda c: set_tree(c, "BK32_DOM", "ss", "worst_ps", 1200.0),
                          lambda c: set_tree(c, "BK32_DOM", "ss", "worst_ps", 1201.0)),
    "bk32_mix_sized_pre": (lambda c: set_sized(c, "sized", "tt", "worst_ps", 780.0),     # 10 x 78 ps
                           lambda c: set_sized(c, "sized", "tt", "worst_ps", 781.0)),
    "adder_speed": (lambda c: set_compare(c, shapt_delay=0.5),          # kit 0.8 ns / 1.6
                    lambda c: set_compare(c, shapt_delay=0.505)),
    "adder_energy": (lambda c: set_compare(c, shapt_energy=1000.0),     # kit 1000 fJ
                     lambda c: set_compare(c, shapt_energy=1010.0)),
    "bk32_mix_energy": (lambda c: set_tree(c, "BK32_MIX", "tt", "energy_fj", 3000.0),
                        lambda c: set_tree(c, "BK32_MIX", "tt", "energy_fj", 3030.0)),
    "mix_dom_delay": (lambda c: set_tree(c, "BK32_MIX", "tt", "worst_ps", 585.0),    # / 780 ps
                      lambda c: set_tree(c, "BK32_MIX", "tt", "worst_ps", 591.0)),
    "mix_dom_energy": (lambda c: set_tree(c, "BK32_MIX", "tt", "energy_fj", 2600.0),  # / 4000 fJ
                       lambda c: set_tree(c, "BK32_MIX", "tt", "energy_fj", 2626.0)),
    "mix_dom_area": (lambda c: set_lef_width(c, "BK32_MIX", 55.0),       # / 100 um, same height
                     lambda c: set_lef_width(c, "BK32_MIX", 55.55)),
    "inv_x1_fo4": (lambda c: set_inv_fo4(c, 96.8),                       # FO4x 88 ps + 10 %
                   lambda c: set_inv_fo4(c, 97.7)),
    "lev1_cd_mc": (lambda c: set_mc_gg(c, 1000, 0),
                   lambda c: set_mc_gg(c, 999, 1)),
    "leaf_drives_mc": (lambda c: set_drive_mc(c, 50, 0),
                       lambda c: set_drive_mc(c, 49, 1)),
    "leaf_delay_before": (lambda c: set_leaf_delay(c, 499.9),           # < 500.0 ps before
                          lambda c: set_leaf_delay(c, 500.0)),
    "leaf_rated_fo4": (lambda c: set_leaf_rated(c, 156.0),               # 2 x 78 ps
                       lambda c: set_leaf_rated(c, 157.0)),
    "leaf_dyn_wire": (lambda c: set_leaf_wire(c, 3.0),                  # 6 fF before x 0.5
                      lambda c: set_leaf_wire(c, 3.03)),
    "clkbuf_drive": (lambda c: set_spine(c, 156.0),                     # 2 x 78 ps
                     lambda c: set_spine(c, 157.0)),
}


def test_case_meets_every_goal_and_lists_the_unbuilt(case):
    rs = rows(case)
    assert unmet_ids(rs) == set(), {i: rs[i].measured for i in unmet_ids(rs)}
    assert {i for i, r in rs.items() if not r.goal.built} == {"leaves_pitch_matched", "tree_liberty"}
    out = case / "unmet.md"
    assert unmet.main(["--goals", str(case_goals(case)), "--out", str(out)]) == 0
    text = out.read_text()
    assert f"## Figures not yet met (0 of {len(EDGES)})" in text
    assert "| leaves_pitch_matched |" in text and "| tree_liberty |" in text


def test_every_goal_has_an_edge_case():
    goals = [g.id for g in unmet.load_goals(unmet.GOALS) if g.built]
    assert sorted(goals) == sorted(EDGES)


@pytest.mark.parametrize("gid", sorted(EDGES))
def test_just_met_leaves_the_list_just_past_stays(case, gid):
    met, past = EDGES[gid]
    out = case / "unmet.md"
    met(case)
    assert rows(case)[gid].met
    assert unmet.main(["--goals", str(case_goals(case)), "--out", str(out)]) == 0
    assert f"| {gid} |" not in out.read_text()
    past(case)
    r = rows(case)[gid]
    assert not r.met and not r.measured.startswith("not measured")
    assert unmet.main(["--goals", str(case_goals(case)), "--out", str(out)]) == 0
    assert f"| {gid} |" in out.read_text()


def test_unmeetable_goal_keeps_its_row(case):
    entries = yaml.safe_load(unmet.GOALS.read_text())
    goal = next(e for e in entries if e["id"] == "bk32_mix_energy")
    goal["goal"]["value"] = -1.0                # no energy is below it
    rs = rows(case, entries)
    assert unmet_ids(rs) == {"bk32_mix_energy"}
    assert rs["bk32_mix_energy"].measured.startswith("2.6 pJ")


def test_missing_measurement_is_not_measured(case):
    (case / "trees.json").unlink()
    rs = rows(case)
    tree_goals = {i for i, r in rs.items() if r.goal.built and "trees" in r.goal.files}
    assert len(tree_goals) == 7
    assert unmet_ids(rs) == tree_goals
    for i in tree_goals:
        assert rs[i].measured == f"not measured: {case / 'trees.json'} missing"


@pytest.mark.parametrize("field,value,why", [("worst_ps", float("nan"), "worst carry is nan"),
                                             ("ok", False, "failed its check")])
def test_unusable_figure_is_not_measured(case, field, value, why):
    set_tree(case, "BK32_DOM", "tt", field, value)
    rs = rows(case)
    assert why in rs["bk32_dom_delay_tt"].measured and not rs["bk32_dom_delay_tt"].met


def test_fo4_missing_keeps_fo4_rows(case):
    (case / "fo4.json").unlink()
    assert unmet_ids(rows(case)) == {"bk32_mix_delay_tt", "bk32_dom_delay_tt", "bk32_mix_delay_ss",
                                     "bk32_dom_delay_ss", "inv_x1_fo4", "leaf_rated_fo4",
                                     "bk32_mix_sized_pre", "clkbuf_drive"}


def test_leaf_rated_needs_every_leaf_drive(case):
    f = case / "leaf_rated.json"
    d = json.loads(f.read_text())
    del d["cells"]["LEV2_DOM"]
    f.write_text(json.dumps(d))
    r = rows(case)["leaf_rated_fo4"]
    assert not r.met and r.measured.startswith("not measured: no LEV2_DOM in")


def test_leaf_rated_other_corner_is_not_measured(case):
    f = case / "leaf_rated.json"
    d = json.loads(f.read_text())
    d["corner"] = "ss"
    f.write_text(json.dumps(d))
    r = rows(case)["leaf_rated_fo4"]
    assert not r.met and "not tt" in r.measured


def test_mc_with_fewer_samples_is_not_measured(case):
    set_mc_gg(case, 998, 1)
    r = rows(case)["lev1_cd_mc"]
    assert r.measured.startswith("not measured: fewer than 1000 samples")


def test_unbuilt_items_always_stay(case):
    entries = [{"id": "x", "figure": "a row cell", "built": False}]
    rs = rows(case, entries)
    assert not rs["x"].met and rs["x"].measured == "not built"
    text = unmet.markdown(list(rs.values()), case / "goals.yaml")
    assert "## Not built (1)" in text and "| x | a row cell |" in text


@pytest.mark.parametrize("damage,named", [
    (lambda e: e[0]["measured"].__setitem__("reader", "tree_worst_ns"), "unknown reader 'tree_worst_ns'"),
    (lambda e: e[0]["goal"].__setitem__("kind", "<<"), "unknown kind '<<'"),
    (lambda e: e[0]["measured"]["files"].pop("fo4"), "reads files {trees, fo4}"),
    (lambda e: e[0]["measured"]["args"].__setitem__("corners", "tt"), "unexpected keyword argument 'corners'"),
    (lambda e: e[0]["goal"].__setitem__("value", "eight"), "value 'eight' is not a number"),
    (lambda e: e.append(dict(e[0])), "id 'bk32_mix_delay_tt' twice"),
])
def test_bad_goals_file_one_line_error_and_no_list(case, capsys, damage, named):
    entries = yaml.safe_load(unmet.GOALS.read_text())
    damage(entries)
    goals = case_goals(case, entries)
    out = case / "unmet.md"
    out.write_text("the previous list\n")
    assert unmet.main(["--goals", str(goals), "--out", str(out)]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and named in err and "bk32_mix_delay_tt" in err
    assert out.read_text() == "the previous list\n"
    assert sorted(p.name for p in case.iterdir() if p.name.startswith(".unmet")) == []


def test_missing_goals_file(case, capsys):
    out = case / "unmet.md"
    assert unmet.main(["--goals", str(case / "nogoals.yaml"), "--out", str(out)]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "nogoals.yaml not found" in err
    assert not out.exists()


def test_failed_write_leaves_the_old_list(case, monkeypatch):
    out = case / "unmet.md"
    out.write_text("the previous list\n")

    def boom(src, dst):
        raise OSError("disk full")
    monkeypatch.setattr(unmet.os, "replace", boom)
    with pytest.raises(OSError):
        unmet.main(["--goals", str(case_goals(case)), "--out", str(out)])
    assert out.read_text() == "the previous list\n"
    assert [p.name for p in case.iterdir() if p.name.startswith(".unmet")] == []


def test_real_list_from_real_products(tmp_path):
    """docs/goals.yaml on whatever products exist: it writes, and a goal whose files are
    all missing is 'not measured'."""
    out = tmp_path / "unmet.md"
    assert unmet.main(["--out", str(out)]) == 0
    text = out.read_text()
    goals = unmet.load_goals(unmet.GOALS)
    rs = {r.goal.id: r for r in (unmet.judge(g) for g in goals)}
    for g in goals:
        if not g.built:
            assert f"| {g.id} |" in text
            continue
        if all(not (ROOT / p).is_file() for paths in g.files.values() for p in paths):
            assert rs[g.id].measured.endswith("missing") and not rs[g.id].met
        assert (f"| {g.id} |" in text) == (not rs[g.id].met)


def reads_a_committed_report(goal) -> bool:
    """Some file the goal reads is only a committed report (reports/), which CI does not
    rebuild (e.g. the 1000-sample leaf Monte Carlo)."""
    return any(all(Path(unmet._rel(p)).parts[:1] == ("reports",) for p in ps)
               for ps in (goal.files or {}).values())


def test_committed_list_is_this_runs():
    """reports/unmet.md (`make unmet`) lists the same goals as this run's products give:
    in CI every product exists, so every goal read from them is measured here (a goal read
    from a committed report may be "not measured" -- e.g. fewer Monte Carlo samples than it
    asks -- and then stays in the list like any unmet goal)."""
    import re
    rows, _ = unmet.build(unmet.GOALS)
    assert [r.goal.id for r in rows
            if r.measured.startswith("not measured") and not reads_a_committed_report(r.goal)] == []
    committed = set(re.findall(r"^\| (\w+) \|", (ROOT / "reports/unmet.md").read_text(), re.M)) - {"id"}
    assert committed == {r.goal.id for r in rows if not r.met}
