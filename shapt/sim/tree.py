"""Pre-layout simulation of a whole tree: its schematic (shapt/tree.py over the
hand leaf CDLs) in ngspice, every carry against the reference adder.

One cycle per vector: the operands change in precharge (clk low), clk rises at
half cycle, carries are sampled at the end of evaluate.  0.4 fF on every output
(the load for a carry in Section 4 of *Design of high-speed low-power parallel-prefix
adder trees in nanometer technologies*).  On the paper's critical vector (Section 4,
Fig. 9) the arrival time of each carry (clk 50 % to carry 50 %) is measured.  Time step: at most T_EDGE/5
(``bench.tran``; tests/test_steps.py halves it on the extracted BK32_MIX).

    python3 -m shapt.sim.tree BK32_MIX [--corner tt] [--random 20] [--seed 1]
"""
from __future__ import annotations

import argparse
import random
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import refadd, tree
from . import bench

C_LOAD = 0.4e-15
T_EDGE = 50e-12
TIMEOUT = 3600          # a whole extracted tree on a loaded 2-core machine
# the one solver setting of every tree deck (schematic, extracted, Monte Carlo): Gear, KLU.
# KLU gave the same carries, energy and noise as the default sparse solver on the extracted
# BK32_MIX (tt, 12 vectors) in 89 % of its time (tests/test_trees.py holds the figures).
OPTIONS = "method=gear klu"


CRITICAL_ONLY = -2      # n_random: the critical vector alone (the step test)


