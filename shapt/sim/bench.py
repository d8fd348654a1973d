"""ngspice test-bench pieces shared by the simulation checks.

- ``load_cdl(path)``: a hand CDL -> ngspice text.  The kit's MOS models are
  subcircuits (PSP through OSDI), so every ``M`` device line becomes an ``X``
  instance with the same nodes, model name and parameters, exactly as the
  kit's sg13g2_stdcell.spice writes them
  (``XN0 net1 A1 net2 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ...``):
  ``MN0 Y A VSS VSS sg13_lv_nmos w=0.74u ...`` -> ``XMN0 Y A VSS VSS sg13_lv_nmos w=0.74u ...``.
  CDL ``/`` separators in X lines are dropped; sub-cells a netlist calls but
  does not define are read from ``<same folder>/<NAME>.cdl``.
- ``Corner``/``CORNERS``: model section, supply and temperature.
- ``run_ngspice(deck, workdir)``: writes the deck beside a copy of the kit's
  .spiceinit, runs ``ngspice -b`` with PDK=ihp-sg13g2, returns the log.  A run
  longer than its ``timeout`` raises ``SimTimeout``: it stops the check with an
  error naming it, and no caller retries it with other settings or counts it as
  a result (limits are counts; seconds only guard against a hung process).
- ``tran(t_edge, tstop)``: the ``tran`` line of every transient whose result is a
  delay, slew or energy: maximum step ``t_edge / STEPS_PER_EDGE`` (T_EDGE/5), so
  a crossing is never interpolated over more than a fifth of the fastest source
  edge.  ``step_converged(d, d_half)``: the step test (tests/test_steps.py) --
  the result moves by less than ``STEP_TOL`` when the step is halved.
- ``JOBS``: default count of parallel ngspice processes of every entry point (-j).
- ``read_wrdata(path)``: columns written by ``wrdata`` with wr_singlescale/wr_vecnames.
- ``pwl(points)``, ``sample(t, v, at)``: waveform helpers.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from bisect import bisect_left
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS_DIR = ROOT / "shapt" / "cells"
OUT_DIR = ROOT / "out" / "sim"

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


class SimError(RuntimeError):
    """Missing netlist/kit/tool or a failed simulation: one-line message naming it."""


class ConvergenceError(SimError):
    """ngspice gave up (timestep too small, no convergence): worth a retry."""


class SimTimeout(SimError):
    """ngspice ran past its wall-clock timeout: the run stops here (never retried
    with other settings, never counted as a failed sample)."""


# parallel ngspice processes of an entry point unless -j says otherwise: a small
# fixed count, never the machine's core count (CI gives J cores)
JOBS = 2

# ------------------------------------------------------------------ time steps
STEPS_PER_EDGE = 5      # maximum step = fastest source edge (0-100 %) / STEPS_PER_EDGE
STEP_TOL = 0.01         # a result may move by less than this (relative) when the step halves


def tran(t_edge: float, tstop: float, steps: float = STEPS_PER_EDGE,
         tstep: float | None = None) -> str:
    """``tran TSTEP TSTOP 0 TMAX`` (a .control line) with TMAX = t_edge / steps,
    t_edge the fastest edge the bench drives; TSTEP (print step) = TMAX unless given.
    The step test calls the bench with ``steps = 2 * STEPS_PER_EDGE``."""
    if t_edge <= 0 or tstop <= 0 or steps <= 0:
        raise SimError(f"tran: edge {t_edge:g} s, stop {tstop:g} s, {steps:g} steps per edge")
    tmax = t_edge / steps
    return f"tran {tstep or tmax:g} {tstop:g} 0 {tmax:g}"


def step_change(d: float, d_half: float) -> float:
    """Relative change of a result (delay, slew, energy) when the step is halved."""
    if d_half == 0:
        raise SimError("step test: zero result with the half step")
    return abs(d - d_half) / abs(d_half)


def max_step(tran_line: str) -> float:
    """The maximum time step of an ngspice ``tran TSTEP TSTOP [TSTART [TMAX]]`` line (ngspice's
    default without TMAX: the smaller of TSTEP and (TSTOP - TSTART) / 50)."""
    f = [parse_si(x) for x in tran_line.split()[1:5]]
    if len(f) < 2:
        raise SimError(f"not a tran line: {tran_line!r}")
    return f[3] if len(f) == 4 else min(f[0], (f[1] - (f[2] if len(f) > 2 else 0)) / 50)


def step_test(tran_line: str, t_edge: float, d: dict, d_half: dict, tol: float = STEP_TOL) -> list[str]:
    """The step test of a bench: its maximum step is at most ``t_edge / STEPS_PER_EDGE``
    and no result moves by ``tol`` or more with half the step.  [] when it passes."""
    bad = []
    h = max_step(tran_line)
    if h > t_edge / STEPS_PER_EDGE * (1 + 1e-9):
        bad.append(f"maximum step {h * 1e12:g} ps > {t_edge * 1e12:g} ps / {STEPS_PER_EDGE} ({tran_line!r})")
    bad += [f"{k}: {d[k]:g} -> {d_half[k]:g} with half the step" for k in d
            if not step_converged(d[k], d_half[k], tol)]
    return bad


def parse_si(x: str) -> float:
    """A SPICE number, with an optional unit s or F: 10p, 1e-11, 2.5n, 0.8f, 0.8fF, 3meg ..."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[afpnumkgt])?[sf]?", x.strip().lower())
    if not m:
        raise SimError(f"not a number: {x!r}")
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9, "t": 1e12}
    return float(m.group(1)) * scale.get(m.group(2) or "", 1.0)


