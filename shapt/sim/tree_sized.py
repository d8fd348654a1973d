"""A sized BK32_MIX schematic with the wire loads of today's macro (the specification §3.3, bk32_mix_sized_pre).

    python3 -m shapt.sim.tree_sized [--corners tt ss] [--random 20] [-j J] [--clkbuf CLKBUF_X4]
                                    [--beside-clkbuf CLKBUF_X4] [--schematics x1 sized]
                                    [--json out/tree_sized/tree_sized.json] [--report reports/tree_sized.md]
    python3 -m shapt.sim.tree_sized --wires-only          # out/tree_sized/wires_BK32_MIX.json alone

1. **Wire loads** (``measure_wires``), read from ``out/`` at run time: the macro GDS of
   ``make gds`` (``out/gds/BK32_MIX.gds``) through the Magic extraction of the tree bench
   (``magic.extract`` as ``shapt.sim.tree_post.extract`` runs it: C only, cthresh 0), in a
   folder of its own; Magic's nets named as in the flat schematic (``out/cdl/BK32_MIX.lvs.cdl``) by KLayout's netlist comparer
   (``shapt.parasitics.xref``, which must match).  The wire C of a net is every capacitor on it,
   to ground and coupling alike (a capacitor between two nets counts on both:
   ``shapt.parasitics.wire_split``); Magic leaves gate and junction C to the models.  Kept:
   every net of the tree description (leaf outputs, carries, clock spines ck0 / ck1, the clock
   input, the operands), written to ``out/tree_sized/wires_BK32_MIX.json``.
2. **Drives** (``choose``): each leaf instance takes the smallest drive whose rated load
   (``shapt.sizing.rated_load_ff``) covers the largest load on its outputs; load = the net's
   wire C + the gate C of the pins it drives (``S.cg_ff_um`` x their gate width in the driving
   cell's netlist, the sizing table's own model) + the bench's ``C_LOAD`` on a tree output.
   Drives: X1 (the hand CDL) and every ``LEAF_X4`` whose generator takes a drive
   (``shapt.sizing.sized_cdl``).  A load over every rating takes the largest drive (flagged).
   Sinks first: loads only grow as sinks get bigger drives, so the choice is repeated
   until it holds (a fixed point from all X1).
3. **Netlists**: the tree's instances over those cells (each band's clock buffers as many as its
   leaves' clock load needs, shapt.tree.resized; the
   buffer cell a parameter), each kept net's wire C a capacitor to VSS; and the same with
   every leaf X1.  Both through the pre-layout tree bench (``shapt.sim.tree.run``: every
   carry against ``shapt.refadd``) at the extracted macro's rated cycle
   (``tree_post.cycle``: the X1 tree with its wire loads needs more than the schematic's
   2 ns of evaluate), the clock spines probed for their edges.  ``--beside-clkbuf``: the sized
   tree also with another clock buffer cell in every buffer position (first corner only).
"""
from __future__ import annotations

import argparse
import importlib
import inspect
import json
import subprocess
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import cells, model, paper, parasitics, sizing, tile, tree
from ..jobs import pmap
from . import bench, fo4, tree as tree_sim, tree_post
from .bench import SimError

ROOT = bench.ROOT
OUT = ROOT / "out" / "tree_sized"
JSON = OUT / "tree_sized.json"
REPORT = ROOT / "reports" / "tree_sized.md"
TREE = "BK32_MIX"
CLKBUF = tree.CLOCK_BUFFER
RAILS = ("VDD", "VSS")
GOAL_FO4 = 10.0          # docs/goals.yaml bk32_mix_sized_pre
SCHEMATICS = ("x1", "sized")


# ------------------------------------------------------------------ 1. wire loads
def wires_path(name: str = TREE) -> Path:
    return OUT / f"wires_{name}.json"


def cdl_path(name: str, schematic: str) -> Path:
    """The netlist of one schematic ('x1' or 'sized') of the tree."""
    return OUT / f"{name}_{schematic}.cdl"


def tree_nets(t: tree.Tree) -> list[str]:
    """Every net of the tree description but the rails."""
    return sorted({n for _i, _c, pins in t.insts for n in pins.values()} - set(RAILS))


