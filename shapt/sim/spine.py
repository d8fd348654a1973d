"""A clock buffer on a clock spine of sized leaves, against the kit FO4 (the specification §2.5, unmet row clkbuf_drive).

    python3 -m shapt.sim.spine [--ci] [--corners tt ss] [--json FILE] [--report FILE]

``make spine`` writes the committed reports/clkbuf.md and reports/clkbuf.json (full run);
``make spine-ci`` (CI) writes out/spine/spine.json (``--ci``: the spine reduced to one buffer's
share, below); tests/test_spine.py holds the two within ``REGEN_TOL``.

**The spines.**  A tree's floorplan (shapt/tree.py ``clock_bands``) gives each band of leaves
(the LEV1 ones, the upper ones) one Metal2 clock spine (net ck<b>), driven in parallel by as
many ``BUFFER``s (CLKBUF_X4) as the band's clock load needs, each loaded with at most the
load at which it takes 2 FO4 (this report's own ``load_at_goal``).  For BK32_DOM and
BK32_MIX, every leaf in its largest built drive (``drive_of``: LEAF_X4 where shapt.cells
builds it), the buffers sized again for that load (``shapt.tree.resized``).  A spine runs
over one row of the tree's core (one bit pitch a bit).

**Its load.**  Every clocked cell carries the spine's track over its whole width (the
template's ``T.y_clk`` Metal2 track), so its extracted netlist (Magic, C only, the cell's
frame as shapt/sim/timing.py extracts it, here into out/spine/extract/) holds the track over
the cell, and a leaf's clock pin C (``timing.pin_cap``: the charge the pin draws on a full rising ramp / VDD, Miller and
wiring included) holds its piece of the spine.  The spine wire is the track's length x the
extracted Metal2 C per um (``track_c_per_um``: Magic on a row of TAPs with the macro's track
over them, two lengths, the difference per um); only the part over TAPs is not inside a cell
and is added as one capacitor.  Load per buffer = (clock pins + that wire) / buffers; the
buffers' own output C is in their netlists.  ``the spine`` = the spine with the largest load
per buffer (the one the buffer has to be sized for).

**The bench.**  The extracted buffers (all of the spine's, input A tied together) drive the
spine node, which carries every leaf of the spine as its extracted frame (clock pin on the
spine, data inputs low, each output loaded with the drive's rated load) and the TAP wire.
The input is a linear ramp whose 10-90 % time is the kit FO4 inverter's own output edge at
that corner (``fo4_edge``: the middle stage of shapt/sim/fo4.py's chain, kit CDL, mean of
its rise and fall); it rises, holds ``T_HOLD`` and falls.  Delay = 50 % of A to 50 % of the
spine, each edge; the figure is the slower edge.  Transition = 10-90 % of the spine, the
slower edge.  ``--ci``: a spine whose leaves are one cell, one per buffer, is the same
circuit as one buffer with one leaf and its share of the wire (no wire R is modelled), which
CI runs instead.  Beside it, the full run measures the buffer at its rated load (``RATED``
INV_X1 inputs as one capacitor, C_in(INV_X1) by the same pin_cap) and the macro's own spine
(``BEFORE``: BK32_MIX's LEV1 band with its X1 leaves and its buffers).

**The limits.**  Delay <= ``GOAL_FO4`` (2) kit FO4 at the same corner: two stages at an
effort of 4 each.  Transition <= ``SLEW_LIMIT`` (1.5) x the FO4 stage's own edge: a stage's
output edge grows with its effort, and an effort up to 6 keeps a chain within about 15 % of
its best delay (Sutherland, Sproull, Harris, Logical Effort, ch. 3), so 1.5 x the edge of an
effort-4 stage; the leaves' timing tables were measured with CLKBUF's edge at its rated load.
ngspice: Gear, one thread, reltol ``timing.RELTOL``; maximum step ``T_EDGE_STEPS`` x finer than
bench.tran asks (the input ramp / 5): ramp / 20.
"""
from __future__ import annotations

import argparse
import functools
import json
import sys
import time
from pathlib import Path

from shapt import cells, model, sizing, tree
from shapt.sim import bench, timing
from shapt.sim.bench import SimError

ROOT = bench.ROOT
OUT = ROOT / "out" / "spine"
CI_JSON = OUT / "spine.json"
REPORT = ROOT / "reports" / "clkbuf.md"
REPORT_JSON = ROOT / "reports" / "clkbuf.json"

