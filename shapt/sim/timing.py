"""Post-layout timing and energy of every cell (Magic C-only 'pex' netlist of CELL_frame).

    python3 -m shapt.sim.timing [CELL ...] [--corners tt,ss] [--loads 0.8f,0.4f]
                                [--full-loads | --first-corner-vectors] [-j N] [--out FILE]
                                [--area-from-generator] [--leaf-tables full|rated|none]

The committed reports/cells_timing.md: ``python3 -m shapt.sim.timing --full-loads``
(every cell, tt and ss, 0.8 and 0.4 fF, every vector at both loads; 2.3 min on
8 cores, 16 min on 2).  Without --full-loads or for a subset the report goes to
out/timing/cells_timing.md unless --out says otherwise.  The CI run (``make
timing-ci``) adds --first-corner-vectors: every vector at the first corner and
load only; the other corners and loads on each output's vectors within NEAR of
the worst found there and its designed vector (delays only, energy '-'); a sized drive (LEAF_X4) is measured on the
committed report's worst vectors and its designed ones, not searched (``committed_ref``: LEV1_DOM_X4's search alone
is 396 s of ngspice); tests/test_timing_mc.py
holds it against the committed report (``agree``).

Netlists: out/gds/CELL_frame.gds (``make gds``) extracted by Magic into
out/timing/extract/CELL_frame/ (shapt.verify.magic.extract; C only, no R).
Decks, data and logs: out/timing/sim/CELL/<corner>-<load>/.
ngspice: Gear, one thread per process (``OPTIONS``).  Time step: ngspice's own
truncation-error control at ``RELTOL`` = 1e-6 (the step limits of the tran lines,
period/20 and period/40, are far above the steps that tolerance takes on an edge);
tests/test_steps.py reruns LEV1_CD's critical vector at RELTOL/2 and requires the
delay within 1 % (bench.step_converged).  Runs: -j processes (default bench.JOBS).

Domino cells (clk low = precharge, clk high = evaluate): one input vector per
cycle of ``PERIOD`` (``T_PRE`` precharge, then evaluate), all in one transient:
  * clk: an ideal 30 ps ramp into an extracted CLKBUF whose output carries its
    rated load: the cell's clk pin plus a capacitor C_rated - C_clk,
    C_rated = 16 x C_in(INV_X1).
  * footed cells (DOM_OR2, DOM_AND2, LEV1_DOM, LEV1_CD): the operands change in
    the middle of precharge and hold through evaluate.
  * footless cells (LEV2_DOM, LEV3_DOM, LEV3_CD): their inputs must be low in
    precharge; an input at 1 is a copy of the cell's own clk pin voltage
    (B source v(clk) x bit): the latest a domino input may arrive, and
    clk->out = input->out.  Only vectors with G_i -> P_i (``all_vectors``, 81).
  * delay of output o on vector v: t50(o rising) - t50(clk rising at the pin).
    Critical delay of o = the largest over every vector that raises o (the
    vector is reported; it depends a little on the vector before it).
    ``CRITICAL`` holds each output's designed critical vector (used by
    shapt.sim.mc); the report gives its delay beside the worst.
  * at the loads after the first (default): only each output's worst vector
    at the first load and its designed vector, each after its predecessor in
    the exhaustive sequence (delays only); ``--full-loads``: every vector.
  * energy of vector v: VDD x the cell's supply charge from v's clk rise to the
    next (evaluate v + the precharge that restores it), mean over all vectors;
    clock share E_clk = E_CLKBUF x C_clk / C_rated, E_CLKBUF = the buffer's
    energy per cycle at its rated load, C_clk = charge into the clk pin on an
    ideal rising ramp (inputs low, outputs loaded) / VDD.  Input drivers' energy
    is not counted.
Leaf timing tables (the specification §6.1; every drive of every tree leaf, shapt.cells.LEAVES, the per-leaf
tables keyed by shapt.cells.base so a drive LEAF_X4 reuses LEAF's):
  * each output's worst vector at the first load (and its designed vector, each after its
    predecessor) at LEAF_LOADS (5, 10, 20, 40 fF) and the drive's rated load
    (shapt.sizing.rated_load_ff), tt and ss, at each input edge (``edges``), in a cycle
    LEAF_STRETCH (2) times the rated one (``leaf_cycle``: an X1 leaf at 40 fF does not settle
    in 1 + 2 ns at ss; LEV2_DOM's rated vectors after an all-zero cycle moved by less than
    0.1 ps, the tt rated-load delays after their predecessors by at most 0.34 %):
  * footless leaves: ``fast``, the main bench (1-inputs a copy of the clk pin, 126-132 ps
    10-90 % there at tt), and ``tree``: the 1-inputs as one linear ramp (``tree_edge``, an
    ideal source: the tree's slew was measured at the pin, its load included) whose 10-90 %
    time is TREE_SLEW, the slowest footless-leaf data input of the extracted BK32_MIX
    (shapt.sim.tree_slew), starting SLEW_LAG after the ideal clock edge; the cycle grows by
    that much (``slew_period``); delay from the 1-inputs' 50 % rise; every cycle's edge is
    measured at the pins and must be within SLEW_TOL (10 %) of TREE_SLEW (``check_slew``).
  * footed leaves (LEV1): operands arrive in precharge, so their input edge is the clock's
    (``clock``, the main bench).
  * ``--leaf-tables full`` (default with --full-loads): every row; ``rated`` (default with
    --first-corner-vectors, CI): the first corner at the rated load.  The report prints
    every row of the full plan ('-' where not measured); out/timing/leaf_rated.json holds
    each drive's slowest output at its rated load and the tree's edge at the first corner
    (the unmet list's leaf_rated_fo4).
Static cells (INV_X*, CLKBUF): input from an ideal ramp through an extracted
INV_X1; input->output delay for both output edges; energy = VDD x supply
charge over one input cycle (rise + fall), second cycle.
Delays in FO4 divide by the project's one yardstick, the kit's sg13g2_inv_1 in a
five-stage FO4 chain from the kit CDL (shapt/sim/fo4.py), and in FO4x by the same
chain on the kit cell extracted with our Magic flow (these delays are extracted).
The extracted INV_X1 in the same chain (``fo4``) is a property of the cell, reported
beside them, not a unit.
Area: shapt.cells.get(CELL).width x .height (3.78 um a row; GDS prBoundary if the generator fails).

Python: ``characterize(cell, corner, load)`` -> CellTiming; ``run_domino`` /
``run_static`` for one bench on any netlist (a mismatch deck via
``domino_deck(lib=, control=)``).
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from shapt import cells as cellmod, model, paper
from shapt.jobs import pmap
from shapt.sim import bench
from shapt.sim.bench import SimError

ROOT = bench.ROOT
OUT = ROOT / "out" / "timing"
REPORT = ROOT / "reports" / "cells_timing.md"

REPORT_LOADS = [0.8e-15, 0.4e-15]     # F: the committed report's loads (--loads 0.8f,0.4f)
PERIOD = 3e-9            # one vector per cycle: precharge T_PRE, then evaluate
T_PRE = 1e-9             # LEV1_DOM GP needs ~1.3 ns of evaluate at ss
T_EDGE = 30e-12          # ideal ramps (clock into CLKBUF, shaping inverters), 0-100 %
RATED_FANOUT = 16        # CLKBUF rated load, INV_X1 inputs (CLKBUF_X4: 4 x that)


def clock_buffer(cell: str) -> str:
    """The clock buffer a cell's bench drives its clk through: CLKBUF for X1, CLKBUF_X4 for a
    sized drive (LEV1_DOM_X4's clk alone is more than CLKBUF's rated load)."""
    return "CLKBUF_X4" if cellmod.drive(cell) > 1 else "CLKBUF"


def buffer_fanout(cell: str) -> int:
    """The rated load of cell's clock buffer, in INV_X1 inputs."""
    return RATED_FANOUT * cellmod.drive(cell)
STATIC = ["INV_X1", "INV_X2", "INV_X4", "CLKBUF"]
# per-leaf tables (FOOTLESS, DOMINO_BASES, CRITICAL) are keyed by the leaf, shapt.cells.base(cell):
# every drive of a leaf (LEAF = X1, LEAF_X4, ...) reuses its leaf's entries
FOOTLESS = {"LEV2_DOM", "LEV3_DOM", "LEV3_CD"}
DOMINO_BASES = ["DOM_OR2", "DOM_AND2", "LEV1_DOM", "LEV1_CD", "LEV2_DOM", "LEV3_DOM", "LEV3_CD"]


def _drives(name: str) -> list[str]:
    """Every cell of shapt.cells that is leaf ``name`` or one of its drives, X1 first."""
    return sorted((c for c in cellmod.CELLS if cellmod.base(c) == name), key=cellmod.drive)


# The drives timed in the tables: X1 and the sized X4 (LEV1_DOM_X4 and LEV1_CD_X4 entered once
# their precharge took shapt.sizing.PRE_FACTOR: at 1 they failed this bench's 1 ns precharge at ss).
TIMED_DRIVES = (1, 4)
DOMINO = [c for b in DOMINO_BASES for c in _drives(b) if cellmod.drive(c) in TIMED_DRIVES]
ALL = STATIC + DOMINO
LEAVES = [c for c in DOMINO if cellmod.base(c) in cellmod.LEAVES]   # every tree leaf drive


def leaf_name(cell: str) -> str:
    """The name the per-leaf tables and the logic model know a cell by (shapt.cells.base)."""
    return cellmod.base(cell)


def is_footless(cell: str) -> bool:
    return leaf_name(cell) in FOOTLESS


# Gear: the trapezoidal rule gives up on floating domino nodes (see shapt.sim.func).
# num_threads=1: ngspice's OpenMP default is 2 threads per process, which only
# slows a machine that runs one ngspice per core.
# RELTOL: the default 1e-3 put a keeper-fought LEV2_DOM GGP 16 % early and
# made it non-monotonic in the load; 1e-6 is within 0.4 % of a 2 ps tmax run.
RELTOL = 1e-6