def _layout_commit() -> str:
    def git(*a):
        return subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    src = parasitics.LAYOUT_SOURCES + ["shapt/macro.py", "shapt/tree.py"]
    rev = git("log", "-1", "--format=%h", "--", *src) or "unknown"
    return rev + ("+dirty" if git("status", "--porcelain", "--", *src) else "")


def extract(name: str) -> tuple[Path, Path]:
    """(C-only, LVS) Magic netlists of out/gds/NAME.gds, as tree_post.extract makes them, in
    out/tree_sized/extract/NAME (not the tree bench's folder, which `make trees` writes)."""
    from ..verify import VerifyError, magic
    gds = ROOT / "out" / "gds" / f"{name}.gds"
    if not gds.is_file():
        raise SimError(f"{gds} missing: run `make gds` first")
    try:
        ex = magic.extract(gds, name, OUT / "extract" / name)
    except VerifyError as e:
        raise SimError(str(e)) from None
    return Path(ex["pex"]), Path(ex["lvs"])


def measure_wires(name: str = TREE) -> dict:
    """{net: wire C [fF]} of every tree net of today's macro (module docstring, step 1)."""
    t = tree.describe(name)
    sch = ROOT / "out" / "cdl" / f"{name}.lvs.cdl"
    if not sch.is_file():
        raise SimError(f"{sch} missing: run `make gds` first")
    pex, lvs = extract(name)
    work = (OUT / "xref" / name).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        names = parasitics.xref(lvs.resolve(), sch.resolve(), name, work)
        wires = parasitics.wire_split(parasitics.pairs_by_name(pex, name, names))
    except parasitics.ParasiticsError as e:
        raise SimError(str(e)) from None
    missing = [n for n in tree_nets(t) if n not in wires]
    if missing:
        raise SimError(f"{name}: no extracted wire on net(s) {' '.join(missing[:5])}")
    return {"tree": name, "layout_commit": _layout_commit(),
            "gds_sha1": parasitics._sha(ROOT / "out" / "gds" / f"{name}.gds"),
            "method": "Magic C-only extraction of out/gds/NAME.gds (magic.extract as tree_post.extract runs it, cthresh 0); nets named "
                      "by KLayout's comparer against out/cdl/NAME.lvs.cdl; wire C = every capacitor on the "
                      "net, ground and coupling (a coupling counts on both nets); no device C",
            "nets": {n: round(wires[n][0] * 1e15, 3) for n in tree_nets(t)}}


def load_wires(path: Path) -> dict[str, float]:
    if not Path(path).is_file():
        raise SimError(f"{path} missing: run `make sized-tree` (or --wires-only) first")
    return json.loads(Path(path).read_text())["nets"]


# ------------------------------------------------------------------ 2. drives
def has_drive(leaf: str, k: int) -> bool:
    """True when the leaf's generator builds drive k (its spec() takes a drive)."""
    if k == 1:
        return True
    mod = importlib.import_module(f"shapt.cells.{leaf.lower()}")
    return "drive" in inspect.signature(mod.spec).parameters and k in sizing.RATED_FF


def drives(leaf: str) -> list[str]:
    """The drives of a leaf that exist as generators, smallest rating first."""
    ks = [1] + [k for k in sorted(sizing.RATED_FF) if has_drive(leaf, k)]
    return sorted((leaf if k == 1 else f"{leaf}_X{k}" for k in ks), key=sizing.rated_load_ff)


def pick(load_ff: float, names: list[str]) -> str:
    """The smallest-rated drive whose rated load covers load_ff; else the largest."""
    names = sorted(names, key=sizing.rated_load_ff)
    return next((n for n in names if sizing.rated_load_ff(n) >= load_ff), names[-1])


def cell_cdl(cell: str) -> str:
    """The netlist of a cell: the hand CDL (X1, CLKBUF ...), or the sized drive's generator
    with its identical parallel fingers as one device of m = their count (``bench.merge_parallel``)."""
    return bench.merge_parallel(sizing.sized_cdl(cell)) if cells.drive(cell) > 1 else tile.cdl_text(cell)


_GATE_UM: dict[str, dict[str, float]] = {}


def gate_um(cell: str) -> dict[str, float]:
    """{net: gate width on it [um]} of the cell's netlist."""
    if cell not in _GATE_UM:
        out: dict[str, float] = {}
        for ln in tile.subckt_body(cell_cdl(cell), cell):
            tok = ln.split()
            par = dict(x.split("=", 1) for x in tok[6:] if "=" in x)
            w = bench.parse_si(par["w"]) * 1e6 * float(par.get("m", 1))
            out[tok[2]] = out.get(tok[2], 0.0) + w
        _GATE_UM[cell] = out
    return _GATE_UM[cell]