TREES = ("BK32_DOM", "BK32_MIX")
BUFFER = "CLKBUF_X4"
BEFORE = ("BK32_MIX", "ck0", BUFFER)        # the macro's own spine: its X1 leaves and its buffers


def buffer_drive(name: str) -> int:
    """k of a clock buffer CLKBUF_Xk (CLKBUF: 1): stage 1 is k INV_X1, stage 2 STAGE x k."""
    return int(name.rsplit("_X", 1)[1]) if "_X" in name else 1


RATED = timing.RATED_FANOUT * buffer_drive(BUFFER)    # CLKBUF_X4's rated load, INV_X1 inputs
GOAL_FO4 = 2.0          # buffer delay <= 2 kit FO4: two stages at effort 4
SLEW_LIMIT = 1.5        # spine 10-90 % <= 1.5 x the FO4 stage's own edge (stage effort <= 6)
REGEN_TOL = 0.02        # CI's reduced spine against the committed full run (delay, transition)
CORNERS = ("tt", "ss")
TRACK_TAPS = (10, 20)   # TAPs under the two tracks of the C per um extraction
T_START = 0.3e-9        # input rises here
T_HOLD = 2.0e-9         # and falls this much later (the spine settles within it at ss)
STEPS = 4 * bench.STEPS_PER_EDGE    # maximum step = input ramp (0-100 %) / STEPS
N_BISECT = 8            # bisection steps (a count) for the load at which the buffer takes GOAL_FO4


# ------------------------------------------------------------------ the spines
def drive_of(leaf: str) -> str:
    """The largest built drive of a leaf (shapt.cells.CELLS): LEAF_X4, or LEAF."""
    for k in sorted(sizing.RATED_FF, reverse=True):
        if f"{leaf}_X{k}" in cells.CELLS:
            return f"{leaf}_X{k}"
    return leaf


def sized_tree(name: str, buffer: str = BUFFER, sized: bool = True) -> tree.Tree:
    """The tree with every leaf in drive_of (or X1), its bands' clock buffers ``buffer``, as
    many as the leaves' clock load needs (shapt.tree.resized)."""
    t = tree.describe(name)
    choice = {i: drive_of(cells.base(c)) for i, c, _p in t.insts if cells.base(c) in cells.LEAVES} if sized else {}
    return tree.resized(t, choice, buffer)


_BUILTS: dict = {}


def _built(cell: str):
    if cell not in _BUILTS:
        _BUILTS[cell] = cells.get(cell)
    return _BUILTS[cell]


def spines(t: tree.Tree) -> list[dict]:
    """Per band (shapt.tree clock_bands): its spine net, buffers, leaves, the spine's length
    over one row of the core and the part of it over TAPs, outside every leaf (the core less
    the leaves side by side in it; the leaves' own spines are in their clock pins)."""
    pins = {i: p for i, _c, p in t.insts}
    cell = {i: c for i, c, _p in t.insts}
    core = tree.core_um(t)
    out = []
    for names in t.bands:
        bufs = [i for i in names if "CK" in pins[i]]
        leaves = [cell[i] for i in names if i not in bufs]
        nets = {pins[i]["CK"] for i in bufs}
        if len(nets) != 1:
            raise SimError(f"{t.name}: a band's buffers on {len(nets)} clock nets ({', '.join(sorted(nets))})")
        out.append({"tree": t.name, "net": nets.pop(), "buffer": cell[bufs[0]], "buffers": len(bufs),
                    "leaves": leaves, "length_um": round(core, 3),
                    "tap_um": round(max(0.0, core - sum(_built(c).width for c in leaves)), 3)})
    return out


