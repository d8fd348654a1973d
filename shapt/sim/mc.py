"""Mismatch Monte Carlo of the extracted carry-tree leaves.

    python3 -m shapt.sim.mc [--n 50] [--seed 1] [-j 2] [--out reports/mc.md]
                            [--cells LEV1_DOM,...] [--keep-waves]

Beside Tables I and II (Section 4) of *Design of high-speed low-power parallel-prefix adder
trees in nanometer technologies*.

Cells: LEV1_DOM, LEV1_CD, LEV2_DOM, LEV3_DOM, LEV3_CD, each the Magic C-only
netlist of CELL_frame driven by an extracted CLKBUF at its rated load, on the
bench of shapt.sim.timing (method there), ``.lib cornerMOSlv.lib
mos_tt_mismatch`` (1.2 V, 27 C), every output loaded with 0.8 fF.

One sample = one transient over
  * the designed critical vectors of the cell (shapt.sim.timing.CRITICAL, one
    cycle per distinct vector): delay of each output on its critical vector,
    clk 50 % at the cell pin -> output 50 %;
  * then ``N_ENERGY`` random data vectors (random.Random(ENERGY_SEED), fixed):
    energy per cycle = mean over every cycle of the run of the cell's supply
    energy (evaluate + following precharge) + the clock share
    E_CLKBUF(sample) x C_clk / C_rated (nominal tt caps, shapt.sim.timing.pin_cap).
Sample k runs after ``setseed SEED+k; mc_source`` in ngspice, so its numbers
depend on (SEED, k) only, not on how samples are split over processes: the CI
run (--n 50) is the first 50 samples of the 1000-sample run.  Samples are
split into chunks, one ngspice process per chunk, -j at a time (default
``bench.JOBS``).  A chunk that ngspice aborts is rerun one sample at a time with
one fixed second solver setting (``RETRY_OPTIONS``); a sample that still fails,
or whose output does not rise in evaluate, is counted under "fails".  A run past
its timeout (``TIMEOUT_BASE + TIMEOUT_PER_SAMPLE`` per sample, a guard against a
hung process) stops the Monte Carlo with ``bench.SimTimeout``: it is neither
rerun with other settings nor counted.

Raw data: out/mc/n<N>-seed<SEED>/CELL/samples.csv (one row per sample), decks
and logs in .../CELL/chunk_*/ (waveforms deleted unless --keep-waves).
Report: reports/mc.md (the committed 1000-sample run); CI writes elsewhere
(--out out/mc/mc_ci.md) and checks it with ``agree(ci, committed_md)``.
"""
from __future__ import annotations

import argparse
import csv
import hashlib
import math
import random
import shutil
import sys
import time
import threading
from dataclasses import dataclass, field
from pathlib import Path

from shapt import cells as shapt_cells, model, paper
from shapt.jobs import pmap
from shapt.sim import bench, timing
from shapt.sim.bench import SimError

ROOT = bench.ROOT
OUT = ROOT / "out" / "mc"
REPORT = ROOT / "reports" / "mc.md"
CELLS = ["LEV1_DOM", "LEV1_CD", "LEV2_DOM", "LEV3_DOM", "LEV3_CD"]
LIB = "mos_tt_mismatch"
CORNER = "tt"
LOAD = 0.8e-15
N_ENERGY = 4
ENERGY_SEED = 20240
CHUNK_MAX = 25
RETRY_OPTIONS = "method=gear num_threads=1 reltol=1e-4 rshunt=1e10"   # an aborted sample's second run
TIMEOUT_BASE, TIMEOUT_PER_SAMPLE = 120, 60      # s: wall-clock guard of one ngspice run
Z = 4.0          # agreement bound, in standard errors