def pin_c_ff(cell: str, pin: str) -> float:
    """Gate C of one input pin [fF]: the sizing table's C per um times its gate width."""
    return sizing.S.cg_ff_um * gate_um(cell).get(pin, 0.0)


def outputs(cell: str) -> list[str]:
    """The output pins of a cell (shapt.model; a clock buffer not modelled there: CK)."""
    return model.CELL_MODEL[cells.base(cell)][2] if cells.base(cell) in model.CELL_MODEL else ["CK"]


def loads(t: tree.Tree, choice: dict[str, str], wires: dict[str, float]) -> dict[str, dict[str, float]]:
    """{leaf instance: {output pin: load [fF]}} for the cells in choice (module docstring)."""
    sinks: dict[str, float] = {}
    for inst, cell, pins in t.insts:
        c = choice.get(inst, cell)
        for p, n in pins.items():
            if p not in outputs(c) and p not in RAILS:
                sinks[n] = sinks.get(n, 0.0) + pin_c_ff(c, p)
    ext = {o: tree_sim.C_LOAD * 1e15 for o in t.outputs}
    return {inst: {p: round(wires.get(pins[p], 0.0) + sinks.get(pins[p], 0.0) + ext.get(pins[p], 0.0), 3)
                   for p in outputs(cell)}
            for inst, cell, pins in t.insts if cells.base(cell) in cells.LEAVES}


def choose(t: tree.Tree, wires: dict[str, float]) -> tuple[dict[str, str], dict[str, dict[str, float]]]:
    """(leaf instance -> drive, its output loads [fF]) at the fixed point from all X1."""
    choice = {i: c for i, c, _ in t.insts if cells.base(c) in cells.LEAVES}
    for _ in range(len(choice) + 1):
        ld = loads(t, choice, wires)
        new = {i: pick(max(ld[i].values()), drives(cells.base(c))) for i, c in choice.items()}
        if new == choice:
            return choice, ld
        choice = new
    raise SimError(f"{t.name}: the drive choice does not settle")


# ------------------------------------------------------------------ 3. netlists
def variant(t: tree.Tree, choice: dict[str, str], clkbuf: str = CLKBUF) -> tree.Tree:
    """The tree with each leaf instance's cell from choice, its bands' clock buffers clkbuf,
    as many as the new leaves' clock load needs (shapt.tree.resized)."""
    return tree.resized(t, choice, clkbuf)


def netlist(t: tree.Tree, wires: dict[str, float], title: str) -> str:
    """Hierarchical CDL: the cells' netlists, the tree's instances, each net's wire C to VSS."""
    used = sorted({c for _, c, _ in t.insts})
    out = [f"* {t.name} {title}: shapt/sim/tree_sized.py over shapt/tree.py; wire C from the extracted macro"]
    out += [cell_cdl(c) for c in used]
    out.append(f".SUBCKT {t.name} {' '.join(tree._ports(t))}")
    for inst, cell, pins in t.insts:
        order = tile.subckt_pins(cell_cdl(cell), cell)
        out.append(f"X{inst} {' '.join(p if p in RAILS else pins[p] for p in order)} {cell}")
    for n in tree_nets(t):
        if wires.get(n, 0.0) > 0:
            out.append(f"Cw_{n} {n} VSS {wires[n]:g}f")
    out.append(".ENDS")
    return "\n".join(out) + "\n"


def cap_ff(netlist_text: str, net: str) -> float:
    """The lumped wire capacitor of net in a netlist of ``netlist`` [fF] (0 when none)."""
    for ln in netlist_text.splitlines():
        tok = ln.split()
        if tok and tok[0] == f"Cw_{net}":
            return bench.parse_si(tok[3])
    return 0.0


def spines(t: tree.Tree) -> dict[str, list[str]]:
    """{clock net: the buffers driving it}, from the clock buffer instances."""
    out: dict[str, list[str]] = {}
    for inst, cell, pins in t.insts:
        if "CK" in pins:
            out.setdefault(pins["CK"], []).append(inst)
    return out