# ------------------------------------------------------------------ wire C per um
def track_gds(n_taps: int, where: Path) -> tuple[Path, str]:
    """A row of n TAPs with the spine's Metal2 track over them (as shapt.macro draws it over a
    TAP), labelled ck, VDD, VSS."""
    import gdstk
    from shapt import prims
    from shapt.build import write_gds
    from shapt.template import T
    top = f"SPINE_TRACK_{n_taps}"
    cell = gdstk.Cell(top)
    tap = _built("TAP")
    for k in range(n_taps):
        cell.add(gdstk.Reference(tap.cell, (k * tap.width, 0.0)))
    w = n_taps * tap.width
    prims.m2_track(cell, 0.0, w, T.y_clk)
    h = T.pin_pad_h / 2
    prims.pin(cell, "ck", w / 2 - h, T.y_clk - h, w / 2 + h, T.y_clk + h, layer="Metal2")
    prims.pin(cell, "VSS", 0.0, -T.rail_w / 2, w, T.rail_w / 2)
    prims.pin(cell, "VDD", 0.0, T.H - T.rail_w / 2, w, T.H + T.rail_w / 2)
    where.mkdir(parents=True, exist_ok=True)
    path = where / f"{top}.gds"
    write_gds(path, cell)
    return path, top


def track_c_per_um() -> dict:
    """{'c_per_um_ff', 'c_ff': [per length], 'length_um': [...]}: Magic C of the ck track
    over TRACK_TAPS TAPs; C per um = the difference over the difference in length."""
    from shapt import parasitics
    from shapt.verify import VerifyError, magic
    got = []
    for n in TRACK_TAPS:
        gds, top = track_gds(n, OUT / "track")
        try:
            pex = magic.extract(gds, top, OUT / "track" / top)["pex"]
        except VerifyError as e:
            raise SimError(str(e)) from None
        wires = parasitics.wire_split(parasitics.pairs_by_name(pex, top, None))
        key = next((k for k in wires if k.lower() == "ck"), None)
        if key is None:
            raise SimError(f"{pex}: no capacitor on the track ck")
        got.append((n * _built("TAP").width, wires[key][0] * 1e15))
    (l0, c0), (l1, c1) = got
    return {"c_per_um_ff": round((c1 - c0) / (l1 - l0), 5), "length_um": [round(l0, 3), round(l1, 3)],
            "c_ff": [round(c0, 4), round(c1, 4)]}


# ------------------------------------------------------------------ loads
def pex(cell: str) -> Path:
    """The Magic C-only netlist of CELL_frame (out/gds, ``make gds``), extracted as timing does
    but into out/spine/extract/ (timing-ci extracts beside it in CI)."""
    return timing.pex_netlist(cell, where=OUT / "extract")


@functools.lru_cache(maxsize=None)
def clock_pin_ff(cell: str, corner: str) -> float:
    return timing.pin_cap(cell, model.CLOCK, corner, pex(cell),
                          workdir=OUT / "sim" / "pincap" / f"{cell}-{corner}") * 1e15


@functools.lru_cache(maxsize=None)
def inv_in_ff(corner: str) -> float:
    return timing.pin_cap("INV_X1", "A", corner, pex("INV_X1"),
                          workdir=OUT / "sim" / "pincap" / f"INV_X1-{corner}") * 1e15


def load(sp: dict, c_um: float, corner: str) -> dict:
    """The spine's clock pins, wire (all of it, and the part over TAPs) and load per buffer (fF)."""
    pins = sum(clock_pin_ff(c, corner) for c in sp["leaves"])
    tap_wire = sp["tap_um"] * c_um
    return {"pins_ff": round(pins, 2), "wire_ff": round(sp["length_um"] * c_um, 2),
            "tap_wire_ff": round(tap_wire, 2), "per_buffer_ff": round((pins + tap_wire) / sp["buffers"], 2)}


def reducible(sp: dict) -> bool:
    """One leaf per buffer, every leaf one cell: one buffer, one leaf and its share is the spine."""
    return len(sp["leaves"]) == sp["buffers"] and len(set(sp["leaves"])) == 1


def one_buffer_slice(sp: dict) -> tuple[int, list[str], float]:
    """(buffers, leaves, lumped wire fF) of one buffer's slice: one buffer, one leaf and the
    buffer's share of the wire over TAPs (the whole spine's exact reduction if reducible)."""
    return 1, sp["leaves"][:1], sp["tap_wire_ff"] / sp["buffers"]


# ------------------------------------------------------------------ the FO4 stage's edge
def edge_10_90(t: list[float], v: list[float], vdd: float, rising: bool, after: float = 0.0) -> float:
    lo, hi = 0.1 * vdd, 0.9 * vdd
    a = timing.crossings(t, v, lo if rising else hi, rising, after)
    if not a:
        raise SimError(f"no {'rising' if rising else 'falling'} edge after {after:g} s")
    b = timing.crossings(t, v, hi if rising else lo, rising, a[0])
    if not b:
        raise SimError(f"the {'rising' if rising else 'falling'} edge does not reach {'90' if rising else '10'} %")
    return b[0] - a[0]