def step_converged(d: float, d_half: float, tol: float = STEP_TOL) -> bool:
    """The step test: a result at the bench's step and at half of it (or at half its
    reltol, for a bench on ngspice's own step control) differ by less than ``tol``."""
    return step_change(d, d_half) < tol


@dataclass(frozen=True)
class Corner:
    name: str
    lib: str          # section of cornerMOSlv.lib
    vdd: float        # V
    temp: float       # C
    cycle: float      # s: the library's rated clock cycle at this corner (half precharge, half evaluate)


# Rated cycle: 2 ns at tt/ff/sf/fs; 4 ns at ss, where the extracted LEV1_DOM GP
# needs 1.3 ns of evaluate (docs/sizing.md, reports/cells_timing.md).
CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.20, 27.0, 2e-9),
    "ss": Corner("ss", "mos_ss", 1.08, 125.0, 4e-9),
    "ff": Corner("ff", "mos_ff", 1.32, -40.0, 2e-9),
    "sf": Corner("sf", "mos_sf", 1.20, 27.0, 2e-9),
    "fs": Corner("fs", "mos_fs", 1.20, 27.0, 2e-9),
}


# the kit's nominal model sections (cornerMOSlv.lib also has mos_*_mismatch and mos_tt_stat, whose
# devices each draw their own deviation): the sections where merged fingers are the same circuit
NOMINAL_LIBS = frozenset(c.lib for c in CORNERS.values())


def corner(name: str) -> Corner:
    key = name.lower().removeprefix("mos_")
    if key not in CORNERS:
        raise SimError(f"unknown corner: {name} (known: {', '.join(CORNERS)})")
    return CORNERS[key]


def kit_dir() -> Path:
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SimError(f"PDK not found: {kit} (set PDK_ROOT)")
    return kit


# ------------------------------------------------------------------ netlists
@dataclass
class Subckt:
    name: str
    pins: list[str]
    lines: list[str]          # body, already converted for ngspice
    calls: set[str]           # sub-cells called by X lines


