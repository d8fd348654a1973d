"""Pre-layout function check of a hand CDL against shapt.model, with ngspice.

    python3 -m shapt.sim.func CELL [--corner tt] [--cdl PATH] [--period 2n]

Every input combination in one transient (binary count, input pin i = bit i of
the vector index, pins in CELL_MODEL order).

Clocked cells, one cycle of ``period`` per vector:
  precharge: clk low, ALL inputs low (first half);
  evaluate:  clk rises at period/2, the inputs rise to the vector value
             ``t_in`` after clk starts rising (monotonic rising inputs), then
             clk and the inputs fall together at the end of the cycle.
  Samples: every output at 90 % of evaluate (must equal the model) and at
  90 % of precharge (must be low).
Static cells: each vector applied for one period, sampled at 90 % of it.
Outputs are thresholded at VDD/2; each output carries ``c_load`` (0.8 fF).
The netlist's parallel fingers (and a schematic's identical stacks) are simulated as
m-devices with the nominal models (``merged``).
Deck, data and log: out/sim/func/CELL/<corner>[-<tag>]/.

Exit code 0 when every sample agrees, 1 on a mismatch (one-line summary naming
the first mismatching vector), 2 on a missing cell/netlist or a failed run.
"""
from __future__ import annotations

import argparse
import hashlib
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from shapt import model
from shapt.sim import bench
from shapt.sim.bench import SimError


@dataclass
class Mismatch:
    vector: dict            # input pin -> 0/1 (data inputs)
    phase: str              # "evaluate", "precharge" or "static"
    output: str
    expected: int
    got: int
    volts: float
    time: float

    def __str__(self) -> str:
        vec = " ".join(f"{k}={v}" for k, v in self.vector.items())
        return (f"[{vec}] {self.phase}: {self.output}={self.got} expected {self.expected}"
                f" ({self.volts:.3f} V at {self.time * 1e9:.3f} ns)")


@dataclass
class Result:
    ok: bool
    n_vectors: int
    mismatches: list = field(default_factory=list)
    seconds: float = 0.0
    cell: str = ""
    corner: str = ""
    min_margin: float = 0.0     # smallest |V - VDD/2| over all samples, V
    workdir: Path | None = None
    solver: str = ""            # ngspice .option line that converged (SOLVER_LADDER)

    def summary(self) -> str:
        head = f"{self.cell} {self.corner}:"
        if self.ok:
            return (f"{head} PASS {self.n_vectors} vectors, min margin {self.min_margin:.3f} V,"
                    f" {self.seconds:.1f} s" + (f" (retried: {self.solver})"
                                                if self.solver != SOLVER_LADDER[0]["options"] else ""))
        return (f"{head} FAIL {len(self.mismatches)} mismatching samples over {self.n_vectors}"
                f" vectors; first {self.mismatches[0]}")


def default_cdl(cell: str) -> Path:
    return bench.CELLS_DIR / f"{cell}.cdl"


def _node(pin: str) -> str:
    return "n_" + pin.lower()


# Solver settings, tried in order when ngspice gives up.  Gear integration: the
# trapezoidal rule stopped with "timestep too small" on LEV1_DOM's floating
# domino nodes (tt and ss), Gear did not.
SOLVER_LADDER = [
    dict(options="method=gear", tmax_per_period=10),
    dict(options="method=gear reltol=1e-4 rshunt=1e10", tmax_per_period=40),
]


def merged(sub: str, corner: bench.Corner) -> str:
    """ngspice text ``sub`` with a sized drive's parallel devices as m-devices, where the
    deck's models are the kit's nominal ones (``bench.NOMINAL_LIBS``): an extracted
    netlist's fingers (``bench.merge_fingers``: their ad / as / pd / ps summed on each side),
    a schematic's fingers and identical stacks (``merge_parallel``, ``merge_stacks``).  The
    same circuit there; a mismatch section draws one deviation per device line, so its deck
    keeps every line.  An extracted netlist's stacks stay apart: ``merge_stacks`` takes no
    line with diffusion areas, and each extracted inner net has its own parasitic C."""
    if corner.lib not in bench.NOMINAL_LIBS:
        return sub
    return bench.merge_stacks(bench.merge_parallel(bench.merge_fingers(sub)))