_EDGE: dict[str, float] = {}


def fo4_edge(corner: str, workdir: Path | None = None) -> float:
    """10-90 % output edge (s) of the kit FO4 chain's middle stage (kit CDL), mean of rise and fall;
    once per process and corner, the chain run in ``workdir`` (default OUT/fo4edge/CORNER; a
    bench passes a folder of its own: a test beside the spine step runs it too)."""
    if corner not in _EDGE:
        from shapt.sim import fo4
        wd = Path(workdir) if workdir else OUT / "fo4edge" / corner
        cdl = fo4.OUT / f"{fo4.CELL}.cdl"           # `make fo4` cut it from the kit CDL
        fo4.measure(cdl if cdl.is_file() else fo4.cdl_netlist(), corner, wd)
        _n, (t, _vin, vout) = bench.read_wrdata(wd / "fo4.dat")
        vdd = bench.corner(corner).vdd
        _EDGE[corner] = (edge_10_90(t, vout, vdd, True) + edge_10_90(t, vout, vdd, False)) / 2
    return _EDGE[corner]


# ------------------------------------------------------------------ the bench
def deck(buffer: str, n_buf: int, leaves: list[str], c_lump_ff: float, corner: str, ramp: float,
         steps: float = STEPS) -> str:
    """n_buf extracted buffers (A = a) on the spine node ck, every leaf's extracted frame on it
    (data inputs low, outputs at the drive's rated load), and c_lump_ff on ck."""
    cor = bench.corner(corner)
    subs, text = {}, []
    for c in dict.fromkeys([buffer] + leaves):
        net = pex(c)
        body, pins = bench.load_cdl(net, f"{c}_frame")
        subs[c] = pins
        text.append(body.rstrip())
    L = [f"* SHAPT spine: {n_buf} x {buffer} driving {len(leaves)} leaves + {c_lump_ff:.3f} fF, corner {cor.name}",
         f".lib cornerMOSlv.lib {cor.lib}", f".temp {cor.temp:g}", f".option {timing.options()}", *text,
         f"Vdd vdd 0 DC {cor.vdd:g}",
         "Vin a 0 " + bench.pwl([(0.0, 0.0), (T_START, 0.0), (T_START + ramp, cor.vdd),
                                  (T_START + T_HOLD, cor.vdd), (T_START + T_HOLD + ramp, 0.0)])]
    for k in range(n_buf):
        L.append(timing._call(f"Xb{k}", f"{buffer}_frame", subs[buffer], {"A": "a", "CK": "ck", "VDD": "vdd", "VSS": "0"}))
    for k, c in enumerate(leaves):
        _fn, ins, outs = model.CELL_MODEL[cells.base(c)]
        nodes = {"VDD": "vdd", "VSS": "0", model.CLOCK.upper(): "ck"}
        nodes.update({p.upper(): "0" for p in ins if p != model.CLOCK})
        nodes.update({o.upper(): f"o{k}_{o}" for o in outs})
        L.append(timing._call(f"Xl{k}", f"{c}_frame", subs[c], nodes))
        L += [f"Cl{k}_{o} o{k}_{o} 0 {sizing.rated_load_ff(c)}f" for o in outs]
    if c_lump_ff > 0:
        L.append(f"Cw ck 0 {c_lump_ff:.4f}f")
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
          bench.tran(ramp, T_START + 2 * T_HOLD, steps), "wrdata spine.dat v(a) v(ck)", "quit", ".endc", ".end", ""]
    return "\n".join(L)