def clock_loads(t: tree.Tree, wires: dict[str, float]) -> dict[str, dict]:
    """Per clock spine: wire C, the leaves' clock-pin gate C, total, buffers, load per buffer."""
    out = {}
    for net, bufs in spines(t).items():
        pins = sum(pin_c_ff(c, p) for _i, c, ps in t.insts for p, n in ps.items() if n == net and p != "CK")
        w = wires.get(net, 0.0)
        out[net] = {"wire_ff": round(w, 2), "pins_ff": round(pins, 2), "total_ff": round(w + pins, 2),
                    "buffers": len(bufs), "per_buffer_ff": round((w + pins) / len(bufs), 2)}
    return out


# ------------------------------------------------------------------ runs
@dataclass
class Run:
    schematic: str
    corner: str
    ok: bool
    n_vectors: int
    worst_ps: float
    worst_carry: str
    arrival_ps: dict
    energy_fj: float
    noise_v: float
    noise_at: str
    clock_edges_ps: dict
    rise_ps: dict
    mismatches: list
    seconds: float


def simulate(name: str, schematic: str, cdl: Path, corner: str, n_random: int, seed: int,
             probes: tuple[str, ...]) -> Run:
    t0 = time.monotonic()
    r = tree_sim.run(name, corner, n_random, seed, cdl=cdl, cycle=tree_post.cycle(name, corner),
                     tag=f"sized-{schematic}", probes=probes)
    car = tree.carries(tree.describe(name))
    got = {c: r.arrival_ps[c] for c in car if c in r.arrival_ps}
    worst = max(got, key=got.get) if len(got) == len(car) else ""
    return Run(schematic, corner, r.ok and bool(worst), r.n_vectors, got[worst] if worst else float("nan"),
               worst, r.arrival_ps, r.energy_fj, r.noise_v, r.noise_at,
               {k: list(v) for k, v in r.edges_ps.items()}, r.rise_ps, r.mismatches[:10],
               round(time.monotonic() - t0, 1))


def beside_key(clkbuf: str) -> str:
    """The schematic key of the sized tree with another clock buffer."""
    return f"sized+{clkbuf}"


def build(name: str = TREE, clkbuf: str = CLKBUF, wires: dict | None = None, beside: tuple = ()) -> dict:
    """Wire loads, drive choice, clock loads and the netlists (out/tree_sized/): X1, sized, and
    sized with each clock buffer of ``beside`` instead of clkbuf."""
    t = tree.describe(name)
    if wires is None:
        w = measure_wires(name)
        OUT.mkdir(parents=True, exist_ok=True)
        parasitics.write_json(wires_path(name), w)
        wires = w["nets"]
    choice, ld = choose(t, wires)
    trees = {"x1": variant(t, {}, clkbuf), "sized": variant(t, choice, clkbuf)}
    trees.update({beside_key(b): variant(t, choice, b) for b in beside})
    paths = {}
    for key, tv in trees.items():
        p = cdl_path(name, key)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(netlist(tv, wires, "X1 leaves" if key == "x1" else f"sized leaves ({key})"))
        paths[key] = p
    over = {i: max(v.values()) for i, v in ld.items() if max(v.values()) > sizing.rated_load_ff(choice[i])}
    x1_cells = {i: c for i, c, _ in t.insts if cells.base(c) in cells.LEAVES}
    return {"tree": name, "clkbuf": clkbuf, "choice": choice, "loads_ff": ld,
            "loads_x1_ff": loads(t, x1_cells, wires),
            "rated_ff": {i: sizing.rated_load_ff(c) for i, c in choice.items()}, "over_rating": over,
            "clock": {k: clock_loads(tv, wires) for k, tv in trees.items()}, "beside": list(beside),
            "cdl": {k: str(p.relative_to(ROOT)) for k, p in paths.items()}, "wires_ff": wires}


def run_all(built: dict, corners: list[str], n_random: int, seed: int, jobs: int,
            schematics: tuple = SCHEMATICS) -> list[Run]:
    """The tree bench on each of schematics at every corner, the beside buffers at the first."""
    name = built["tree"]
    probes = tuple(sorted(built["clock"]["x1"]))
    todo = [(s, c) for c in corners for s in schematics] + [(beside_key(b), corners[0]) for b in built["beside"]]
    return pmap(lambda sc: simulate(name, sc[0], ROOT / built["cdl"][sc[0]], sc[1], n_random, seed, probes),
                todo, jobs)