# ---- the input edge of the leaf timing tables (the specification §6.1)
# The slew a footless leaf's data inputs see inside the tree: the largest 10-90 % rise over
# every LEV2/LEV3 data input net of the extracted BK32_MIX (GP_4, the LEV1_CD -> LEV3_CD /
# LEV2_DOM net over groups 4..7 of the macro on the bit pitch, at both corners; at tt the nets
# range from 86.4 ps to 512.6 ps; at ss 138.2 to 806.7 ps).  Source: the committed
# tests/cases/tree_slew/BK32_MIX_<corner>.json (`make tree-slew`, shapt/sim/tree_slew.py);
# tests/test_timing_slew.py holds these equal to it.
TREE_SLEW = {"tt": 512.6e-12, "ss": 806.7e-12}
SLEW_LO, SLEW_HI = 0.1, 0.9     # a slew's levels (fractions of VDD), as shapt.sim.tree_slew
SLEW_TOL = 0.10                 # the driven edge must give the asked slew within this (relative)
# The tree edge (a linear ramp, 0-100 % = slew / 0.8) starts this long after the ideal clock
# edge: the clock is high at the cell pin by then (CLKBUF at its rated load; checked per cycle).
SLEW_LAG = 200e-12
LEAF_LOADS = [5e-15, 10e-15, 20e-15, 40e-15]     # the leaf tables' load axis (plus each drive's rating)
FAST, TREE, CLOCK_EDGE = "fast", "tree", "clock"  # input edges: clk copy, tree slew, footed (operands in precharge)


def edges(cell: str) -> list[str]:
    """The input edges a leaf's table is measured at: footless both, footed the clock's."""
    return [FAST, TREE] if is_footless(cell) else [CLOCK_EDGE]


def ramp_time(slew: float) -> float:
    """0-100 % time of a linear ramp whose 10-90 % time is ``slew``."""
    return slew / (SLEW_HI - SLEW_LO)


def slew_period(slew: float | None, period: float = PERIOD) -> float:
    """One vector's cycle: ``period``, or with the tree edge as much longer as the edge
    (its lag and ramp) takes, so that the evaluate after the edge stays period - tpre."""
    return period if slew is None else period + SLEW_LAG + ramp_time(slew)


# The leaf tables' cycle: precharge and evaluate LEAF_STRETCH times the rated cycle's.  An X1
# leaf at 40 fF does not settle in the rated one at ss (`make timing` at 1 + 2 ns: LEV1_DOM and
# LEV1_CD GP still low at the end of evaluate at 40 fF, LEV3_CD c12 at 20 fF; LEV3_CD c8 still
# high at the end of precharge at 40 fF); a table of delays needs every output settled.
LEAF_STRETCH = 2.0


def leaf_cycle(slew: float | None) -> tuple[float, float]:
    """(precharge, cycle) of a leaf table run."""
    tpre = LEAF_STRETCH * T_PRE
    return tpre, slew_period(slew, LEAF_STRETCH * PERIOD)


def slew_error(measured: float, asked: float) -> float:
    """Relative distance of a measured slew from the asked one."""
    return abs(measured / asked - 1)


def check_slew(measured: float, asked: float, what: str = "input edge") -> float:
    """The gate on the driven edge: within SLEW_TOL of the asked slew, else SimError."""
    e = slew_error(measured, asked)
    if e > SLEW_TOL:
        raise SimError(f"{what}: 10-90 % {measured * 1e12:.1f} ps, asked {asked * 1e12:.1f} ps"
                       f" ({100 * e:.1f} % off, limit {100 * SLEW_TOL:g} %)")
    return measured


def rise_points(t: list[float], v: list[float], vdd: float, t0: float,
                t1: float) -> tuple[float, float, float] | None:
    """(t10, t50, t90) of v's rise in [t0, t1): the first SLEW_HI crossing, back to the
    last SLEW_LO and half crossings before it; None if v does not reach SLEW_HI there."""
    hi = crossings(t, v, SLEW_HI * vdd, True, t0, t1)
    if not hi:
        return None
    lo = crossings(t, v, SLEW_LO * vdd, True, t0, hi[0])
    mid = crossings(t, v, vdd / 2, True, t0, hi[0])
    if not lo or not mid:
        raise SimError(f"a rise to {SLEW_HI:g} VDD at {hi[0]:g} s without its lower crossings after {t0:g} s")
    return lo[-1], mid[-1], hi[0]


def options(reltol: float = RELTOL) -> str:
    return f"method=gear num_threads=1 reltol={reltol:g}"


OPTIONS = options()
# The exhaustive vector search of cells with more than SEARCH_MIN vectors runs at
# COARSE (2x faster; LEV1_DOM delays ~2 % early, energy 0.6 % low); each output's
# TOP_K slowest vectors there are then measured again at OPTIONS.
COARSE = options(1e-5)
SEARCH_MIN = 16
TOP_K = 3
# A run at another corner or load measures each output's vectors within NEAR (relative) of
# the worst at the ref run, not the worst alone: two vectors 0.1 ps apart at 0.8 fF are 9 ps
# apart at LEV1_CD's rated load, and which of the two came first at 0.8 fF followed the
# element order of Magic's netlist, which changes from one extraction to the next.
NEAR = 0.005


def _v(**bits) -> dict:
    return bits


_LEV1_CRIT = _v(a0=1, b0=1, a1=0, b1=1, a2=0, b2=1, a3=0, b3=1)
_PG_CRIT = _v(P0=1, G0=1, P1=1, G1=0, P2=1, G2=0, P3=1, G3=0)
# Designed critical vector per output (the vector shapt.sim.mc measures): by
# default a generate at bit 0 propagated through every higher position (the critical
# operation of Fig. 9, Section 4, of *Design of high-speed low-power parallel-prefix adder
# trees in nanometer technologies*: a0=b0=1, a_i=0, b_i=1) and every p/P through one
# transistor of its pull-down.  Where the exhaustive search of this module found
# a vector 2 % or more slower at tt on the extracted layout, that vector
# (marked "search") replaced the textbook one; the report keeps both columns.
CRITICAL: dict[str, dict[str, dict]] = {
    "DOM_OR2": {"Z": _v(A=1, B=0)},
    "DOM_AND2": {"Z": _v(A=1, B=1)},
    "LEV1_DOM": {"GG": _LEV1_CRIT,
                 # search: p1, p2 through their a transistor (textbook: all b, 5.8 % faster)
                 "GP": _v(a0=0, b0=1, a1=1, b1=0, a2=1, b2=0, a3=0, b3=1)},
    "LEV1_CD": {  # search: G32 = p3 g2 through a3 (textbook g0 chain: 15 % faster)
                "GG": _v(a0=0, b0=0, a1=0, b1=1, a2=1, b2=1, a3=1, b3=0),
                "GP": _v(a0=0, b0=1, a1=0, b1=1, a2=1, b2=0, a3=0, b3=1)},
    "LEV2_DOM": {"GGG": _PG_CRIT, "GGP": _PG_CRIT},
    "LEV3_DOM": {"PP": _PG_CRIT, "c8": _PG_CRIT, "c12": _PG_CRIT, "c16": _PG_CRIT},
    "LEV3_CD": {  # search: PP with every G low (5 % slower), c8 and c12 with G3 (G2) high
                "PP": _v(P0=1, G0=0, P1=1, G1=0, P2=1, G2=0, P3=1, G3=0),
                "c8": _v(P0=1, G0=1, P1=1, G1=0, P2=1, G2=1, P3=1, G3=1),
                "c12": _v(P0=1, G0=1, P1=1, G1=0, P2=1, G2=0, P3=1, G3=1),
                "c16": _PG_CRIT},
}

# The paper's Tables I and II (Section 4; its 45 nm 1 V CMOS process, Section 3.3; 27 C, 0.8 fF,
# post-layout):
# delay mu/sigma [ps] per output, energy mu/sigma [fJ], area [um2] (tests/fixtures/paper_tables.yaml).
PAPER = paper.leaves()
# pairs compared as ratios (ours vs the paper's): (new, reference)
RATIOS = [("LEV1_CD", "LEV1_DOM"), ("LEV3_CD", "LEV3_DOM")]


# ---------------------------------------------------------------- netlists
def frame_gds(cell: str) -> Path:
    return ROOT / "out" / "gds" / f"{cell}_frame.gds"


def pex_netlist(cell: str, force: bool = False, where: Path | None = None) -> Path:
    """The Magic C-only netlist of CELL_frame (extracted again when the GDS is newer), in
    ``where`` (default out/timing/extract; a step that runs beside timing-ci has its own)."""
    from shapt.verify import VerifyError, magic
    gds = frame_gds(cell)
    if not gds.is_file():
        raise SimError(f"{gds} missing: run `make gds` (python3 -m shapt.build) first")
    run = (where or OUT / "extract") / f"{cell}_frame"
    pex = run / f"{cell}_frame_pex.spice"
    if force or not pex.is_file() or pex.stat().st_mtime < gds.stat().st_mtime:
        try:
            magic.extract(gds, f"{cell}_frame", run)
        except VerifyError as e:
            raise SimError(str(e)) from None
    return pex


def _sub(netlist: Path, top: str, merge: bool = True) -> tuple[str, dict[str, str]]:
    """(ngspice text, {upper pin: pin as written}) of ``top`` in ``netlist``; ``merge``: the
    parallel fingers of each device as one (``bench.merge_fingers``: the same circuit with the
    nominal models; a mismatch deck passes False and keeps every finger's own deviation)."""
    text, pins = bench.load_cdl(netlist, top)
    return (bench.merge_fingers(text) if merge else text), {p.upper(): p for p in pins}


def _call(inst: str, top: str, pins: list[str], nodes: dict[str, str]) -> str:
    miss = [p for p in pins if p.upper() not in nodes]
    if miss:
        raise SimError(f"{top}: no node for pin(s) {' '.join(miss)}")
    return f"{inst} {' '.join(nodes[p.upper()] for p in pins)} {top}"


def _pins_in_order(netlist: Path, top: str) -> list[str]:
    return bench.load_cdl(netlist, top)[1]


