"""The unmet list: every goal of docs/goals.yaml not yet met, every item of the specification
(docs/spec.md) not built.

    python3 -m shapt.unmet [--goals docs/goals.yaml] [--out reports/unmet.md]

Each goal names the section of the specification it comes from (docs/spec.md, ``spec:
"§n.m"``), a reader below (READERS) and the files it reads (paths relative to the
repository; a list = the first that exists).  A reader returns the measured figure or
raises NotMeasured; it never simulates.  A goal leaves the list only when its figure is
read and meets the goal; a missing file or figure keeps the row as "not measured".  Items
with ``built: false`` always stay.  A goal with ``when: end`` is read from what the whole CI
run writes, tests included (.ci/run's own record, the tests' Monte Carlo and Liberty
regenerations): `make unmet-ci` at the end of .ci/run judges it, and before the run has
written it the row stays as "not measured".  A bad goals file (unknown reader, kind, role or
argument; missing file) stops with one line naming it and writes nothing; the list is
written to a temporary file and renamed, never left half written.
"""
from __future__ import annotations

import argparse
import inspect
import json
import math
import operator
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[1]
GOALS = ROOT / "docs" / "goals.yaml"
SPEC = ROOT / "docs" / "spec.md"
REPORT = ROOT / "reports" / "unmet.md"
KINDS = {"<=": operator.le, ">=": operator.ge, "<": operator.lt}
TREE_KIND = "post"                      # extracted runs of `make trees`
FO4_HEADING = "INV_X1 in the FO4 chain (a property of the cell, not the unit)"  # timing.py write_report


class GoalsError(Exception):
    """The goals file cannot be read as goals (one line, names the entry)."""


class NotMeasured(Exception):
    """The figure is not in the files (the reason, one line)."""


@dataclass
class Measured:
    value: float
    detail: str = ""        # how it was formed, e.g. "631 ps / 78.0 ps"


# ---------------------------------------------------------------- small readers
READERS: dict[str, tuple[tuple[str, ...], callable]] = {}


def reader(*roles: str):
    """Register fn as a reader of the files named by roles."""
    def reg(fn):
        READERS[fn.__name__] = (roles, fn)
        return fn
    return reg


def _ps(x: float) -> str:
    return f"{x:.1f} ps"