# ------------------------------------------------------------------ results
def vectors_text(n_random: int) -> str:
    if n_random == tree_sim.CRITICAL_ONLY:
        return f"the critical vector of *{paper.title()}* (Section 4, Fig. 9)"
    if n_random < 0:
        return "the critical vector and all zeros"
    return (f"the usual set of the tree bench (critical, zeros, ones, alternating, a carry killed in each "
            f"group, {n_random} random, seed 1)")


def fo4_table(corners: list[str]) -> dict[str, float]:
    try:
        return {c: fo4.ps(c) for c in corners}
    except SimError as e:
        raise SimError(f"FO4: {e} (run `make fo4`)") from None


def result(built: dict, wires_meta: dict, runs: list[Run], corners: list[str], n_random: int,
           seconds: float, jobs: int, command: str = "") -> dict:
    f = fo4_table(corners)
    return {"tree": built["tree"], "command": command, "goal_fo4": GOAL_FO4, "fo4_ps": f, "clkbuf": built["clkbuf"],
            "vectors": vectors_text(n_random), "cycle_ns": {c: tree_post.cycle(built["tree"], c) * 1e9 for c in corners},
            "wires": {k: v for k, v in wires_meta.items() if k != "nets"},
            "choice": built["choice"], "loads_ff": built["loads_ff"], "loads_x1_ff": built["loads_x1_ff"],
            "rated_ff": built["rated_ff"],
            "over_rating": built["over_rating"], "clock": built["clock"], "wires_ff": built["wires_ff"],
            "runs": [asdict(r) for r in runs], "seconds": round(seconds, 1), "jobs": jobs}


def _drivers(t: tree.Tree) -> dict[str, tuple[str, str]]:
    """{net: (instance, output pin)} of the leaves' outputs."""
    return {pins[p]: (i, p) for i, c, pins in t.insts if cells.base(c) in cells.LEAVES for p in outputs(c)}


def _fo4(x: float, f: float) -> str:
    return f"{x / f:.2f}" if x == x else "-"


def label(schematic: str) -> str:
    if schematic == "x1":
        return "X1 leaves"
    return "sized" if schematic == "sized" else f"sized, {schematic.split('+', 1)[1]} buffers"


def where_time_goes(res: dict, t: tree.Tree) -> list[str]:
    """Each tree output on the critical vector at the first corner: its driver, the load and
    rating in X1 and sized, arrival and 10-90 % rise in both."""
    c0 = res["runs"][0]["corner"]
    runs = {r["schematic"]: r for r in res["runs"] if r["corner"] == c0}
    if not {"x1", "sized"} <= set(runs):
        return []
    x1 = {i: c for i, c, _ in t.insts}
    L = ["", f"Where the time goes ({c0}, critical vector): each output's driver, its load against the "
         "drive's rating, its arrival and its 10-90 % rise (ps), X1 -> sized:", "",
         "| output | driver | X1: load / rated (fF) | sized: drive, load / rated (fF) | arrival X1 -> sized | "
         "rise X1 -> sized |", "|---|---|---|---|---|---|"]
    drv = _drivers(t)
    for o in t.outputs:
        if o not in runs["sized"]["arrival_ps"] or o not in drv:
            continue
        i, p = drv[o]
        a = [runs[k]["arrival_ps"].get(o) for k in ("x1", "sized")]
        r = [runs[k].get("rise_ps", {}).get(o) for k in ("x1", "sized")]
        f = lambda x: "-" if x is None else f"{x:.0f}"
        L.append(f"| {o} | {i}.{p} | {res['loads_x1_ff'][i][p]:.1f} / {sizing.rated_load_ff(x1[i]):g} | "
                 f"{res['choice'][i]}, {res['loads_ff'][i][p]:.1f} / {res['rated_ff'][i]:g} | "
                 f"{f(a[0])} -> {f(a[1])} | {f(r[0])} -> {f(r[1])} |")
    return L