def _logical_lines(text: str) -> list[str]:
    """Join '+' continuations, drop comments and blank lines."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        # CDL/HSPICE inline comments: ' $ ...' and ' ; ...'
        line = re.split(r"\s[$;]", " " + line, maxsplit=1)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not out:
                raise SimError("continuation line before any statement")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def parse_cdl(path: Path) -> dict[str, Subckt]:
    """Every .SUBCKT of ``path``, device lines converted for ngspice."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"netlist not found: {path}")
    subs: dict[str, Subckt] = {}
    cur: Subckt | None = None
    for line in _logical_lines(path.read_text()):
        tok = line.split()
        head = tok[0].upper()
        if head == ".SUBCKT":
            if cur is not None:
                raise SimError(f"{path}: nested .SUBCKT {tok[1]}")
            pins = [t for t in tok[2:] if "=" not in t]
            cur = Subckt(tok[1], pins, [], set())
        elif head == ".ENDS":
            if cur is None:
                raise SimError(f"{path}: .ENDS without .SUBCKT")
            subs[cur.name.upper()] = cur
            cur = None
        elif head.startswith("."):
            if head in (".GLOBAL", ".PARAM", ".OPTION", ".OPTIONS", ".END"):
                continue
            raise SimError(f"{path}: unsupported statement {tok[0]}")
        else:
            if cur is None:
                raise SimError(f"{path}: element outside .SUBCKT: {tok[0]}")
            kind = head[0]
            if kind == "M":
                if len(tok) < 6:
                    raise SimError(f"{path}: short device line {tok[0]}")
                if tok[5] not in KIT_DEVICES:
                    raise SimError(f"{path}: {tok[0]}: unknown device model {tok[5]}")
                cur.lines.append("X" + line)
            elif kind == "X":
                tok = [t for t in tok if t != "/"]
                nodes = [t for t in tok[1:] if "=" not in t]
                cur.calls.add(nodes[-1].upper())
                cur.lines.append(" ".join(tok))
            elif kind in "RC":
                cur.lines.append(line)
            else:
                raise SimError(f"{path}: unsupported element {tok[0]}")
    if cur is not None:
        raise SimError(f"{path}: .SUBCKT {cur.name} has no .ENDS")
    return subs


def load_cdl(path: Path, top: str) -> tuple[str, list[str]]:
    """ngspice text for ``top`` and every sub-cell it calls; top's pin order."""
    path = Path(path)
    subs = parse_cdl(path)
    if top.upper() not in subs:
        raise SimError(f"{path}: no .SUBCKT {top}")
    todo = [top.upper()]
    order: list[str] = []
    while todo:
        name = todo.pop()
        if name in order:
            continue
        if name not in subs:
            if name.lower() in KIT_DEVICES:
                continue
            other = path.parent / f"{name}.cdl"
            if not other.is_file():
                raise SimError(f"{path}: sub-cell {name} not defined and {other} not found")
            subs.update({k: v for k, v in parse_cdl(other).items() if k not in subs})
            if name not in subs:
                raise SimError(f"{other}: no .SUBCKT {name}")
        order.append(name)
        todo.extend(sorted(subs[name].calls))
    text = []
    for name in reversed(order):
        s = subs[name]
        text.append(f".subckt {s.name} {' '.join(s.pins)}")
        text.extend(s.lines)
        text.append(".ends")
    return "\n".join(text) + "\n", list(subs[top.upper()].pins)


def _device_tokens(ln: str) -> list[str] | None:
    """The tokens of a kit device line whose parameters are all name=value, else None."""
    tok = ln.split()
    if len(tok) < 6 or tok[0][0] not in "MmXx" or tok[5] not in KIT_DEVICES \
            or any("=" not in x for x in tok[6:]):
        return None
    return tok


def _devices(text: str, scope: dict):
    """(line, its tokens or None where it is no kit device line) of every line; ``scope`` (a
    merge's groups) is cleared at every .subckt and .ends: devices merge within one subcircuit."""
    for ln in text.splitlines():
        if ln.lower().startswith((".subckt", ".ends")):
            scope.clear()
        yield ln, _device_tokens(ln)


def merge_parallel(text: str) -> str:
    """Netlist text (a CDL's M lines or ngspice's X lines) with identical parallel kit devices
    as one device of m = the sum of their m.

    Two device lines merge when they have the same gate, bulk, model and parameters (but m) and
    the same two diffusion nets, drain and source either way round; within one subcircuit
    only.  The kit's sg13_lv_* pass m to the model's mult, so the circuit is the same; a sized
    drive's netlist has one line per finger (LEV1_DOM_X4: 244), which ngspice solves several
    times slower than the merged devices.  Lines that differ in anything, a damaged finger
    too, stay apart; the first line of a group keeps its place and names, its m the sum."""
    out: list[str] = []
    at: dict[tuple, int] = {}
    total: dict[int, float] = {}
    for ln, tok in _devices(text, at):
        if tok is None:
            out.append(ln)
            continue
        ms = [x for x in tok[6:] if x.lower().startswith("m=")]
        if len(ms) > 1:
            out.append(ln)
            continue
        key = (tuple(sorted((tok[1], tok[3]))), tok[2], tok[4], tok[5],
               tuple(sorted(x for x in tok[6:] if not x.lower().startswith("m="))))
        m = float(ms[0].split("=", 1)[1]) if ms else 1.0
        if key in at:
            total[at[key]] += m
            continue
        at[key] = len(out)
        total[len(out)] = m
        out.append(ln)
    for i, m in total.items():
        tok = out[i].split()
        ms = [k for k, x in enumerate(tok) if x.lower().startswith("m=")]
        if ms and float(tok[ms[0]].split("=", 1)[1]) == m:
            continue
        if ms:
            tok[ms[0]] = f"m={m:g}"
        else:
            tok.append(f"m={m:g}")
        out[i] = " ".join(tok)
    return "\n".join(out) + "\n"