def _check_pins(cell: str, netlist: Path, top: str):
    _fn, ins, outs = model.CELL_MODEL[leaf_name(cell)]
    want = {p.upper() for p in ins + outs + model.SUPPLIES}
    got = {p.upper() for p in _pins_in_order(netlist, top)}
    if got != want:
        raise SimError(f"{netlist}: .subckt {top} pins {' '.join(sorted(got))} differ from"
                       f" the model's {' '.join(sorted(want))}")


# ---------------------------------------------------------------- waveforms
def crossings(t: list[float], v: list[float], level: float, rising: bool,
              t0: float = -math.inf, t1: float = math.inf) -> list[float]:
    """Times in [t0, t1) where v crosses ``level`` in the given direction (linear interp.)."""
    out = []
    for i in range(1, len(t)):
        if t[i] < t0:
            continue
        if t[i - 1] >= t1:
            break
        a, b = v[i - 1], v[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            tc = t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a)
            if t0 <= tc < t1:
                out.append(tc)
    return out


def integral(t: list[float], y: list[float], t0: float, t1: float) -> float:
    """Trapezoid integral of y over [t0, t1] (interpolated ends)."""
    from bisect import bisect_left, bisect_right
    i0 = bisect_right(t, t0)
    i1 = bisect_left(t, t1)
    pts = [(t0, bench.sample(t, y, t0))] + [(t[i], y[i]) for i in range(i0, i1)] \
        + [(t1, bench.sample(t, y, t1))]
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))


def _run(deck: str, workdir: Path, name: str, cols: int) -> tuple[list[str], list[list[float]]]:
    dat = workdir / (Path(name).stem + ".dat")
    if dat.exists():
        dat.unlink()
    bench.run_ngspice(deck, workdir, name, timeout=1800)
    names, data = bench.read_wrdata(dat)
    if len(names) != cols:
        raise SimError(f"{dat}: expected {cols} columns, got {len(names)}")
    return names, data


def _head(title: str, corner: bench.Corner, lib: str | None,
          options: str | None = None) -> list[str]:
    return [f"* SHAPT timing: {title}",
            f".lib cornerMOSlv.lib {lib or corner.lib}",
            f".temp {corner.temp:g}",
            f".option {options or OPTIONS}"]


def _tail(tstop: float, tstep: float, tmax: float, vecs: list[str], dat: str,
          control: str | None = None) -> list[str]:
    if control is not None:       # a caller's control block around this transient
        return [".control", control.format(tran=f"tran {tstep:g} {tstop:g} 0 {tmax:g}",
                                           vecs=" ".join(vecs)), ".endc", ".end", ""]
    return [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            f"tran {tstep:g} {tstop:g} 0 {tmax:g}",
            f"wrdata {dat} {' '.join(vecs)}", "quit", ".endc", ".end", ""]


# ---------------------------------------------------------------- pin capacitance
def pin_cap(cell: str, pin: str, corner: str = "tt", netlist: Path | None = None,
            load: float = 0.8e-15, workdir: Path | None = None) -> float:
    """Charge drawn by ``pin`` on an ideal rising ramp 0 -> VDD, / VDD (F).
    Other inputs low, outputs loaded with ``load``.  ``workdir`` defaults to
    out/timing/sim/CELL/CORNER-pincap-PIN, the timing run's own (one run per cell, pin and
    corner); every other caller passes a folder of its own."""
    cor = bench.corner(corner)
    netlist = Path(netlist) if netlist else pex_netlist(cell)
    top = f"{cell}_frame"
    _check_pins(cell, netlist, top)
    text, _ = _sub(netlist, top)
    _fn, ins, outs = model.CELL_MODEL[leaf_name(cell)]
    nodes = {"VDD": "vdd", "VSS": "0"}
    for p in ins + outs:
        nodes[p.upper()] = "n_" + p.lower()
    nodes[pin.upper()] = "n_pin"
    L = _head(f"pin cap {cell}.{pin}", cor, None) + [text.rstrip(), f"Vdd vdd 0 DC {cor.vdd:g}",
                                                   f"Vpin n_src 0 {bench.pwl([(0, 0), (200e-12, 0), (200e-12 + T_EDGE, cor.vdd)])}",
                                                   "Vm n_src n_pin DC 0"]
    for p in ins:
        if p.upper() != pin.upper():
            L.append(f"V_{p.lower()} n_{p.lower()} 0 DC 0")
    for o in outs:
        L.append(f"Cl_{o.lower()} n_{o.lower()} 0 {load:g}")
    pins = _pins_in_order(netlist, top)
    L.append(_call("Xdut", top, pins, nodes))
    L += _tail(800e-12, 1e-12, 5e-12, ["i(Vm)"], "pincap.dat")
    wd = Path(workdir) if workdir else OUT / "sim" / cell / f"{cor.name}-pincap-{pin}"
    _n, (t, i) = _run("\n".join(L), wd, "pincap.sp", 2)
    return integral(t, i, 150e-12, 800e-12) / cor.vdd


# ---------------------------------------------------------------- domino bench
@dataclass
class DominoRun:
    cell: str
    corner: str
    load: float
    vectors: list[dict]
    delay: list[dict]              # per vector: {output: s or None (output stays low)}
    energy: list[float]            # per vector, cell supply, J
    e_buf: list[float]             # per vector, CLKBUF supply, J
    t_ck: list[float] = field(default_factory=list)   # clk 50 % rise per vector
    workdir: Path | None = None
    edge: list = field(default_factory=list)  # per vector: 10-90 % of the input edge (s; tree: the 1-inputs, else clk)


def domino_deck(cell: str, corner: bench.Corner, load: float, vectors: list[dict],
                netlist: Path, buf_netlist: Path, c_rest: float, period: float = PERIOD,
                lib: str | None = None, control: str | None = None,
                dat: str = "dom.dat", options: str | None = None,
                slew: float | None = None, tpre: float = T_PRE) -> tuple[str, list[str]]:
    """Deck text and the wrdata vector names (time first).  ``slew``: a footless cell's
    1-inputs rise as the tree edge (``tree_edge``) instead of as a copy of its clk pin."""
    if slew is not None and not is_footless(cell):
        raise SimError(f"{cell}: footed, its operands arrive in precharge (input edge: the clock's)")
    top, btop = f"{cell}_frame", f"{clock_buffer(cell)}_frame"
    _check_pins(cell, netlist, top)
    nominal = lib is None               # a Monte Carlo deck names its mismatch models
    dut, _ = _sub(netlist, top, nominal)
    buf, _ = _sub(buf_netlist, btop, nominal)
    _fn, ins, outs = model.CELL_MODEL[leaf_name(cell)]
    data = model.data_inputs(leaf_name(cell))
    vdd = corner.vdd
    n = len(vectors)
    tstop = n * period + tpre + 50e-12
    L = _head(f"{cell} domino bench, corner {corner.name}, load {load:g}", corner, lib, options)
    L += [dut.rstrip()]
    if btop.upper() != top.upper():
        L += [buf.rstrip()]
    L += [f"Vdd vdd 0 DC {vdd:g}", f"Vddck vddck 0 DC {vdd:g}"]
    ck = [(0.0, 0.0)]
    for k in range(n):
        t0 = k * period
        ck += [(t0 + tpre, 0.0), (t0 + tpre + T_EDGE, vdd),
               (t0 + period, vdd), (t0 + period + T_EDGE, 0.0)]
    L.append(f"Vclk n_clkin 0 {bench.pwl(ck)}")
    L.append(_call("Xbuf", btop, _pins_in_order(buf_netlist, btop),
                   {"A": "n_clkin", "CK": "n_ck", "VDD": "vddck", "VSS": "0"}))
    L.append("Vck n_ck n_clk DC 0")
    if c_rest > 0:
        L.append(f"Crest n_ck 0 {c_rest:g}")
    if slew is not None:
        L.append(f"Vramp n_ramp 0 {bench.pwl(tree_edge(n, period, slew, vdd, tpre))}")
    for p in data:
        pts = [(0.0, 0.0)]
        prev = 0
        for k, vec in enumerate(vectors):
            if vec[p] != prev:
                tc = k * period + tpre / 2        # clk is low at the cell by then
                pts += [(tc, float(prev)), (tc + T_EDGE, float(vec[p]))]
                prev = vec[p]
        if is_footless(cell):
            L.append(f"Vsel_{p.lower()} sel_{p.lower()} 0 {bench.pwl(pts)}")
            edge = "v(n_ramp)" if slew is not None else "v(n_clk)"
            L.append(f"B_{p.lower()} n_{p.lower()} 0 V={edge}*v(sel_{p.lower()})")
        else:
            L.append(f"V_{p.lower()} n_{p.lower()} 0 {bench.pwl([(a, b * vdd) for a, b in pts])}")
    nodes = {"VDD": "vdd", "VSS": "0", "CLK": "n_clk"}
    for p in data + outs:
        nodes[p.upper()] = "n_" + p.lower()
    L.append(_call("Xdut", top, _pins_in_order(netlist, top), nodes))
    for o in outs:
        L.append(f"Cl_{o.lower()} n_{o.lower()} 0 {load:g}")
    vecs = ["v(n_clk)"] + [f"v(n_{o.lower()})" for o in outs] + ["i(Vdd)", "i(Vddck)"]
    if slew is not None:
        vecs += [f"v(n_{p.lower()})" for p in data]
    L += _tail(tstop, T_EDGE / 10, period / 20, vecs, dat, control)
    return "\n".join(L), ["time"] + vecs


def tree_edge(n: int, period: float, slew: float, vdd: float,
              tpre: float = T_PRE) -> list[tuple[float, float]]:
    """PWL points of the tree edge over n cycles: 0 through precharge, a linear ramp to VDD
    of 10-90 % time ``slew`` from SLEW_LAG after the ideal clock edge, VDD to the cycle's
    end, back to 0 with the clock's fall (T_EDGE).  An ideal source: the slew measured in
    the tree is the waveform at the leaf pin, its own load included, so the bench gives the
    pin that waveform whatever the drive's input C (a finite driver's edge would change with it)."""
    pts = [(0.0, 0.0)]
    for k in range(n):
        t0 = k * period + tpre + SLEW_LAG
        if t0 + ramp_time(slew) >= (k + 1) * period:
            raise SimError(f"tree edge of {slew * 1e12:.0f} ps does not fit a {period * 1e12:.0f} ps cycle")
        pts += [(t0, 0.0), (t0 + ramp_time(slew), vdd), ((k + 1) * period, vdd),
                ((k + 1) * period + T_EDGE, 0.0)]
    return pts