def report(res: dict) -> str:
    t = tree.describe(res["tree"])
    w = res["wires"]
    L = [f"# {res['tree']}: sized pre-layout schematic with the extracted wire loads (the specification §3.3)", "",
         f"Written by `{res['command']}` (`shapt/sim/tree_sized.py`; its docstring gives the method). "
         f"{res['seconds']:.0f} s with {res['jobs']} ngspice processes.", "",
         f"- **Wire loads**: read at run time from today's macro, `out/gds/{res['tree']}.gds` "
         f"(layout commit {w['layout_commit']}, GDS sha1 {w['gds_sha1']}): {w['method']}. Written to "
         f"`out/tree_sized/wires_{res['tree']}.json`; each is one capacitor to VSS on its net in both netlists.",
         "- **Drives**: each leaf instance takes the smallest drive whose rated load (`shapt.sizing.rated_load_ff`) "
         "covers its largest output load: wire C + the gate C of the pins the output drives (`S.cg_ff_um` x gate "
         f"width) + {tree_sim.C_LOAD * 1e15:g} fF on a tree output (the bench's load). Drives that exist as "
         "generators: " + "; ".join(f"{leaf}: {', '.join(drives(leaf))}" for leaf in sorted({cells.base(c) for c in res['choice'].values()})) + ".",
         f"- **Bench**: `shapt.sim.tree.run` (every carry against `shapt.refadd`, maximum step T_EDGE/5) on "
         f"{res['vectors']}; cycle = the extracted macro's rated cycle ("
         + ", ".join(f"{c} {v:g} ns" for c, v in res["cycle_ns"].items()) + "), half precharge, half evaluate "
         f"(the X1 tree with these loads needs more than the schematic bench's 2 ns evaluate). Clock buffers: "
         f"`{res['clkbuf']}`s, each band (the LEV1 leaves, the upper ones) as many as its leaves' clock load needs "
         "(shapt.tree.resized: in the sized tree more than in the X1 one). FO4 = the kit `sg13g2_inv_1` FO4 "
         "(`out/fo4/fo4.json`: " + ", ".join(f"{c} {v:.1f} ps" for c, v in res["fo4_ps"].items()) + ").",
         "- Not included: the leaves' own internal wiring (dynamic nodes, the X4 drives' fingers), which the "
         "extracted leaves have and these schematics do not; the operands come from ideal sources (their "
         "energy is not in the supply current).", "",
         "## Worst carry and energy", "",
         "| schematic | corner | vectors | carries = reference adder | worst carry (ps) | FO4 | goal | energy / cycle (fJ) | noise (V) |",
         "|---|---|---|---|---|---|---|---|---|"]
    for r in res["runs"]:
        f = res["fo4_ps"][r["corner"]]
        met = "met" if r["ok"] and r["worst_ps"] <= GOAL_FO4 * f else "not met"
        L.append(f"| {label(r['schematic'])} | {r['corner']} | {r['n_vectors']} | "
                 f"{'yes' if r['ok'] else 'NO'} | {r['worst_ps']:.1f} ({r['worst_carry']}) | {_fo4(r['worst_ps'], f)} | "
                 f"<= {GOAL_FO4:g} FO4: {met} | {r['energy_fj']:.0f} | {r['noise_v']:.2f} {r['noise_at']} |")
    L += ["", "Arrival on the critical vector (clk 50 % to carry 50 %, ps):", "",
          "| schematic | corner | " + " | ".join(t.outputs) + " |", "|---|---|" + "---|" * len(t.outputs)]
    for r in res["runs"]:
        L.append(f"| {label(r['schematic'])} | {r['corner']} | " +
                 " | ".join(f"{r['arrival_ps'][o]:.0f}" if o in r["arrival_ps"] else "-" for o in t.outputs) + " |")
    L += where_time_goes(res, t)
    bad = [m for r in res["runs"] for m in r["mismatches"]]
    if bad:
        L += ["", "Mismatches (first ten per run):", ""] + [f"- {m}" for m in bad]
    L += ["", "## Drive of each leaf", "",
          "| instance | X1 cell | output: load (fF) | largest | chosen drive | rated (fF) |", "|---|---|---|---|---|---|"]
    x1 = {i: c for i, c, _ in t.insts}
    for i, c in res["choice"].items():
        ld = res["loads_ff"][i]
        top = max(ld.values())
        flag = " (over every rating: the largest drive)" if i in res["over_rating"] else ""
        L.append(f"| {i} | {x1[i]} | {', '.join(f'{p} {v:.1f}' for p, v in ld.items())} | {top:.1f} | "
                 f"{c}{flag} | {res['rated_ff'][i]:g} |")
    L += ["", "## Wire C of the inter-leaf nets (extracted macro)", "",
          "| net | driven by | wire C (fF) |", "|---|---|---|"]
    drv = _drivers(t)
    for n in sorted(drv, key=lambda n: -res["wires_ff"][n]):
        L.append(f"| {n} | {drv[n][0]}.{drv[n][1]} | {res['wires_ff'][n]:.2f} |")
    for n in sorted(res["clock"]["x1"]) + ["clk"]:
        L.append(f"| {n} | {'clock input (ideal source)' if n == 'clk' else 'clock buffers (spine)'} | {res['wires_ff'][n]:.2f} |")
    ops = [res["wires_ff"][n] for n in t.inputs if n != "clk"]
    L.append(f"| a*, b* (64 operands) | ideal sources | {min(ops):.2f} to {max(ops):.2f} |")
    L += ["", "## Clock: the load each buffer sees and the spine's edges", "",
          "The buffers of a row drive its spine in parallel: load per buffer = (spine wire + the leaves' clock-pin "
          "gate C) / buffers. Edges: 10-90 % rise after the first clock rise, 90-10 % fall after the first clock "
          "fall (ps; the bench's clock source has 50 ps edges).", "",
          "| schematic | corner | spine | wire (fF) | clock pins (fF) | total (fF) | buffers | per buffer (fF) | rise (ps) | fall (ps) |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for r in res["runs"]:
        for n, c in res["clock"][r["schematic"]].items():
            rise, fall = r["clock_edges_ps"].get(n, (None, None))
            L.append(f"| {label(r['schematic'])} | {r['corner']} | {n} | {c['wire_ff']:.1f} | {c['pins_ff']:.1f} | "
                     f"{c['total_ff']:.1f} | {c['buffers']} | {c['per_buffer_ff']:.1f} | "
                     f"{'-' if rise is None else f'{rise:.0f}'} | {'-' if fall is None else f'{fall:.0f}'} |")
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--tree", default=TREE, choices=list(tree.VARIANTS))
    ap.add_argument("--corners", nargs="+", default=["tt"])
    ap.add_argument("--random", type=int, default=20,
                    help="random vectors (-1: the critical vector and all zeros; -2: the critical vector)")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--clkbuf", default=CLKBUF, help="the clock buffer cell of every band (as many as its load needs)")
    ap.add_argument("--beside-clkbuf", nargs="*", default=[],
                    help="also the sized tree with these clock buffers (first corner only)")
    ap.add_argument("-j", type=int, default=bench.JOBS)
    ap.add_argument("--json", type=Path, default=JSON)
    ap.add_argument("--report", type=Path, default=OUT / "tree_sized.md")
    ap.add_argument("--schematics", nargs="+", default=list(SCHEMATICS), choices=SCHEMATICS)
    ap.add_argument("--wires-only", action="store_true")
    a = ap.parse_args(argv)
    cmd = ("python3 -m shapt.sim.tree_sized " + " ".join(argv if argv is not None else sys.argv[1:])).strip()
    t0 = time.monotonic()
    try:
        meta = measure_wires(a.tree)
        parasitics.write_json(wires_path(a.tree), meta)
        print(f"wrote {wires_path(a.tree).relative_to(ROOT)}")
        if a.wires_only:
            return 0
        built = build(a.tree, a.clkbuf, meta["nets"], tuple(a.beside_clkbuf))
        runs = run_all(built, a.corners, a.random, a.seed, a.j, tuple(a.schematics))
        res = result(built, meta, runs, a.corners, a.random, time.monotonic() - t0, a.j, cmd)
    except (SimError, sizing.PdkError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    parasitics.write_json(a.json, res)
    a.report.parent.mkdir(parents=True, exist_ok=True)
    a.report.write_text(report(res))
    for r in runs:
        print(f"{a.tree} {r.schematic} {r.corner}: {'PASS' if r.ok else 'FAIL'} {r.n_vectors} vectors, worst carry "
              f"{r.worst_ps:.1f} ps ({r.worst_carry}) = {r.worst_ps / res['fo4_ps'][r.corner]:.2f} FO4, "
              f"{r.energy_fj:.0f} fJ/cycle ({r.seconds:.0f} s)")
    print(f"wrote {a.json} and {a.report}")
    return 0 if all(r.ok for r in runs) else 1


if __name__ == "__main__":
    sys.exit(main())