def measure(buffer: str, n_buf: int, leaves: list[str], c_lump_ff: float, corner: str, workdir: Path,
            steps: float = STEPS) -> dict:
    """{delay_rise_ps, delay_fall_ps, delay_ps (slower), tr_ps, tf_ps, slew_ps (slower), edge_in_ps,
    seconds} of one spine bench."""
    cor = bench.corner(corner)
    edge = fo4_edge(cor.name, Path(workdir) / "fo4edge")
    ramp = edge / 0.8                        # a linear ramp whose 10-90 % is the FO4 stage's edge
    t0 = time.monotonic()
    dat = Path(workdir) / "spine.dat"
    dat.unlink(missing_ok=True)
    bench.run_ngspice(deck(buffer, n_buf, leaves, c_lump_ff, cor.name, ramp, steps), workdir, "spine.sp",
                      timeout=1800)
    _n, (t, va, vck) = bench.read_wrdata(dat)
    half = cor.vdd / 2
    a_up = timing.crossings(t, va, half, True)[0]
    a_dn = timing.crossings(t, va, half, False)[0]
    up = timing.crossings(t, vck, half, True, a_up)
    dn = timing.crossings(t, vck, half, False, a_dn)
    if not up or not dn or up[0] > a_dn:
        raise SimError(f"{buffer} spine {corner}: the spine does not follow the input ({workdir})")
    tr = edge_10_90(t, vck, cor.vdd, True, a_up - ramp)
    tf = edge_10_90(t, vck, cor.vdd, False, a_dn - ramp)
    r = {"delay_rise_ps": _ps(up[0] - a_up), "delay_fall_ps": _ps(dn[0] - a_dn), "tr_ps": _ps(tr), "tf_ps": _ps(tf),
         "edge_in_ps": _ps(edge), "seconds": round(time.monotonic() - t0, 1)}
    r["delay_ps"] = max(r["delay_rise_ps"], r["delay_fall_ps"])
    r["slew_ps"] = max(r["tr_ps"], r["tf_ps"])
    return r


def _ps(s: float) -> float:
    return round(s * 1e12, 2)


# ------------------------------------------------------------------ verdicts
def verdict(delay_ps: float, slew_ps: float, fo4_ps: float, edge_ps: float) -> dict:
    """The two gates: delay / FO4 <= GOAL_FO4, transition / the FO4 stage's edge <= SLEW_LIMIT."""
    d, s = delay_ps / fo4_ps, slew_ps / edge_ps
    return {"delay_fo4": round(d, 4), "slew_x": round(s, 4), "delay_ok": d <= GOAL_FO4, "slew_ok": s <= SLEW_LIMIT}


def load_at_goal(buffer: str, corner: str, fo4_ps: float, hi_ff: float, workdir: Path) -> dict:
    """The lumped load (fF) at which ``buffer`` takes GOAL_FO4 x fo4_ps: N_BISECT bisection
    steps on [0, hi_ff]; {'load_ff': the midpoint of the last bracket, 'lo_ff', 'hi_ff'}."""
    goal = GOAL_FO4 * fo4_ps
    lo, hi = 0.0, hi_ff
    for end in (lo, hi):
        d = measure(buffer, 1, [], end, corner, workdir)["delay_ps"]
        if (d <= goal) != (end == lo):
            raise SimError(f"{buffer} {corner}: {d} ps at {end:g} fF does not bracket {goal:.1f} ps")
    for _ in range(N_BISECT):
        mid = (lo + hi) / 2
        if measure(buffer, 1, [], mid, corner, workdir)["delay_ps"] <= goal:
            lo = mid
        else:
            hi = mid
    return {"load_ff": round((lo + hi) / 2, 2), "lo_ff": round(lo, 2), "hi_ff": round(hi, 2)}


def right_drive(per_buffer_ff: float, c_inv_ff: float) -> float:
    """The drive k of a CLKBUF_Xk (k -> k x STAGE into the load) whose rated load
    (RATED_FANOUT x k INV_X1 inputs) is per_buffer_ff: effort 4 in each stage."""
    return per_buffer_ff / (timing.RATED_FANOUT * c_inv_ff)