# ---------------------------------------------------------------- vectors
def vectors(cell: str) -> tuple[list[dict], dict[str, int]]:
    """(vectors of one sample's transient, {output: index of its critical vector})."""
    data = model.data_inputs(cell)
    vecs: list[dict] = []
    where: dict[str, int] = {}
    for o, v in timing.CRITICAL[shapt_cells.base(cell)].items():
        v = {p: v[p] for p in data}
        if v not in vecs:
            vecs.append(v)
        where[o] = vecs.index(v)
    rng = random.Random(f"{ENERGY_SEED}-{cell}")
    for k in rng.sample(range(1 << len(data)), N_ENERGY):
        vecs.append({p: (k >> i) & 1 for i, p in enumerate(data)})
    return vecs, where


# ---------------------------------------------------------------- running
@dataclass
class Sample:
    k: int
    delay: dict            # output -> s, or None (did not rise / failed)
    energy: float | None   # J per cycle, cell + clock share
    e_cell: float | None = None
    e_buf: float | None = None


def _control(ks: list[int], seed: int) -> str:
    L = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for k in ks:
        L += [f"setseed {seed + k}", "mc_source", "{tran}", f"wrdata s{k}.dat {{vecs}}", "destroy all"]
    L.append("quit")
    return "\n".join(L)


def _deck(cell: str, ks: list[int], seed: int, nets: dict, c_rest: float,
          options: str | None = None) -> tuple[str, list[str]]:
    cor = bench.corner(CORNER)
    vecs, _ = vectors(cell)
    return timing.domino_deck(cell, cor, LOAD, vecs, nets[cell], nets[timing.clock_buffer(cell)], c_rest,
                              lib=LIB, control=_control(ks, seed), options=options)


def _measure(cell: str, k: int, dat: Path, names: list[str], share: float) -> Sample:
    cor = bench.corner(CORNER)
    vecs, where = vectors(cell)
    outs = model.CELL_MODEL[cell][2]
    try:
        n, cols = bench.read_wrdata(dat)
        if len(n) != len(names):
            raise SimError(f"{dat}: {len(n)} columns, expected {len(names)}")
        r = timing.measure_domino(cell, cor, LOAD, vecs, cols[0], dict(zip(names[1:], cols[1:])),
                                  check=False)
    except SimError:
        return Sample(k, {o: None for o in outs}, None)
    e_cell = sum(r.energy) / len(r.energy)
    e_buf = sum(r.e_buf) / len(r.e_buf)
    return Sample(k, {o: r.delay[where[o]][o] for o in outs}, e_cell + e_buf * share, e_cell, e_buf)


def run_chunk(cell: str, ks: list[int], seed: int, nets: dict, c_rest: float, share: float,
              workdir: Path, keep_waves: bool = False, timeout: float | None = None) -> list[Sample]:
    """Samples ``ks`` of ``cell`` in one ngspice process (an aborted run: the missing
    samples once more one by one at RETRY_OPTIONS).  A run past ``timeout`` (default
    TIMEOUT_BASE + TIMEOUT_PER_SAMPLE per sample) raises bench.SimTimeout."""
    workdir = Path(workdir)
    if workdir.exists():
        shutil.rmtree(workdir)
    deck, names = _deck(cell, ks, seed, nets, c_rest)
    limit = (lambda m: TIMEOUT_BASE + TIMEOUT_PER_SAMPLE * m) if timeout is None else (lambda m: timeout)
    try:
        bench.run_ngspice(deck, workdir, "mc.sp", timeout=limit(len(ks)))
    except bench.SimTimeout:
        raise                                  # a limit in seconds never changes settings or results
    except SimError:
        pass                                   # the samples it wrote are good; redo the rest
    for k in ks:
        if not (workdir / f"s{k}.dat").is_file():
            d1, _ = _deck(cell, [k], seed, nets, c_rest, options=RETRY_OPTIONS)
            try:
                bench.run_ngspice(d1, workdir / f"retry{k}", "mc.sp", timeout=limit(1))
                shutil.move(str(workdir / f"retry{k}" / f"s{k}.dat"), str(workdir / f"s{k}.dat"))
            except bench.SimTimeout:
                raise
            except (SimError, FileNotFoundError):
                pass                           # counted under "fails" by _measure
    out = [_measure(cell, k, workdir / f"s{k}.dat", names, share) for k in ks]
    if not keep_waves:
        for k in ks:
            (workdir / f"s{k}.dat").unlink(missing_ok=True)
    return out


