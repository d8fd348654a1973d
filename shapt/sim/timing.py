"""Post-layout timing and energy of every cell (Magic C-only 'pex' netlist of CELL_frame).

    python3 -m shapt.sim.timing [CELL ...] [--corners tt,ss] [--loads 0.8f,0.4f]
                                [-j N] [--out reports/cells_timing.md]

Netlists: out/gds/CELL_frame.gds (``make gds``) extracted by Magic into
out/timing/extract/CELL_frame/ (shapt.verify.magic.extract; C-only netlist, no R).
Decks, data and logs: out/timing/sim/CELL/<corner>-<load>/.

Domino cells (clk low = precharge, clk high = evaluate), one cycle of
``PERIOD`` per input vector, every vector of the data inputs in one transient:
  * clk comes from an ideal 30 ps ramp through an extracted CLKBUF whose output
    CK carries its rated load: the cell's clk pin plus a lumped capacitor
    C_rated - C_clk, C_rated = 16 x C_in(INV_X1) (the buffer's rated load).
  * footed cells (DOM_OR2, DOM_AND2, LEV1_DOM, LEV1_CD): the operands change in
    precharge (5 % of the period after the clock falls) and hold through evaluate.
  * footless cells (LEV2_DOM, LEV3_DOM, LEV3_CD): their inputs must be low in
    precharge; an input at 1 is a copy of the cell's own clk pin voltage
    (B source v(clk) * bit), i.e. it rises exactly with clk: the latest a
    domino input can arrive without a precharge fight, and clk->out equals
    input->out.
  * delay of output o for vector v = t50(o rising) - t50(clk rising at the cell pin).
    The critical delay of o is the largest over every vector that raises o;
    the vector is named in the table.  ``CRITICAL`` holds the designed
    critical vector of each output (the one shapt.sim.mc uses); the report
    says how far it is from the exhaustive worst.
  * energy of vector v: VDD x the charge from the cell's supply from the clock
    rise of v's evaluate to the next clock rise (evaluate v + the precharge
    that restores it), mean over all vectors; plus the clock share
    E_clk = E_CLKBUF x C_clk / C_rated, E_CLKBUF = the buffer's mean energy per
    cycle at its rated load and C_clk = the charge into the cell's clk pin on a
    rising clk edge / VDD (measured with an ideal clk ramp, all inputs low).
    Input drivers' energy is not counted.
Static cells (INV_X*, CLKBUF): the input comes from an ideal ramp through an
extracted INV_X1 (a realistic edge); input-to-output delay for both output
edges; energy = VDD x supply charge of one input cycle (rise + fall), second cycle.
FO4 of INV_X1: ideal ramp -> INV_X1 (driving the DUT and 3 more INV_X1) ->
INV_X1 (DUT) -> 4 x INV_X1; FO4 = mean of the DUT's rise and fall delays.
Area: shapt.cells.get(CELL).width x 3.78 um (the GDS prBoundary when the
generator fails).

Each output carries ``load`` (0.8 fF, the paper's Table I/II, and 0.4 fF).
Corners: tt (mos_tt, 1.2 V, 27 C) and ss (mos_ss, 1.08 V, 125 C) by default.

Python use: ``characterize(cell, corner, load)`` -> CellTiming;
``run_domino(cell, corner, load, vectors, netlist=...)`` for one bench on any
netlist (a damaged copy, a mismatch deck: ``lib=`` / ``control=``).
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from shapt import model
from shapt.sim import bench
from shapt.sim.bench import SimError

ROOT = bench.ROOT
OUT = ROOT / "out" / "timing"
REPORT = ROOT / "reports" / "cells_timing.md"

ROW_H = 3.78
PERIOD = 3e-9            # one vector per cycle: precharge half, evaluate half
T_EDGE = 30e-12          # ideal ramps (clock into CLKBUF, shaping inverters), 0-100 %
RATED_FANOUT = 16        # CLKBUF rated load, INV_X1 inputs
STATIC = ["INV_X1", "INV_X2", "INV_X4", "CLKBUF"]
FOOTLESS = {"LEV2_DOM", "LEV3_DOM", "LEV3_CD"}
DOMINO = ["DOM_OR2", "DOM_AND2", "LEV1_DOM", "LEV1_CD", "LEV2_DOM", "LEV3_DOM", "LEV3_CD"]
ALL = STATIC + DOMINO
OPTIONS = "method=gear"


def _v(**bits) -> dict:
    return bits


_LEV1_CRIT = _v(a0=1, b0=1, a1=0, b1=1, a2=0, b2=1, a3=0, b3=1)
_PG_CRIT = _v(P0=1, G0=1, P1=1, G1=0, P2=1, G2=0, P3=1, G3=0)
# Designed critical vector per output: a generate at bit 0 propagated through
# every higher position (the paper's Fig. 9 vector, a0=b0=1, a_i=0, b_i=1);
# propagate outputs with every p/P through its slowest pull-down branch.
CRITICAL: dict[str, dict[str, dict]] = {
    "DOM_OR2": {"Z": _v(A=1, B=0)},
    "DOM_AND2": {"Z": _v(A=1, B=1)},
    "LEV1_DOM": {"GG": _LEV1_CRIT, "GP": _v(a0=0, b0=1, a1=0, b1=1, a2=0, b2=1, a3=0, b3=1)},
    "LEV1_CD": {"GG": _LEV1_CRIT, "GP": _v(a0=0, b0=1, a1=0, b1=1, a2=0, b2=1, a3=0, b3=1)},
    "LEV2_DOM": {"GGG": _PG_CRIT, "GGP": _PG_CRIT},
    "LEV3_DOM": {"PP": _PG_CRIT, "c8": _PG_CRIT, "c12": _PG_CRIT, "c16": _PG_CRIT},
    "LEV3_CD": {"PP": _PG_CRIT, "c8": _PG_CRIT, "c12": _PG_CRIT, "c16": _PG_CRIT},
}

# Perri, Lanuzza, Corsonello, Tables I and II (ST 45 nm, 1 V, 27 C, 0.8 fF, post-layout):
# delay mu/sigma [ps] per output, energy mu/sigma [fJ], area [um2].
PAPER = {
    "LEV1_DOM": dict(impl="Conv_Dom", d={"GG": (66.91, 5.14), "GP": (49.36, 3.89)},
                     E=(32.37, 0.96), area=28.6),
    "LEV1_CD": dict(impl="New_CD", d={"GG": (51.1, 3.84), "GP": (37.2, 2.81)},
                    E=(13.78, 0.57), area=14.6),
    "LEV2_DOM": dict(impl="Conv_Dom", d={"GGG": (37.89, 3.26), "GGP": (31.37, 2.92)},
                     E=(7.68, 0.24), area=6.6),
    "LEV3_DOM": dict(impl="Conv_Dom", d={"PP": (29.69, 2.73), "c8": (30.75, 2.77),
                                         "c12": (51.03, 4.3), "c16": (70.22, 5.47)},
                     E=(15.16, 0.45), area=12.2),
    "LEV3_CD": dict(impl="Conv_CD", d={"PP": (35.92, 2.75), "c8": (32.2, 2.56),
                                       "c12": (57.17, 4.27), "c16": (40.62, 2.84)},
                    E=(17.49, 0.63), area=13.3),
}
# pairs compared as ratios (ours vs the paper's): (new, reference)
RATIOS = [("LEV1_CD", "LEV1_DOM"), ("LEV3_CD", "LEV3_DOM")]


# ---------------------------------------------------------------- netlists
def frame_gds(cell: str) -> Path:
    return ROOT / "out" / "gds" / f"{cell}_frame.gds"


def pex_netlist(cell: str, force: bool = False) -> Path:
    """The Magic C-only netlist of CELL_frame (extracted again when the GDS is newer)."""
    from shapt.verify import VerifyError, magic
    gds = frame_gds(cell)
    if not gds.is_file():
        raise SimError(f"{gds} missing: run `make gds` (python3 -m shapt.build) first")
    run = OUT / "extract" / f"{cell}_frame"
    pex = run / f"{cell}_frame_pex.spice"
    if force or not pex.is_file() or pex.stat().st_mtime < gds.stat().st_mtime:
        try:
            magic.extract(gds, f"{cell}_frame", run)
        except VerifyError as e:
            raise SimError(str(e)) from None
    return pex


def _sub(netlist: Path, top: str) -> tuple[str, dict[str, str]]:
    """(ngspice text, {upper pin: pin as written}) of ``top`` in ``netlist``."""
    text, pins = bench.load_cdl(netlist, top)
    return text, {p.upper(): p for p in pins}


def _call(inst: str, top: str, pins: list[str], nodes: dict[str, str]) -> str:
    miss = [p for p in pins if p.upper() not in nodes]
    if miss:
        raise SimError(f"{top}: no node for pin(s) {' '.join(miss)}")
    return f"{inst} {' '.join(nodes[p.upper()] for p in pins)} {top}"


def _pins_in_order(netlist: Path, top: str) -> list[str]:
    return bench.load_cdl(netlist, top)[1]


def _check_pins(cell: str, netlist: Path, top: str):
    _fn, ins, outs = model.CELL_MODEL[cell]
    want = {p.upper() for p in ins + outs + model.SUPPLIES}
    got = {p.upper() for p in _pins_in_order(netlist, top)}
    if got != want:
        raise SimError(f"{netlist}: .subckt {top} pins {' '.join(sorted(got))} differ from"
                       f" the model's {' '.join(sorted(want))}")


def scale_devices(src: Path, dst: Path, select, factor: float) -> int:
    """Copy netlist ``src`` to ``dst`` with the width of every kit device for which
    ``select(model, d, g, s, b, outputs)`` is true multiplied by ``factor``
    (``outputs`` = the .subckt pins); returns how many devices changed.
    For damaged copies (a keeper 10x wider, an output inverter halved)."""
    out, n, pins = [], 0, []
    for line in Path(src).read_text().splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            pins = tok[2:]
        if len(tok) >= 6 and tok[0][0] in "XxMm" and tok[5] in bench.KIT_DEVICES \
                and select(tok[5], tok[1], tok[2], tok[3], tok[4], pins):
            def mul(m):
                return f"{m.group(1)}{float(m.group(2)) * factor:.4g}u"
            line, k = re.subn(r"(\bw=)([\d.]+)u", mul, line)
            n += k
        out.append(line)
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text("\n".join(out) + "\n")
    return n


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
    bench.run_ngspice(deck, workdir, name)
    names, data = bench.read_wrdata(dat)
    if len(names) != cols:
        raise SimError(f"{dat}: expected {cols} columns, got {len(names)}")
    return names, data


def _head(title: str, corner: bench.Corner, lib: str | None) -> list[str]:
    return [f"* SHAPT timing: {title}",
            f".lib cornerMOSlv.lib {lib or corner.lib}",
            f".temp {corner.temp:g}",
            f".option {OPTIONS}"]


def _tail(tstop: float, tstep: float, tmax: float, vecs: list[str], dat: str,
          control: str | None = None) -> list[str]:
    if control is not None:
        return [".control", control, ".endc", ".end", ""]
    return [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            f"tran {tstep:g} {tstop:g} 0 {tmax:g}",
            f"wrdata {dat} {' '.join(vecs)}", "quit", ".endc", ".end", ""]


# ---------------------------------------------------------------- pin capacitance
def pin_cap(cell: str, pin: str, corner: str = "tt", netlist: Path | None = None,
            load: float = 0.8e-15, workdir: Path | None = None) -> float:
    """Charge drawn by ``pin`` on an ideal rising ramp 0 -> VDD, / VDD (F).
    Other inputs low, outputs loaded with ``load``."""
    cor = bench.corner(corner)
    netlist = Path(netlist) if netlist else pex_netlist(cell)
    top = f"{cell}_frame"
    _check_pins(cell, netlist, top)
    text, _ = _sub(netlist, top)
    _fn, ins, outs = model.CELL_MODEL[cell]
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


def domino_deck(cell: str, corner: bench.Corner, load: float, vectors: list[dict],
                netlist: Path, buf_netlist: Path, c_rest: float, period: float = PERIOD,
                lib: str | None = None, control: str | None = None,
                dat: str = "dom.dat") -> tuple[str, list[str]]:
    """Deck text and the wrdata vector names (time first)."""
    top, btop = f"{cell}_frame", "CLKBUF_frame"
    _check_pins(cell, netlist, top)
    dut, _ = _sub(netlist, top)
    buf, _ = _sub(buf_netlist, btop)
    _fn, ins, outs = model.CELL_MODEL[cell]
    data = model.data_inputs(cell)
    vdd = corner.vdd
    n = len(vectors)
    tstop = n * period + period / 2 + 50e-12
    L = _head(f"{cell} domino bench, corner {corner.name}, load {load:g}", corner, lib)
    L += [dut.rstrip()]
    if btop.upper() != top.upper():
        L += [buf.rstrip()]
    L += [f"Vdd vdd 0 DC {vdd:g}", f"Vddck vddck 0 DC {vdd:g}"]
    ck = [(0.0, 0.0)]
    for k in range(n):
        t0 = k * period
        ck += [(t0 + period / 2, 0.0), (t0 + period / 2 + T_EDGE, vdd),
               (t0 + period, vdd), (t0 + period + T_EDGE, 0.0)]
    L.append(f"Vclk n_clkin 0 {bench.pwl(ck)}")
    L.append(_call("Xbuf", btop, _pins_in_order(buf_netlist, btop),
                   {"A": "n_clkin", "CK": "n_ck", "VDD": "vddck", "VSS": "0"}))
    L.append("Vck n_ck n_clk DC 0")
    if c_rest > 0:
        L.append(f"Crest n_ck 0 {c_rest:g}")
    for p in data:
        pts = [(0.0, 0.0)]
        prev = 0
        for k, vec in enumerate(vectors):
            if vec[p] != prev:
                tc = k * period + 0.05 * period
                pts += [(tc, float(prev)), (tc + T_EDGE, float(vec[p]))]
                prev = vec[p]
        if cell in FOOTLESS:
            L.append(f"Vsel_{p.lower()} sel_{p.lower()} 0 {bench.pwl(pts)}")
            L.append(f"B_{p.lower()} n_{p.lower()} 0 V=v(n_clk)*v(sel_{p.lower()})")
        else:
            L.append(f"V_{p.lower()} n_{p.lower()} 0 {bench.pwl([(a, b * vdd) for a, b in pts])}")
    nodes = {"VDD": "vdd", "VSS": "0", "CLK": "n_clk"}
    for p in data + outs:
        nodes[p.upper()] = "n_" + p.lower()
    L.append(_call("Xdut", top, _pins_in_order(netlist, top), nodes))
    for o in outs:
        L.append(f"Cl_{o.lower()} n_{o.lower()} 0 {load:g}")
    vecs = ["v(n_clk)"] + [f"v(n_{o.lower()})" for o in outs] + ["i(Vdd)", "i(Vddck)"]
    L += _tail(tstop, T_EDGE / 10, period / 20, vecs, dat, control)
    return "\n".join(L), ["time"] + vecs


def measure_domino(cell: str, corner: bench.Corner, load: float, vectors: list[dict],
                   t: list[float], cols: dict[str, list[float]], period: float = PERIOD,
                   check: bool = True) -> DominoRun:
    """Delays and energies from one bench's waveforms (columns named as in domino_deck)."""
    _fn, _ins, outs = model.CELL_MODEL[cell]
    vdd = corner.vdd
    half = vdd / 2
    n = len(vectors)
    if t[-1] < n * period + period / 2:
        raise SimError(f"{cell}: transient stopped early at {t[-1]:g} s")
    vclk = cols["v(n_clk)"]
    t_ck = []
    for k in range(n):
        x = crossings(t, vclk, half, True, k * period + period / 2, (k + 1) * period)
        if not x:
            raise SimError(f"{cell}: clk at the cell pin never rises in cycle {k}")
        t_ck.append(x[0])
    delay, energy, e_buf = [], [], []
    for k, vec in enumerate(vectors):
        exp = model.evaluate(cell, vec)
        d = {}
        for o in outs:
            v = cols[f"v(n_{o.lower()})"]
            end = (k + 1) * period
            if check:
                got = int(bench.sample(t, v, end - 0.02 * period) > half)
                if got != exp[o]:
                    raise SimError(f"{cell} {corner.name}: {o}={got} at the end of evaluate,"
                                   f" expected {exp[o]} for {vec}")
                pre = bench.sample(t, v, end - 0.52 * period)
                if pre > half:
                    raise SimError(f"{cell} {corner.name}: {o} high at the end of precharge ({vec})")
            if exp[o]:
                x = crossings(t, v, half, True, t_ck[k] - 0.1 * period, end)
                d[o] = (x[0] - t_ck[k]) if x else None
            else:
                d[o] = None
        delay.append(d)
        a = k * period + period / 2
        b = a + period
        energy.append(-vdd * integral(t, cols["i(Vdd)"], a, b))
        e_buf.append(-vdd * integral(t, cols["i(Vddck)"], a, b))
    return DominoRun(cell, corner.name, load, vectors, delay, energy, e_buf, t_ck)