# ------------------------------------------------------------------ runs
def run(corners=CORNERS, ci: bool = False) -> dict:
    from shapt.sim import fo4
    t_all = time.monotonic()
    c_um = track_c_per_um()
    cands = [sp for name in TREES for sp in spines(sized_tree(name))]
    for sp in cands:
        sp.update(load(sp, c_um["c_per_um_ff"], corners[0]))
    the = max(cands, key=lambda sp: sp["per_buffer_ff"])
    before = None if ci else next(sp for sp in spines(sized_tree(BEFORE[0], BEFORE[2], sized=False))
                                  if sp["net"] == BEFORE[1])
    res = {"buffer": BUFFER, "rated_inputs": RATED, "goal_fo4": GOAL_FO4, "slew_limit": SLEW_LIMIT,
           "ci": ci, "track": c_um, "spines": cands, "spine": {k: the[k] for k in ("tree", "net")}, "runs": []}
    tab = fo4.table(corners)
    for cor in corners:
        f = tab[cor]["fo4_ps"]
        c_inv = inv_in_ff(cor)
        cases = []
        sp = {**the, **load(the, c_um["c_per_um_ff"], cor)}
        if ci and reducible(sp):
            cases.append(("spine", BUFFER, *one_buffer_slice(sp), sp))
        else:
            cases.append(("spine", BUFFER, sp["buffers"], sp["leaves"], sp["tap_wire_ff"], sp))
        if not ci:
            cases.append(("rated", BUFFER, 1, [], RATED * c_inv, None))
            b = {**before, **load(before, c_um["c_per_um_ff"], cor)}
            cases.append(("before", BEFORE[2], b["buffers"], b["leaves"], b["tap_wire_ff"], b))
        for case, buf, nb, leaves, lump, spd in cases:
            m = measure(buf, nb, leaves, lump, cor, OUT / "sim" / cor / case)
            per_buf = spd["per_buffer_ff"] if spd else round(RATED * c_inv, 2)
            res["runs"].append({"case": case, "corner": cor, "buffer": buf, "buffers_simulated": nb,
                                "leaves_simulated": len(leaves), "lumped_ff": round(lump, 3),
                                "load_per_buffer_ff": per_buf, "c_inv_ff": round(c_inv, 3), "fo4_ps": f,
                                "fo4x_ps": tab[cor]["fo4x_ps"],
                                **m, **verdict(m["delay_ps"], m["slew_ps"], f, m["edge_in_ps"]),
                                "right_drive": round(right_drive(per_buf, c_inv), 2)})
        if not ci:
            res.setdefault("load_at_goal", {})[cor] = load_at_goal(BUFFER, cor, f, 2 * RATED * c_inv,
                                                                    OUT / "sim" / cor / "bisect")
    res["seconds"] = round(time.monotonic() - t_all, 1)
    return res


def figure(res: dict, case: str = "spine") -> dict:
    """{corner: run} of a case in a result."""
    return {r["corner"]: r for r in res["runs"] if r["case"] == case}


def agree(ci: dict, full: dict, tol: float = REGEN_TOL) -> list[str]:
    """CI's spine runs against the committed full run's: delay and transition within tol."""
    bad = []
    a, b = figure(ci), figure(full)
    for cor, r in a.items():
        if cor not in b:
            bad.append(f"no {cor} spine run in the committed result")
            continue
        for k in ("delay_ps", "slew_ps"):
            if abs(r[k] - b[cor][k]) > tol * abs(b[cor][k]):
                bad.append(f"{cor} {k}: {r[k]} against {b[cor][k]} committed (tolerance {tol:.0%})")
    if not a:
        bad.append("no spine run in the CI result")
    return bad


# ------------------------------------------------------------------ report
def gate_c_ff(inputs: int) -> float:
    """Gate C alone of ``inputs`` INV_X1 inputs (fF): S.cg_ff_um x INV_X1's widths."""
    from shapt.cells import inv
    return inputs * sizing.S.cg_ff_um * (inv.WN + inv.WP)


def _fo4s(rs: dict) -> str:
    return ", ".join(f"{r['delay_ps']:.1f} ps = {r['delay_fo4']:.2f} FO4 at {c}" for c, r in rs.items())