def _json(path: Path) -> dict:
    if not path.is_file():
        raise NotMeasured(f"{_rel(path)} missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise NotMeasured(f"{_rel(path)} unreadable ({e.msg}, line {e.lineno})") from None


def _text(path: Path) -> str:
    if not path.is_file():
        raise NotMeasured(f"{_rel(path)} missing")
    return path.read_text()


def _number(x, what: str) -> float:
    if not isinstance(x, (int, float)) or isinstance(x, bool) or not math.isfinite(x):
        raise NotMeasured(f"{what} is {x!r}")
    return float(x)


def tree_run(path: Path, tree: str, corner: str) -> dict:
    """The extracted run of tree at corner in trees.json; a run that failed its check
    (carries != reference adder) has no figure."""
    runs = [r for r in _json(path).get("runs", [])
            if r.get("kind") == TREE_KIND and r.get("tree") == tree and r.get("corner") == corner]
    if not runs:
        raise NotMeasured(f"no {TREE_KIND} {tree} {corner} run in {_rel(path)}")
    if not runs[0].get("ok"):
        raise NotMeasured(f"the {TREE_KIND} {tree} {corner} run failed its check ({_rel(path)})")
    return runs[0]


def fo4_ps(path: Path, corner: str, key: str = "fo4_ps") -> float:
    """The kit inverter's FO4 (key fo4_ps) or its extracted FO4 (fo4x_ps) at corner."""
    return _number(_json(path).get(corner, {}).get(key), f"{key} at {corner} in {_rel(path)}")


@reader("trees", "fo4")
def tree_worst_fo4(files, tree: str, corner: str) -> Measured:
    w = _number(tree_run(files["trees"], tree, corner).get("worst_ps"), f"{tree} {corner} worst carry")
    f = fo4_ps(files["fo4"], corner)
    return Measured(w / f, f"{_ps(w)} / FO4 {_ps(f)}")


@reader("sized", "fo4")
def sized_tree_fo4(files, schematic: str, corner: str) -> Measured:
    """The worst carry of a run of shapt/sim/tree_sized.py (schematic 'sized' or 'x1') at
    corner, in FO4; a run whose carries differ from the reference adder has no figure."""
    runs = [r for r in _json(files["sized"]).get("runs", [])
            if r.get("schematic") == schematic and r.get("corner") == corner]
    if not runs:
        raise NotMeasured(f"no {schematic} {corner} run in {_rel(files['sized'])}")
    if not runs[0].get("ok"):
        raise NotMeasured(f"the {schematic} {corner} run failed its check ({_rel(files['sized'])})")
    w = _number(runs[0].get("worst_ps"), f"{schematic} {corner} worst carry")
    f = fo4_ps(files["fo4"], corner)
    return Measured(w / f, f"{_ps(w)} ({runs[0].get('worst_carry', '?')}) / FO4 {_ps(f)}")


@reader("trees")
def tree_energy_pj(files, tree: str, corner: str) -> Measured:
    e = _number(tree_run(files["trees"], tree, corner).get("energy_fj"), f"{tree} {corner} energy")
    return Measured(e / 1000, f"{e:.0f} fJ")


@reader("trees")
def tree_ratio(files, field: str, num: str, den: str, corner: str) -> Measured:
    a = _number(tree_run(files["trees"], num, corner).get(field), f"{num} {corner} {field}")
    b = _number(tree_run(files["trees"], den, corner).get(field), f"{den} {corner} {field}")
    return Measured(a / b, f"{a:g} / {b:g} ({field})")


def lef_area(path: Path) -> tuple[float, float]:
    m = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", _text(path), re.M)
    if not m:
        raise NotMeasured(f"no SIZE in {_rel(path)}")
    return float(m.group(1)), float(m.group(2))


@reader("num", "den")
def lef_area_ratio(files) -> Measured:
    (wa, ha), (wb, hb) = lef_area(files["num"]), lef_area(files["den"])
    return Measured(wa * ha / (wb * hb), f"{wa:g} x {ha:g} / {wb:g} x {hb:g} um")


def adder_runs(path: Path, variant: str, corner: str) -> tuple[dict, dict]:
    """(the SHAPT adder's run, the kit TIGHT adder of the shared block) from compare_ci.json
    (shapt/compare/run.py)."""
    res = _json(path)
    run = res.get("shapt", {}).get(variant, {}).get("runs", {}).get(corner)
    if not run:
        raise NotMeasured(f"no SHAPT {variant} {corner} run in {_rel(path)}")
    if not run.get("ok"):
        raise NotMeasured(f"the SHAPT {variant} {corner} run failed its check ({_rel(path)})")
    kit = res.get("kit_block")
    if not kit:
        raise NotMeasured(f"no kit TIGHT adder (kit_block) in {_rel(path)}")
    return run, kit


@reader("compare")
def adder_speedup(files, variant: str, corner: str) -> Measured:
    """kit TIGHT delay (STA) / SHAPT delay (ngspice, the worst over the simulated vectors)."""
    run, kit = adder_runs(files["compare"], variant, corner)
    s = max(_number(run.get("delay_critical_ns"), "SHAPT critical delay"),
            _number(run.get("delay_worst_ns"), "SHAPT worst delay"))
    k = _number(kit.get("sta", {}).get(corner, {}).get("delay_ns"), f"kit TIGHT {corner} delay")
    return Measured(k / s, f"kit {k * 1000:.0f} ps / SHAPT {s * 1000:.0f} ps")


@reader("compare")
def adder_energy_ratio(files, variant: str, corner: str) -> Measured:
    run, kit = adder_runs(files["compare"], variant, corner)
    s = _number(run.get("energy_fj"), "SHAPT energy")
    k = _number(kit.get("energy", {}).get(corner, {}).get("energy_fj"), f"kit TIGHT {corner} energy")
    return Measured(s / k, f"SHAPT {s:.0f} fJ / kit {k:.0f} fJ")


def gcd_variants(path: Path) -> tuple[dict, dict]:
    """(the kit-only gcd, the SHAPT gcd) of one `make gcd` run (out/gcd/result.json,
    shapt/gcdblock.py); a run whose blocks fail their checks (DRC, LVS, a figure missing)
    has no figure."""
    from shapt import gcdblock
    res = _json(path)
    bad = gcdblock.verdict(res)
    if bad:
        raise NotMeasured(f"{_rel(path)}: {bad[0]}")
    return res["variants"]["kit"], res["variants"]["shapt"]


@reader("gcd")
def gcd_area_ratio(files) -> Measured:
    """SHAPT gcd standard-cell area / the kit-only gcd's (fillers and TAPs not counted)."""
    kit, sh = gcd_variants(files["gcd"])
    a = _number(sh["area"]["std_cell_um2"], "SHAPT gcd area")
    b = _number(kit["area"]["std_cell_um2"], "kit gcd area")
    return Measured(a / b, f"SHAPT {a:.1f} um2 / kit {b:.1f} um2")


@reader("gcd")
def gcd_period_ratio(files, corners: list[str]) -> Measured:
    """The worst over corners of SHAPT gcd achieved period / the kit-only gcd's (OpenSTA,
    routed parasitics; period - worst setup slack)."""
    kit, sh = gcd_variants(files["gcd"])
    if not corners:
        raise NotMeasured("no corner named")
    p = {(v, c): _number(d.get("sta", {}).get(c, {}).get("achieved_period_ns"), f"{v} gcd period at {c}")
         for v, d in (("SHAPT", sh), ("kit", kit)) for c in corners}
    r = {c: p["SHAPT", c] / p["kit", c] for c in corners}
    w = max(corners, key=lambda c: r[c])
    return Measured(r[w], f"{w}: SHAPT {p['SHAPT', w]:.4f} ns / kit {p['kit', w]:.4f} ns; "
                    + ", ".join(f"{c} {r[c]:.3f}" for c in corners))


@reader("gcd")
def gcd_power_ratio(files, corner: str) -> Measured:
    """SHAPT gcd total power / the kit-only gcd's (OpenSTA report_power, routed parasitics)."""
    kit, sh = gcd_variants(files["gcd"])
    a, b = (_number(d.get("sta", {}).get(corner, {}).get("power_w", {}).get("total"), f"{v} gcd power at {corner}")
            for v, d in (("SHAPT", sh), ("kit", kit)))
    return Measured(a / b, f"{corner}: SHAPT {a * 1e3:.4f} mW / kit {b * 1e3:.4f} mW")


def inv_x1_fo4_ps(path: Path, corner: str) -> float:
    """INV_X1's FO4 [ps] at corner from the cell report's FO4 table."""
    from shapt.sim import bench
    for head, row in bench.table_rows(_text(path)):
        if head == FO4_HEADING and row.get("corner") == corner:
            col = next((c for c in row if c.startswith("INV_X1 FO4")), None)
            try:
                return float(row[col])
            except (KeyError, ValueError):
                break
    raise NotMeasured(f"no {corner} row in '## {FO4_HEADING}' of {_rel(path)}")


@reader("timing", "fo4")
def inv_fo4_vs_fo4x(files, corner: str) -> Measured:
    inv, fx = inv_x1_fo4_ps(files["timing"], corner), fo4_ps(files["fo4"], corner, "fo4x_ps")
    return Measured(abs(inv / fx - 1) * 100, f"INV_X1 {_ps(inv)}, FO4x {_ps(fx)}")


@reader("mc")
def mc_fails(files, cell: str, min_samples: int) -> Measured:
    """The most failing samples on any output (or the energy) of cell in the leaf Monte
    Carlo report; every row must count min_samples samples (good + failed)."""
    from shapt.sim import mc
    rows = {k: s for k, s in mc.parse_report(_text(files["mc"])).items() if k[0] == cell}
    if not rows:
        raise NotMeasured(f"no {cell} rows in {_rel(files['mc'])}")
    short = {k[1]: s.n + s.fails for k, s in rows.items() if s.n + s.fails < min_samples}
    if short:
        raise NotMeasured(f"fewer than {min_samples} samples in {_rel(files['mc'])}: {short}")
    worst = max(rows, key=lambda k: rows[k].fails)
    return Measured(rows[worst].fails, f"{worst[1]}: {rows[worst].fails} of {rows[worst].n + rows[worst].fails}")


@reader("mc")
def mc_fails_cells(files, cells: list[str], min_samples: int) -> Measured:
    """The most failing samples on any output (or the energy) of any of cells in a leaf Monte
    Carlo report; every cell must be there with at least min_samples samples a row."""
    from shapt.sim import mc
    rows = mc.parse_report(_text(files["mc"]))
    missing = [c for c in cells if not any(k[0] == c for k in rows)]
    if missing:
        raise NotMeasured(f"no {', '.join(missing)} rows in {_rel(files['mc'])}")
    mine = {k: s for k, s in rows.items() if k[0] in cells}
    short = {f"{k[0]} {k[1]}": s.n + s.fails for k, s in mine.items() if s.n + s.fails < min_samples}
    if short:
        raise NotMeasured(f"fewer than {min_samples} samples in {_rel(files['mc'])}: {short}")
    worst = max(mine, key=lambda k: mine[k].fails)
    return Measured(mine[worst].fails, f"{worst[0]} {worst[1]}: {mine[worst].fails} of "
                                       f"{mine[worst].n + mine[worst].fails} (every row: >= {min_samples})")


@reader("timing", "before")
def leaf_delay_ratio(files, corner: str, load: str) -> Measured:
    """The largest delay now / before over every output of every tree leaf (domino
    table of shapt.sim.timing's report, the critical delay at corner and load)."""
    from shapt.sim import timing
    from shapt.parasitics import leaves
    LEAVES = set(leaves())
    now, old = (timing._report_numbers(_text(files[k])) for k in ("timing", "before"))
    pick = lambda nums: {(k[0].split()[0], k[1]): v for k, v in nums.items()
                         if k[0].split()[0] in LEAVES and k[2:] == (corner, load, "delay [ps]")}
    a, b = pick(now), pick(old)
    if not b:
        raise NotMeasured(f"no leaf delays at {corner} {load} in {_rel(files['before'])}")
    missing = sorted(set(b) - set(a))
    if missing:
        raise NotMeasured(f"{_rel(files['timing'])}: no {' '.join(missing[0])} at {corner} {load}")
    worst = max(b, key=lambda k: a[k] / b[k])
    return Measured(a[worst] / b[worst], f"{' '.join(worst)}: {_ps(a[worst])} / {_ps(b[worst])}")


@reader("leaf", "fo4")
def leaf_rated_fo4(files, corner: str) -> Measured:
    """The slowest output over every tree leaf drive at its rated load and the tree's input
    edge (out/timing/leaf_rated.json, shapt.sim.timing), in the kit inverter's FO4 at
    corner; every leaf drive of shapt.cells must be there."""
    from shapt.sim import timing
    data = _json(files["leaf"])
    if data.get("corner") != corner:
        raise NotMeasured(f"{_rel(files['leaf'])} is for corner {data.get('corner')!r}, not {corner}")
    got = data.get("cells") or {}
    missing = [c for c in timing.LEAVES if c not in got]
    if missing:
        raise NotMeasured(f"no {', '.join(missing)} in {_rel(files['leaf'])}")
    d = {c: _number(got[c].get("delay_ps"), f"{c} delay in {_rel(files['leaf'])}") for c in timing.LEAVES}
    worst = max(d, key=d.get)
    f = fo4_ps(files["fo4"], corner)
    w = got[worst]
    return Measured(d[worst] / f, f"{worst} {w.get('output')} at {w.get('load_ff')} fF, {w.get('input_edge')} edge:"
                                  f" {_ps(d[worst])} / FO4 {_ps(f)}")


@reader("spine", "fo4")
def clkbuf_spine_fo4(files, corners: list[str]) -> Measured:
    """The clock buffer on its spine (shapt/sim/spine.py, case 'spine': 50 % of its input to 50 %
    of the spine, the slower edge) in the kit inverter's FO4 at each corner; the worst corner."""
    runs = {r.get("corner"): r for r in _json(files["spine"]).get("runs", []) if r.get("case") == "spine"}
    missing = [c for c in corners if c not in runs]
    if missing:
        raise NotMeasured(f"no spine run at {', '.join(missing)} in {_rel(files['spine'])}")
    f = {c: fo4_ps(files["fo4"], c) for c in corners}
    d = {c: _number(runs[c].get("delay_ps"), f"spine delay at {c} in {_rel(files['spine'])}") for c in corners}
    w = max(corners, key=lambda c: d[c] / f[c])
    r = runs[w]
    return Measured(d[w] / f[w], f"{r.get('buffer')}, {r.get('load_per_buffer_ff')} fF per buffer, {w}:"
                                 f" {_ps(d[w])} / FO4 {_ps(f[w])}")


@reader("now", "before")
def leaf_dyn_wire_ratio(files) -> Measured:
    """The worst wire C now / before over the dynamic nodes of the tree leaves
    (shapt/parasitics.py: this run's JSON against the committed before)."""
    from shapt import parasitics
    try:
        w, where = parasitics.worst_ratio(_json(files["now"]), _json(files["before"]))
    except (parasitics.ParasiticsError, KeyError, TypeError, ZeroDivisionError) as e:
        raise NotMeasured(f"{_rel(files['now'])}: {e}") from None
    return Measured(_number(w, "worst wire C ratio"), where)


@reader("trees")
def tree_noise_vdd(files) -> Measured:
    """The highest evaluate noise on a carry that must stay low (trees.json's noise_v: the
    highest voltage in evaluate of a carry whose reference value is 0) over every run, in
    VDD of the run's corner."""
    from shapt.sim import bench
    runs = _json(files["trees"]).get("runs", [])
    if not runs:
        raise NotMeasured(f"no run in {_rel(files['trees'])}")
    share = {}
    for r in runs:
        key = (r.get("tree"), r.get("kind"), r.get("corner"))
        if key[2] not in bench.CORNERS:
            raise NotMeasured(f"{_rel(files['trees'])}: a run at unknown corner {key[2]!r}")
        share[key] = _number(r.get("noise_v"), f"noise of {' '.join(map(str, key))}") / bench.CORNERS[key[2]].vdd
    worst = max(share, key=share.get)
    r = next(r for r in runs if (r.get("tree"), r.get("kind"), r.get("corner")) == worst)
    return Measured(share[worst], f"{' '.join(worst)}: {r['noise_v']:.3f} V on {r.get('noise_at')}")


@reader("mc")
def mc_least_samples(files, cells: list[str]) -> Measured:
    """The fewest samples (good + failing) of any row (output or energy) of any of cells in a
    leaf Monte Carlo report; a cell the report does not hold counts 0 samples."""
    from shapt.sim import mc
    rows = mc.parse_report(_text(files["mc"]))
    per = {c: min((s.n + s.fails for k, s in rows.items() if k[0] == c), default=0) for c in cells}
    least = min(cells, key=lambda c: per[c])
    absent = [c for c in cells if per[c] == 0]
    return Measured(per[least], f"{least}: {per[least]}"
                    + (f"; not in the report: {', '.join(absent)}" if absent else ""))


@reader("mc")
def mc_energy_w(files, cells: list[str]) -> Measured:
    """The share of cells whose energy row in a leaf Monte Carlo report gives mu + 3 sigma."""
    from shapt.sim import bench
    energy = [row for _h, row in bench.table_rows(_text(files["mc"])) if "mu [fJ]" in row]
    if not energy:
        raise NotMeasured(f"no energy table in {_rel(files['mc'])}")
    have = set()
    for row in energy:
        col = next((k for k in row if k.replace(" ", "").startswith("mu+3sigma")), None)
        try:
            if col is not None and row.get("cell") in cells and math.isfinite(float(row[col])):
                have.add(row["cell"])
        except ValueError:
            pass
    lack = [c for c in cells if c not in have]
    return Measured(len(have) / len(cells), f"{len(have)} of {len(cells)} cells"
                    + (f"; no energy mu+3sigma for {', '.join(lack)}" if lack else ""))


@reader("BK32_DOM", "BK32_MIX", "BK64_DOM", "BK64_MIX", "HC32_DOM", "HC32_MIX")   # shapt.tree's six
def leaves_off_pitch(files) -> Measured:
    """Over the macros (out/macro/NAME.json, one role each, shapt.macro.summary): the tree
    leaves not on the bit pitch (x from the core's left edge or width not a whole number of
    bit pitches) and the rows past LU_a (their farthest point from a tie, tie_reach, above it)."""
    from shapt import cells
    from shapt.template import T
    off, why = 0, []
    for role, f in files.items():
        d = _json(f)
        try:
            pitch, core0, reach = float(d["bit_pitch_um"]), float(d["core_um"][0]), float(d["tie_reach"]["um"])
            leaves = [(lf["inst"], float(lf["x_um"]), float(lf["width_um"])) for lf in d["leaves"]
                      if cells.base(lf["cell"]) in cells.LEAVES]
        except (KeyError, TypeError, ValueError, IndexError) as e:
            raise NotMeasured(f"{_rel(f)}: no leaf placement ({e})") from None
        if not leaves:
            raise NotMeasured(f"{_rel(f)}: no tree leaf placed")
        whole = lambda v: abs(v / pitch - round(v / pitch)) < 1e-6
        bad = [i for i, x, w in leaves if not (whole(x - core0) and whole(w))]
        if reach > T.tap_every + 1e-9:
            bad.append(f"a row {reach} um from a tie")
        off += len(bad)
        why += [f"{role}: {b}" for b in bad[:2]]
    return Measured(off, f"{off} off the pitch" + (f" ({'; '.join(why[:3])})" if why else ""))


def liberty_inputs(text: str) -> set[tuple[str, str]]:
    """{(cell, input pin)} of a Liberty text: the pins whose block says direction : input."""
    from shapt.views import rowcheck
    out = set()
    for m in re.finditer(r"\bcell \((\w+)\)", text):
        c0, c1 = rowcheck._block(text, m.end())
        cell_t = text[c0:c1]
        for pm in re.finditer(r"\bpin \((\w+)\)", cell_t):
            p0, p1 = rowcheck._block(cell_t, pm.end())
            if re.search(r"\bdirection : input;", cell_t[p0:p1]):
                out.add((m.group(1), pm.group(1)))
    return out


@reader("shapt", "kit")
def row_vs_kit(files, figure: str) -> Measured:
    """A row cell against the kit from the two Liberty files (shapt/views/kitcompare.py at its
    POINT): figure xor2_delay, xor2_area (XOR2_X1 / sg13g2_xor2_1), fa_delay, fa_area (FA_X1 / the
    best kit full-adder equivalent), each SHAPT / kit.  A missing or garbled file is not measured."""
    from .views import kitcompare
    try:
        figs = kitcompare.figures(kitcompare.read_lib(files["shapt"]), kitcompare.read_lib(files["kit"]))
    except kitcompare.LibertyError as e:
        raise NotMeasured(str(e)) from None
    if figure not in figs:
        raise NotMeasured(f"no figure {figure} (one of {', '.join(figs)})")
    v, how = figs[figure]
    if not math.isfinite(v):
        raise NotMeasured(f"{figure} is {v}")
    return Measured(v, how)


@reader("committed", "regen")
def liberty_regen_share(files, corners: list[str]) -> Measured:
    """The share of (cell, input pin, corner) of the committed row-cell Liberty files (folder
    ``committed``) whose pin the CI regeneration wrote (the same file name, once, under the
    folder ``regen``); a partial regeneration leaves a pin out."""
    from shapt.views import liberty
    total, done, short = 0, 0, []
    for ck in corners:
        name = liberty.lib_path(ck).name
        want = liberty_inputs(_text(Path(files["committed"]) / name))
        if not want:
            raise NotMeasured(f"no input pin in {_rel(Path(files['committed']) / name)}")
        got = sorted(Path(files["regen"]).glob(f"**/{name}"))
        if len(got) != 1:
            raise NotMeasured(f"{len(got)} regenerations of {name} under {_rel(files['regen'])} (one expected)")
        have = liberty_inputs(got[0].read_text()) & want
        total, done = total + len(want), done + len(have)
        if len(have) < len(want):
            short.append(f"{ck} {len(have)} of {len(want)}")
    return Measured(done / total, f"{done} of {total} (cell, input, corner)"
                    + (f"; {', '.join(short)}" if short else ""))


def _devices(text: str) -> list[tuple[str, ...]]:
    """The device lines of a CDL without their names, sorted."""
    return sorted(tuple(ln.split()[1:]) for ln in text.splitlines() if ln[:1] in ("M", "m"))


@reader("cells")
def drive_cdl_from_spec(files) -> Measured:
    """How many sized drives' CDLs (folder ``cells``) hold exactly the devices that
    shapt.sizing writes from the drive's layout Spec: a schematic taken from the layout's own
    source, which LVS cannot hold against it."""
    from shapt import sizing
    drives = sizing.sized_cells()
    if not drives:
        raise NotMeasured("no sized drive in shapt.cells")
    same = [c for c in drives if _devices(_text(Path(files["cells"]) / f"{c}.cdl")) == _devices(sizing.sized_cdl(c))]
    return Measured(len(same), f"{len(same)} of {len(drives)} drives" + (f": {', '.join(same)}" if same else ""))


@reader("run", "end")
def ci_minutes(files, cores: int | None = None) -> Measured:
    """.ci/run's wall time in minutes, from its start (out/ci/run.json: start_epoch, nproc, j)
    to its end (out/ci/run_end.json: end_epoch, written just before the unmet list).  With
    ``cores``, only a run on a machine of that many cores (nproc) measures it."""
    run, end = _json(files["run"]), _json(files["end"])
    start = _number(run.get("start_epoch"), f"start_epoch in {_rel(files['run'])}")
    stop = _number(end.get("end_epoch"), f"end_epoch in {_rel(files['end'])}")
    n, j = run.get("nproc"), run.get("j")
    minutes = (stop - start) / 60
    if minutes < 0:
        raise NotMeasured(f"the run ended before it started ({_rel(files['end'])})")
    if cores is not None and n != cores:
        raise NotMeasured(f"this run had {n} cores (J = {j}) and took {minutes:.1f} min; "
                          f"the {cores}-core time is measured only by a run on {cores} cores")
    return Measured(minutes, f"{n} cores, J = {j}")


# ---------------------------------------------------------------- goals
@dataclass
class Goal:
    id: str
    figure: str
    value: float = 0.0
    unit: str = ""
    kind: str = "<="
    reader: str = ""
    files: dict | None = None       # role -> [candidate paths]
    args: dict | None = None
    built: bool = True
    spec: str = ""                  # the section of docs/spec.md, "§n.m"
    at_end: bool = False            # when: end (read from what the whole CI run writes)

    def goal_text(self) -> str:
        return f"{self.kind} {self.value:g} {self.unit}".strip()


def _rel(p: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


SPEC_REF = re.compile(r"§(\d+)(?:\.(\d+))?")


def spec_sections(path: Path = SPEC) -> set[str]:
    """The section numbers docs/spec.md defines: "§n" of its "## §n" headings, "§n.m" of
    its "- §n.m" items."""
    text = Path(path).read_text() if Path(path).is_file() else ""
    return set(re.findall(r"^## (§\d+)\b", text, re.M)) | set(re.findall(r"^- (§\d+\.\d+)\b", text, re.M))


def parse_goal(e, i: int, sections: set[str] | None = None) -> Goal:
    if not isinstance(e, dict) or not isinstance(e.get("id"), str) or not isinstance(e.get("figure"), str):
        raise GoalsError(f"entry {i + 1}: needs an id and a figure")
    gid = e["id"]
    ref = e.get("spec")
    if not isinstance(ref, str) or not SPEC_REF.fullmatch(ref):
        raise GoalsError(f"goal '{gid}': needs spec: the section of docs/spec.md it comes from (\"§n.m\")")
    if sections is not None and ref not in sections:
        raise GoalsError(f"goal '{gid}': spec {ref} is not a section of docs/spec.md")
    if e.get("when", "run") not in ("run", "end"):
        raise GoalsError(f"goal '{gid}': unknown when {e.get('when')!r} (run or end)")
    if e.get("built") is False:
        return Goal(gid, e["figure"], built=False, spec=ref)
    goal, meas = e.get("goal"), e.get("measured")
    if not isinstance(goal, dict) or not isinstance(meas, dict):
        raise GoalsError(f"goal '{gid}': needs goal and measured (or built: false)")
    if goal.get("kind") not in KINDS:
        raise GoalsError(f"goal '{gid}': unknown kind {goal.get('kind')!r} (one of {', '.join(KINDS)})")
    if not isinstance(goal.get("value"), (int, float)) or isinstance(goal.get("value"), bool):
        raise GoalsError(f"goal '{gid}': value {goal.get('value')!r} is not a number")
    name = meas.get("reader")
    if name not in READERS:
        raise GoalsError(f"goal '{gid}': unknown reader {name!r}")
    roles, fn = READERS[name]
    files = meas.get("files") or {}
    if not isinstance(files, dict) or set(files) != set(roles):
        raise GoalsError(f"goal '{gid}': reader {name} reads files {{{', '.join(roles)}}}, "
                         f"given {{{', '.join(files) if isinstance(files, dict) else files}}}")
    args = meas.get("args") or {}
    try:
        inspect.signature(fn).bind(files, **args)
    except TypeError as ex:
        raise GoalsError(f"goal '{gid}': reader {name}: {ex}") from None
    return Goal(gid, e["figure"], float(goal["value"]), str(goal.get("unit", "")), goal["kind"], name,
                {r: [p] if isinstance(p, str) else list(p) for r, p in files.items()}, args,
                spec=ref, at_end=e.get("when") == "end")


def load_goals(path: Path, spec: Path = SPEC) -> list[Goal]:
    path = Path(path)
    if not path.is_file():
        raise GoalsError(f"goals file {path} not found")
    try:
        entries = yaml.load(path.read_text(), Loader=yaml.CSafeLoader)    # libyaml: the same entries
    except yaml.YAMLError as e:
        raise GoalsError(f"goals file {path}: not YAML ({str(e).splitlines()[0]})") from None
    if not isinstance(entries, list) or not entries:
        raise GoalsError(f"goals file {path}: not a list of goals")
    sections = spec_sections(spec)
    if not sections:
        raise GoalsError(f"specification {spec}: missing or without sections")
    goals = [parse_goal(e, i, sections) for i, e in enumerate(entries)]
    seen = set()
    for g in goals:
        if g.id in seen:
            raise GoalsError(f"goals file {path}: id '{g.id}' twice")
        seen.add(g.id)
    return goals


# ---------------------------------------------------------------- judging
@dataclass
class Row:
    goal: Goal
    met: bool
    measured: str           # "8.01 FO4 (625.0 ps / FO4 78.0 ps)" or "not measured: ..."
    where: str


def pick(paths: list[str], root: Path) -> Path:
    """The first candidate that exists (else the first); $VARIABLES expanded (the kit's files
    under $PDK_ROOT)."""
    cands = [root / os.path.expandvars(p) for p in paths]
    return next((p for p in cands if p.is_file()), cands[0])


def judge(g: Goal, root: Path = ROOT) -> Row:
    if not g.built:
        return Row(g, False, "not built", "-")
    files = {r: pick(ps, root) for r, ps in g.files.items()}
    where = f"`{g.reader}`: " + ", ".join(_rel(p) for p in files.values())
    try:
        m = READERS[g.reader][1](files, **g.args)
    except NotMeasured as e:
        return Row(g, False, f"not measured: {e}", where)
    text = f"{m.value:.4g} {g.unit}".strip() + (f" ({m.detail})" if m.detail else "")
    return Row(g, KINDS[g.kind](m.value, g.value), text, where)


def _cell(s: str) -> str:
    return s.replace("|", "\\|")


def markdown(rows: list[Row], goals_path: Path) -> str:
    figs = [r for r in rows if r.goal.built]
    unmet = [r for r in figs if not r.met]
    unbuilt = [r for r in rows if not r.goal.built]
    L = ["# Unmet goals", "",
         f"Written by `python3 -m shapt.unmet` from `{_rel(goals_path)}` and the measured results named in "
         "each row (read, never simulated here); each row names the section of the specification "
         "(`docs/spec.md`) it comes from. A figure leaves this list only when it is read and meets "
         "its goal; a missing product keeps its row as \"not measured\".", "",
         f"## Figures not yet met ({len(unmet)} of {len(figs)})", "",
         "| id | spec | figure | goal | measured now | where measured |", "|---|---|---|---|---|---|"]
    L += ["| " + " | ".join(_cell(c) for c in (r.goal.id, r.goal.spec, r.goal.figure, r.goal.goal_text(),
                                               r.measured, r.where))
          + " |" for r in unmet]
    L += ["", f"## Not built ({len(unbuilt)})", "", "| id | spec | item |", "|---|---|---|"]
    L += [f"| {_cell(r.goal.id)} | {r.goal.spec} | {_cell(r.goal.figure)} |" for r in unbuilt]
    met = [r for r in figs if r.met]
    L += ["", "Met: " + ("; ".join(f"{r.goal.id} ({r.measured})" for r in met) if met else "none") + ".", ""]
    return "\n".join(L)


def write_atomic(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise


def build(goals_path: Path, root: Path = ROOT) -> tuple[list[Row], str]:
    rows = [judge(g, root) for g in load_goals(goals_path)]
    return rows, markdown(rows, goals_path)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shapt.unmet", description=__doc__.splitlines()[0])
    ap.add_argument("--goals", type=Path, default=GOALS)
    ap.add_argument("--out", type=Path, default=REPORT)
    a = ap.parse_args(argv)
    try:
        rows, text = build(a.goals)
    except GoalsError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    write_atomic(a.out, text)
    n_unmet = sum(1 for r in rows if r.goal.built and not r.met)
    print(f"wrote {a.out}: {n_unmet} figures not met, {sum(1 for r in rows if not r.goal.built)} items not built")
    return 0


if __name__ == "__main__":
    sys.exit(main())