def measure_domino(cell: str, corner: bench.Corner, load: float, vectors: list[dict],
                   t: list[float], cols: dict[str, list[float]], period: float = PERIOD,
                   check: bool = True, slew: float | None = None, tpre: float = T_PRE) -> DominoRun:
    """Delays and energies from one bench's waveforms (columns named as in domino_deck).
    Delay from the clk pin's 50 % rise; with ``slew`` (the tree edge) from the 1-inputs'
    50 % rise, each cycle's edge held to the asked slew (``check_slew``) and after the clock."""
    _fn, _ins, outs = model.CELL_MODEL[leaf_name(cell)]
    vdd = corner.vdd
    half = vdd / 2
    n = len(vectors)
    if t[-1] < n * period + tpre:
        raise SimError(f"{cell}: transient stopped early at {t[-1]:g} s")
    vclk = cols["v(n_clk)"]
    t_ck = []
    for k in range(n):
        x = crossings(t, vclk, half, True, k * period + tpre, (k + 1) * period)
        if not x:
            raise SimError(f"{cell}: clk at the cell pin never rises in cycle {k}")
        t_ck.append(x[0])
    t_ref, edge = _input_edges(cell, corner, vectors, t, cols, period, t_ck, slew, tpre)
    delay, energy, e_buf = [], [], []
    for k, vec in enumerate(vectors):
        exp = model.evaluate(leaf_name(cell), vec)
        d = {}
        for o in outs:
            v = cols[f"v(n_{o.lower()})"]
            end = (k + 1) * period
            if check:
                got = int(bench.sample(t, v, end - 0.02 * period) > half)
                if got != exp[o]:
                    raise SimError(f"{cell} {corner.name}: {o}={got} at the end of evaluate,"
                                   f" expected {exp[o]} for {vec}")
                pre = bench.sample(t, v, k * period + 0.95 * tpre)
                if pre > half:
                    raise SimError(f"{cell} {corner.name}: {o} high at the end of precharge ({vec})")
            if exp[o]:
                x = crossings(t, v, half, True, k * period + tpre, end)
                d[o] = (x[0] - t_ref[k]) if x else None
            else:
                d[o] = None
        delay.append(d)
        a = k * period + tpre
        b = a + period
        energy.append(-vdd * integral(t, cols["i(Vdd)"], a, b))
        e_buf.append(-vdd * integral(t, cols["i(Vddck)"], a, b))
    return DominoRun(cell, corner.name, load, vectors, delay, energy, e_buf, t_ck, edge=edge)


def _input_edges(cell, corner, vectors, t, cols, period, t_ck, slew, tpre) -> tuple[list, list]:
    """(delay reference, 10-90 % of the input edge) per cycle: the clk pin's 50 % and its
    rise; with ``slew`` the latest 1-input's 50 % and the slowest 1-input's rise (None in a
    cycle without a 1-input), held to ``slew`` and to start after the clk pin's 50 %."""
    vdd = corner.vdd
    ref, edge = [], []
    for k, vec in enumerate(vectors):
        win = (k * period + tpre, (k + 1) * period)
        if slew is None:
            ck = rise_points(t, cols["v(n_clk)"], vdd, *win)
            ref.append(t_ck[k])
            edge.append(ck[2] - ck[0] if ck else None)
            continue
        ones = [p for p in model.data_inputs(leaf_name(cell)) if vec[p]]
        pts = [rise_points(t, cols[f"v(n_{p.lower()})"], vdd, *win) for p in ones]
        if any(x is None for x in pts):
            raise SimError(f"{cell} {corner.name}: a 1-input does not rise in cycle {k} ({vec})")
        if not pts:
            ref.append(t_ck[k])
            edge.append(None)
            continue
        if min(x[0] for x in pts) < t_ck[k]:
            raise SimError(f"{cell} {corner.name}: the tree edge starts before the clock reaches the pin (cycle {k})")
        ref.append(max(x[1] for x in pts))
        edge.append(check_slew(max(x[2] - x[0] for x in pts), slew, f"{cell} {corner.name} cycle {k} tree edge"))
    return ref, edge


def run_domino(cell: str, corner: str, load: float, vectors: list[dict] | None = None, *,
               netlist: Path | None = None, buf_netlist: Path | None = None,
               c_rest: float | None = None, workdir: Path | None = None,
               check: bool = True, period: float | None = None,
               options: str | None = None, slew: float | None = None,
               tpre: float = T_PRE) -> DominoRun:
    """One transient over ``vectors`` (default: every data vector, binary count);
    ``slew``: the footless cell's 1-inputs as the tree edge (``domino_deck``); ``tpre``
    and ``period``: the cycle (default T_PRE and PERIOD, longer by the tree edge)."""
    cor = bench.corner(corner)
    netlist = Path(netlist) if netlist else pex_netlist(cell)
    buf_netlist = Path(buf_netlist) if buf_netlist else pex_netlist(clock_buffer(cell))
    if vectors is None:
        vectors = all_vectors(cell)
    wd = Path(workdir) if workdir else OUT / "sim" / cell / f"{cor.name}-{load * 1e15:g}f"
    if c_rest is None:      # the pin cap runs in this run's folder, as the run itself
        c_rest = clock_rest(cell, cor.name, netlist, workdir=wd)
    period = period or slew_period(slew)
    deck, vecs = domino_deck(cell, cor, load, vectors, netlist, buf_netlist, c_rest, period,
                             options=options, slew=slew, tpre=tpre)
    names, data_cols = _run(deck, wd, "dom.sp", len(vecs))
    cols = dict(zip(vecs[1:], data_cols[1:]))
    r = measure_domino(cell, cor, load, vectors, data_cols[0], cols, period, check=check, slew=slew,
                       tpre=tpre)
    r.workdir = wd
    return r


def all_vectors(cell: str) -> list[dict]:
    """Every data vector (binary count, pin i = bit i) that can reach the cell:
    for the P/G inputs of LEV2/LEV3 a generate implies a propagate (G_i = 1 ->
    P_i = 1, inclusive propagate from the level below), 81 of 256."""
    data = model.data_inputs(leaf_name(cell))
    out = []
    for k in range(1 << len(data)):
        v = {p: (k >> i) & 1 for i, p in enumerate(data)}
        if all(not (p.startswith("G") and v[p] and not v.get("P" + p[1:], 1)) for p in data):
            out.append(v)
    return out


_CAP_CACHE: dict = {}


def rated_load(corner: str, workdir: Path | None = None) -> float:
    """CLKBUF's rated load (RATED_FANOUT INV_X1 inputs), once per process and corner; the pin
    cap run goes to ``workdir`` (a caller's own folder: pin_cap's default is shared)."""
    key = ("rated", corner)
    if key not in _CAP_CACHE:
        _CAP_CACHE[key] = RATED_FANOUT * pin_cap("INV_X1", "A", corner, workdir=workdir)
    return _CAP_CACHE[key]


def clock_rest(cell: str, corner: str, netlist: Path | None = None, workdir: Path | None = None) -> float:
    """Lumped capacitor beside the cell on CK so that its clock buffer sees its rated load;
    the pin cap runs in ``workdir``/pincap-clk and pincap-rated (a run's own folder)."""
    wd = Path(workdir) if workdir else None
    c = pin_cap(cell, model.CLOCK, corner, netlist, workdir=wd / "pincap-clk" if wd else None)
    return max(0.0, rated_load(corner, wd / "pincap-rated" if wd else None) * cellmod.drive(cell) - c)


# ---------------------------------------------------------------- static bench
def static_deck(cell: str, corner: bench.Corner, load: float, netlist: Path,
                inv_netlist: Path, period: float = 2e-9) -> tuple[str, list[str]]:
    top, itop = f"{cell}_frame", "INV_X1_frame"
    _check_pins(cell, netlist, top)
    dut, _ = _sub(netlist, top)
    inv, _ = _sub(inv_netlist, itop)
    _fn, (pin,), (out,) = model.CELL_MODEL[leaf_name(cell)]
    vdd = corner.vdd
    L = _head(f"{cell} static bench, corner {corner.name}, load {load:g}", corner, None)
    L += [dut.rstrip()] + ([inv.rstrip()] if itop.upper() != top.upper() else [])
    L += [f"Vdd vdd 0 DC {vdd:g}", f"Vdr vdr 0 DC {vdd:g}"]
    # ideal input: low, rises at P/4, falls at 3P/4 (2 cycles); the shaper inverts it
    pts = [(0.0, 0.0)]
    for k in range(2):
        t0 = k * period
        pts += [(t0 + period / 4, 0.0), (t0 + period / 4 + T_EDGE, vdd),
                (t0 + 3 * period / 4, vdd), (t0 + 3 * period / 4 + T_EDGE, 0.0)]
    L.append(f"Vin n_src 0 {bench.pwl(pts)}")
    L.append(_call("Xsh", itop, _pins_in_order(inv_netlist, itop),
                   {"A": "n_src", "Y": "n_in", "VDD": "vdr", "VSS": "0"}))
    L.append(_call("Xdut", top, _pins_in_order(netlist, top),
                   {pin.upper(): "n_in", out.upper(): "n_out", "VDD": "vdd", "VSS": "0"}))
    L.append(f"Cl n_out 0 {load:g}")
    vecs = ["v(n_in)", "v(n_out)", "i(Vdd)"]
    L += _tail(2 * period, T_EDGE / 10, period / 40, vecs, "st.dat")
    return "\n".join(L), ["time"] + vecs


@dataclass
class StaticRun:
    cell: str
    corner: str
    load: float
    rise: float          # output rising, from the input edge that causes it
    fall: float
    energy: float        # one input cycle