def run_domino(cell: str, corner: str, load: float, vectors: list[dict] | None = None, *,
               netlist: Path | None = None, buf_netlist: Path | None = None,
               c_rest: float | None = None, workdir: Path | None = None,
               check: bool = True, period: float | None = None) -> DominoRun:
    """One transient over ``vectors`` (default: every data vector, binary count)."""
    cor = bench.corner(corner)
    netlist = Path(netlist) if netlist else pex_netlist(cell)
    buf_netlist = Path(buf_netlist) if buf_netlist else pex_netlist("CLKBUF")
    data = model.data_inputs(cell)
    if vectors is None:
        vectors = [{p: (k >> i) & 1 for i, p in enumerate(data)} for k in range(1 << len(data))]
    if c_rest is None:
        c_rest = clock_rest(cell, cor.name, netlist)
    wd = Path(workdir) if workdir else OUT / "sim" / cell / f"{cor.name}-{load * 1e15:g}f"
    period = period or PERIOD
    deck, vecs = domino_deck(cell, cor, load, vectors, netlist, buf_netlist, c_rest, period)
    names, data_cols = _run(deck, wd, "dom.sp", len(vecs))
    cols = dict(zip(vecs[1:], data_cols[1:]))
    r = measure_domino(cell, cor, load, vectors, data_cols[0], cols, period, check=check)
    r.workdir = wd
    return r