@dataclass
class CellMC:
    cell: str
    n: int
    seed: int
    samples: list[Sample] = field(default_factory=list)
    c_clk: float = 0.0
    c_rated: float = 0.0
    netlist_sha: str = ""       # first 10 hex of sha1 of the extracted netlist
    buf_sha: str = ""           # same for CLKBUF


def run(cells: list[str] | None = None, n: int = 50, seed: int = 1, jobs: int = bench.JOBS,
        keep_waves: bool = False, outdir: Path | None = None, progress=None) -> dict[str, CellMC]:
    """Run the Monte Carlo; {cell: CellMC}.  Raw rows in <outdir>/CELL/samples.csv,
    outdir default out/mc/n<N>-seed<SEED> (the CI run does not touch the 1000-sample data)."""
    cells = list(cells or CELLS)
    outdir = Path(outdir) if outdir else OUT / f"n{n}-seed{seed}"
    jobs = max(1, jobs)
    # the Monte Carlo's own extraction, one for every run of it (`make mc-ci` runs beside `make
    # timing-ci`, which extracts the same frames into its folder)
    nets = {c: timing.pex_netlist(c, where=OUT / "extract") for c in sorted(set(cells) | {"CLKBUF", "INV_X1"}
                                                                           | {timing.clock_buffer(c) for c in cells})}
    c_in = timing.pin_cap("INV_X1", "A", CORNER, nets["INV_X1"], workdir=outdir / "pincap" / "INV_X1")
    res: dict[str, CellMC] = {}
    work = []
    for c in cells:
        c_clk = timing.pin_cap(c, model.CLOCK, CORNER, nets[c], workdir=outdir / "pincap" / c)
        c_rated = timing.buffer_fanout(c) * c_in      # the rated load of the cell's clock buffer
        res[c] = CellMC(c, n, seed, c_clk=c_clk, c_rated=c_rated,
                        netlist_sha=hashlib.sha1(nets[c].read_bytes()).hexdigest()[:10],
                        buf_sha=hashlib.sha1(nets[timing.clock_buffer(c)].read_bytes()).hexdigest()[:10])
        size = max(1, min(CHUNK_MAX, math.ceil(n * len(cells) / jobs / len(cells))))
        for i in range(0, n, size):
            ks = list(range(i, min(n, i + size)))
            work.append((c, ks, max(0.0, c_rated - c_clk), c_clk / c_rated,
                         outdir / c / f"chunk_{i:04d}"))
    def chunk(w):
        c, ks, rest, share, wd = w
        got = run_chunk(c, ks, seed, nets, rest, share, wd, keep_waves)
        with lock:
            res[c].samples += got
            if progress:
                progress(c, len(res[c].samples), n)
    lock = threading.Lock()
    pmap(chunk, work, max(1, jobs))
    for c, r in res.items():
        r.samples.sort(key=lambda s: s.k)
        write_csv(r, outdir / c / "samples.csv")
    return res


def write_csv(r: CellMC, path: Path):
    outs = model.CELL_MODEL[r.cell][2]
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["sample", "seed"] + [f"delay_{o}_s" for o in outs] + ["energy_J", "e_cell_J", "e_clkbuf_J"])
        for s in r.samples:
            w.writerow([s.k, r.seed + s.k] + ["" if s.delay[o] is None else f"{s.delay[o]:.6e}" for o in outs]
                       + ["" if x is None else f"{x:.6e}" for x in (s.energy, s.e_cell, s.e_buf)])


# ---------------------------------------------------------------- statistics
@dataclass
class Stat:
    n: int          # good samples
    fails: int
    mu: float
    sigma: float

    @property
    def w3(self) -> float:
        return self.mu + 3 * self.sigma

    @property
    def rel(self) -> float:
        return self.sigma / self.mu if self.mu else float("nan")