def run_static(cell: str, corner: str, load: float, netlist: Path | None = None,
               workdir: Path | None = None) -> StaticRun:
    cor = bench.corner(corner)
    netlist = Path(netlist) if netlist else pex_netlist(cell)
    period = 2e-9
    deck, vecs = static_deck(cell, cor, load, netlist, pex_netlist("INV_X1"), period)
    wd = Path(workdir) if workdir else OUT / "sim" / cell / f"{cor.name}-{load * 1e15:g}f"
    _n, (t, vin, vout, idd) = _run(deck, wd, "st.sp", len(vecs))
    half = cor.vdd / 2
    inverting = cell.startswith("INV")
    t0 = period                      # second cycle
    in_fall = crossings(t, vin, half, False, t0, t0 + period)[0]   # shaper output falls at P/4
    in_rise = crossings(t, vin, half, True, t0, t0 + period)[0]
    o_rise = crossings(t, vout, half, True, t0, t0 + period)
    o_fall = crossings(t, vout, half, False, t0, t0 + period)
    if not o_rise or not o_fall:
        raise SimError(f"{cell} {corner}: output does not switch (workdir {wd})")
    if inverting:
        rise, fall = o_rise[0] - in_fall, o_fall[0] - in_rise
    else:
        rise, fall = o_rise[0] - in_rise, o_fall[0] - in_fall
    e = -cor.vdd * integral(t, idd, t0, t0 + period)
    return StaticRun(cell, cor.name, load, rise, fall, e)


def fo4(corner: str, workdir: Path | None = None) -> tuple[float, float, float]:
    """(FO4, rise, fall) in s of the extracted INV_X1 (its frame, Magic C only) in the
    yardstick's five-stage FO4 chain (shapt.sim.fo4.measure): a property of the cell,
    to set beside the kit inverter's FO4x; delays in FO4 divide by shapt.sim.fo4."""
    from shapt.sim import fo4 as yardstick
    cor = bench.corner(corner)
    wd = Path(workdir) if workdir else OUT / "sim" / "FO4" / cor.name
    rise, fall = yardstick.measure(pex_netlist("INV_X1"), cor.name, wd, cell="INV_X1_frame")
    return (rise + fall) / 2, rise, fall


# ---------------------------------------------------------------- characterization
@dataclass
class CellTiming:
    cell: str
    corner: str
    load: float
    kind: str                                   # "domino" / "static"
    delay: dict = field(default_factory=dict)   # output -> s (domino: critical rise)
    vector: dict = field(default_factory=dict)  # output -> worst vector {pin: bit}
    near: dict = field(default_factory=dict)    # output -> vectors within NEAR of the worst, the worst first
    designed: dict = field(default_factory=dict)  # output -> delay of CRITICAL vector
    rise: float = 0.0                           # static
    fall: float = 0.0
    energy: float = 0.0                         # cell supply, mean per cycle
    e_clk: float = 0.0                          # clock buffer share
    e_buf: float = 0.0                          # whole CLKBUF energy per cycle
    c_clk: float = 0.0
    c_rated: float = 0.0
    n_vectors: int = 0
    seconds: float = 0.0
    derived_energy: bool = False                # delays only (energy not measured: nan)
    input_edge: str = ""                        # leaf tables: FAST, TREE or CLOCK_EDGE ("": the main tables)
    edge: float = float("nan")                  # the input edge's 10-90 % (s), the largest over the vectors


def near_worst(rows: list[tuple[float, dict]], band: float = NEAR) -> list[dict]:
    """The distinct vectors of (delay, vector) rows whose delay is within ``band`` (relative)
    of the largest, the slowest first (rows of one delay: in the order given)."""
    worst = max(d for d, _v in rows)
    out = []
    for d, v in sorted(rows, key=lambda x: -x[0]):
        if d >= worst * (1 - band) and v not in out:
            out.append(v)
    return out


def _vec_str(vec: dict) -> str:
    return " ".join(f"{p}={b}" for p, b in vec.items())


def committed_ref(cell: str, corner: str, load: float, path: Path = REPORT) -> CellTiming | None:
    """Each output's worst vector of cell at corner and load in the committed report, as a ref
    run (None if the report lacks one): CI measures a sized drive (LEAF_X4) on these and its
    designed vectors instead of searching every vector (the X1 leaves' searches run in CI;
    `make timing` searches every drive)."""
    if not Path(path).is_file():
        return None
    vec = {}
    for head, row in bench.table_rows(Path(path).read_text()):
        if (head.split()[0] == cell and row.get("corner") == corner and "worst vector" in row
                and row.get("load") == f"{load * 1e15:g} fF" and row["worst vector"] not in ("", "-")):
            vec[row["output"]] = {k: int(v) for k, v in (t.split("=") for t in row["worst vector"].split())}
    outs = model.CELL_MODEL[leaf_name(cell)][2]
    if set(vec) != set(outs):
        return None
    return CellTiming(cell, corner, load, "domino", vector=vec)


def characterize(cell: str, corner: str, load: float, netlist: Path | None = None, *,
                 buf_netlist: Path | None = None, c_clk: float | None = None,
                 c_rated: float | None = None, workdir: Path | None = None,
                 ref: CellTiming | None = None, input_edge: str = "") -> CellTiming:
    """Timing and energy of ``cell``.  Domino cells: every valid vector (all_vectors);
    with ``ref`` (the same cell and corner at another load) only each output's
    vectors within NEAR of its worst at ``ref`` (``ref.near``) and its designed vector, each after its predecessor in
    the exhaustive sequence (delays only; energy nan).
    Netlists default to the extracted frames; ``c_clk``/``c_rated`` to fresh pin_cap runs.
    ``input_edge`` (the leaf tables): TREE drives a footless cell's 1-inputs with the tree
    edge (TREE_SLEW at the corner), FAST or CLOCK_EDGE is the main bench (needs ``ref``)."""
    start = time.monotonic()
    slew = TREE_SLEW[bench.corner(corner).name] if input_edge == TREE else None
    if input_edge and input_edge not in edges(cell):
        raise SimError(f"{cell}: no {input_edge} input edge (its edges: {', '.join(edges(cell))})")
    if input_edge and ref is None:
        raise SimError(f"{cell}: a leaf table run measures the worst vectors of a ref run")
    if cell in STATIC:
        r = run_static(cell, corner, load, netlist, workdir=workdir)
        _fn, _i, (out,) = model.CELL_MODEL[leaf_name(cell)]
        return CellTiming(cell, corner, load, "static", delay={out: max(r.rise, r.fall)},
                          rise=r.rise, fall=r.fall, energy=r.energy, n_vectors=2,
                          seconds=time.monotonic() - start)
    netlist = Path(netlist) if netlist else pex_netlist(cell)
    wd = Path(workdir) if workdir else OUT / "sim" / cell / (
        f"{bench.corner(corner).name}-{load * 1e15:g}f" + (f"-{input_edge}" if input_edge else ""))
    if c_clk is None:       # the pin cap runs in this run's folder, as the runs themselves
        c_clk = pin_cap(cell, model.CLOCK, corner, netlist, workdir=wd / "pincap-clk")
    if c_rated is None:
        c_rated = rated_load(corner, wd / "pincap-rated") * cellmod.drive(cell)
    _fn, _ins, outs = model.CELL_MODEL[leaf_name(cell)]
    allv = all_vectors(cell)
    rest = max(0.0, c_rated - c_clk)
    coarse = None
    if ref is not None:
        cands = {o: ref.near.get(o) or [ref.vector[o]] for o in outs}
    elif len(allv) > SEARCH_MIN:
        # search every vector at COARSE tolerance (energy from this run), then
        # measure each output's TOP_K slowest vectors again at full accuracy
        coarse = run_domino(cell, corner, load, allv, netlist=netlist, buf_netlist=buf_netlist,
                            c_rest=rest, workdir=wd / "search", options=COARSE)
        cands = {}
        for o in outs:
            ranked = sorted(((d[o], k) for k, d in enumerate(coarse.delay) if d[o] is not None),
                            reverse=True)
            cands[o] = [allv[k] for _d, k in ranked[:TOP_K]]
    else:
        cands = None
    if cands is None:
        seq = allv
    else:
        # each candidate and the designed vector after its predecessor in the
        # exhaustive sequence (the same history as in the search), each such pair once
        # (outputs share vectors: LEV3_DOM_X4's 56 cycles are 38 distinct pairs)
        seq, pairs = [], set()
        for o in outs:
            for v in cands[o] + [_pick(CRITICAL[leaf_name(cell)][o], allv)]:
                i = allv.index(v)
                if i not in pairs:
                    pairs.add(i)
                    seq += allv[max(0, i - 1):i + 1]
    tpre, period = leaf_cycle(slew) if input_edge else (T_PRE, None)
    r = run_domino(cell, corner, load, seq, netlist=netlist, buf_netlist=buf_netlist,
                   c_rest=rest, workdir=wd, slew=slew, tpre=tpre, period=period)
    ct = CellTiming(cell, corner, load, "domino", c_clk=c_clk, c_rated=c_rated,
                    n_vectors=len(r.vectors), input_edge=input_edge,
                    edge=max((e for e in r.edge if e is not None), default=float("nan")))
    for o in outs:
        cand = [(d[o], k) for k, d in enumerate(r.delay) if d[o] is not None]
        if not cand:
            raise SimError(f"{cell} {corner}: output {o} never rises")
        worst, k = max(cand)
        ct.delay[o] = worst
        ct.vector[o] = r.vectors[k]
        ct.near[o] = near_worst([(delay, r.vectors[i]) for delay, i in cand])
        crit = _pick(CRITICAL[leaf_name(cell)][o], allv)
        ct.designed[o] = max(r.delay[i][o] for i, v in enumerate(r.vectors) if v == crit)
    full = coarse if coarse is not None else (r if cands is None else None)
    if full is not None:
        ct.energy = sum(full.energy) / len(full.energy)
        ct.e_buf = sum(full.e_buf) / len(full.e_buf)
        ct.n_vectors = len(full.vectors)
    else:
        # not derived from ref: C VDD^2 per rising output misses the longer keeper
        # fight of a slower output (LEV2_DOM tt: 0.40 fJ derived, 0.60 fJ measured)
        ct.energy = ct.e_buf = float("nan")
        ct.derived_energy = True
    ct.e_clk = ct.e_buf * c_clk / c_rated
    ct.seconds = time.monotonic() - start
    return ct


