"""The unmet list (shapt/unmet.py) from docs/goals.yaml and small measured results of
tests/cases/unmet/ (every goal just met there), and from the real products; every goal
names a section of the specification (docs/spec.md)."""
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
    entries = entries if entries is not None else yaml.load(unmet.GOALS.read_text(), Loader=yaml.CSafeLoader)
    for e in entries:
        for role, p in e.get("measured", {}).get("files", {}).items():
            names = [p] if isinstance(p, str) else p
            e["measured"]["files"][role] = [str(case / Path(n).name) for n in names]
    f = case / "goals.yaml"
    f.write_text(yaml.dump(entries, Dumper=yaml.CSafeDumper, sort_keys=False))   # libyaml: the same text
    return f


@pytest.fixture
def case(tmp_path) -> Path:
    d = tmp_path / "case"
    shutil.copytree(CASE, d)
    _every_leaf_drive(d / "leaf_rated.json")
    _drive_schematics(d / "cells")
    return d


def _merged(cdl: str) -> str:
    """A drive's netlist as a schematic draws it: the parallel fingers of one device (same
    nets, model and length) one line with their total width."""
    keep, widths = [], {}
    for ln in cdl.splitlines():
        t = ln.split()
        if ln[:1] in ("M", "m"):
            key = tuple(t[1:6]) + tuple(x for x in t[6:] if not x.startswith("w="))
            if key not in widths:
                keep.append(key)
                widths[key] = 0.0
            widths[key] += float(next(x for x in t if x.startswith("w="))[2:-1])
        elif not (ln.upper().startswith(".ENDS")):
            keep.append(ln)
    out = [ln if isinstance(ln, str) else f"M{i} " + " ".join(ln[:5]) + f" w={widths[ln]:.2f}u " + " ".join(ln[5:])
           for i, ln in enumerate(keep)]
    return "\n".join(out + [".ENDS"]) + "\n"


def _drive_schematics(d: Path):
    """Every sized drive's CDL in d as a schematic whose devices are not the Spec's fingers."""
    from shapt import sizing
    d.mkdir(exist_ok=True)
    for c in sizing.sized_cells():
        text = _merged(sizing.sized_cdl(c))
        assert unmet._devices(text) != unmet._devices(sizing.sized_cdl(c)), c
        (d / f"{c}.cdl").write_text(text)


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


def set_macro(case, name, leaf_x=None, reach=None):
    f = case / f"{name}.json"
    d = json.loads(f.read_text())
    if leaf_x:
        next(lf for lf in d["leaves"] if lf["inst"] == leaf_x[0])["x_um"] = leaf_x[1]
    if reach is not None:
        d["tie_reach"]["um"] = reach
    f.write_text(json.dumps(d))


def test_a_macro_past_lu_a_is_off_the_pitch(case):
    """The same figure's other term: a macro whose farthest point is one grid step past LU_a."""
    set_macro(case, "HC32_DOM", reach=20.005)
    r = rows(case)["leaves_pitch_matched"]
    assert not r.met and "from a tie" in r.measured


@pytest.mark.parametrize("key", ["leaves", "tie_reach", "core_um"])
def test_a_macro_summary_without_a_field_is_not_measured(case, key):
    f = case / "BK64_MIX.json"
    d = json.loads(f.read_text())
    del d[key]
    f.write_text(json.dumps(d))
    r = rows(case)["leaves_pitch_matched"]
    assert not r.met and r.measured.startswith("not measured")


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


def set_mc_rows(case, name, cell, n):
    """Every row of cell in the case's Monte Carlo report ``name`` at n good samples."""
    f = case / name
    f.write_text(re.sub(rf"^(\| {cell} \|(?: [^|]* \|){{1,2}}) \d+ \| 0 \|", rf"\1 {n} | 0 |",
                        f.read_text(), flags=re.M))


def set_energy_w(case, cell, value):
    """The case's energy mu+3sigma of cell in mc.md."""
    f = case / "mc.md"
    f.write_text(re.sub(rf"^(\| {cell} \| [^|]* \| 1000 \| 0 \| [\d.]+ \| [\d.]+ \|) [^|]+ \|",
                        rf"\1 {value} |", f.read_text(), flags=re.M))


def drop_regen_pin(case, name, cell, pin):
    """Pin ``pin`` of ``cell`` left out of the case's regenerated Liberty ``name``."""
    f = next((case / "regen").glob(f"**/{name}"))
    text = f.read_text()
    from shapt.views import rowcheck
    c0 = text.index(f"cell ({cell})")
    p = text.index(f"pin ({pin})", c0)
    a, b = rowcheck._block(text, p)
    f.write_text(text[:p] + text[b:])


