"""Liberty (NLDM) views of the row cells, characterized with ngspice on the
Magic-extracted netlists (C-only, of CELL_frame: the cell between two TAPs).

    python3 -m shapt.views.liberty [-j 2] [--out views/lib] [--corner tt ...] [--cells CELL,...]

With --cells only those row cells are characterized and their blocks merged into the Liberty
files already in --out (``merge``: every other cell's block kept as it is, the cells in
cells.ROW_CELLS order): a new cell costs its own runs, not the whole library's.

Writes views/lib/shapt_row_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib
(named like the kit's sg13g2_stdcell corners).

Characterizer: our own bench driver (CharLib 1.0.0 from PyPI does not import:
PySpice is missing from its dependencies; with PySpice added it runs, but its
combinational flow writes no internal power or leakage, and it simulates every
test vector of a function at every table point one after the other through
PySpice: for CSEL4 that is hours, far over the CI budget).

Method, per cell and corner:
  - arcs: from shapt.model, every (input, output, sense) that some setting of
    the other inputs sensitizes.  The side vectors are chosen greedily (binary
    order breaks ties) so that one input edge exercises as many arcs as it can;
    each arc's ``when`` is the side vector that measured it.
  - one ngspice run per (input, side vector): 7 copies of the extracted cell
    (the 7 loads), each with its own VDD source, driven by one input source;
    one transient per input slew (input rise, then fall), the source's PWL
    altered between them, so the netlist and the kit models are parsed once.
    Every output of a copy carries that copy's load.  One slew per transient
    keeps the copies switching together, so its time points serve all of them
    (the former 49-copy transients took about ten times the CPU).  Time step:
    ngspice's truncation-error control (gear, OPTIONS below) at RELTOL = 1e-3
    (ngspice's default, stated); tests/test_steps.py reruns one arc at RELTOL/2
    and requires every delay of its table within 1 % (bench.step_converged); the
    row tests re-simulate one point per cell at a 1 ps step and require 10 %.  Runs go
    in parallel (-j).  Delays at 50 %, transitions 20-80 % (scaled back to the
    table's 20-80 % convention), internal energy = VDD charge over the edge
    window less leakage, less C_load VDD^2 for a rising output.
  - pin capacitance: the input source's charge on a 40 ps edge over VDD, per
    copy; leakage: .op of every input state (CSEL4: 32 fixed states), mean.
Numbers are written with 4 significant digits; the decks are deterministic,
so a rerun gives the same files (a test diffs them).
"""
from __future__ import annotations

import argparse
import itertools
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import model
from ..jobs import pmap
from ..sim import bench

ROOT = Path(__file__).resolve().parents[2]
OUT_LIB = ROOT / "views" / "lib"
WORK = ROOT / "out" / "row" / "char"
LIBNAME = "shapt_row"

SLEWS = [0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64]          # ns, 20-80 %
LOADS = [0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064]   # pF
SLEW_LO, SLEW_HI = 0.2, 0.8
TSTEP = 0.1     # ns: transient step hint
TMAX = 0.1      # ns: step limit on the quiet parts of a window
# Truncation-error control tight enough for femtofarad nodes: ngspice's default
# chgtol (1e-14 C) is ten times a 1 fF node's charge at 1 V and trtol=7 lets the
# step cross a 20 ps output edge in two points (transitions 20 % off a 1 ps run).
# With these, delays are within 1 % and transitions within 3 % of a 1 ps step
# (INV_X1, XOR2_X1 at tt, every table point), at a tenth of its CPU; chgtol=1e-15
# gave 6.5 %, 1e-17 no better than 1e-16.
RELTOL = 1e-3
OPTIONS = "chgtol=1e-16 trtol=1"
# the slew whose transient gives the pin capacitance
CAP_SLEW = min(range(len(SLEWS)), key=lambda i: abs(SLEWS[i] - 0.04))


@dataclass(frozen=True)
class LibCorner:
    key: str        # tt / ss / ff
    name: str       # file suffix, kit style
    lib: str        # cornerMOSlv.lib section
    vdd: float
    temp: float
    settle: float   # ns after an input ramp for the outputs to settle


CORNERS = {
    "tt": LibCorner("tt", "typ_1p20V_25C", "mos_tt", 1.20, 25.0, 2.0),
    "ss": LibCorner("ss", "slow_1p08V_125C", "mos_ss", 1.08, 125.0, 3.0),
    "ff": LibCorner("ff", "fast_1p32V_m40C", "mos_ff", 1.32, -40.0, 1.5),
}

# cells whose deepest path needs a longer window than the corner's settle time
SETTLE_SCALE = {"CSEL4": 2.0}