_CAP_CACHE: dict = {}


def rated_load(corner: str) -> float:
    key = ("rated", corner)
    if key not in _CAP_CACHE:
        _CAP_CACHE[key] = RATED_FANOUT * pin_cap("INV_X1", "A", corner)
    return _CAP_CACHE[key]


def clock_rest(cell: str, corner: str, netlist: Path | None = None) -> float:
    """Lumped capacitor beside the cell on CK so that CLKBUF sees its rated load."""
    c = pin_cap(cell, model.CLOCK, corner, netlist)
    return max(0.0, rated_load(corner) - c)


# ---------------------------------------------------------------- static bench
def static_deck(cell: str, corner: bench.Corner, load: float, netlist: Path,
                inv_netlist: Path, period: float = 2e-9) -> tuple[str, list[str]]:
    top, itop = f"{cell}_frame", "INV_X1_frame"
    _check_pins(cell, netlist, top)
    dut, _ = _sub(netlist, top)
    inv, _ = _sub(inv_netlist, itop)
    _fn, (pin,), (out,) = model.CELL_MODEL[cell]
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
    """(FO4, rise, fall) of INV_X1 driving 4 INV_X1, input edge from an FO4-loaded INV_X1."""
    cor = bench.corner(corner)
    net = pex_netlist("INV_X1")
    top = "INV_X1_frame"
    text, _ = _sub(net, top)
    pins = _pins_in_order(net, top)
    vdd = cor.vdd
    period = 2e-9
    L = _head("FO4 INV_X1", cor, None) + [text.rstrip(), f"Vdd vdd 0 DC {vdd:g}",
                                          f"Vdr vdr 0 DC {vdd:g}"]
    pts = [(0.0, 0.0)]
    for k in range(2):
        t0 = k * period
        pts += [(t0 + period / 4, 0.0), (t0 + period / 4 + T_EDGE, vdd),
                (t0 + 3 * period / 4, vdd), (t0 + 3 * period / 4 + T_EDGE, 0.0)]
    L.append(f"Vin n_src 0 {bench.pwl(pts)}")
    L.append(_call("Xsh", top, pins, {"A": "n_src", "Y": "n_in", "VDD": "vdr", "VSS": "0"}))
    for j in range(3):
        L.append(_call(f"Xd{j}", top, pins, {"A": "n_in", "Y": f"n_d{j}", "VDD": "vdr", "VSS": "0"}))
    L.append(_call("Xdut", top, pins, {"A": "n_in", "Y": "n_out", "VDD": "vdd", "VSS": "0"}))
    for j in range(4):
        L.append(_call(f"Xl{j}", top, pins, {"A": "n_out", "Y": f"n_l{j}", "VDD": "vdr", "VSS": "0"}))
    L += _tail(2 * period, T_EDGE / 10, period / 40, ["v(n_in)", "v(n_out)"], "fo4.dat")
    wd = Path(workdir) if workdir else OUT / "sim" / "FO4" / cor.name
    _n, (t, vin, vout) = _run("\n".join(L), wd, "fo4.sp", 3)
    half = vdd / 2
    t0 = period
    rise = crossings(t, vout, half, True, t0, t0 + period)[0] - crossings(t, vin, half, False, t0, t0 + period)[0]
    fall = crossings(t, vout, half, False, t0, t0 + period)[0] - crossings(t, vin, half, True, t0, t0 + period)[0]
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