def spec_cdl(case, cell):
    """The case's CDL of a sized drive replaced by the one shapt.sizing writes from its Spec."""
    from shapt import sizing
    (case / "cells" / f"{cell}.cdl").write_text(sizing.sized_cdl(cell))


def set_noise(case, tree, corner, v):
    set_tree(case, tree, corner, "noise_v", v)


ROW_SHAPT = "shapt_row_typ_1p20V_25C.lib"        # the case's made-up Liberty files (row_* goals)
ROW_KIT = "sg13g2_stdcell_typ_1p20V_25C.lib"


def set_row(case, name, old, new):
    """Every ``old`` in the case's Liberty file ``name`` replaced by ``new``."""
    f = case / name
    text = f.read_text()
    assert old in text, (name, old)
    f.write_text(text.replace(old, new))


def set_kit_cell_delay(case, cell, d):
    """Every delay table of one kit cell of the case at ``d`` ns (its transitions unchanged)."""
    f = case / ROW_KIT
    text = f.read_text()
    a = text.index(f"cell ({cell})")
    b = text.index("\n  cell (", a + 1) if "\n  cell (" in text[a + 1:] else len(text)
    block = re.sub(r'values \("(0\.\d+), \1", "\1, \1"\)',
                   lambda m: m.group(0) if m.group(1) == "0.04" else f'values ("{d:g}, {d:g}", "{d:g}, {d:g}")',
                   text[a:b])
    f.write_text(text[:a] + block + text[b:])


def set_ci_time(case, seconds, nproc=2, run="run.json", end="run_end.json"):
    """A timed run's machine (its start file) and end: .ci/run's, or `make reports`' own."""
    f = case / run
    d = json.loads(f.read_text())
    d["nproc"] = nproc
    f.write_text(json.dumps(d))
    (case / end).write_text(json.dumps({"end_epoch": d["start_epoch"] + seconds}))


def set_reports_time(case, seconds, nproc=8):
    set_ci_time(case, seconds, nproc, "reports_run.json", "reports_end.json")