def merge_stacks(text: str) -> str:
    """Schematic netlist text (``merge_parallel``'s output) with identical parallel series stacks
    as one stack of devices of m = their count.

    A stack is a chain of kit devices joined through inner nets, each inner net on the drain or
    source of exactly two devices and on nothing else (no gate, port, other element or other
    subcircuit's line).  Two stacks are identical when they join the same two outer nets through
    devices of the same gates, bulks, models and parameters in the same order.  By symmetry their
    inner nets carry the same voltages, so one stack of m-devices is the same circuit (a sized
    drive's CDL draws a stack once per finger, LEV3_CD_X4: 126 devices after merge_parallel).
    Drain and source are taken as the same terminal, so this is for netlists without diffusion
    areas (a schematic: the kit's model then computes them alike for both); a line with
    as / ad / ps / pd, or a stack whose devices differ in anything, a damaged finger too, stays."""
    lines = text.splitlines()
    out: list[str | None] = list(lines)
    start = 0
    for i, ln in enumerate(lines + [".ends"]):
        if ln.lower().startswith(".subckt"):
            start = i
        elif ln.lower().startswith(".ends") and i > start:
            _merge_stacks_in(lines, out, start, i)
            start = i
    return "\n".join(x for x in out if x is not None) + "\n"


def _merge_stacks_in(lines: list[str], out: list, lo: int, hi: int) -> None:
    """merge_stacks on the lines lo..hi (one subcircuit, its .subckt line at lo)."""
    dev: dict[int, list[str]] = {}
    uses: dict[str, int] = {}
    for i in range(lo, hi):
        tok = _device_tokens(lines[i]) if i > lo else None
        if tok is not None and not any(x.split("=", 1)[0].lower() in DIFFUSION for x in tok[6:]):
            dev[i] = tok
            for n in (tok[1], tok[3]):
                uses[n] = uses.get(n, 0) + 1
            for n in (tok[2], tok[4]):
                uses[n] = uses.get(n, 0) + 99        # a gate or bulk: never an inner net
        else:
            for n in lines[i].split()[1:]:
                if "=" not in n:
                    uses[n] = uses.get(n, 0) + 99
    inner = {n for n, k in uses.items() if k == 2}
    at: dict[str, list[int]] = {}
    for i, tok in dev.items():
        for n in (tok[1], tok[3]):
            if n in inner:
                at.setdefault(n, []).append(i)
    groups: dict[tuple, list[list[int]]] = {}
    seen: set[int] = set()
    for i, tok in dev.items():
        ends = [n for n in (tok[1], tok[3]) if n not in inner]
        if i in seen or len(ends) != 1 or not any(n in inner for n in (tok[1], tok[3])):
            continue
        chain, net, cur = [i], ends[0], i
        while True:                     # walk from the outer end through the inner nets
            t = dev[cur]
            nxt = t[3] if t[1] == net else t[1]
            if nxt not in inner:
                break
            cur = next(j for j in at[nxt] if j != cur)
            chain.append(cur)
            net = nxt
        if chain[-1] == i or len(set(chain)) != len(chain):
            continue
        seen.update(chain)
        outer = (ends[0], nxt)
        sig = tuple((dev[j][2], dev[j][4], dev[j][5], tuple(sorted(dev[j][6:]))) for j in chain)
        if outer[0] > outer[1]:
            outer, sig, chain = outer[::-1], sig[::-1], chain[::-1]
        groups.setdefault((outer, sig), []).append(chain)
    for chains in groups.values():
        if len(chains) < 2:
            continue
        for j in chains[0]:
            tok = list(dev[j])
            ms = [k for k, x in enumerate(tok) if x.lower().startswith("m=")]
            m = float(tok[ms[0]].split("=", 1)[1]) if ms else 1.0
            if ms:
                del tok[ms[0]]
            out[j] = " ".join(tok + [f"m={m * len(chains):g}"])
        for c in chains[1:]:
            for j in c:
                out[j] = None