# Liberty function strings (the same logic as shapt.model; test_rowcells checks them)
_C1 = "(g0+(cin*p0))"
_C2 = f"(g1+(p1*{_C1}))"
_C3 = f"(g2+(p2*{_C2}))"
FUNCTIONS = {
    "INV_X1": {"Y": "(!A)"}, "INV_X2": {"Y": "(!A)"}, "INV_X4": {"Y": "(!A)"},
    "CLKBUF": {"CK": "(A)"},
    "BUF_X1": {"Y": "(A)"}, "BUF_X2": {"Y": "(A)"}, "BUF_X4": {"Y": "(A)"}, "BUF_X8": {"Y": "(A)"},
    "XOR2_X1": {"Y": "(A^B)"}, "XOR2_X2": {"Y": "(A^B)"},
    "FA_X1": {"S": "(A^B^CI)", "CO": "((A*B)+(CI*(A+B)))"},
    "FA_X2": {"S": "(A^B^CI)", "CO": "((A*B)+(CI*(A+B)))"},
    "CSEL4": {"s0": "(p0^cin)", "s1": f"(p1^{_C1})", "s2": f"(p2^{_C2})", "s3": f"(p3^{_C3})"},
}


class CharError(RuntimeError):
    pass


class _CaseDict(dict):
    def __getitem__(self, k):
        try:
            return dict.__getitem__(self, k.lower())
        except KeyError:
            raise CharError(f"no DC level for net {k}") from None


# ------------------------------------------------------------------ arcs
@dataclass
class Group:
    cell: str
    pin: str
    side: dict              # other input -> 0/1
    arcs: list              # [(output, sense)] measured by this edge


def senses(cell: str) -> dict:
    """{(input, output): 'positive_unate' | 'negative_unate' | 'non_unate'} over every side vector."""
    fn, ins, outs = model.CELL_MODEL[cell]
    seen: dict = {}
    for pin in ins:
        others = [p for p in ins if p != pin]
        for k in range(1 << len(others)):
            side = {p: (k >> (len(others) - 1 - i)) & 1 for i, p in enumerate(others)}
            lo, hi = fn(**side, **{pin: 0}), fn(**side, **{pin: 1})
            for o in outs:
                if lo[o] != hi[o]:
                    seen.setdefault((pin, o), set()).add("positive_unate" if hi[o] else "negative_unate")
    return {k: (v.pop() if len(v) == 1 else "non_unate") for k, v in seen.items()}


def groups(cell: str) -> list[Group]:
    """Input edges to simulate: per input, side vectors chosen greedily (first of the
    best in binary order) until every output it reaches is sensitized once.  A
    non-unate arc (XOR-like) is measured at one side vector: its input edges then
    give both output edges, which is what a non_unate Liberty arc tabulates.
    Group.arcs: [(output, sense at this side vector)]."""
    fn, ins, outs = model.CELL_MODEL[cell]
    out = []
    for pin in ins:
        others = [p for p in ins if p != pin]
        cover = []
        for k in range(1 << len(others)):
            side = {p: (k >> (len(others) - 1 - i)) & 1 for i, p in enumerate(others)}
            lo, hi = fn(**side, **{pin: 0}), fn(**side, **{pin: 1})
            cover.append((side, {o: ("positive_unate" if hi[o] else "negative_unate")
                                 for o in outs if lo[o] != hi[o]}))
        need = set().union(*(set(c) for _s, c in cover))
        done: set = set()
        while done != need:
            side, c = max(cover, key=lambda sc: len(set(sc[1]) - done))   # first of the best
            new = [o for o in outs if o in c and o not in done]
            out.append(Group(cell, pin, side, [(o, c[o]) for o in new]))
            done |= set(c)
    return out


def when(side: dict) -> str:
    return "(" + "*".join(p if v else f"!{p}" for p, v in side.items()) + ")" if side else ""


# ------------------------------------------------------------------ netlists
def extracted(cell: str) -> Path:
    """The C-only extracted netlist of CELL_frame, .subckt renamed to CELL."""
    from ..sim import post
    gds = ROOT / "out" / "gds" / f"{cell}_frame.gds"
    if not gds.is_file():
        raise CharError(f"{gds} missing: run `make gds` first")
    r = post.extracted_netlists(cell, gds, WORK / cell)
    return Path(r["pex"])


def _subckt(netlist: Path, cell: str) -> tuple[str, list[str]]:
    text, pins = bench.load_cdl(netlist, cell)
    return text, pins


RAILS = {"VDD", "VSS", "0"}


def active_nets(sub: str, pin: str) -> set:
    """Nets that an edge on ``pin`` can move: its structural fan-out through
    gates, spread over channel-connected source/drain nets (a superset of what
    switches).  Rails stop the spread."""
    devs = []
    for line in sub.splitlines():
        t = line.split()
        if t and t[0][0] in "Xx" and len(t) > 5 and t[5] in bench.KIT_DEVICES:
            devs.append((t[1], t[2], t[3]))
    act = {pin}
    grew = True
    while grew:
        grew = False
        for d, g, s_ in devs:
            if g in act or d in act or s_ in act:
                for n in (d, s_):
                    if n not in act and n not in RAILS:
                        act.add(n)
                        grew = True
    return act