def _vec_str(vec: dict) -> str:
    return " ".join(f"{p}={b}" for p, b in vec.items())


def characterize(cell: str, corner: str, load: float, netlist: Path | None = None) -> CellTiming:
    start = time.monotonic()
    if cell in STATIC:
        r = run_static(cell, corner, load, netlist)
        _fn, _i, (out,) = model.CELL_MODEL[cell]
        return CellTiming(cell, corner, load, "static", delay={out: max(r.rise, r.fall)},
                          rise=r.rise, fall=r.fall, energy=r.energy, n_vectors=2,
                          seconds=time.monotonic() - start)
    netlist = Path(netlist) if netlist else pex_netlist(cell)
    c_clk = pin_cap(cell, model.CLOCK, corner, netlist)
    c_rated = rated_load(corner)
    r = run_domino(cell, corner, load, netlist=netlist, c_rest=max(0.0, c_rated - c_clk))
    _fn, _ins, outs = model.CELL_MODEL[cell]
    ct = CellTiming(cell, corner, load, "domino", c_clk=c_clk, c_rated=c_rated,
                    n_vectors=len(r.vectors))
    for o in outs:
        cand = [(d[o], k) for k, d in enumerate(r.delay) if d[o] is not None]
        if not cand:
            raise SimError(f"{cell} {corner}: output {o} never rises")
        worst, k = max(cand)
        ct.delay[o] = worst
        ct.vector[o] = r.vectors[k]
        crit = CRITICAL[cell][o]
        kk = next(i for i, v in enumerate(r.vectors) if all(v[p] == crit[p] for p in v))
        ct.designed[o] = r.delay[kk][o]
    ct.energy = sum(r.energy) / len(r.energy)
    ct.e_buf = sum(r.e_buf) / len(r.e_buf)
    ct.e_clk = ct.e_buf * c_clk / c_rated
    ct.seconds = time.monotonic() - start
    return ct