def build_deck(cell: str, cdl: Path, corner: bench.Corner, period: float, t_edge: float,
               t_in: float, c_load: float, vectors_sel: list[int] | None = None,
               options: str = "method=gear", tmax_per_period: float = 10
               ) -> tuple[str, list[dict], list[tuple]]:
    """(deck text, vectors, samples) where samples = (vector index, phase, time).

    ``vectors_sel``: indices (binary count of the data inputs) to simulate, in
    that order; default every combination."""
    if cell not in model.CELL_MODEL:
        raise SimError(f"unknown cell: {cell} (not in shapt.model.CELL_MODEL)")
    _fn, ins, outs = model.CELL_MODEL[cell]
    sub, pins = bench.load_cdl(cdl, cell)
    sub = merged(sub, corner)
    want = set(ins) | set(outs) | set(model.SUPPLIES)
    if {p.upper() for p in pins} != {p.upper() for p in want} or len(pins) != len(want):
        raise SimError(f"{cdl}: .SUBCKT {cell} pins {' '.join(pins)} differ from the model's"
                       f" {' '.join(ins + outs + model.SUPPLIES)}")
    clocked = model.is_clocked(cell)
    data = model.data_inputs(cell)
    sel = list(range(1 << len(data))) if vectors_sel is None else list(vectors_sel)
    if not sel or any(not 0 <= k < (1 << len(data)) for k in sel):
        raise SimError(f"{cell}: vector indices out of range 0..{(1 << len(data)) - 1}")
    vectors = [{p: (k >> i) & 1 for i, p in enumerate(data)} for k in sel]
    n = len(vectors)
    vdd = corner.vdd
    tstop = n * period
    if clocked and t_in + t_edge >= period / 2 * 0.5:
        raise SimError(f"input delay {t_in:g} s too long for period {period:g} s")

    src: dict[str, list[tuple[float, float]]] = {p: [(0.0, 0.0)] for p in ins}
    samples: list[tuple] = []
    for k, vec in enumerate(vectors):
        t0 = k * period
        if clocked:
            te = t0 + period / 2                      # clk starts rising
            src[model.CLOCK] += [(te, 0.0), (te + t_edge, vdd),
                                 (t0 + period, vdd), (t0 + period + t_edge, 0.0)]
            for p in data:
                if vec[p]:
                    src[p] += [(te + t_in, 0.0), (te + t_in + t_edge, vdd),
                               (t0 + period, vdd), (t0 + period + t_edge, 0.0)]
            samples.append((k, "precharge", t0 + 0.9 * period / 2))
            samples.append((k, "evaluate", te + 0.9 * period / 2))
        else:
            for p in data:
                prev = vectors[k - 1][p] if k else 0
                if vec[p] != prev:
                    src[p] += [(t0, prev * vdd), (t0 + t_edge, vec[p] * vdd)]
            samples.append((k, "static", t0 + 0.9 * period))

    L = [f"* SHAPT pre-layout function check: {cell}, corner {corner.name}, from {cdl}",
         f".lib cornerMOSlv.lib {corner.lib}",
         f".temp {corner.temp:g}",
         f".option {options}",
         sub.rstrip(),
         f"Vdd vdd_node 0 DC {vdd:g}",
         "Vss vss_node 0 DC 0"]
    for p in ins:
        L.append(f"V_{p.lower()} {_node(p)} 0 {bench.pwl(src[p] + [(tstop + period, src[p][-1][1])])}")
    nodes = []
    for p in pins:
        if p.upper() == "VDD":
            nodes.append("vdd_node")
        elif p.upper() == "VSS":
            nodes.append("vss_node")
        else:
            nodes.append(_node(next(q for q in ins + outs if q.upper() == p.upper())))
    L.append(f"Xdut {' '.join(nodes)} {cell}")
    for o in outs:
        L.append(f"Cl_{o.lower()} {_node(o)} 0 {c_load:g}")
    vecs = " ".join(f"v({_node(o)})" for o in outs)
    L += [".control",
          "set wr_singlescale",
          "set wr_vecnames",
          "option numdgt=7",
          f"tran {t_edge / 5:g} {tstop:g} 0 {period / tmax_per_period:g}",
          f"wrdata func.dat {vecs}",
          "quit",
          ".endc",
          ".end", ""]
    return "\n".join(L), vectors, samples