def prune(sub: str, pin: str, side_pins, levels: dict) -> str:
    """The subckt reduced to what an edge on ``pin`` drives: every device with a
    terminal on an active net, every capacitor touching one; the other nets the
    kept elements touch are held at their DC value (``levels``, from an .op of the
    whole cell), exactly what their dropped drivers held them at."""
    act = active_nets(sub, pin)
    keep, held = [], set()
    ports = set()
    for line in sub.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            ports = set(t[2:])
            keep.append(line)
            continue
        if t[0].lower() == ".ends":
            continue
        if t[0][0] in "Xx" and len(t) > 5 and t[5] in bench.KIT_DEVICES:
            nets = t[1:4]
            if any(n in act for n in nets):
                keep.append(line)
                held |= {n for n in t[1:5] if n not in act}
        elif t[0][0] in "Cc":
            a, b, v = t[1], t[2], t[3]
            if (a in act or b in act) and not re.fullmatch(r"0+(\.0*)?[a-zA-Z]*", v):
                keep.append(line)
                held |= {n for n in (a, b) if n not in act}
        else:
            keep.append(line)
    for n in sorted(held - ports - RAILS):
        keep.append(f"Vhold_{re.sub(r'[^A-Za-z0-9_]', '_', n)} {n} 0 DC {levels[n]:.6g}")
    # an output that the edge cannot reach keeps its DC level (its driver is gone)
    for n in sorted(ports - act - RAILS - set(side_pins) - {pin}):
        keep.append(f"Vhold_port_{n} {n} 0 DC {levels['o_' + n]:.6g}")
    keep.append(".ends")
    return "\n".join(keep) + "\n"


def op_levels(g: "Group", cor: "LibCorner", sub: str, pins: list[str], wd: Path) -> dict:
    """Node voltages of one copy of the whole cell with the input low and the side vector."""
    _fn, ins, outs = model.CELL_MODEL[g.cell]
    nodes = []
    for p in pins:
        P = p.upper()
        nodes.append({"VDD": "vdd", "VSS": "0"}.get(P) or (f"n_{p}" if p in ins else f"o_{p}"))
    L = [f"* op levels {g.cell} {g.pin}", f".lib cornerMOSlv.lib {cor.lib}", f".temp {cor.temp:g}",
         sub.rstrip(), f"Vdd vdd 0 DC {cor.vdd:g}"]
    for p in ins:
        L.append(f"V_{p} n_{p} 0 DC {g.side.get(p, 0) * cor.vdd:g}")
    L.append(f"X1 {' '.join(nodes)} {g.cell}")
    L += [".control", "op", "print all > levels.txt", "quit", ".endc", ".end", ""]
    bench.run_ngspice("\n".join(L), wd, "levels.sp")
    lv = {}
    for line in (wd / "levels.txt").read_text().splitlines():
        m = re.match(r"^\s*(?:v\()?x1\.([^\s)]+)\)?\s*=\s*([-+0-9.eE]+)", line, re.I)
        if m:
            lv[m.group(1)] = float(m.group(2))
        m = re.match(r"^\s*(?:v\()?(o_[^\s).]+)\)?\s*=\s*([-+0-9.eE]+)", line, re.I)
        if m:
            lv[m.group(1)] = float(m.group(2))
    return {k.lower(): v for k, v in lv.items()}


# ------------------------------------------------------------------ one edge deck
def _ramp(slew_ns: float) -> float:
    """0-100 % ramp time (ns) of a linear edge with this 20-80 % slew."""
    return slew_ns / (SLEW_HI - SLEW_LO)


def _pwl(s: float, vdd: float, t1: float, t2: float) -> str:
    r = _ramp(s)
    return f"0 0 {t1:g}n 0 {t1 + r:g}n {vdd:g} {t2:g}n {vdd:g} {t2 + r:g}n 0"


def windows(cor: LibCorner, s: float) -> dict:
    """Edge times (ns) of the transient at input slew s: rise at t1, fall at t2."""
    t1 = 0.1
    win = _ramp(s) + cor.settle
    return dict(t1=t1, t2=t1 + win, tstop=t1 + 2 * win)


