"""The tiled trees after extraction: Magic parasitics (C, cthresh 0) of the macro
GDS (shapt/macro.py) through the tree check of shapt/sim/tree.py, and a mismatch
Monte Carlo of the worst carry delay on the critical vector of Fig. 9 (Section 4) of
*Design of high-speed low-power parallel-prefix adder trees in nanometer technologies*.

    python3 -m shapt.sim.tree_post BK32_MIX [--corner tt] [--random 20]
    python3 -m shapt.sim.tree_post BK32_MIX --mc 50 [-j 2]

The extracted netlist's ports are the macro's labels (Metal4 port pins and the
power straps), so it drops in for the schematic with the same .subckt name.
Cycle: the check's own (``BENCH_CYCLE``, ``bench_cycle``), half precharge, half evaluate; the
clock reaches the leaves through the macro's own CLKBUFs.  Its evaluate half is at least
``BENCH_MARGIN`` times the slowest carry of any tree at that corner (tests/test_trees.py holds
this run's carries to it); the macro's rated cycle (``CYCLE``, the adder comparison's) is longer.
Time step: at most T_EDGE/5 (``bench.tran``), in the check and the Monte Carlo.
Monte Carlo: -j parallel ngspice processes (default ``bench.JOBS``); a sample whose
carry never rises is counted as failed; an ngspice run that passes its timeout
stops the Monte Carlo with ``bench.SimTimeout``.
"""
from __future__ import annotations

import argparse
import re
import shutil
import sys
from pathlib import Path

from .. import refadd, tree
from ..jobs import pmap
from . import bench, tree as tree_sim
from .bench import SimError

OUT = bench.OUT_DIR / "trees"
GDS = bench.ROOT / "out" / "gds"
# rated cycle of the extracted macros (s): three levels of leaves plus the
# Metal4/Metal5 wiring settle within half of it at the corner, with margin for
# mismatch (measured: BK32_MIX worst carry 2.8 ns at tt, 4.5 ns at ss; the leaves'
# small output inverters drive the long trunks)
CYCLE = {"tt": 10e-9, "ss": 16e-9, "ff": 8e-9}
# the check's cycle: ngspice's time is about proportional to the simulated time (a T_EDGE/5
# step throughout), so a cycle no longer than the slowest carry needs.  Slowest carries seen
# (reports/trees.md at 5927388, the Monte Carlo's mu + 3 sigma included): tt 2268 ps
# (HC32_MIX), ss 3543 ps (HC32_MIX), ff 1215 ps (BK32_DOM); a 64-bit tree twice the 32-bit
# cycle as in ``cycle`` (BK64_DOM 3291 / 5016 ps).  Evaluate = half the cycle >= BENCH_MARGIN
# x the slowest carry.
BENCH_CYCLE = {"tt": 6e-9, "ss": 10e-9, "ff": 4e-9}
BENCH_MARGIN = 1.3
MC_LIB, MC_TEMP = "mos_tt_mismatch", 75.0      # the paper's Fig. 10 (Section 4): 75 C
C_LOAD = tree_sim.C_LOAD


def extract(name: str, where: Path | None = None) -> Path:
    """Magic C-only netlist of out/gds/NAME.gds (re-extracted each call), in ``where``
    (default out/sim/trees/NAME/extract, the trees run's; a step that runs beside it, as
    the adder comparison does, passes its own: the extraction rewrites the folder)."""
    from ..verify import VerifyError, magic
    gds = GDS / f"{name}.gds"
    if not gds.is_file():
        raise SimError(f"{gds} missing: run `python3 -m shapt.macro {name}` first")
    try:
        return Path(magic.extract(gds, name, Path(where) if where else OUT / name / "extract")["pex"])
    except VerifyError as e:
        raise SimError(str(e)) from None


def cycle(name: str, corner: str) -> float:
    """Rated cycle of a macro: CYCLE for 32 bits; a 64-bit tree has one LEV3 more
    on its critical path (c16 -> c48 -> c60) and trunks across 500-700 um: twice as long."""
    return CYCLE[corner] * (2.0 if tree.describe(name).width > 32 else 1.0)


def bench_cycle(name: str, corner: str) -> float:
    """The check's cycle of a macro: BENCH_CYCLE for 32 bits, twice that for 64 (as ``cycle``)."""
    return BENCH_CYCLE[corner] * (2.0 if tree.describe(name).width > 32 else 1.0)


def check(name: str, corner: str, n_random: int = 20, pex: Path | None = None,
          tag: str = "extracted", steps: float = bench.STEPS_PER_EDGE, tstep: float | None = None):
    pex = pex or extract(name)
    return tree_sim.run(name, corner, n_random, cdl=pex, cycle=bench_cycle(name, corner), tag=tag,
                        steps=steps, tstep=tstep)