def vectors(n_random: int, seed: int, width: int = 32) -> list[tuple[str, int, int]]:
    full = (1 << width) - 1
    alt = int("5" * (width // 4), 16)
    v = [("critical", *refadd.critical_vector(width)), ("zeros", 0, 0), ("ones", full, full),
         ("alternating", alt, full & ~alt)]
    if n_random == CRITICAL_ONLY:
        return v[:1]
    if n_random < 0:        # reduced set (CI, the widest trees): the critical vector and all zeros
        return v[:2]
    # a carry born in bit 0 and killed in group g (a = b = 0 there), propagated elsewhere
    for g in range(1, width // 4):
        b = full & ~(0xF << (4 * g))
        v.append((f"kill@{g}", 1, b))
    rng = random.Random(seed)
    v += [(f"rand{k}", rng.getrandbits(width), rng.getrandbits(width)) for k in range(n_random)]
    return v


@dataclass
class TreeResult:
    name: str
    corner: str
    n_vectors: int
    mismatches: list[str] = field(default_factory=list)
    arrival_ps: dict[str, float] = field(default_factory=dict)   # critical vector
    energy_fj: float = 0.0                                       # mean per cycle over the vectors
    noise_v: float = 0.0      # highest voltage in evaluate on a carry that must stay low
    noise_at: str = ""        # which carry, which vector
    edges_ps: dict[str, tuple] = field(default_factory=dict)   # probed net: (10-90 % rise, 90-10 % fall)
    rise_ps: dict[str, float] = field(default_factory=dict)    # output: 10-90 % rise, critical vector

    @property
    def ok(self) -> bool:
        return not self.mismatches


def stimulus(t, vecs, period: float, vdd: float, t_edge: float) -> tuple[dict, float]:
    """PWL points {input: [(t, v)]} of tree t for vecs (one a period: operands change at a
    tenth of it, in precharge; clk high for its second half), and the end time."""
    src = {p: [(0.0, 0.0)] for p in t.inputs}
    for k, (_, a, b) in enumerate(vecs):
        t0 = k * period
        for i in range(t.width):
            for p, word in ((f"a{i}", a), (f"b{i}", b)):
                v = vdd * ((word >> i) & 1)
                if src[p][-1][1] != v:
                    src[p] += [(t0 + 0.1 * period, src[p][-1][1]), (t0 + 0.1 * period + t_edge, v)]
        src["clk"] += [(t0 + period / 2, 0.0), (t0 + period / 2 + t_edge, vdd),
                       (t0 + period, vdd), (t0 + period + t_edge, 0.0)]
    return src, len(vecs) * period


def deck_head(t, name: str, title: str, cor, options: str, sub: str, pins: list[str], src: dict,
              tstop: float, period: float) -> list[str]:
    """A tree deck up to its control block: models, the tree's subcircuit, supplies, the
    inputs' PWL sources (held to tstop + period), the tree instance, C_LOAD on every output."""
    L = [f"* {title}", f".lib cornerMOSlv.lib {cor.lib}", f".temp {cor.temp:g}", f".option {options}",
         sub.rstrip(), f"Vdd vdd 0 DC {cor.vdd:g}", "Vss vss 0 DC 0"]
    for p in t.inputs:
        L.append(f"V_{p} n_{p} 0 {bench.pwl(src[p] + [(tstop + period, src[p][-1][1])])}")
    node = lambda p: {"VDD": "vdd", "VSS": "vss"}.get(p.upper(), f"n_{p}")
    L.append(f"Xdut {' '.join(node(p) for p in pins)} {name}")
    L += [f"Cl_{o} n_{o} 0 {C_LOAD:g}" for o in t.outputs]
    return L


def run(name: str, corner: str = "tt", n_random: int = 20, seed: int = 1,
        cdl: Path | None = None, cycle: float | None = None, tag: str = "",
        steps: float = bench.STEPS_PER_EDGE, tstep: float | None = None,
        probes: tuple[str, ...] = ()) -> TreeResult:
    """The tree check; ``steps``: points per input edge (maximum step T_EDGE / steps);
    ``tstep``: ngspice's print step (default: the maximum step); ``probes``: nets inside
    the tree (e.g. the clock spines) whose edges at the first clock rise and fall are
    measured (``TreeResult.edges_ps``)."""
    t = tree.describe(name)
    cor = bench.corner(corner)
    period = cycle or 2 * cor.cycle            # three levels of leaves in one evaluate
    cdl = Path(cdl or Path("out/cdl") / f"{name}.cdl")
    if not cdl.is_file():
        raise bench.SimError(f"{cdl} missing: run `python3 -m shapt.tree` after `make gds`")
    sub, pins = bench.load_cdl(cdl, name)
    sub = bench.drop_zero_caps(sub)     # the extracted macro's 0 F capacitors
    vecs = vectors(n_random, seed, t.width)
    vdd = cor.vdd
    src, tstop = stimulus(t, vecs, period, vdd, T_EDGE)
    L = deck_head(t, name, f"{name} pre-layout tree check, corner {cor.name}", cor, "OPTIONS",
                  sub, pins, src, tstop, period)
    outs = " ".join([f"v(n_{o})" for o in t.outputs] + [f"v(xdut.{p})" for p in probes])
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
          bench.tran(T_EDGE, tstop, steps, tstep),
          f"wrdata tree.dat v(n_clk) i(Vdd) {outs}", "quit", ".endc", ".end", ""]
    work = bench.OUT_DIR / "tree" / name / (cor.name + (f"-{tag}" if tag else ""))
    deck = "\n".join(L)
    bench.run_ngspice(deck.replace("OPTIONS", OPTIONS), work, timeout=TIMEOUT)
    names, cols = bench.read_wrdata(work / "tree.dat")
    col = dict(zip(names, cols))
    tt = cols[0]
    res = TreeResult(name, cor.name, len(vecs))
    for k, (label, a, b) in enumerate(vecs):
        want = refadd.reference(a, b, t.outputs, t.width)
        t_eval = k * period + 0.98 * period
        t_pre = k * period + 0.48 * period
        for o in t.outputs:
            v = bench.sample(tt, col[f"v(n_{o})"], t_eval)
            got = int(v > vdd / 2)
            if got != want[o]:
                res.mismatches.append(f"{label} a={a:#010x} b={b:#010x}: {o}={got} expected {want[o]} ({v:.3f} V)")
            vp = bench.sample(tt, col[f"v(n_{o})"], t_pre)
            if vp > vdd / 2:
                res.mismatches.append(f"{label}: {o} high in precharge ({vp:.3f} V)")
    # arrival times on the critical vector (vector 0)
    # (the last rising crossing of VDD/2 in evaluate: a coupling glitch at the clock
    # edge that crosses and falls back is not the carry's arrival)
    tc = period / 2 + T_EDGE / 2
    for o in t.outputs:
        v = col[f"v(n_{o})"]
        for i in range(len(tt) - 1, 0, -1):
            if tt[i] > tc and tt[i] < period and v[i - 1] < vdd / 2 <= v[i]:
                x = tt[i - 1] + (tt[i] - tt[i - 1]) * (vdd / 2 - v[i - 1]) / (v[i] - v[i - 1])
                res.arrival_ps[o] = round((x - tc) * 1e12, 1)
                break
    # noise: a carry that must stay low through evaluate (clock-edge coupling,
    # charge sharing, leakage) -- its highest voltage there
    import numpy as np
    ta = np.asarray(tt)
    for k, (label, a, b) in enumerate(vecs):
        want = refadd.reference(a, b, t.outputs, t.width)
        win = (ta > k * period + period / 2) & (ta < (k + 1) * period)
        for o in t.outputs:
            if want[o] == 0:
                pk = float(np.asarray(col[f"v(n_{o})"])[win].max())
                if pk > res.noise_v:
                    res.noise_v, res.noise_at = round(pk, 3), f"{o} ({label})"
    for p in probes:
        res.edges_ps[p] = clock_edges(tt, col[f"v(xdut.{p})"], vdd, period)
    for o in res.arrival_ps:
        res.rise_ps[o] = clock_edges(tt, col[f"v(n_{o})"], vdd, period)[0]
    # energy per cycle: supply charge over all cycles
    i = col["i(Vdd)"]
    q = sum((tt[k + 1] - tt[k]) * (i[k] + i[k + 1]) / 2 for k in range(len(tt) - 1))
    res.energy_fj = round(-q * vdd / len(vecs) * 1e15, 1)
    return res


def _cross(t, v, level: float, rising: bool, lo: float, hi: float) -> float | None:
    """The first time in (lo, hi) at which v crosses level in the given direction."""
    for i in range(1, len(t)):
        if lo < t[i] < hi and (v[i - 1] < level <= v[i] if rising else v[i - 1] > level >= v[i]):
            return t[i - 1] + (t[i] - t[i - 1]) * (level - v[i - 1]) / (v[i] - v[i - 1])
    return None


def clock_edges(t, v, vdd: float, period: float) -> tuple:
    """(10-90 % rise after the first clock rise, 90-10 % fall after the first clock fall) in
    ps of a clock net (or the rise of a carry in the first evaluate); None where the run has
    no such edge (the fall needs a second vector)."""
    def edge(rising, lo, hi):
        a = _cross(t, v, (0.1 if rising else 0.9) * vdd, rising, lo, hi)
        b = _cross(t, v, (0.9 if rising else 0.1) * vdd, rising, lo, hi)
        return round((b - a) * 1e12, 1) if a is not None and b is not None else None
    return edge(True, period / 2, period), edge(False, period, 1.5 * period)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("tree", choices=[*tree.VARIANTS, *tree.NEXT])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--random", type=int, default=20)
    ap.add_argument("--seed", type=int, default=1)
    a = ap.parse_args(argv)
    r = run(a.tree, a.corner, a.random, a.seed)
    print(f"{r.name} {r.corner}: {'PASS' if r.ok else 'FAIL'} {r.n_vectors} vectors, "
          f"energy {r.energy_fj} fJ/cycle; critical vector arrivals (ps): {r.arrival_ps}")
    for m in r.mismatches[:5]:
        print("  " + m)
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())