def edge_deck(g: Group, cor: LibCorner, sub: str, pins: list[str], slews=None, loads=None,
              levels: dict | None = None, reltol: float = RELTOL):
    """(deck, [times per slew]) for group g: one copy of the cell per load, each
    with its own VDD source, driven by one input source; the .control part runs
    one transient per input slew (the source's PWL altered between them) and
    writes edge{k}.dat.  ``levels``: DC node voltages of one copy (input low),
    given to every copy as .nodeset."""
    slews = SLEWS if slews is None else slews
    loads = LOADS if loads is None else loads
    _fn, ins, outs = model.CELL_MODEL[g.cell]
    vdd = cor.vdd
    inner = set()
    for line in sub.splitlines():
        t = line.split()
        if t and t[0][0] in "XxCc" and t[0].lower() != ".subckt":
            inner |= {n.lower() for n in t[1:5 if t[0][0] in "Xx" else 3]}
    inner -= {p.lower() for p in pins} | {"0"}
    times = [windows(cor, s) for s in slews]
    L = [f"* SHAPT Liberty characterization: {g.cell} {g.pin} side {g.side} corner {cor.key}",
         f".lib cornerMOSlv.lib {cor.lib}",
         f".temp {cor.temp:g}",
         f".option method=gear {OPTIONS} reltol={reltol:g}",
         sub.rstrip(),
         "Vss vss 0 DC 0"]
    for p, v in g.side.items():
        L.append(f"V_{p} s_{p} 0 DC {v * vdd:g}")
    tm = times[0]
    L.append(f"Vin0 in0 0 PWL({_pwl(slews[0], vdd, tm['t1'], tm['t2'])})")
    for j, c in enumerate(loads):
        nodes = []
        for p in pins:
            P = p.upper()
            if P == "VDD":
                nodes.append(f"vdd0_{j}")
            elif P == "VSS":
                nodes.append("vss")
            elif p == g.pin:
                nodes.append("in0")
            elif p in g.side:
                nodes.append(f"s_{p}")
            else:
                nodes.append(f"o_{p}0_{j}")
        L.append(f"Vdd0_{j} vdd0_{j} 0 DC {vdd:g}")
        L.append(f"X0_{j} {' '.join(nodes)} {g.cell}")
        for o in outs:
            L.append(f"Cl_{o}0_{j} o_{o}0_{j} 0 {c:g}p")
        if levels:
            ns = [f"v(x0_{j}.{n})={v:.5g}" for n, v in sorted(levels.items())
                  if not n.startswith("o_") and n in inner]
            ns += [f"v(o_{o}0_{j})={levels[f'o_{o}'.lower()]:.5g}" for o in outs
                   if f"o_{o}".lower() in levels]
            for i in range(0, len(ns), 8):
                L.append(".nodeset " + " ".join(ns[i:i + 8]))
    vecs = ["v(in0)", "i(Vin0)"]
    for j in range(len(loads)):
        vecs += [f"v(o_{o}0_{j})" for o, _s in g.arcs] + [f"i(Vdd0_{j})"]
    vecs = list(dict.fromkeys(vecs))
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    for k, (s, tm) in enumerate(zip(slews, times)):
        if k:
            L.append(f"alter @Vin0[pwl] = [ {_pwl(s, vdd, tm['t1'], tm['t2'])} ]")
        L += [f"tran {TSTEP:g}n {tm['tstop']:g}n 0 {TMAX:g}n",
              f"wrdata edge{k}.dat {' '.join(vecs)}", "destroy all"]
    L += ["quit", ".endc", ".end", ""]
    return "\n".join(L), times


def _cross(t, v, level, t_from, rising):
    """First time after t_from where v crosses level in the given direction (linear interp)."""
    import bisect
    i = max(1, bisect.bisect_left(t, t_from))
    for n in range(i, len(t)):
        a, b = v[n - 1], v[n]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[n - 1] + (level - a) * (t[n] - t[n - 1]) / (b - a)
    return None


def _integral(t, y, t0, t1):
    s = 0.0
    for n in range(1, len(t)):
        a, b = max(t[n - 1], t0), min(t[n], t1)
        if b <= a:
            continue
        ya = y[n - 1] + (y[n] - y[n - 1]) * (a - t[n - 1]) / (t[n] - t[n - 1])
        yb = y[n - 1] + (y[n] - y[n - 1]) * (b - t[n - 1]) / (t[n] - t[n - 1])
        s += (ya + yb) / 2 * (b - a)
    return s


def _value_at(t, y, at):
    return bench.sample(t, y, at)


def run_group(args) -> dict:
    """Simulate one group at one corner, every input slew; {(out, sense): tables},
    input charge.  A group whose outputs do not settle in the corner's window is
    run again with the settle time doubled (twice at most): deterministic, like
    the rest."""
    g, ckey, netlist = args
    for stretch in (1, 2, 4):
        try:
            return _run_group(g, ckey, netlist, stretch)
        except _Unsettled as e:
            last = e
    raise CharError(str(last))