def set_gcd(case, variant, figure, value, corner="typ"):
    """A figure of the case's gcd result (result.json: both blocks 3000 um2, 2.3 ns at every
    corner, 1.5 mW at typ)."""
    f = case / "result.json"
    d = json.loads(f.read_text())
    v = d["variants"][variant]
    if figure == "area":
        v["area"]["std_cell_um2"] = value
    elif figure == "period":
        v["sta"][corner]["achieved_period_ns"] = value
    elif figure == "power":
        v["sta"][corner]["power_w"]["total"] = value
    else:
        v[figure] = value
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
    "mc_full_samples": (lambda c: set_mc_rows(c, "mc.md", "LEV3_CD_X4", 1000),
                        lambda c: set_mc_rows(c, "mc.md", "LEV3_CD_X4", 999)),
    "mc_ci_samples": (lambda c: set_mc_rows(c, "mc_ci.md", "LEV2_DOM_X4", 50),
                      lambda c: set_mc_rows(c, "mc_ci.md", "LEV2_DOM_X4", 49)),
    "mc_energy_w": (lambda c: set_energy_w(c, "LEV3_DOM", 43.0),
                    lambda c: set_energy_w(c, "LEV3_DOM", "-")),
    "liberty_ci_whole": (lambda c: None,                                # every (cell, input, corner)
                         lambda c: drop_regen_pin(c, "shapt_row_fast_1p32V_m40C.lib", "XOR2_X1", "B")),
    "drive_cdl_by_hand": (lambda c: None,                               # no drive's CDL is its Spec's
                          lambda c: spec_cdl(c, "LEV2_DOM_X4")),
    "tree_noise": (lambda c: set_noise(c, "BK32_MIX", "tt", 0.12),      # 0.1 x 1.2 V
                   lambda c: set_noise(c, "BK32_MIX", "tt", 0.1212)),
    "gcd_area": (lambda c: set_gcd(c, "shapt", "area", 3000.0),          # the kit's 3000 um2
                 lambda c: set_gcd(c, "shapt", "area", 3000.3)),
    "gcd_period": (lambda c: set_gcd(c, "shapt", "period", 2.3, "slow"),   # the kit's 2.3 ns
                   lambda c: set_gcd(c, "shapt", "period", 2.3001, "slow")),
    "gcd_power": (lambda c: set_gcd(c, "shapt", "power", 1.5e-3),         # the kit's 1.5 mW
                  lambda c: set_gcd(c, "shapt", "power", 1.50015e-3)),
    # the row cells against the kit (the case: XOR2_X1 0.10 ns / 12 um2 against xor2_1 0.10 ns /
    # 10 um2; FA_X1 0.15 ns / 57.6 um2 against ABC's six cells, 0.15 ns / 48 um2)
    "row_xor2_delay": (lambda c: None,
                       lambda c: set_row(c, ROW_SHAPT, '"0.1, 0.1"', '"0.1001, 0.1001"')),
    "row_xor2_area": (lambda c: None,
                      lambda c: set_row(c, ROW_SHAPT, "area : 12;", "area : 12.01;")),
    "row_fa_delay": (lambda c: None,
                     lambda c: set_row(c, ROW_SHAPT, '"0.15, 0.15"', '"0.1502, 0.1502"')),
    "row_fa_area": (lambda c: None,
                    lambda c: set_row(c, ROW_SHAPT, "area : 57.6;", "area : 57.65;")),
    # every leaf on the pitch, each macro's farthest point LU_a (20 um) from a tie; then one
    # leaf a grid step off the pitch, or one macro's farthest point a grid step past LU_a
    "leaves_pitch_matched": (lambda c: None,
                             lambda c: set_macro(c, "BK32_MIX", leaf_x=("L3_lo", 41.285))),
    "ci_time": (lambda c: set_ci_time(c, 3600, nproc=8),                # 60 min on any machine
                lambda c: set_ci_time(c, 3606, nproc=8)),
    "ci_time_2core": (lambda c: set_ci_time(c, 3600),                   # 60 min on 2 cores
                      lambda c: set_ci_time(c, 3606)),
    "ci_time_8core": (lambda c: set_ci_time(c, 1200, nproc=8),          # 20 min on 8 cores
                      lambda c: set_ci_time(c, 1206, nproc=8)),
    "reports_time": (lambda c: set_reports_time(c, 5400),               # make reports: 90 min on 8 cores
                     lambda c: set_reports_time(c, 5406)),
}
# a case is one CI run on one machine (2 cores): the time goals of another machine are
# measured only by their edge cases
OTHER_MACHINE = {"ci_time_8core"}
UNBUILT = {"tree_liberty",
           "liberty_signoff", "liberty_independent_bench", "lvs_size_port_faults",
           "block_constraints", "fault_opens", "checks_fail_closed", "one_solver_setting", "gates_just_past",
           "minmax_both_orders", "independent_bench"}


def test_case_meets_every_goal_and_lists_the_unbuilt(case):
    rs = rows(case)
    assert unmet_ids(rs) == OTHER_MACHINE, {i: rs[i].measured for i in unmet_ids(rs)}
    assert all(rs[i].measured.startswith("not measured: this run had 2 cores") for i in OTHER_MACHINE)
    assert {i for i, r in rs.items() if not r.goal.built} == UNBUILT
    out = case / "unmet.md"
    assert unmet.main(["--goals", str(case_goals(case)), "--out", str(out)]) == 0
    text = out.read_text()
    assert f"## Figures not yet met ({len(OTHER_MACHINE)} of {len(EDGES)})" in text
    assert all(f"| {i} | {rs[i].goal.spec} |" in text for i in UNBUILT)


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
    assert unmet_ids(rs) == {"bk32_mix_energy"} | OTHER_MACHINE
    assert rs["bk32_mix_energy"].measured.startswith("2.6 pJ")


def test_missing_measurement_is_not_measured(case):
    (case / "trees.json").unlink()
    rs = rows(case)
    tree_goals = {i for i, r in rs.items() if r.goal.built and "trees" in r.goal.files}
    assert len(tree_goals) == 8
    assert unmet_ids(rs) == tree_goals | OTHER_MACHINE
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
                                     "bk32_mix_sized_pre", "clkbuf_drive"} | OTHER_MACHINE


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
    entries = [{"id": "x", "spec": "§2.6", "figure": "a row cell", "built": False}]
    rs = rows(case, entries)
    assert not rs["x"].met and rs["x"].measured == "not built"
    text = unmet.markdown(list(rs.values()), case / "goals.yaml")
    assert "## Not built (1)" in text and "| x | §2.6 | a row cell |" in text