def _pick(vec: dict, allv: list[dict]) -> dict:
    data = list(allv[0])
    v = {p: vec[p] for p in data}
    if v not in allv:
        raise SimError(f"designed vector {v} is not a valid input")
    return v


def _job(kw):
    try:
        return characterize(**kw)
    except SimError as e:
        return e


def _cap_job(args):
    cell, pin, corner, net = args
    return pin_cap(cell, pin, corner, net)


def _fo4_job(corner):
    return fo4(corner)


def _area_job(args):
    return area(*args)


# ---------------------------------------------------------------- leaf tables (the specification §6.1)
LEAF_JSON = OUT / "leaf_rated.json"        # the unmet list's leaf_rated_fo4 reads it


def leaf_rated_load(cell: str) -> float:
    """A leaf drive's rated load per output (F): shapt.sizing.rated_load_ff."""
    from shapt import sizing
    return sizing.rated_load_ff(cell) * 1e-15


def leaf_loads(cell: str) -> list[float]:
    """The load axis of a leaf drive's table: LEAF_LOADS and its rated load, ascending."""
    r = leaf_rated_load(cell)
    return sorted(set(LEAF_LOADS) | {r}) if all(not math.isclose(r, x) for x in LEAF_LOADS) else list(LEAF_LOADS)


def leaf_plan(cell: str, corners: list[str], mode: str) -> list[tuple[str, float, str]]:
    """(corner, load, input edge) of the runs of a leaf drive: ``full`` every corner, load
    and edge; ``rated`` the first corner at the rated load, each edge; ``none`` nothing."""
    if mode == "none":
        return []
    if mode == "rated":
        return [(corners[0], leaf_rated_load(cell), e) for e in edges(cell)]
    return [(cor, ld, e) for cor in corners for ld in leaf_loads(cell) for e in edges(cell)]


def rated_edge(cell: str) -> str:
    """The input edge of the rated figure: the tree's slew, or a footed leaf's clock."""
    return TREE if is_footless(cell) else CLOCK_EDGE


def leaf_rated(results: list[CellTiming], corner: str = "tt") -> dict:
    """{cell: {output, delay_ps, load_ff, input_edge, edge_ps}}: each leaf drive's slowest
    output at its rated load and the tree's input edge (``rated_edge``) at ``corner``."""
    out = {}
    for r in results:
        if (r.corner == corner and r.input_edge == rated_edge(r.cell)
                and math.isclose(r.load, leaf_rated_load(r.cell))):
            o = max(r.delay, key=r.delay.get)
            out[r.cell] = {"output": o, "delay_ps": round(r.delay[o] * 1e12, 1),
                           "load_ff": round(r.load * 1e15, 3), "input_edge": r.input_edge,
                           "edge_ps": round(r.edge * 1e12, 1)}
    return out


def write_leaf_json(results: list[CellTiming], corner: str = "tt", path: Path = LEAF_JSON) -> Path:
    data = {"corner": corner, "tree_slew_ps": round(TREE_SLEW[corner] * 1e12, 1),
            "source": "shapt/sim/timing.py leaf tables: slowest output of each leaf drive at its rated"
                      " load (shapt.sizing.rated_load_ff), footless leaves' 1-inputs at the tree slew"
                      " (TREE_SLEW), footed leaves' operands in precharge (input edge: the clock's)",
            "cells": leaf_rated(results, corner)}
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(data, indent=1) + "\n")
    tmp.replace(path)
    return path


# ---------------------------------------------------------------- report
def gds_size(cell: str) -> tuple[float, float]:
    """Width and height of the prBoundary (189/4) of out/gds/CELL.gds, the layout that was
    extracted (a cell of two rows, shapt.tall, is two template rows high)."""
    import gdstk
    gds = ROOT / "out" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise SimError(f"{gds} missing: run `make gds` first")
    top = next((c for c in gdstk.read_gds(str(gds)).cells if c.name == cell), None)
    boxes = [p.bounding_box() for p in (top.polygons if top else []) if p.layer == 189 and p.datatype == 4]
    if not boxes:
        raise SimError(f"{gds}: no prBoundary (189/4) in cell {cell}")
    (x0, y0), (x1, y1) = boxes[0]
    return x1 - x0, y1 - y0


def area(cell: str, generator: bool = False) -> tuple[float, str]:
    """(um2, source) = width x height.  The extracted GDS's prBoundary, or with
    ``generator`` shapt.cells.get(cell).width x .height (seconds to minutes per cell: it
    re-runs the router), falling back to the GDS when the generator fails."""
    if generator:
        try:
            from shapt import cells
            b = cells.get(cell)
            return b.width * b.height, "generator"
        except Exception as e:       # noqa: BLE001 - a generator in the middle of an edit
            w, h = gds_size(cell)
            return w * h, f"GDS prBoundary (generator failed: {str(e)[:80]})"
    w, h = gds_size(cell)
    return w * h, "gds"


def _ps(x):
    return "-" if x is None or x != x else f"{x * 1e12:.1f}"


def _fj(x):
    return "-" if x is None or x != x else f"{x * 1e15:.2f}"