class _Unsettled(CharError):
    pass


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def _run_group(g, ckey, netlist, stretch, reltol: float = RELTOL, work: Path = WORK) -> dict:
    from dataclasses import replace
    cor = CORNERS[ckey]
    cor = replace(cor, settle=cor.settle * stretch * SETTLE_SCALE.get(g.cell, 1.0))
    sub, pins = _subckt(Path(netlist), g.cell)
    side = "".join(f"{p}{v}" for p, v in g.side.items()) or "none"
    wd = Path(work) / g.cell / f"{ckey}-{g.pin}-{side}"
    levels = op_levels(g, cor, sub, pins, wd)
    low = {kk.lower(): v for kk, v in levels.items()}
    sub = prune(sub, g.pin, g.side, _CaseDict(low))
    deck, times = edge_deck(g, cor, sub, pins, levels=low, reltol=reltol)
    for old in wd.glob("edge*.dat"):
        old.unlink()
    bench.run_ngspice(deck, wd, "edge.sp", timeout=1800)
    vdd = cor.vdd
    res = {(o, sense): {kk: [[0.0] * len(LOADS) for _ in SLEWS] for kk in TABLES} for o, sense in g.arcs}
    cap = None
    for k, s in enumerate(SLEWS):
        names, cols = bench.read_wrdata(wd / f"edge{k}.dat")
        col = {n.lower(): c for n, c in zip(names, cols)}
        t = [x * 1e9 for x in cols[0]]          # ns
        t1, t2, tstop = times[k]["t1"], times[k]["t2"], times[k]["tstop"]
        vin = col["v(in0)"]
        for o, sense in g.arcs:
            out_rise_first = sense == "positive_unate"   # input rises first
            tab = res[(o, sense)]
            for j, c in enumerate(LOADS):
                vo = col[f"v(o_{o.lower()}0_{j})"]
                ivdd = [-x for x in col[f"i(vdd0_{j})"]]
                for edge, (ta, tb) in enumerate(((t1, t2), (t2, tstop))):
                    in_rising = edge == 0
                    out_rising = in_rising == out_rise_first
                    tin = _cross(t, vin, vdd / 2, ta, in_rising)
                    tout = _cross(t, vo, vdd / 2, ta, out_rising)
                    lo = _cross(t, vo, SLEW_LO * vdd if out_rising else SLEW_HI * vdd, ta, out_rising)
                    hi = _cross(t, vo, SLEW_HI * vdd if out_rising else SLEW_LO * vdd, ta, out_rising)
                    final = _value_at(t, vo, tb - 1e-3)
                    if None in (tin, tout, lo, hi) or tout > tb or abs(final - (vdd if out_rising else 0)) > 0.02 * vdd:
                        raise _Unsettled(f"{g.cell} {ckey} {g.pin}->{o} slew {s} load {c}: output did not "
                                        f"{'rise' if out_rising else 'fall'} and settle in its window ({wd})")
                    leak = _value_at(t, ivdd, tb - 1e-3)
                    e = vdd * (_integral(t, ivdd, ta, tb) - leak * (tb - ta))
                    # currents are A, time ns: e in V*A*ns = nJ -> pJ
                    e *= 1e3
                    if out_rising:
                        e -= c * vdd * vdd          # pF * V^2 = pJ delivered to the load
                    d = "rise" if out_rising else "fall"
                    tab[f"cell_{d}"][k][j] = tout - tin
                    tab[f"{d}_transition"][k][j] = hi - lo
                    tab[f"{d}_power"][k][j] = e
        if k == CAP_SLEW:
            # input capacitance: the source drives len(LOADS) copies
            iin = [-x for x in col["i(vin0)"]]
            q_r = _integral(t, iin, t1, t2)          # A*ns = nC
            q_f = -_integral(t, iin, t2, tstop)
            n = len(LOADS)
            cap = {"rise": q_r / vdd / n * 1e3, "fall": q_f / vdd / n * 1e3}   # nC/V = nF -> pF
    return {"group": g, "corner": ckey, "arcs": res, "cap": cap}




# ------------------------------------------------------------------ leakage
LEAK_STATES_MAX = 32


def leak_states(cell):
    _fn, ins, _outs = model.CELL_MODEL[cell]
    n = len(ins)
    if 1 << n <= LEAK_STATES_MAX:
        return list(range(1 << n))
    step = (1 << n) // LEAK_STATES_MAX
    return list(range(0, 1 << n, step))[:LEAK_STATES_MAX]