def check(cell: str, corner: str = "tt", cdl: str | Path | None = None, *,
          period: float | None = None, t_edge: float = 50e-12, t_in: float = 100e-12,
          c_load: float = 0.8e-15, workdir: str | Path | None = None,
          vectors: list[int] | None = None) -> Result:
    """Simulate ``cell`` on every input combination (or on the ``vectors``
    indices, binary count of the data inputs); compare with shapt.model."""
    start = time.monotonic()
    cor = bench.corner(corner)
    if cell not in model.CELL_MODEL:
        raise SimError(f"unknown cell: {cell} (not in shapt.model.CELL_MODEL)")
    cdl = Path(cdl) if cdl is not None else default_cdl(cell)
    if not cdl.is_file():
        raise SimError(f"netlist not found for {cell}: {cdl}")
    if workdir is None:
        sub = cor.name
        if cdl.resolve() != default_cdl(cell).resolve():
            sub += "-" + hashlib.sha1(str(cdl.resolve()).encode()).hexdigest()[:8]
        workdir = bench.OUT_DIR / "func" / cell / sub
    workdir = Path(workdir)
    dat = workdir / "func.dat"
    for i, solver in enumerate(SOLVER_LADDER):
        deck, vecs, samples = build_deck(cell, cdl, cor, period or cor.cycle, t_edge, t_in, c_load,
                                         vectors, **solver)
        if dat.exists():
            dat.unlink()
        try:
            bench.run_ngspice(deck, workdir, "func.sp")
            used = solver["options"]
            break
        except bench.ConvergenceError:
            if i == len(SOLVER_LADDER) - 1:
                raise
    vectors = vecs
    names, cols = bench.read_wrdata(dat)
    t = cols[0]
    if t[-1] < samples[-1][2]:
        raise SimError(f"transient stopped early at {t[-1]:g} s: {workdir}")
    _fn, _ins, outs = model.CELL_MODEL[cell]
    # column order = vectors in the wrdata call
    col = {o: cols[1 + i] for i, o in enumerate(outs)}
    if len(names) != 1 + len(outs):
        raise SimError(f"{dat}: expected {1 + len(outs)} columns, got {len(names)}")
    half = cor.vdd / 2
    mism: list[Mismatch] = []
    margin = cor.vdd
    for k, phase, ts in samples:
        exp = model.evaluate(cell, vectors[k]) if phase != "precharge" else {o: 0 for o in outs}
        for o in outs:
            v = bench.sample(t, col[o], ts)
            got = int(v > half)
            margin = min(margin, abs(v - half))
            if got != exp[o]:
                mism.append(Mismatch(dict(vectors[k]), phase, o, exp[o], got, v, ts))
    return Result(ok=not mism, n_vectors=len(vectors), mismatches=mism,
                  seconds=time.monotonic() - start, cell=cell, corner=cor.name,
                  min_margin=margin, workdir=workdir, solver=used)


def _time(s: str) -> float:
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    s = s.strip().lower().removesuffix("s")
    if s and s[-1] in units:
        return float(s[:-1]) * units[s[-1]]
    return float(s)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shapt.sim.func", description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--corner", default="tt", help="tt (1.2 V, 27 C), ss (1.08 V, 125 C), ff, sf, fs")
    ap.add_argument("--cdl", default=None, help="netlist (default shapt/cells/CELL.cdl)")
    ap.add_argument("--period", default=None, help="cycle per vector (default: the corner's rated cycle)")
    ap.add_argument("-v", "--verbose", action="store_true", help="list every mismatch")
    a = ap.parse_args(argv)
    try:
        r = check(a.cell, a.corner, a.cdl, period=_time(a.period) if a.period else None)
    except (SimError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(r.summary())
    if a.verbose:
        for m in r.mismatches:
            print(f"  {m}")
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())