def stat(xs: list[float | None]) -> Stat:
    good = [x for x in xs if x is not None and math.isfinite(x)]
    n = len(good)
    if n == 0:
        return Stat(0, len(xs), float("nan"), float("nan"))
    mu = sum(good) / n
    sd = math.sqrt(sum((x - mu) ** 2 for x in good) / (n - 1)) if n > 1 else 0.0
    return Stat(n, len(xs) - n, mu, sd)


def summarize(res: dict[str, CellMC]) -> dict[tuple[str, str], Stat]:
    """{(cell, output): delay Stat [s]} and {(cell, 'E'): energy Stat [J]}."""
    out = {}
    for c, r in res.items():
        for o in model.CELL_MODEL[c][2]:
            out[(c, o)] = stat([s.delay[o] for s in r.samples])
        out[(c, "E")] = stat([s.energy for s in r.samples])
    return out


# ---------------------------------------------------------------- report
def write_report(res: dict[str, CellMC], path: Path, seconds: float, jobs: int) -> str:
    st = summarize(res)
    any_r = next(iter(res.values()))
    n, seed = any_r.n, any_r.seed
    P = timing.PAPER
    L = ["# Mismatch Monte Carlo of the carry-tree leaves", "",
         f"Written by `python3 -m shapt.sim.mc --n {n} --seed {seed}` (shapt/sim/mc.py, method in its"
         f" docstring) in {seconds:.0f} s on {jobs} parallel ngspice processes.",
         f"Samples: {n} (sample k: `setseed {seed}+k; mc_source`), `.lib cornerMOSlv.lib {LIB}`"
         f" (1.2 V, 27 C), Magic C-only extraction of CELL_frame, clk through an extracted CLKBUF (CLKBUF_X4 for a sized drive) at"
         f" its rated load, every output loaded with {LOAD * 1e15:g} fF.",
         "Delay: designed critical vector of each output (shapt.sim.timing.CRITICAL), clk 50 % at the"
         " cell pin -> output 50 % rising. Energy per cycle: mean over the run's cycles (the critical"
         f" vectors + {N_ENERGY} fixed random vectors) of VDD x cell supply charge (evaluate + following"
         " precharge) + clock buffer energy x C_clk / C_rated (C_rated = 16 x C_in(INV_X1), X4: 64 x).",
         f"Paper: *{paper.title()}*, Tables I/II (Section 4), its 45 nm 1 V CMOS process, 1000 Monte Carlo"
         " runs for delay (Section 3.3);"
         " their energy sigma is from a corner analysis (Section 3.3), ours from mismatch only. Compare ratios"
         " (sigma/mu, CD/Dom), not absolute ps/fJ. fails = samples whose output did not rise in"
         " evaluate or whose simulation failed (excluded from the statistics).",
         "Extracted netlists (sha1): " + ", ".join(f"{c} {r.netlist_sha}" for c, r in res.items()
                                                  if r.netlist_sha)
         + f", {timing.clock_buffer(any_r.cell)} {any_r.buf_sha}.", "",
         "## Delay", "",
         "| cell | impl | output | n | fails | mu [ps] | sigma [ps] | mu+3sigma [ps] | sigma/mu [%]"
         " | paper mu [ps] | paper sigma [ps] | paper sigma/mu [%] |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in res:
        pap = P.get(c, {})
        for o in model.CELL_MODEL[c][2]:
            s = st[(c, o)]
            pd = pap.get("d", {}).get(o)
            L.append(f"| {c} | {pap.get('impl', '')} | {o} | {s.n} | {s.fails} | {s.mu * 1e12:.2f} |"
                     f" {s.sigma * 1e12:.2f} | {s.w3 * 1e12:.2f} | {100 * s.rel:.2f} |"
                     + (f" {pd[0]:g} | {pd[1]:g} | {100 * pd[1] / pd[0]:.2f} |" if pd else " | | |"))
    L += ["", "## Energy per cycle", "",
          "| cell | impl | n | fails | mu [fJ] | sigma [fJ] | sigma/mu [%] | C_clk [fF] |"
          " paper mu [fJ] | paper sigma [fJ] | paper sigma/mu [%] |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, r in res.items():
        pap = P.get(c, {})
        s = st[(c, "E")]
        pe = pap.get("E")
        L.append(f"| {c} | {pap.get('impl', '')} | {s.n} | {s.fails} | {s.mu * 1e15:.3f} |"
                 f" {s.sigma * 1e15:.4f} | {100 * s.rel:.2f} | {r.c_clk * 1e15:.2f} |"
                 + (f" {pe[0]:g} | {pe[1]:g} | {100 * pe[1] / pe[0]:.2f} |" if pe else " | | |"))
    L += ["", "## Ratios (new / reference)", "",
          "| ratio | quantity | ours | paper |", "|---|---|---|---|"]
    for new, ref in timing.RATIOS:
        if new not in res or ref not in res:
            continue
        wn = max(st[(new, o)].w3 for o in model.CELL_MODEL[new][2])
        wr = max(st[(ref, o)].w3 for o in model.CELL_MODEL[ref][2])
        pn = max(m + 3 * s for m, s in P[new]["d"].values())
        pr = max(m + 3 * s for m, s in P[ref]["d"].values())
        L.append(f"| {new}/{ref} | worst mu+3sigma | {wn / wr:.2f} | {pn / pr:.2f} |")
        L.append(f"| {new}/{ref} | energy mu | {st[(new, 'E')].mu / st[(ref, 'E')].mu:.2f} |"
                 f" {P[new]['E'][0] / P[ref]['E'][0]:.2f} |")
        L.append(f"| {new}/{ref} | energy sigma | {st[(new, 'E')].sigma / st[(ref, 'E')].sigma:.2f} |"
                 f" {P[new]['E'][1] / P[ref]['E'][1]:.2f} |")
    L.append("")
    text = "\n".join(L)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return text


def parse_report(md: str | Path) -> dict[tuple[str, str], Stat]:
    """{(cell, output): Stat [s]} and {(cell, 'E'): Stat [J]} from a report written above."""
    text = Path(md).read_text() if isinstance(md, Path) or (isinstance(md, str) and "\n" not in md
                                                             and Path(md).is_file()) else str(md)
    out: dict[tuple[str, str], Stat] = {}
    for _head, row in bench.table_rows(text):
        try:
            if "output" in row and "mu [ps]" in row:
                out[(row["cell"], row["output"])] = Stat(int(row["n"]), int(row["fails"]),
                                                         float(row["mu [ps]"]) * 1e-12,
                                                         float(row["sigma [ps]"]) * 1e-12)
            elif "mu [fJ]" in row:
                out[(row["cell"], "E")] = Stat(int(row["n"]), int(row["fails"]),
                                               float(row["mu [fJ]"]) * 1e-15,
                                               float(row["sigma [fJ]"]) * 1e-15)
        except (KeyError, ValueError):
            continue
    return out


def agree(ci_results, committed_md, z: float = Z) -> list[str]:
    """Disagreements between a (small) run and the committed report.

    ``ci_results``: {cell: CellMC} from run(), or a report (text or path);
    ``committed_md``: the committed report (text or path).  For every
    (cell, output) and cell energy of the CI run: the means must agree within
    ``z`` standard errors, |mu_ci - mu_ref| <= z sqrt(s_ci^2/n_ci + s_ref^2/n_ref),
    and the sigmas within z standard errors of their ratio,
    |s_ci/s_ref - 1| <= z sqrt(1/(2(n_ci-1)) + 1/(2(n_ref-1))); the failure
    fractions must agree within z binomial standard errors.  A quantity missing
    from the committed report, or with no good samples, is a disagreement."""
    ci = summarize(ci_results) if isinstance(ci_results, dict) and ci_results and \
        isinstance(next(iter(ci_results.values())), CellMC) else parse_report(ci_results)
    ref = parse_report(committed_md)
    bad: list[str] = []
    if not ci:
        return ["CI results are empty"]
    for key, a in sorted(ci.items()):
        name = f"{key[0]} {'energy' if key[1] == 'E' else key[1]}"
        b = ref.get(key)
        if b is None:
            bad.append(f"{name}: not in the committed report")
            continue
        if a.n < 2 or b.n < 2 or not all(map(math.isfinite, (a.mu, a.sigma, b.mu, b.sigma))):
            bad.append(f"{name}: too few good samples (ci {a.n}, committed {b.n})")
            continue
        floor = 1e-6 * abs(b.mu)           # the report's rounding
        se = math.sqrt(a.sigma ** 2 / a.n + b.sigma ** 2 / b.n) + floor
        if abs(a.mu - b.mu) > z * se:
            bad.append(f"{name}: mean {a.mu:.4g} vs committed {b.mu:.4g}"
                       f" ({abs(a.mu - b.mu) / se:.1f} standard errors > {z:g})")
        if b.sigma > 0:
            rse = math.sqrt(1 / (2 * (a.n - 1)) + 1 / (2 * (b.n - 1)))
            if abs(a.sigma / b.sigma - 1) > z * rse:
                bad.append(f"{name}: sigma {a.sigma:.4g} vs committed {b.sigma:.4g}"
                           f" (ratio {a.sigma / b.sigma:.2f}, bound 1 +- {z * rse:.2f})")
        fa, fb = a.fails / (a.n + a.fails), b.fails / (b.n + b.fails)
        p = (a.fails + b.fails) / (a.n + a.fails + b.n + b.fails)
        fse = math.sqrt(max(p * (1 - p), 1e-4) * (1 / (a.n + a.fails) + 1 / (b.n + b.fails)))
        if abs(fa - fb) > z * fse:
            bad.append(f"{name}: failure fraction {fa:.3f} vs committed {fb:.3f}")
    return bad


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shapt.sim.mc", description=__doc__.splitlines()[0])
    ap.add_argument("--n", type=int, default=50, help="samples per cell (default 50; the committed report: 1000)")
    ap.add_argument("--seed", type=int, default=1, help="sample k uses setseed SEED+k (default 1)")
    ap.add_argument("-j", type=int, default=bench.JOBS, help="parallel ngspice processes")
    ap.add_argument("--cells", default=",".join(CELLS))
    ap.add_argument("--out", default=str(REPORT), help="report (default reports/mc.md)")
    ap.add_argument("--check", default=None, metavar="MD",
                    help="after the run, check agreement with this committed report (exit 1 if not)")
    ap.add_argument("--keep-waves", action="store_true")
    a = ap.parse_args(argv)
    cells = [c for c in a.cells.split(",") if c]
    bad = [c for c in cells if shapt_cells.base(c) not in timing.CRITICAL]
    if bad or a.n < 2:
        print(f"error: unknown cell(s) {' '.join(bad)}" if bad else "error: --n must be >= 2", file=sys.stderr)
        return 2
    start = time.monotonic()

    def prog(c, k, n):
        print(f"  {c}: {k}/{n} ({time.monotonic() - start:.0f} s)", flush=True)
    try:
        res = run(cells, a.n, a.seed, a.j, a.keep_waves, progress=prog)
    except SimError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    dt = time.monotonic() - start
    write_report(res, Path(a.out), dt, a.j)
    st = summarize(res)
    for (c, o), s in st.items():
        unit, sc = ("fJ", 1e15) if o == "E" else ("ps", 1e12)
        print(f"{c} {o}: mu {s.mu * sc:.3f} {unit}, sigma {s.sigma * sc:.3f} {unit},"
              f" sigma/mu {100 * s.rel:.2f} %, fails {s.fails}")
    print(f"wrote {a.out} ({dt:.0f} s, {a.n} samples x {len(cells)} cells)")
    if a.check:
        dis = agree(res, Path(a.check))
        for d in dis:
            print(f"DISAGREE {d}")
        print(f"agreement with {a.check}: {'ok' if not dis else f'{len(dis)} disagreements'}")
        return 1 if dis else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