def run_leak(args) -> dict:
    cell, ckey, netlist = args
    cor = CORNERS[ckey]
    sub, pins = _subckt(Path(netlist), cell)
    _fn, ins, outs = model.CELL_MODEL[cell]
    states = leak_states(cell)
    L = [f"* SHAPT leakage: {cell} corner {ckey}", f".lib cornerMOSlv.lib {cor.lib}",
         f".temp {cor.temp:g}", sub.rstrip(), "Vss vss 0 DC 0"]
    for si, st in enumerate(states):
        nodes = []
        for p in pins:
            P = p.upper()
            if P == "VDD":
                nodes.append(f"vdd{si}")
            elif P == "VSS":
                nodes.append("vss")
            elif p in ins:
                bit = (st >> (len(ins) - 1 - ins.index(p))) & 1
                nodes.append("vhi" if bit else "vss")
            else:
                nodes.append(f"o_{p}{si}")
        L.append(f"Vdd{si} vdd{si} 0 DC {cor.vdd:g}")
        L.append(f"X{si} {' '.join(nodes)} {cell}")
    L.append(f"Vhi vhi 0 DC {cor.vdd:g}")
    L += [".control", "op", "set wr_vecnames", "set wr_singlescale",
          "wrdata leak.dat " + " ".join(f"i(Vdd{si})" for si in range(len(states))), "quit", ".endc", ".end", ""]
    wd = WORK / cell / f"{ckey}-leak"
    bench.run_ngspice("\n".join(L), wd, "leak.sp")
    text = (wd / "leak.dat").read_text().split()
    vals = [abs(float(x)) for x in text[len(text) // 2 + (len(text) % 2):]]
    vals = vals[-len(states):]
    pw = [v * cor.vdd * 1e12 for v in vals]      # W -> pW
    return {"cell": cell, "corner": ckey, "leak": sum(pw) / len(pw)}


# ------------------------------------------------------------------ Liberty text
def _n(x: float) -> str:
    return f"{x:.4g}"


def _table(name, tmpl, rows, ind=10):
    sp = " " * ind
    out = [f"{sp}{name} ({tmpl}) {{",
           f'{sp}  index_1 ("{", ".join(_n(s) for s in SLEWS)}");',
           f'{sp}  index_2 ("{", ".join(_n(c) for c in LOADS)}");',
           f"{sp}  values ( \\"]
    for i, r in enumerate(rows):
        out.append(f'{sp}    "{", ".join(_n(x) for x in r)}"' + (", \\" if i < len(rows) - 1 else " \\"))
    out += [f"{sp}  );", f"{sp}}}"]
    return out


def liberty_text(ckey: str, results: list, leaks: dict, names=None) -> str:
    from .. import cells
    from ..template import T
    cor = CORNERS[ckey]
    name = f"{LIBNAME}_{cor.name}"
    L = [f"/* SHAPT row cells, corner {ckey}: mos_{ckey}, {cor.vdd:g} V, {cor.temp:g} C.",
         "   Characterized with ngspice on the Magic-extracted (C) netlists by shapt/views/liberty.py. */",
         f"library ({name}) {{",
         '  comment : "SHAPT row cells";',
         "  delay_model : table_lookup;",
         "  capacitive_load_unit (1,pf);",
         '  current_unit : "1uA";',
         '  leakage_power_unit : "1pW";',
         '  pulling_resistance_unit : "1kohm";',
         '  time_unit : "1ns";',
         '  voltage_unit : "1V";',
         "  default_cell_leakage_power : 0;",
         "  default_fanout_load : 1;",
         "  default_inout_pin_cap : 0.002;",
         "  default_input_pin_cap : 0.002;",
         "  default_output_pin_cap : 0;",
         f"  default_max_transition : {_n(max(SLEWS))};",
         "  input_threshold_pct_fall : 50;", "  input_threshold_pct_rise : 50;",
         "  output_threshold_pct_fall : 50;", "  output_threshold_pct_rise : 50;",
         f"  slew_lower_threshold_pct_fall : {SLEW_LO * 100:g};", f"  slew_lower_threshold_pct_rise : {SLEW_LO * 100:g};",
         f"  slew_upper_threshold_pct_fall : {SLEW_HI * 100:g};", f"  slew_upper_threshold_pct_rise : {SLEW_HI * 100:g};",
         "  slew_derate_from_library : 1;",
         "  nom_process : 1;", f"  nom_temperature : {cor.temp:g};", f"  nom_voltage : {cor.vdd:g};",
         f"  operating_conditions ({name}) {{", "    process : 1;", f"    temperature : {cor.temp:g};",
         f"    voltage : {cor.vdd:g};", "  }", f"  default_operating_conditions : {name};",
         f"  voltage_map (VDD, {cor.vdd:g});", "  voltage_map (VSS, 0);",
         "  lu_table_template (delay_7x7) {", "    variable_1 : input_net_transition;",
         "    variable_2 : total_output_net_capacitance;",
         f'    index_1 ("{", ".join(_n(s) for s in SLEWS)}");', f'    index_2 ("{", ".join(_n(c) for c in LOADS)}");',
         "  }",
         "  power_lut_template (energy_7x7) {", "    variable_1 : input_transition_time;",
         "    variable_2 : total_output_net_capacitance;",
         f'    index_1 ("{", ".join(_n(s) for s in SLEWS)}");', f'    index_2 ("{", ".join(_n(c) for c in LOADS)}");',
         "  }"]
    by_cell: dict = {}
    for r in results:
        if r["corner"] == ckey:
            by_cell.setdefault(r["group"].cell, []).append(r)
    for cell in names or cells.ROW_CELLS:
        b = cells.get(cell)
        area = b.width * b.height
        L += ["", f"  cell ({cell}) {{", f"    area : {_n(area)};"]
        if cell == "TAP":
            L += ["    is_physical_only : true;" if False else "    dont_touch : true;", "    dont_use : true;",
                  "    cell_leakage_power : 0;",
                  '    pg_pin (VDD) { pg_type : primary_power; voltage_name : "VDD"; }',
                  '    pg_pin (VSS) { pg_type : primary_ground; voltage_name : "VSS"; }', "  }"]
            continue
        _fn, ins, outs = model.CELL_MODEL[cell]
        sen = senses(cell)
        rs = by_cell.get(cell, [])
        L += [f"    cell_leakage_power : {_n(leaks[(cell, ckey)])};",
              '    pg_pin (VDD) { pg_type : primary_power; voltage_name : "VDD"; }',
              '    pg_pin (VSS) { pg_type : primary_ground; voltage_name : "VSS"; }']
        for p in ins:
            caps = [r["cap"] for r in rs if r["group"].pin == p]
            if not caps:        # a partial run (characterize(only=...)): pin not simulated
                continue
            cr = max(c["rise"] for c in caps)
            cf = max(c["fall"] for c in caps)
            L += [f"    pin ({p}) {{", "      direction : input;",
                  '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";',
                  f"      capacitance : {_n((cr + cf) / 2)};",
                  f"      rise_capacitance : {_n(cr)};", f"      fall_capacitance : {_n(cf)};", "    }"]
        for o in outs:
            L += [f"    pin ({o}) {{", "      direction : output;",
                  '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";',
                  f'      function : "{FUNCTIONS[cell][o]}";', f"      max_capacitance : {_n(max(LOADS))};",
                  f"      max_transition : {_n(max(SLEWS))};"]
            for r in sorted(rs, key=lambda r: (ins.index(r["group"].pin), sorted(r["group"].side.items()))):
                g = r["group"]
                for (oo, _sense), tab in sorted(r["arcs"].items()):
                    if oo != o:
                        continue
                    sense = sen[(g.pin, o)]
                    w = ""          # one arc per pin pair: no conditions
                    L += ["      timing () {", f'        related_pin : "{g.pin}";',
                          f"        timing_sense : {sense};", "        timing_type : combinational;"]
                    if w:
                        L += [f'        when : "{w}";', f'        sdf_cond : "{w}";']
                    for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                        L += _table(k, "delay_7x7", tab[k], 8)
                    L.append("      }")
                    L += ["      internal_power () {", f'        related_pin : "{g.pin}";']
                    if w:
                        L.append(f'        when : "{w}";')
                    for k in ("rise_power", "fall_power"):
                        L += _table(k, "energy_7x7", tab[k], 8)
                    L.append("      }")
            L.append("    }")
        L.append("  }")
    L += ["}", ""]
    return "\n".join(L)


def lib_path(ckey: str, out: Path = OUT_LIB) -> Path:
    return Path(out) / f"{LIBNAME}_{CORNERS[ckey].name}.lib"


def characterize(corners=("tt", "ss", "ff"), jobs: int = 2, out: Path = OUT_LIB, log=print,
                 names=None, only: dict | None = None) -> list[Path]:
    """Characterize ``names`` (default every row cell) and write one Liberty file per
    corner.  ``only`` {cell: [input pins]} restricts a cell to the edge groups of
    those inputs (a partial file: the other pins and arcs of that cell are left out)."""
    import os
    from .. import cells
    os.environ.setdefault("OMP_NUM_THREADS", "1")     # one ngspice per worker, one thread each
    t0 = time.monotonic()
    names = [c for c in cells.ROW_CELLS if names is None or c in names]
    sim_cells = [c for c in names if c != "TAP"]
    nets = {c: str(extracted(c)) for c in sim_cells}
    work = []
    for c in sim_cells:
        for g in groups(c):
            if only and c in only and g.pin not in only[c]:
                continue
            for ck in corners:
                work.append((g, ck, nets[c]))
    # biggest decks first, so the pool ends together
    work.sort(key=lambda w: -(len(model.CELL_MODEL[w[0].cell][1]) * 100 + len(w[0].arcs)))
    leak_work = [(c, ck, nets[c]) for c in sim_cells for ck in corners]
    results = pmap(run_group, work, jobs, processes=True)
    leaks = {(r["cell"], r["corner"]): r["leak"] for r in pmap(run_leak, leak_work, jobs, processes=True)}
    paths = []
    for ck in corners:
        p = lib_path(ck, out)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(liberty_text(ck, results, leaks, names))
        paths.append(p)
    secs = time.monotonic() - t0
    log(f"liberty: {len(work)} decks, {len(leak_work)} leakage decks, {secs:.0f} s")
    import json
    runlog = RUNLOG if not only and names == [c for c in cells.ROW_CELLS] else RUNLOG.with_name(
        "liberty_run_partial.json" if only else "liberty_run_cells.json")
    runlog.parent.mkdir(parents=True, exist_ok=True)
    runlog.write_text(json.dumps({"seconds": round(secs, 1), "jobs": jobs, "runs": len(work),
                                  "leak_runs": len(leak_work), "corners": list(corners),
                                  "cells": names, "only": only, "out": str(out)}, indent=1))
    return paths


def cell_blocks(text: str) -> tuple[str, dict, str]:
    """(header, {cell: its block text, from '  cell (' to its closing brace and newline},
    the text after the last cell) of a Liberty text written by liberty_text."""
    heads = list(re.finditer(r"^  cell \((\w+)\) \{", text, re.M))
    if not heads:
        raise CharError("no cell blocks in the Liberty text")
    blocks, end = {}, heads[0].start()
    for m in heads:
        depth, k = 0, text.index("{", m.start())
        for k in range(k, len(text)):
            depth += {"{": 1, "}": -1}.get(text[k], 0)
            if depth == 0:
                break
        if depth:
            raise CharError(f"cell {m.group(1)}: unbalanced braces")
        end = text.index("\n", k) + 1 if "\n" in text[k:] else len(text)
        blocks[m.group(1)] = text[m.start() - 1 if text[m.start() - 1] == "\n" else m.start():end]
    return text[:heads[0].start() - 1 if text[heads[0].start() - 1] == "\n" else heads[0].start()], blocks, text[end:]


def merge(existing: str, new: str, names) -> str:
    """``existing`` with the blocks of ``names`` taken from ``new`` (both written by
    liberty_text at one corner): the cells in cells.ROW_CELLS order, the header ``new``'s,
    which must equal ``existing``'s.  A row cell in neither text is an error."""
    from .. import cells
    h0, b0, t0 = cell_blocks(existing)
    h1, b1, t1 = cell_blocks(new)
    if h0 != h1:
        raise CharError("the Liberty headers differ: regenerate the whole library")
    out = [h1]
    for c in cells.ROW_CELLS:
        src = b1 if c in names else b0
        if c not in src:
            raise CharError(f"cell {c}: no block to merge ({'new' if c in names else 'existing'} text)")
        out.append(src[c])
    return "".join(out) + t1


def characterize_merge(names, corners=("tt", "ss", "ff"), jobs: int = 2, out: Path = OUT_LIB,
                       log=print) -> list[Path]:
    """Characterize ``names`` alone and merge their blocks into the files in ``out``."""
    for ck in corners:
        if not lib_path(ck, out).is_file():
            raise CharError(f"{lib_path(ck, out)} missing: characterize the whole library first")
    new = characterize(corners, jobs, WORK / "merge", log, names=list(names))
    merged = [(lib_path(ck, out), merge(lib_path(ck, out).read_text(), p.read_text(), set(names)))
              for ck, p in zip(corners, new)]       # every corner merged before any file is written
    for dest, text in merged:
        tmp = dest.with_name(dest.name + ".tmp")
        tmp.write_text(text)
        tmp.replace(dest)
    return [dest for dest, _ in merged]


# CI's regeneration (`make liberty-ci`; tests/test_rowcells.py compares it with the committed
# files): at tt every cell but CSEL4 whole, CSEL4 for the input edges in CI_ONLY (its leakage,
# those input pins and every arc from them; the committed tables of its other inputs are not
# re-simulated in CI); at ss and ff every cell's leakage and its first input's edge groups
# (ci_only: the same bench at the other models; the whole of tt plus one input a cell there take
# a third of the CPU of all three whole).  CSEL4's eight edge groups at three corners take most
# of an hour of CPU; ``--ci --full`` regenerates them all (the three files whole).
CI_ONLY = {"CSEL4": ["p3"]}
CI_OUT = ROOT / "out" / "row" / "regen"


def first_inputs() -> dict:
    from .. import cells
    return {c: [model.CELL_MODEL[c][1][0]] for c in cells.ROW_CELLS if c != "TAP"}


def ci_only(corner: str, full: bool = False) -> dict | None:
    """The edge groups CI regenerates at corner (None: every one)."""
    if full:
        return None
    return CI_ONLY if corner == "tt" else {**first_inputs(), **CI_ONLY}


def ci_sets(full: bool = False) -> tuple[tuple[str, ...], ...]:
    """The corner sets of CI's regeneration, each into CI_OUT / its first corner."""
    return (("tt", "ss", "ff"),) if full else (("tt",), ("ss", "ff"))


def characterize_ci(jobs: int, out: Path = CI_OUT, full: bool = False, log=print) -> list[Path]:
    """CI's regeneration: each corner set of ci_sets into out / its first corner."""
    paths = []
    for corners in ci_sets(full):
        paths += characterize(corners, jobs, Path(out) / corners[0], log, only=ci_only(corners[0], full))
    return paths


RUNLOG = ROOT / "out" / "row" / "liberty_run.json"   # the last full characterize() run, for the report
# (a partial one, characterize(only=...), writes liberty_run_partial.json beside it)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shapt.views.liberty")
    ap.add_argument("-j", type=int, default=2)
    ap.add_argument("--out", default=str(OUT_LIB))
    ap.add_argument("--corner", action="append", choices=list(CORNERS))
    ap.add_argument("--ci", action="store_true", help="CI's regeneration (ci_only) into out/row/regen")
    ap.add_argument("--full", action="store_true", help="with --ci: every edge group of every cell")
    ap.add_argument("--cells", default=None, help="comma-separated row cells: characterize these alone "
                    "and merge them into the files in --out")
    a = ap.parse_args(argv)
    try:
        if a.ci:
            paths = characterize_ci(a.j, full=a.full)
        elif a.cells:
            from .. import cells
            names = a.cells.split(",")
            bad = [c for c in names if c not in cells.ROW_CELLS or c == "TAP"]
            if bad:
                raise CharError(f"not characterized row cells: {' '.join(bad)}")
            paths = characterize_merge(names, tuple(a.corner or CORNERS), a.j, Path(a.out))
        else:
            paths = characterize(tuple(a.corner or CORNERS), a.j, Path(a.out))
        for p in paths:
            print(f"wrote {p}")
    except (CharError, bench.SimError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