def _job(args):
    cell, corner, load = args
    try:
        return characterize(cell, corner, load)
    except SimError as e:
        return e


# ---------------------------------------------------------------- report
def area(cell: str) -> tuple[float, str]:
    """(um2, source): generator width x 3.78, or the GDS prBoundary when the generator fails."""
    try:
        from shapt import cells
        return cells.get(cell).width * ROW_H, "generator"
    except Exception as e:       # noqa: BLE001 - a generator in the middle of an edit
        import gdstk
        gds = ROOT / "out" / "gds" / f"{cell}.gds"
        lib = gdstk.read_gds(str(gds))
        top = next(c for c in lib.cells if c.name == cell)
        boxes = [p.bounding_box() for p in top.polygons if p.layer == 189 and p.datatype == 4]
        if not boxes:
            raise SimError(f"{cell}: no generator ({e}) and no prBoundary in {gds}") from None
        (x0, y0), (x1, y1) = boxes[0]
        return (x1 - x0) * ROW_H, f"GDS prBoundary (generator failed: {str(e)[:80]})"


def _ps(x):
    return "-" if x is None else f"{x * 1e12:.1f}"


def _fj(x):
    return f"{x * 1e15:.2f}"


def write_report(results: list[CellTiming], fo4s: dict, areas: dict, path: Path,
                 corners: list[str], loads: list[float], seconds: float) -> str:
    by = {(r.cell, r.corner, r.load): r for r in results}
    cells = [c for c in ALL if any(r.cell == c for r in results)]
    L = ["# Cell timing and energy (post-layout, Magic C-only extraction)", "",
         "Written by `python3 -m shapt.sim.timing` (shapt/sim/timing.py; method in its docstring)"
         f" in {seconds:.0f} s. Corners: " + ", ".join(
             f"{c} ({bench.corner(c).lib}, {bench.corner(c).vdd:g} V, {bench.corner(c).temp:g} C)" for c in corners)
         + "; output loads " + ", ".join(f"{x * 1e15:g} fF" for x in loads) + ".", "",
         "- Domino cells: delay = clk 50 % (rising, at the cell pin, clock through an extracted"
         " CLKBUF at its rated load) to output 50 % (rising), the worst over every input vector"
         " that raises the output (vector named). Footed cells get their operands during"
         " precharge; footless cells (LEV2_DOM, LEV3_*) get every 1-input as a copy of their clk"
         " pin, so clk->out = input->out.",
         "- Energy per cycle = VDD x cell supply charge over evaluate + the following precharge,"
         " mean over all input vectors; clk share = E(CLKBUF per cycle at rated load)"
         " x C_clk / C_rated, C_rated = 16 x C_in(INV_X1), C_clk = charge into the clk pin on"
         " a rising edge / VDD. E total = cell + clk share.",
         "- Static cells: input driven through an extracted INV_X1; rise/fall = output edge.",
         "- FO4 = INV_X1 driving 4 INV_X1 (mean of rise and fall).", ""]
    L.append("## FO4 of INV_X1")
    L.append("")
    L.append("| corner | FO4 [ps] | rise [ps] | fall [ps] |")
    L.append("|---|---|---|---|")
    for c in corners:
        f, r, fl = fo4s[c]
        L.append(f"| {c} | {_ps(f)} | {_ps(r)} | {_ps(fl)} |")
    L.append("")
    # static
    L.append("## Static cells")
    L.append("")
    L.append("| cell | corner | load | rise [ps] | fall [ps] | rise [FO4] | fall [FO4] | E/cycle [fJ] | area [um2] |")
    L.append("|---|---|---|---|---|---|---|---|---|")
    for c in cells:
        if c not in STATIC:
            continue
        for cor in corners:
            for ld in loads:
                r = by.get((c, cor, ld))
                if r is None:
                    continue
                f = fo4s[cor][0]
                L.append(f"| {c} | {cor} | {ld * 1e15:g} fF | {_ps(r.rise)} | {_ps(r.fall)} |"
                         f" {r.rise / f:.2f} | {r.fall / f:.2f} | {_fj(r.energy)} | {areas[c][0]:.1f} |")
    L.append("")
    # domino: per cell tables (Table I style) and energy (Table II style)
    L.append("## Domino cells: critical delay per output (Table I style)")
    L.append("")
    for c in cells:
        if c in STATIC:
            continue
        _fn, _ins, outs = model.CELL_MODEL[c]
        L.append(f"### {c}" + (f" (paper: {PAPER[c]['impl']})" if c in PAPER else ""))
        L.append("")
        L.append("| output | corner | load | delay [ps] | [FO4] | designed vector [ps] | worst vector |"
                 + (" paper mu [ps] |" if c in PAPER else ""))
        L.append("|---|---|---|---|---|---|---|" + ("---|" if c in PAPER else ""))
        for o in outs:
            for cor in corners:
                for ld in loads:
                    r = by.get((c, cor, ld))
                    if r is None:
                        continue
                    pap = PAPER.get(c, {}).get("d", {}).get(o)
                    ptxt = (f" {pap[0]:g} |" if pap and cor == "tt" and abs(ld - 0.8e-15) < 1e-18
                            else " |") if c in PAPER else ""
                    L.append(f"| {o} | {cor} | {ld * 1e15:g} fF | {_ps(r.delay[o])} |"
                             f" {r.delay[o] / fo4s[cor][0]:.2f} | {_ps(r.designed[o])} |"
                             f" {_vec_str(r.vector[o])} |{ptxt}")
        L.append("")
        L.append(f"Designed critical vectors (used by shapt.sim.mc): " + "; ".join(
            f"{o}: {_vec_str(CRITICAL[c][o])}" for o in outs))
        L.append("")
    L.append("## Domino cells: energy per cycle and area (Table II style)")
    L.append("")
    L.append("| cell | corner | load | E cell [fJ] | clk share [fJ] | E total [fJ] | C_clk [fF] |"
             " E CLKBUF [fJ] | area [um2] | paper E [fJ] | paper area [um2] |")
    L.append("|---|---|---|---|---|---|---|---|---|---|---|")
    for c in cells:
        if c in STATIC:
            continue
        for cor in corners:
            for ld in loads:
                r = by.get((c, cor, ld))
                if r is None:
                    continue
                pap = PAPER.get(c)
                first = cor == "tt" and abs(ld - 0.8e-15) < 1e-18
                L.append(f"| {c} | {cor} | {ld * 1e15:g} fF | {_fj(r.energy)} | {_fj(r.e_clk)} |"
                         f" {_fj(r.energy + r.e_clk)} | {r.c_clk * 1e15:.2f} | {_fj(r.e_buf)} |"
                         f" {areas[c][0]:.1f} | {pap['E'][0] if pap and first else ''} |"
                         f" {pap['area'] if pap and first else ''} |")
    L.append("")
    # ratios
    L.append("## Ratios against the paper")
    L.append("")
    L.append("The paper is ST 45 nm at 1 V (post-layout, 27 C, 0.8 fF); this kit is IHP SG13G2 130 nm"
             " at 1.2 V, so absolute ps and fJ do not compare: compare the ratios"
             " (new / reference, tt, 0.8 fF).")
    L.append("")
    L.append("| ratio | quantity | ours | paper |")
    L.append("|---|---|---|---|")
    for new, ref in RATIOS:
        a, b = by.get((new, "tt", 0.8e-15)), by.get((ref, "tt", 0.8e-15))
        if a is None or b is None:
            continue
        for o in model.CELL_MODEL[new][2]:
            pa, pb = PAPER[new]["d"].get(o), PAPER[ref]["d"].get(o)
            if o in b.delay:
                L.append(f"| {new}/{ref} | delay {o} | {a.delay[o] / b.delay[o]:.2f} |"
                         f" {pa[0] / pb[0]:.2f} |" if pa and pb else "")
        L.append(f"| {new}/{ref} | worst output delay | {max(a.delay.values()) / max(b.delay.values()):.2f} |"
                 f" {max(x[0] for x in PAPER[new]['d'].values()) / max(x[0] for x in PAPER[ref]['d'].values()):.2f} |")
        L.append(f"| {new}/{ref} | energy | {(a.energy + a.e_clk) / (b.energy + b.e_clk):.2f} |"
                 f" {PAPER[new]['E'][0] / PAPER[ref]['E'][0]:.2f} |")
        L.append(f"| {new}/{ref} | area | {areas[new][0] / areas[ref][0]:.2f} |"
                 f" {PAPER[new]['area'] / PAPER[ref]['area']:.2f} |")
    L.append("")
    notes = [f"- {c}: area from {src}" for c, (a_, src) in areas.items() if src != "generator"]
    if notes:
        L += ["## Notes", ""] + notes + [""]
    text = "\n".join(l for l in L if l is not None) + "\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return text