def report(res: dict, command: str) -> str:
    the = next(sp for sp in res["spines"] if (sp["tree"], sp["net"]) == (res["spine"]["tree"], res["spine"]["net"]))
    sp_runs, rated, before = figure(res), figure(res, "rated"), figure(res, "before")
    tr, goal = res["track"], res.get("load_at_goal", {})
    cors = list(sp_runs)
    leaves = ", ".join(f"{the['leaves'].count(c)} x {c}" for c in dict.fromkeys(the["leaves"]))
    met = all(r["delay_ok"] and r["slew_ok"] for r in sp_runs.values())
    L = ["# CLKBUF_X4 on a clock spine of sized leaves", "",
         f"Written by `{command}` (`shapt/sim/spine.py`; its docstring gives the method), {res['seconds']:.0f} s. "
         "Extracted (Magic, C only) buffers and leaves; FO4 = the kit `sg13g2_inv_1` FO4 at the same corner "
         "(`out/fo4/fo4.json`, fo4_ps, kit CDL).", "",
         "## Summary", "",
         f"- **The spine**: {the['tree']} {the['net']} (band {the['net'][2:]}) with every leaf in its largest built drive: "
         f"{leaves}, driven by {the['buffers']} {res['buffer']}s in parallel (as many as its load needs, "
         f"shapt.tree clock_bands), the spine {the['length_um']:.1f} um long a row: of the sized trees' spines the one "
         "with the most load per buffer (table below).",
         f"- **The load CLKBUF_X4 is sized for**: {len(the['leaves']) / the['buffers']:g} leaf per buffer "
         f"({' / '.join(dict.fromkeys(the['leaves']))}) on that spine, "
         + ", ".join(f"{r['load_per_buffer_ff']:.1f} fF per buffer at {c}" for c, r in sp_runs.items())
         + f" (its clock pin and its share of the track over TAPs). There it takes {_fo4s(sp_runs)}; goal <= "
         f"{res['goal_fo4']:g} FO4: **{'met' if met else 'missed'}**; transition "
         + ", ".join(f"{r['slew_ps']:.1f} ps = {r['slew_x']:.2f} x the FO4 stage's edge at {c}" for c, r in sp_runs.items())
         + f" (limit {res['slew_limit']:g} x).", ]
    if rated:
        r0 = rated[cors[0]]
        L.append(f"- **Its nominal rating**, {res['rated_inputs']} INV_X1 inputs ({gate_c_ff(res['rated_inputs']):.0f} fF "
                 f"of gate C alone; {r0['load_per_buffer_ff']:.0f} fF at {cors[0]} as the charge the inputs draw, "
                 f"C_in(INV_X1) {r0['c_inv_ff']:.2f} fF, the way the leaves' clock pins are measured): {_fo4s(rated)}"
                 + (": **misses 2 FO4**" if not all(r["delay_ok"] for r in rated.values()) else ": met") + ". "
                 "Measured, CLKBUF_X4 stays within 2 FO4 up to "
                 + ", ".join(f"{g['load_ff']:.0f} fF at {c} ({g['load_ff'] / rated[c]['c_inv_ff']:.0f} INV_X1 inputs)"
                             for c, g in goal.items()) + ".")
        k = max(r["right_drive"] for r in sp_runs.values())
        kg = max(buffer_drive(res["buffer"]) * sp_runs[c]["load_per_buffer_ff"] / g["load_ff"] for c, g in goal.items())
        fx = max(r["delay_ps"] / r["fo4x_ps"] for r in rated.values())
        L.append(f"- **Right size for the spine**: effort 4 in each stage (rated 16 k INV_X1 inputs by charge) wants "
                 f"CLKBUF_Xk with k = {k:.2f}, but an extracted effort-4 stage takes more than one kit FO4 (at its "
                 f"rated load CLKBUF_X4 takes {fx:.2f} FO4x, the kit inverter extracted by our flow), so such an X2 "
                 f"would miss 2 FO4 here. The smallest drive within 2 FO4 on this spine scales the load at 2 FO4: "
                 f"k >= {buffer_drive(res['buffer'])} x load per buffer / load at 2 FO4 = {kg:.2f} (a CLKBUF_X3, not "
                 f"in the library). CLKBUF_X4 is {buffer_drive(res['buffer']) / kg:.2f} x that: it meets the goal "
                 "with margin, at some clock energy and area; the cell is unchanged.")
    if before:
        L.append(f"- **The macro's own spine**: {BEFORE[0]} {BEFORE[1]} (its X1 leaves, its `{BEFORE[2]}`s): "
                 + ", ".join(f"{r['load_per_buffer_ff']:.1f} fF per buffer at {c}" for c, r in before.items())
                 + f", {_fo4s(before)}.")
    L += ["", "## The spines of the sized trees", "",
          "Every clocked cell carries the spine's Metal2 track over its width, so a leaf's extracted clock-pin C "
          "(`timing.pin_cap`: the charge a full rising ramp draws / VDD) holds its piece of the spine; only the part "
          f"over TAPs is outside a cell. Track C = {tr['c_per_um_ff']:.4f} fF/um (Magic, the track over "
          f"{TRACK_TAPS[0]} and {TRACK_TAPS[1]} TAPs: {tr['c_ff'][0]:.3f} / {tr['c_ff'][1]:.3f} fF); the whole "
          f"track of the spine {the['wire_ff']:.1f} fF at that rate.", "",
          f"| tree | spine | leaves | buffers | length (um) | over TAPs (um) | clock pins, {cors[0]} (fF) | "
          f"wire over TAPs (fF) | per buffer, {cors[0]} (fF) |",
          "|---|---|---|---|---|---|---|---|---|"]
    for sp in res["spines"]:
        lv = ", ".join(f"{sp['leaves'].count(c)} {c}" for c in dict.fromkeys(sp["leaves"]))
        L.append(f"| {sp['tree']} | {sp['net']} | {lv} | {sp['buffers']} | {sp['length_um']:.1f} | {sp['tap_um']:.2f} | "
                 f"{sp['pins_ff']:.1f} | {sp['tap_wire_ff']:.2f} | {sp['per_buffer_ff']:.1f} |")
    L += ["", "## Delay and transition", "",
          "Input: a linear ramp whose 10-90 % time is the kit FO4 stage's own output edge. Delay: 50 % of A to 50 % of "
          f"the spine, the slower edge; goal <= {res['goal_fo4']:g} FO4 (two stages). Transition: 10-90 % of the "
          f"spine, the slower edge; limit <= {res['slew_limit']:g} x the FO4 stage's edge (stage effort <= 6). "
          "Right drive: k of a CLKBUF_Xk rated for the load (16 k INV_X1 inputs).", "",
          "| case | corner | buffer | load per buffer (fF) | input edge (ps) | delay rise / fall (ps) | delay [FO4] | "
          "transition rise / fall (ps) | transition [x FO4 edge] | verdict | right drive k |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    names = {"spine": f"the spine ({the['tree']} {the['net']}, all buffers and leaves)", "rated": "rated load (lumped)",
             "before": f"the macro's own spine ({BEFORE[0]} {BEFORE[1]}, X1 leaves)"}
    for case, rs in (("spine", sp_runs), ("rated", rated), ("before", before)):
        for cor, r in rs.items():
            ok = ("met" if r["delay_ok"] else "**delay missed**") + ", " + ("met" if r["slew_ok"] else "**transition missed**")
            L.append(f"| {names[case]} | {cor} | {r['buffer']} | {r['load_per_buffer_ff']:.1f} | {r['edge_in_ps']:.1f} | "
                     f"{r['delay_rise_ps']:.1f} / {r['delay_fall_ps']:.1f} | {r['delay_fo4']:.2f} | {r['tr_ps']:.1f} / "
                     f"{r['tf_ps']:.1f} | {r['slew_x']:.2f} | {ok} | {r['right_drive']:.2f} |")
    if goal:
        L += ["", f"Load at 2 FO4: {N_BISECT} bisection steps on one lumped capacitor in [0, 2 x the rated load]: "
              + ", ".join(f"{c} {g['lo_ff']:.1f} to {g['hi_ff']:.1f} fF" for c, g in goal.items()) + "."]
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shapt.sim.spine", description=__doc__.splitlines()[0])
    ap.add_argument("--ci", action="store_true", help="the spine reduced to one buffer's share, no rated/before runs")
    ap.add_argument("--corners", nargs="+", default=list(CORNERS))
    ap.add_argument("--json", type=Path, default=None)
    ap.add_argument("--report", type=Path, default=None)
    a = ap.parse_args(argv)
    js = a.json or (CI_JSON if a.ci else REPORT_JSON)
    try:
        res = run(tuple(a.corners), a.ci)
    except SimError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    res["command"] = "python3 -m shapt.sim.spine" + (" --ci" if a.ci else "") + \
        (f" --corners {' '.join(a.corners)}" if tuple(a.corners) != CORNERS else "")
    js.parent.mkdir(parents=True, exist_ok=True)
    js.write_text(json.dumps(res, indent=1) + "\n")
    print(f"wrote {js}")
    if a.report or not a.ci:
        rp = a.report or REPORT
        rp.write_text(report(res, res["command"]))
        print(f"wrote {rp}")
    for r in res["runs"]:
        print(f"{r['case']} {r['corner']}: {r['delay_ps']} ps = {r['delay_fo4']:.2f} FO4, transition {r['slew_ps']} ps "
              f"= {r['slew_x']:.2f} x, load {r['load_per_buffer_ff']} fF/buffer ({r['seconds']} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