DIFFUSION = ("ad", "as", "pd", "ps")      # an extracted device's drain / source area and perimeter


def merge_fingers(text: str) -> str:
    """Extracted netlist text with the parallel fingers of a kit device as one device of m =
    their count: the same model, gate, bulk, w, l and other parameters, the same two
    diffusion nets (drain and source either way round), within one subcircuit.  Unlike
    ``merge_parallel``, fingers whose drain and source areas and perimeters differ (an end
    finger's outer diffusion, a shared one's half) merge too: the merged device takes their
    mean ad / as / pd / ps, each read on the first finger's drain and source sides, so that m
    times it is their sum.  The kit's sg13_lv_* pass m to the model's mult and take as / ad /
    ps / pd as given, and the junctions are linear in them, so the circuit is the same (with
    the nominal models: a mismatch model draws one deviation per device line, so a Monte
    Carlo deck keeps every finger).  Lines that differ in anything else stay apart."""
    out: list[str] = []
    at: dict[tuple, int] = {}
    acc: dict[int, dict] = {}
    for ln, tok in _devices(text, at):
        if tok is None:
            out.append(ln)
            continue
        par = dict(x.lower().split("=", 1) for x in tok[6:])
        if "m" in par:
            out.append(ln)
            continue
        key = (tuple(sorted((tok[1], tok[3]))), tok[2], tok[4], tok[5],
               tuple(sorted((k, v) for k, v in par.items() if k not in DIFFUSION)))
        diff = {k: parse_si(par[k]) for k in DIFFUSION if k in par}
        if key not in at:
            at[key] = len(out)
            acc[len(out)] = {"d": tok[1], "n": 1, **diff}
            out.append(ln)
            continue
        a = acc[at[key]]
        if tok[1] != a["d"]:             # drain and source the other way round
            diff = {{"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[k]: v for k, v in diff.items()}
        if set(diff) != set(k for k in DIFFUSION if k in a):
            raise SimError(f"merge_fingers: {tok[0]} gives other diffusion parameters than its first finger")
        for k, v in diff.items():
            a[k] += v
        a["n"] += 1
    for i, a in acc.items():
        if a["n"] == 1:
            continue
        tok = out[i].split()
        head, par = tok[:6], [x for x in tok[6:] if x.split("=", 1)[0].lower() not in DIFFUSION]
        out[i] = " ".join(head + par + [f"{k}={a[k] / a['n']:.9g}" for k in DIFFUSION if k in a]
                          + [f"m={a['n']}"])
    return "\n".join(out) + "\n"


def drop_zero_caps(text: str) -> str:
    """ngspice subcircuit text without its capacitors of exactly 0 F (Magic's C-only netlists
    with cthresh 0 write one for every coupling it finds below its resolution: a third of the
    extracted BK32_MIX's 4952).  A 0 F capacitor adds nothing to any equation; it only adds
    entries to the sparse matrix (the extracted BK32_MIX at ff: 11 % of ngspice's CPU, the
    same time points, outputs within 1e-13 V).  A capacitor whose removal would leave one of
    its nodes on no other element stays."""
    lines = text.splitlines()

    def zero(t: list[str]) -> bool:
        if len(t) != 4 or t[0][0] not in "Cc":
            return False
        try:
            return parse_si(t[3]) == 0.0
        except SimError:
            return False
    uses: dict[str, int] = {}
    for ln in lines:
        t = ln.split()
        if t and not ln.startswith(".") and not zero(t):
            for n in t[1:]:
                if "=" not in n:
                    uses[n] = uses.get(n, 0) + 1
    out = []
    for ln in lines:
        t = ln.split()
        if t and zero(t) and uses.get(t[1]) and uses.get(t[2]):
            continue
        out.append(ln)
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------ waveforms
def pwl(points: list[tuple[float, float]], per_line: int = 6) -> str:
    """PWL(...) with continuation lines; points sorted by time, duplicates dropped."""
    pts: list[tuple[float, float]] = []
    for t, v in points:
        if pts and t <= pts[-1][0]:
            if abs(t - pts[-1][0]) < 1e-18 and v == pts[-1][1]:
                continue
            raise SimError(f"PWL times not increasing at {t:g}")
        pts.append((t, v))
    items = [f"{t:.6g} {v:.6g}" for t, v in pts]
    rows = [" ".join(items[i:i + per_line]) for i in range(0, len(items), per_line)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def read_wrdata(path: Path) -> tuple[list[str], list[list[float]]]:
    """(names, columns) of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"ngspice wrote no data: {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimError(f"empty data file: {path}")
    names = lines[0].split()
    cols: list[list[float]] = [[] for _ in names]
    for ln in lines[1:]:
        f = ln.split()
        if len(f) != len(names):
            continue
        for c, x in zip(cols, f):
            c.append(float(x))
    if not cols or len(cols[0]) < 2:
        raise SimError(f"no samples in {path}")
    return names, cols


def sample(t: list[float], v: list[float], at: float) -> float:
    """Linear interpolation of v(t) at time ``at``."""
    i = bisect_left(t, at)
    if i <= 0:
        return v[0]
    if i >= len(t):
        return v[-1]
    t0, t1 = t[i - 1], t[i]
    if t1 == t0:
        return v[i]
    return v[i - 1] + (v[i] - v[i - 1]) * (at - t0) / (t1 - t0)


# ------------------------------------------------------------------ running
FAIL_PATTERN = (r"\b(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix"
                r"|no convergence|gmin stepping failed|source stepping failed")


def table_rows(md: str):
    """(heading, {column: cell}) of every data row of every markdown table in md (the
    reports' tables); heading is the last '#' line above the table."""
    head, cols = "", None
    for line in md.splitlines():
        if line.startswith("#"):
            head, cols = line.strip("# ").strip(), None
        elif not line.startswith("|"):
            cols = None
        else:
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if cols is None:
                cols = cells
            elif not set("".join(cells)) <= {"-"}:
                yield head, dict(zip(cols, cells))


# glibc gives ngspice's freed heap back to the kernel past 128 KiB by default, so a deck of
# many small analyses (shapt.parasitics: about a thousand `ac` points, `destroy all` after
# each) faulted its heap in again on every point: LEV1_DOM_X4's device sweep 11.6 user +
# 8.1 system CPU-s, 1.19 million page faults; with the heap kept, 9.3 + 0.3 s, 5 thousand
# faults, the same peak memory (29 MB) and the same output to the byte
NGSPICE_MALLOC = "glibc.malloc.trim_threshold=1073741824"


def run_ngspice(deck: str, workdir: Path, name: str = "deck.sp", timeout: float = 300) -> str:
    """Write ``deck`` to workdir/name beside the kit's .spiceinit; run ngspice -b."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise SimError("ngspice not found on PATH")
    kit = kit_dir()
    init = kit / "libs.tech/ngspice/.spiceinit"
    if not init.is_file():
        raise SimError(f"kit .spiceinit not found: {init}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    # the kit's .spiceinit, and one thread per ngspice: the checks run J simulations side
    # by side, and ngspice's default two OpenMP threads spin-waiting for each other on a
    # busy core made a 23 s deck take over 10 min when two ran on two cores
    (workdir / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    (workdir / name).write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(kit.parent), PDK="ihp-sg13g2", GLIBC_TUNABLES=NGSPICE_MALLOC)
    log = workdir / (Path(name).stem + ".log")
    try:
        p = subprocess.run([exe, "-b", name], cwd=workdir, env=env, capture_output=True,
                           text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimTimeout(f"ngspice timed out after {timeout:g} s: {workdir / name}") from None
    log.write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    bad = [ln for ln in (p.stdout + p.stderr).splitlines()
           if re.search(FAIL_PATTERN, ln, re.I) and "no error" not in ln.lower()]
    if p.returncode != 0 or bad:
        first = bad[0].strip() if bad else f"exit code {p.returncode}"
        conv = any(re.search(r"too small|aborted|convergence|stepping failed", b, re.I) for b in bad)
        raise (ConvergenceError if conv else SimError)(f"ngspice failed on {workdir / name}: {first} (log {log})")
    return p.stdout