def write_report(results: list[CellTiming], fo4s: dict, areas: dict, path: Path,
                 corners: list[str], loads: list[float], seconds: float,
                 command: str = "python3 -m shapt.sim.timing", kit: dict | None = None,
                 leaf: list[CellTiming] | None = None) -> str:
    """``fo4s``: {corner: (FO4, rise, fall)} of the extracted INV_X1 (``fo4``), a property
    of the cell; ``kit``: shapt.sim.fo4.table(corners), the unit of every [FO4] / [FO4x]
    column (computed when not given)."""
    from shapt.sim import fo4 as yardstick
    kit = kit or yardstick.table(corners)
    unit = {c: kit[c]["fo4_ps"] * 1e-12 for c in corners}        # s
    unit_x = {c: kit[c]["fo4x_ps"] * 1e-12 for c in corners}
    by = {(r.cell, r.corner, r.load): r for r in results}
    cells = [c for c in ALL if any(r.cell == c for r in results)]
    ref_load = 0.8e-15 if 0.8e-15 in loads else loads[0]

    def is_ref(cor, ld):
        return cor == "tt" and abs(ld - ref_load) < 1e-19

    L = ["# Cell timing and energy (post-layout, Magic C-only extraction)", "",
         f"Written by `{command}` (shapt/sim/timing.py, method in its docstring) in {seconds:.0f} s."
         " Corners: " + ", ".join(
             f"{c} ({bench.corner(c).lib}, {bench.corner(c).vdd:g} V, {bench.corner(c).temp:g} C)" for c in corners)
         + "; every output loaded with " + " or ".join(f"{x * 1e15:g} fF" for x in loads) + ".", "",
         "- Domino cells, one vector per 3 ns cycle (1 ns precharge, 2 ns evaluate): delay = clk 50 %"
         " rising at the cell pin (clock through an extracted CLKBUF at its rated load) to output"
         " 50 % rising. `delay` is the worst over every input vector that raises the output"
         " (`worst vector`; LEV2/LEV3: only vectors with G_i -> P_i, 81 of 256); `designed` is the"
         " designed critical vector of shapt.sim.timing.CRITICAL (the one shapt.sim.mc uses)."
         " Footed cells get their operands in precharge; footless cells (LEV2_DOM, LEV3_*) get each"
         " 1-input as a copy of their own clk pin voltage, so clk->out = input->out.",
         "- Energy per cycle = VDD x the cell's supply charge over one evaluate + the following"
         " precharge, mean over all vectors; clk share = E_CLKBUF x C_clk / C_rated with E_CLKBUF"
         " the buffer's energy per cycle at its rated load C_rated = 16 x C_in(INV_X1) and C_clk the"
         " charge into the cell's clk pin on a rising edge / VDD. E total = cell + clk share."
         " `-`: not measured (a load run on the worst vectors only; `--full-loads` measures all).",
         "- Static cells: input from an ideal ramp through an extracted INV_X1; rise/fall = output edge.",
         "- " + yardstick.line(corners, kit) + " Every delay here is extracted: [FO4] divides by FO4,"
         " [FO4x] by FO4x.",
         "- ngspice: Gear, reltol=1e-6 (the default 1e-3 put keeper-fought delays 16 % early).",
         f"- paper: *{paper.title()}*, Tables I and II (Section 4).", ""]
    L += ["## INV_X1 in the FO4 chain (a property of the cell, not the unit)", "",
          "The extracted INV_X1 (its frame, Magic C only) in the same five-stage chain as the kit"
          " inverter (`shapt.sim.timing.fo4`), beside the kit's FO4 and FO4x.", "",
          "| corner | INV_X1 FO4 [ps] | rise [ps] | fall [ps] | kit FO4 [ps] | kit FO4x [ps] | INV_X1 / FO4x |",
          "|---|---|---|---|---|---|---|"]
    for c in corners:
        f, r, fl = fo4s[c]
        L.append(f"| {c} | {_ps(f)} | {_ps(r)} | {_ps(fl)} | {_ps(unit[c])} | {_ps(unit_x[c])} |"
                 f" {f / unit_x[c]:.2f} |")
    L += ["", "## Static cells", "",
          "| cell | corner | load | rise [ps] | fall [ps] | rise [FO4] | fall [FO4] | rise [FO4x] |"
          " fall [FO4x] | E/cycle [fJ] | area [um2] |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in cells:
        if c not in STATIC:
            continue
        for cor in corners:
            for ld in loads:
                r = by.get((c, cor, ld))
                if r is None:
                    continue
                f, fx = unit[cor], unit_x[cor]
                L.append(f"| {c} | {cor} | {ld * 1e15:g} fF | {_ps(r.rise)} | {_ps(r.fall)} |"
                         f" {r.rise / f:.2f} | {r.fall / f:.2f} | {r.rise / fx:.2f} | {r.fall / fx:.2f} |"
                         f" {_fj(r.energy)} | {areas[c][0]:.1f} |")
    L += ["", "## Domino cells: critical delay per output (as the paper's Table I, Section 4)", ""]
    for c in cells:
        if c in STATIC:
            continue
        outs = model.CELL_MODEL[leaf_name(c)][2]
        pap = PAPER.get(c)
        L.append(f"### {c}" + (f" (paper: {pap['impl']})" if pap else ""))
        L.append("")
        L.append("| output | corner | load | delay [ps] | delay [FO4] | delay [FO4x] | designed [ps] | worst vector |"
                 + (" paper mu [ps] | paper sigma [ps] |" if pap else ""))
        L.append("|---|---|---|---|---|---|---|---|" + ("---|---|" if pap else ""))
        for o in outs:
            for cor in corners:
                for ld in loads:
                    r = by.get((c, cor, ld))
                    if r is None:
                        continue
                    row = (f"| {o} | {cor} | {ld * 1e15:g} fF | {_ps(r.delay[o])} |"
                           f" {r.delay[o] / unit[cor]:.2f} | {r.delay[o] / unit_x[cor]:.2f} |"
                           f" {_ps(r.designed[o])} | {_vec_str(r.vector[o])} |")
                    if pap:
                        pd = pap["d"].get(o)
                        row += (f" {pd[0]:g} | {pd[1]:g} |" if pd and is_ref(cor, ld) else " | |")
                    L.append(row)
        L += ["", "Designed critical vectors: " + "; ".join(
            f"{o}: {_vec_str(CRITICAL[leaf_name(c)][o])}" for o in outs), ""]
    L += ["## Domino cells: energy per cycle and area (as the paper's Table II, Section 4)", "",
          "| cell | corner | load | E cell [fJ] | clk share [fJ] | E total [fJ] | C_clk [fF] |"
          " E CLKBUF [fJ] | vectors | area [um2] | paper mu_E [fJ] | paper area [um2] |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in cells:
        if c in STATIC:
            continue
        pap = PAPER.get(c)
        for cor in corners:
            for ld in loads:
                r = by.get((c, cor, ld))
                if r is None:
                    continue
                first = pap and is_ref(cor, ld)
                L.append(f"| {c} | {cor} | {ld * 1e15:g} fF | {_fj(r.energy)} | {_fj(r.e_clk)} |"
                         f" {_fj(r.energy + r.e_clk)} | {r.c_clk * 1e15:.2f} | {_fj(r.e_buf)} |"
                         f" {r.n_vectors} | {areas[c][0]:.1f} | {pap['E'][0] if first else ''} |"
                         f" {pap['area'] if first else ''} |")
    L += leaf_section(leaf or [], [c for c in cells if c in LEAVES], corners, unit)
    L += ["", "## Ratios against the paper", "",
          "The paper's figures are for its 45 nm 1 V CMOS process (Section 3.3; post-layout, 27 C, 0.8 fF:"
          " Section 4); this kit is IHP SG13G2 130 nm at 1.2 V, so absolute ps, fJ and um2 do not compare:"
          f" compare ratios (new / reference; ours at tt, {ref_load * 1e15:g} fF; the paper's delays are"
          " Monte Carlo means, Section 3.3).", "",
          "| ratio | quantity | ours | paper |", "|---|---|---|---|"]
    for new, ref in RATIOS:
        a_, b_ = by.get((new, "tt", ref_load)), by.get((ref, "tt", ref_load))
        if a_ is None or b_ is None:
            continue
        for o in model.CELL_MODEL[leaf_name(new)][2]:
            pa, pb = PAPER[new]["d"].get(o), PAPER[ref]["d"].get(o)
            if o in b_.delay and pa and pb:
                L.append(f"| {new}/{ref} | delay {o} | {a_.delay[o] / b_.delay[o]:.2f} | {pa[0] / pb[0]:.2f} |")
        L.append(f"| {new}/{ref} | slowest output | {max(a_.delay.values()) / max(b_.delay.values()):.2f} |"
                 f" {max(x[0] for x in PAPER[new]['d'].values()) / max(x[0] for x in PAPER[ref]['d'].values()):.2f} |")
        L.append(f"| {new}/{ref} | energy (total) | {(a_.energy + a_.e_clk) / (b_.energy + b_.e_clk):.2f} |"
                 f" {PAPER[new]['E'][0] / PAPER[ref]['E'][0]:.2f} |")
        L.append(f"| {new}/{ref} | area | {areas[new][0] / areas[ref][0]:.2f} |"
                 f" {PAPER[new]['area'] / PAPER[ref]['area']:.2f} |")
    L.append("")
    # observations that can be read off the numbers
    obs = []
    for c in cells:
        if c in STATIC:
            continue
        r = by.get((c, "tt", ref_load))
        if r is None:
            continue
        slow = max(r.delay, key=r.delay.get)
        obs.append(f"- {c}: slowest output {slow} ({_ps(r.delay[slow])} ps ="
                   f" {r.delay[slow] / unit['tt']:.1f} FO4, {r.delay[slow] / unit_x['tt']:.1f} FO4x at tt)" +
                   "".join(f"; designed vector of {o} {100 * (1 - r.designed[o] / r.delay[o]):.1f} % faster"
                           " than the worst vector" for o in r.delay
                           if r.designed[o] is not None and r.designed[o] < 0.98 * r.delay[o]))
    srcs = {src for _a, src in areas.values()}
    notes = ["- area = width x 3.78 um, width from the prBoundary of out/gds/CELL.gds (the extracted"
             " layout; `--area-from-generator` asks shapt.cells.get)"] if srcs == {"gds"} else \
        [f"- {c}: area from {src}" for c, (_a, src) in areas.items()]
    if obs or notes:
        L += ["## Observations", ""] + obs + notes + [""]
    text = "\n".join(L) + "\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return text


def _fo4(d: float | None, unit: float) -> str:
    return "-" if d is None else f"{d / unit:.2f}"


def _edge_text(e: str) -> str:
    return {FAST: "fast (clk copy)", TREE: "tree slew", CLOCK_EDGE: "clock (operands in precharge)"}[e]


def _load_text(cell: str, ld: float) -> str:
    return f"{ld * 1e15:g} fF" + (" (rated)" if math.isclose(ld, leaf_rated_load(cell)) else "")


def _leaf_intro(corners: list[str]) -> list[str]:
    return ["", "## Leaf timing tables (every drive, 5 to 40 fF and its rated load, two input edges)", "",
            "Each tree leaf drive on each output's worst vector at the first load above (every vector"
            " there) and its designed vector, each after its predecessor; `delay` is the slower. Cycle:"
            f" {LEAF_STRETCH:g} x the rated one ({LEAF_STRETCH * T_PRE * 1e9:g} ns precharge,"
            f" {LEAF_STRETCH * (PERIOD - T_PRE) * 1e9:g} ns evaluate after the input edge; an X1 leaf at"
            " 40 fF does not settle in the rated cycle at ss). Loads:"
            f" {', '.join(f'{x * 1e15:g}' for x in LEAF_LOADS)} fF and the drive's rated load"
            " (shapt.sizing.rated_load_ff). Input edges of the footless leaves (LEV2, LEV3): `fast` ="
            " each 1-input a copy of the cell's clk pin (clock through CLKBUF at its rated load; delay"
            " from clk 50 %); `tree slew` = each 1-input a linear ramp with the 10-90 % rise the slowest"
            " footless-leaf data input has in the extracted BK32_MIX (TREE_SLEW: " + ", ".join(
                f"{c} {TREE_SLEW[c] * 1e12:.1f} ps" for c in corners if c in TREE_SLEW) +
            "; c16 on its trunk, tests/cases/tree_slew/, `make tree-slew`), starting"
            f" {SLEW_LAG * 1e12:.0f} ps after the ideal clock edge, delay from the 1-inputs' 50 % rise."
            " Footed leaves (LEV1) take their operands in precharge: their input edge is the clock's."
            " `edge 10-90` is measured in the run at the pin (the clk pin, or the slowest 1-input;"
            f" the tree edge is held within {100 * SLEW_TOL:g} % of TREE_SLEW). [FO4] = the kit"
            " inverter's FO4 at the corner. `make timing-ci` measures the tt rows at the rated load;"
            " `-`: not measured in this run.", ""]


def _leaf_getter(leaf: list[CellTiming]):
    """get(cell, corner, load, edge) -> the run or None (loads compared with isclose)."""
    by = {(r.cell, r.corner, r.input_edge): [] for r in leaf}
    for r in leaf:
        by[(r.cell, r.corner, r.input_edge)].append(r)
    return lambda c, cor, ld, e: next((r for r in by.get((c, cor, e), []) if math.isclose(r.load, ld)), None)


def _leaf_row(c: str, o: str, cor: str, ld: float, e: str, r: CellTiming | None, unit: float) -> str:
    d = r.delay[o] if r else None
    return (f"| {c} | {o} | {cor} | {_load_text(c, ld)} | {_edge_text(e)} | {_ps(r.edge if r else None)} |"
            f" {_ps(d)} | {_fo4(d, unit)} | {_vec_str(r.vector[o]) if r else '-'} |")


def _leaf_summary(cells: list[str], get, corners: list[str], unit: dict) -> list[str]:
    L = ["", "### Slowest output at the rated load (tt)", "",
         "| cell | load | input edge | slowest output | delay [ps] | delay [FO4] |", "|---|---|---|---|---|---|"]
    for c in cells:
        for e in edges(c):
            r = get(c, "tt", leaf_rated_load(c), e) if "tt" in corners else None
            o = max(r.delay, key=r.delay.get) if r else "-"
            d = r.delay[o] if r else None
            L.append(f"| {c} | {_load_text(c, leaf_rated_load(c))} | {_edge_text(e)} | {o} | {_ps(d)} |"
                     f" {_fo4(d, unit['tt'])} |")
    return L


def leaf_section(leaf: list[CellTiming], cells: list[str], corners: list[str], unit: dict) -> list[str]:
    """The leaf timing tables: every row of the full plan, '-' where this run did not measure it."""
    if not cells:
        return []
    get = _leaf_getter(leaf)
    L = _leaf_intro(corners) + [
        "| cell | output | corner | load | input edge | edge 10-90 [ps] | delay [ps] | delay [FO4] | worst vector |",
        "|---|---|---|---|---|---|---|---|---|"]
    L += [_leaf_row(c, o, cor, ld, e, get(c, cor, ld, e), unit[cor]) for c in cells
          for o in model.CELL_MODEL[leaf_name(c)][2] for cor in corners
          for ld in leaf_loads(c) for e in edges(c)]
    return L + _leaf_summary(cells, get, corners, unit)


parse_value = bench.parse_si


def is_whole_run(cells: list[str], corners: list[str], loads: list[float], full_loads: bool) -> bool:
    """The run that writes the committed report: every cell, tt and ss, REPORT_LOADS
    (parsed loads compared within 1e-9: parse_value("0.8f") is 8.000000000000001e-16)."""
    return (set(cells) == set(ALL) and corners == ["tt", "ss"] and full_loads
            and len(loads) == len(REPORT_LOADS)
            and all(math.isclose(x, y, rel_tol=1e-9) for x, y in zip(loads, REPORT_LOADS)))


# ---------------------------------------------------------------- CI run against the report
CI_REPORT = OUT / "cells_timing.md"      # `make timing-ci`: no --full-loads
TOL = 0.02                               # relative; the two runs differ only in the vectors
                                         # measured at the second load


def _report_numbers(md: str) -> dict[tuple, float]:
    """{(heading, row key..., column): value} of every number in the report's tables.
    A row's key is its non-numeric cells (the worst vector excepted: it may differ
    between equally slow vectors); '-' and empty cells are not numbers, and the
    count of vectors a run measured is the run's mode, not a result."""
    out = {}
    for head, row in bench.table_rows(md):
        key, vals = _row_key(head, row)
        for col, v in vals.items():
            out[(*key, col)] = v
    return out


def _row_key(head: str, row: dict) -> tuple[tuple, dict]:
    """(the row's key, {column: number}) as _report_numbers reads them."""
    key, vals = [head], {}
    for col, c in row.items():
        if c in ("", "-") or col == "vectors":      # how many the run measured: its mode
            continue
        try:
            vals[col] = float(c)
        except ValueError:
            if col != "worst vector":
                key.append(c)
    return tuple(key), vals


def _report_rows(md: str) -> set[tuple]:
    """The key of every table row, a row of '-' only (printed, not measured) included."""
    return {_row_key(head, row)[0] for head, row in bench.table_rows(md)}


def agree(ci_md: str, committed_md: str, tol: float = TOL) -> list[str]:
    """Numbers of the committed report that the CI run does not reproduce within tol
    (a number the CI run does not measure, '-', is not compared; a committed row the CI
    run does not print at all is reported missing)."""
    ci, ref = _report_numbers(ci_md), _report_numbers(committed_md)
    rows = _report_rows(ci_md)
    bad = []
    for k, v in ref.items():
        if k not in ci:
            if k[:-1] not in rows:
                bad.append(f"{' / '.join(k[:-1])}: row missing in the CI run")
            continue
        w = ci[k]
        if abs(w - v) > tol * max(abs(v), abs(w)) + 0.05:
            bad.append(f"{' / '.join(k)}: committed {v:g}, CI run {w:g}")
    return sorted(set(bad))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shapt.sim.timing",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--loads", default="0.8f,0.4f")
    ap.add_argument("-j", type=int, default=bench.JOBS, help="parallel ngspice processes")
    ap.add_argument("--out", default=None,
                    help="report (default: reports/cells_timing.md, the committed one, for every"
                         " cell at tt,ss, 0.8f,0.4f with --full-loads; else out/timing/cells_timing.md)")
    ap.add_argument("--area-from-generator", action="store_true",
                    help="area from shapt.cells.get(CELL).width (slow) instead of the extracted GDS's prBoundary")
    ap.add_argument("--full-loads", action="store_true",
                    help="every vector at every load (energy at every load); default: every vector at"
                         " the first load only, the other loads on the worst vectors found there")
    ap.add_argument("--first-corner-vectors", action="store_true",
                    help="(CI) every vector at the first corner and load only; the other corners on"
                         " the worst vectors found there (delays only)")
    ap.add_argument("--leaf-tables", choices=["full", "rated", "none"], default=None,
                    help="leaf timing tables: full = every leaf drive at LEAF_LOADS and its rated load at"
                         " every corner, each input edge; rated = the first corner at the rated load (CI);"
                         " default full with --full-loads, rated with --first-corner-vectors, else none")
    a = ap.parse_args(argv)
    if a.full_loads and a.first_corner_vectors:
        ap.error("--full-loads and --first-corner-vectors exclude each other")
    start = time.monotonic()
    cells = a.cells or ALL
    bad = [c for c in cells if c not in ALL]
    if bad:
        print(f"error: unknown cell(s) {' '.join(bad)} (known: {' '.join(ALL)})", file=sys.stderr)
        return 2
    corners = [bench.corner(c).name for c in a.corners.split(",") if c]
    loads = [parse_value(x) for x in a.loads.split(",") if x]
    if a.out is None:
        a.out = str(REPORT if is_whole_run(cells, corners, loads, a.full_loads) else OUT / "cells_timing.md")
    try:
        nets = {c: pex_netlist(c) for c in sorted(set(cells) | {"CLKBUF", "INV_X1"}
                                                   | {clock_buffer(c) for c in cells if c in DOMINO})}  # serially
    except SimError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    results, errors = [], []
    # at most -j jobs in all (shapt.jobs: within make's jobserver under `make -j`)
    run = lambda fn, items: pmap(fn, items, max(1, a.j), processes=True)
    fo4s = dict(zip(corners, run(_fo4_job, corners)))
    capjobs = [("INV_X1", "A", cor, nets["INV_X1"]) for cor in corners] + \
              [(c, model.CLOCK, cor, nets[c]) for c in cells if c in DOMINO for cor in corners]
    caps = dict(zip([(j[0], j[2]) for j in capjobs], run(_cap_job, capjobs)))

    def kw_of(c, cor, ld, ref=None, input_edge=""):
        kw = dict(cell=c, corner=cor, load=ld, netlist=nets[c])
        if c in DOMINO:
            kw.update(buf_netlist=nets[clock_buffer(c)], c_clk=caps[(c, cor)],
                      c_rated=buffer_fanout(c) * caps[("INV_X1", cor)], ref=ref)
        if input_edge:
            kw.update(input_edge=input_edge)
        return kw

    def collect(kws, keep=None) -> list:
        """Run the benches of kws; keep and print the results, note the failures."""
        got = []
        for kw, r in zip(kws, run(_job, kws)):
            if isinstance(r, Exception):
                errors.append(f"{kw['cell']} {kw['corner']} {kw['load'] * 1e15:g} fF: {r}")
                print(f"FAIL {errors[-1]}", file=sys.stderr, flush=True)
                continue
            got.append((kw, r))
            print(f"{r.cell} {r.corner} {r.load * 1e15:g}f{' ' + r.input_edge if r.input_edge else ''}: " + ", ".join(
                f"{o} {d * 1e12:.1f} ps" for o, d in r.delay.items())
                  + f", E {(r.energy + r.e_clk) * 1e15:.2f} fJ ({r.seconds:.1f} s)", flush=True)
        (results if keep is None else keep).extend(r for _, r in got)
        return got
    # domino cells: every vector at the first load, then the other loads on the
    # worst vectors found there; the long ones first
    first = [kw_of(c, cor, ld) for c in cells
             for cor in (corners[:1] if a.first_corner_vectors and c in DOMINO else corners)
             for ld in (loads if a.full_loads else loads[:1])]
    # CI: a sized drive on the committed report's worst vectors (committed_ref), not a search
    from_report = set()
    if a.first_corner_vectors:
        for kw in first:
            c = kw["cell"]
            if c in DOMINO and cellmod.base(c) != c:
                ref = committed_ref(c, kw["corner"], kw["load"])
                if ref is not None:
                    kw["ref"] = ref
                    from_report.add(c)
    first.sort(key=lambda kw: -len(all_vectors(kw["cell"])) if kw["cell"] in DOMINO else 0)
    first += [kw_of(c, cor, ld) for c in cells if c in STATIC for cor in corners for ld in loads[1:]]
    follow, refs = [], {}
    for kw, r in collect(first):
        if r.kind == "domino" and r.load == loads[0]:
            refs[(r.cell, r.corner)] = r
        if r.kind == "domino" and (kw.get("ref") is None or r.cell in from_report) and not a.full_loads:
            more = [(r.corner, ld) for ld in loads[1:]]
            if a.first_corner_vectors:
                more += [(cor, ld) for cor in corners[1:] for ld in loads]
            follow += [kw_of(r.cell, cor, ld, ref=r) for cor, ld in more]
    collect(follow)
    # the leaf tables (the specification §6.1): each leaf drive on each output's worst vector at the first
    # load, at LEAF_LOADS and its rated load, each input edge; the long ones first
    mode = a.leaf_tables or ("full" if a.full_loads else "rated" if a.first_corner_vectors else "none")
    plan = [kw_of(c, cor, ld, refs[(c, cor)], e) for c in cells if c in LEAVES
            for cor, ld, e in leaf_plan(c, corners, mode) if (c, cor) in refs]
    plan.sort(key=lambda kw: -(kw["load"] + (1 if kw.get("input_edge") == TREE else 0)))
    leaf_results: list[CellTiming] = []
    collect(plan, keep=leaf_results)
    if leaf_results:
        print(f"wrote {write_leaf_json(leaf_results, corners[0])}")
    areas = dict(zip(cells, run(_area_job, [(c, a.area_from_generator) for c in cells])))
    write_report(results, fo4s, areas, Path(a.out), corners, loads, time.monotonic() - start,
                 " ".join(["python3 -m shapt.sim.timing"] + (argv if argv is not None else sys.argv[1:])),
                 leaf=leaf_results)
    print(f"wrote {a.out} ({time.monotonic() - start:.0f} s)")
    if errors:
        print(f"{len(errors)} failing: " + "; ".join(errors), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