# ------------------------------------------------------------------ Monte Carlo
def _mc_deck(name: str, pex: Path, ks: list[int], seed: int) -> str:
    t = tree.describe(name)
    cor = bench.corner("tt")
    vdd, period = cor.vdd, bench_cycle(name, "tt")
    sub, pins = bench.load_cdl(pex, name)
    sub = bench.drop_zero_caps(sub)
    a, b = refadd.critical_vector(t.width)
    L = [f"* {name} extracted, mismatch Monte Carlo, critical vector", f".lib cornerMOSlv.lib {MC_LIB}",
         f".temp {MC_TEMP:g}", f".option {tree_sim.OPTIONS}", sub.rstrip(), f"Vdd vdd 0 DC {vdd:g}", "Vss vss 0 DC 0"]
    for i in range(t.width):
        L.append(f"V_a{i} n_a{i} 0 DC {vdd * ((a >> i) & 1):g}")
        L.append(f"V_b{i} n_b{i} 0 DC {vdd * ((b >> i) & 1):g}")
    te = tree_sim.T_EDGE
    L.append(f"V_clk n_clk 0 PWL(0 0 {period / 2:g} 0 {period / 2 + te:g} {vdd:g})")
    node = lambda p: {"VDD": "vdd", "VSS": "vss"}.get(p.upper(), f"n_{p}")
    L.append(f"Xdut {' '.join(node(p) for p in pins)} {name}")
    for o in t.outputs:
        L.append(f"Cl_{o} n_{o} 0 {C_LOAD:g}")
    carries = tree.carries(t)
    L += [".control", "option numdgt=7"]
    tc = period / 2 + te / 2
    for k in ks:
        L += [f"setseed {seed + k}", "mc_source", bench.tran(te, period)]
        for c in carries:
            # the last rising crossing: a clock-edge coupling glitch is not the arrival
            L.append(f"meas tran s{k}_{c} when v(n_{c})={vdd / 2:g} rise=LAST from={tc:g}")
        L.append("destroy all")
    L += ["quit", ".endc", ".end", ""]
    return "\n".join(L)


_MEAS = re.compile(r"^s(\d+)_(c\d+)\s*=\s*([-+0-9.eE]+)", re.M)


def _mc_chunk(name, pex, ks, seed, work, timeout: float = tree_sim.TIMEOUT) -> dict[int, dict[str, float]]:
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    try:
        bench.run_ngspice(_mc_deck(name, pex, ks, seed), work, timeout=timeout)
    except bench.SimTimeout:
        raise               # a limit in seconds stops the run; it never becomes failed samples
    except SimError:
        pass                # a failed measure (a carry that never rose) leaves the others in the log
    log = (work / "deck.log").read_text(errors="replace") if (work / "deck.log").is_file() else ""
    res: dict[int, dict[str, float]] = {k: {} for k in ks}
    tc = bench_cycle(name, "tt") / 2 + tree_sim.T_EDGE / 2
    for m in _MEAS.finditer(log):
        res[int(m.group(1))][m.group(2)] = (float(m.group(3)) - tc) * 1e12
    return res


def mc(name: str, n: int, seed: int = 1, jobs: int = bench.JOBS, chunk: int = 5,
       pex: Path | None = None, timeout: float = tree_sim.TIMEOUT, work: Path | None = None):
    """Worst-carry delay (ps) per sample, and the samples that failed (a carry
    that never rose).  An ngspice run past ``timeout`` raises bench.SimTimeout."""
    pex = pex or extract(name)
    work = Path(work) if work else OUT / name / "mc"
    jobs = max(1, jobs)
    ks = list(range(n))
    chunk = max(1, min(chunk, -(-n // jobs)))     # every worker gets a share (sample k: seed + k)
    chunks = [ks[i:i + chunk] for i in range(0, n, chunk)]
    out: dict[int, dict[str, float]] = {}
    for r in pmap(lambda c: _mc_chunk(name, pex, c, seed, work / f"chunk{c[0]}", timeout), chunks, jobs):
        out.update(r)
    carries = tree.carries(tree.describe(name))
    worst, fails = [], 0
    for k in ks:
        if all(c in out[k] for c in carries):
            worst.append(max(out[k][c] for c in carries))
        else:
            fails += 1
    return worst, fails


def stats(xs: list[float]) -> tuple[float, float]:
    mu = sum(xs) / len(xs)
    sd = (sum((x - mu) ** 2 for x in xs) / max(1, len(xs) - 1)) ** 0.5
    return mu, sd


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("tree", choices=[*tree.VARIANTS, *tree.NEXT])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--random", type=int, default=20)
    ap.add_argument("--mc", type=int, default=0)
    ap.add_argument("-j", type=int, default=bench.JOBS, help="parallel ngspice processes")
    a = ap.parse_args(argv)
    try:
        if a.mc:
            w, f = mc(a.tree, a.mc, jobs=a.j)
            mu, sd = stats(w)
            print(f"{a.tree} MC {a.mc}: worst carry mu {mu:.1f} ps sigma {sd:.1f} ps "
                  f"mu+3sigma {mu + 3 * sd:.1f} ps, {f} failed")
            return 0
        r = check(a.tree, a.corner, a.random)
    except SimError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"{r.name} {r.corner} extracted: {'PASS' if r.ok else 'FAIL'} {r.n_vectors} vectors, "
          f"energy {r.energy_fj} fJ/cycle; critical vector arrivals (ps): {r.arrival_ps}")
    for m in r.mismatches[:5]:
        print("  " + m)
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())