@pytest.mark.parametrize("damage,named", [
    (lambda e: e[0]["measured"].__setitem__("reader", "tree_worst_ns"), "unknown reader 'tree_worst_ns'"),
    (lambda e: e[0]["goal"].__setitem__("kind", "<<"), "unknown kind '<<'"),
    (lambda e: e[0]["measured"]["files"].pop("fo4"), "reads files {trees, fo4}"),
    (lambda e: e[0]["measured"]["args"].__setitem__("corners", "tt"), "unexpected keyword argument 'corners'"),
    (lambda e: e[0]["goal"].__setitem__("value", "eight"), "value 'eight' is not a number"),
    (lambda e: e.append(dict(e[0])), "id 'bk32_mix_delay_tt' twice"),
    (lambda e: e[0].pop("spec"), "needs spec: the section of docs/spec.md"),
    (lambda e: e[0].__setitem__("spec", "§42.1"), "spec §42.1 is not a section of docs/spec.md"),
    (lambda e: e[0].__setitem__("spec", "3.3"), "needs spec: the section of docs/spec.md"),
    (lambda e: e[0].__setitem__("when", "later"), "unknown when 'later'"),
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
        if all(not (ROOT / p).exists() for paths in g.files.values() for p in paths):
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
    asks -- and then stays in the list like any unmet goal).  A goal read at the end of the
    CI run (when: end: its wall time, the tests' own Monte Carlo and Liberty regeneration) is
    judged by `make unmet-ci` after the tests and is left out of this comparison."""
    import re
    rows, _ = unmet.build(unmet.GOALS)
    now = [r for r in rows if not r.goal.at_end]
    assert [r.goal.id for r in now
            if r.measured.startswith("not measured") and not reads_a_committed_report(r.goal)] == []
    committed = set(re.findall(r"^\| (\w+) \|", (ROOT / "reports/unmet.md").read_text(), re.M)) - {"id"}
    at_end = {r.goal.id for r in rows if r.goal.at_end}
    assert committed - at_end == {r.goal.id for r in now if not r.met}


def test_every_goal_cites_a_section_of_the_specification():
    sections = unmet.spec_sections()
    assert {"§1", "§9", "§3.3", "§9.2"} <= sections
    goals = unmet.load_goals(unmet.GOALS)
    assert all(g.spec in sections for g in goals)
    text = unmet.GOALS.read_text()
    assert not re.search(r"\b(issue \d+|the brief)\b", text, re.I)


def test_spec_sections_need_the_file(tmp_path):
    assert unmet.spec_sections(tmp_path / "nospec.md") == set()
    with pytest.raises(unmet.GoalsError, match="nospec.md: missing or without sections"):
        unmet.load_goals(unmet.GOALS, tmp_path / "nospec.md")


def test_ci_time_other_machine_is_not_measured_for_two_cores(case):
    set_ci_time(case, 600, nproc=8)
    rs = rows(case)
    assert rs["ci_time"].met
    assert rs["ci_time_2core"].measured.startswith("not measured: this run had 8 cores")


def test_liberty_regen_needs_one_file_a_corner(case):
    f = case / "regen" / "ss" / "shapt_row_slow_1p08V_125C.lib"
    (case / "regen" / "tt" / f.name).write_text(f.read_text())
    assert "2 regenerations of shapt_row_slow_1p08V_125C.lib" in rows(case)["liberty_ci_whole"].measured


def test_mc_counts_an_absent_drive_as_none(case):
    f = case / "mc_ci.md"
    f.write_text("\n".join(l for l in f.read_text().splitlines() if "| LEV1_CD_X4 |" not in l) + "\n")
    r = rows(case)["mc_ci_samples"]
    assert not r.met and r.measured.startswith("0 samples") and "not in the report: LEV1_CD_X4" in r.measured


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
@pytest.mark.parametrize("variant,value", [("shapt", 2.3001), ("kit", 2.2999)])
def test_gcd_period_one_corner_alone_past(case, corner, variant, value):
    """gcd_period judges every corner: one corner alone just past (the SHAPT block slower, or
    the kit's faster) keeps the row, and names that corner."""
    set_gcd(case, variant, "period", value, corner)
    r = rows(case)["gcd_period"]
    assert not r.met and r.measured.startswith("1 (") and f"({corner}:" in r.measured


@pytest.mark.parametrize("first,second", [("typ", "fast"), ("fast", "typ")])
def test_gcd_period_worst_corner_both_orders(case, first, second):
    """The worst corner is the one with the larger ratio, whichever corner holds it."""
    set_gcd(case, "shapt", "period", 2.53, first)        # 1.1
    set_gcd(case, "shapt", "period", 2.07, second)       # 0.9
    r = rows(case)["gcd_period"]
    assert r.measured.startswith("1.1 ") and f"({first}:" in r.measured and not r.met


@pytest.mark.parametrize("gid", ["gcd_area", "gcd_period", "gcd_power"])
@pytest.mark.parametrize("variant,field,value,why", [
    ("shapt", "drc", {"errors": 1}, "shapt: DRC 1 errors"),
    ("kit", "lvs", {"match": False}, "kit: LVS does not match"),
])
def test_gcd_failing_block_is_not_measured(case, gid, variant, field, value, why):
    set_gcd(case, variant, field, value)
    r = rows(case)[gid]
    assert not r.met and r.measured.startswith("not measured") and why in r.measured


def test_gcd_garbled_result_is_not_measured(case):
    (case / "result.json").write_text('{"variants": ')
    rs = rows(case)
    for gid in ("gcd_area", "gcd_period", "gcd_power"):
        assert rs[gid].measured.startswith("not measured") and "unreadable" in rs[gid].measured
    (case / "result.json").unlink()
    assert rows(case)["gcd_area"].measured.endswith("result.json missing")


# ---------------------------------------------------------------- the row cells against the kit
# the other side of each row_* limit: the kit's figure moved (just inside: the kit a step
# slower or larger, just past: a step faster or smaller)
KIT_EDGES = {
    "row_xor2_delay": (lambda c: set_kit_cell_delay(c, "sg13g2_xor2_1", 0.1001),
                       lambda c: set_kit_cell_delay(c, "sg13g2_xor2_1", 0.0999)),
    "row_xor2_area": (lambda c: set_row(c, ROW_KIT, "area : 10;", "area : 10.01;"),
                      lambda c: set_row(c, ROW_KIT, "area : 10;", "area : 9.99;")),
    # ABC's S path is inv or nor2, (nor2,) a22oi: a22oi alone moves every path through it
    "row_fa_delay": (lambda c: set_kit_cell_delay(c, "sg13g2_a22oi_1", 0.0502),
                     lambda c: set_kit_cell_delay(c, "sg13g2_a22oi_1", 0.0498)),
    "row_fa_area": (lambda c: set_row(c, ROW_KIT, "area : 11;", "area : 11.05;"),
                    lambda c: set_row(c, ROW_KIT, "area : 11;", "area : 10.95;")),
}


@pytest.mark.parametrize("gid", sorted(KIT_EDGES))
@pytest.mark.parametrize("side", ["inside", "past"])
def test_row_vs_kit_edges_on_the_kit_side(case, gid, side):
    inside, past = KIT_EDGES[gid]
    (inside if side == "inside" else past)(case)
    r = rows(case)[gid]
    assert not r.measured.startswith("not measured"), r.measured
    assert r.met == (side == "inside"), r.measured


def test_row_vs_kit_reads_the_best_equivalent(case):
    """The case's FA is judged against ABC's composition (the fastest); made slower than the
    XOR compositions (every kit cell but the XORs at 0.07 ns: ABC 0.21 ns; xor2_nand, xor2_mux
    and xnor2_mux 0.20 ns, areas 40, 32, 32), it is judged against the smallest of those tied,
    the first in order: xor2_mux, area 10 + 10 + 12 = 32."""
    for c in ("sg13g2_inv_1", "sg13g2_nor2_1", "sg13g2_a21oi_1", "sg13g2_nand3_1", "sg13g2_a22oi_1"):
        set_kit_cell_delay(case, c, 0.07)
    rs = rows(case)
    assert "'xor2_mux' 200.0 ps" in rs["row_fa_delay"].measured and rs["row_fa_delay"].met
    assert "'xor2_mux' 32 um2" in rs["row_fa_area"].measured and not rs["row_fa_area"].met


@pytest.mark.parametrize("name", [ROW_SHAPT, ROW_KIT])
@pytest.mark.parametrize("damage", ["missing", "truncated", "not a number", "no cell"])
def test_row_vs_kit_missing_or_garbled_liberty_is_not_measured(case, name, damage):
    f = case / name
    text = f.read_text()
    if damage == "missing":
        f.unlink()
    elif damage == "truncated":
        f.write_text(text[:len(text) // 2])
    elif damage == "not a number":
        f.write_text(text.replace("area : ", "area : x", 1).replace('"0.1, 0.1"', '"0.1, 0.1q"'))
    else:
        cell = "XOR2_X1" if name == ROW_SHAPT else "sg13g2_xor2_1"
        f.write_text(text.replace(f"cell ({cell})", "cell (OTHER)"))
    rs = rows(case)
    for gid in ("row_xor2_delay", "row_xor2_area", "row_fa_delay", "row_fa_area"):
        assert not rs[gid].met and rs[gid].measured.startswith("not measured"), (gid, rs[gid].measured)