def parse_value(s: str) -> float:
    units = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    s = s.strip().lower().removesuffix("f") if s.strip().lower().endswith("ff") else s.strip().lower()
    if s and s[-1] in units:
        return float(s[:-1]) * units[s[-1]]
    return float(s)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shapt.sim.timing",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--loads", default="0.8f,0.4f")
    ap.add_argument("-j", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--out", default=str(REPORT))
    a = ap.parse_args(argv)
    start = time.monotonic()
    cells = a.cells or ALL
    bad = [c for c in cells if c not in ALL]
    if bad:
        print(f"error: unknown cell(s) {' '.join(bad)} (known: {' '.join(ALL)})", file=sys.stderr)
        return 2
    corners = [bench.corner(c).name for c in a.corners.split(",") if c]
    loads = [parse_value(x) for x in a.loads.split(",") if x]
    try:
        for c in sorted(set(cells) | {"CLKBUF", "INV_X1"}):   # extract once, serially
            pex_netlist(c)
    except SimError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    jobs = [(c, cor, ld) for c in cells for cor in corners for ld in loads]
    # the long ones first
    jobs.sort(key=lambda j: -(1 << len(model.data_inputs(j[0]))) if j[0] in DOMINO else 0)
    results, errors = [], []
    with ProcessPoolExecutor(max(1, a.j)) as ex:
        fo4_f = {c: ex.submit(fo4, c) for c in corners}
        for job, r in zip(jobs, ex.map(_job, jobs)):
            if isinstance(r, Exception):
                errors.append(f"{job[0]} {job[1]} {job[2] * 1e15:g} fF: {r}")
                print(f"FAIL {errors[-1]}", file=sys.stderr)
            else:
                results.append(r)
                print(f"{r.cell} {r.corner} {r.load * 1e15:g}f: " + ", ".join(
                    f"{o} {d * 1e12:.1f} ps" for o, d in r.delay.items())
                      + f", E {(r.energy + r.e_clk) * 1e15:.2f} fJ ({r.seconds:.1f} s)", flush=True)
        fo4s = {c: f.result() for c, f in fo4_f.items()}
    areas = {c: area(c) for c in cells}
    write_report(results, fo4s, areas, Path(a.out), corners, loads, time.monotonic() - start)
    print(f"wrote {a.out} ({time.monotonic() - start:.0f} s)")
    if errors:
        print(f"{len(errors)} failing: " + "; ".join(errors), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
