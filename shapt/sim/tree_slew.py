"""The input slew a footless tree leaf sees inside the extracted BK32_MIX macro.

    python3 -m shapt.sim.tree_slew [--tree BK32_MIX] [--corner tt] [--out FILE]

``make tree-slew`` writes the committed tests/cases/tree_slew/BK32_MIX_tt.json, the source
of ``shapt.sim.timing.TREE_SLEW`` (tests/test_timing_slew.py holds the two equal).

How: out/gds/BK32_MIX.gds (``make gds``) with one Metal4 text label added on the branch
of every net that feeds a data input of a footless leaf (LEV2/LEV3: the LEV1 outputs
GP_g / GG_g, PP15, the carries c4 and c16), at the Via3 the macro generator put there
(shapt.macro.build), so that Magic names those nets; the geometry is the macro's.  Magic
C-only extraction (the tree bench's, shapt.sim.tree_post), so a net is one node: the
waveform at the driver is the waveform at every leaf pin on it.  The tree bench's
stimulus (shapt.sim.tree: operands in precharge with 50 ps edges, an ideal 50 ps clock
into the macro's own clock buffers, 0.4 fF on every output, the macro's rated cycle) on two
vectors: the critical vector of Fig. 9 (Section 4) of *Design of high-speed low-power
parallel-prefix adder trees in nanometer technologies* (every GP_g, c4, PP15, c16 rise) and
all ones (every GG_g rises).  The slew of a net is its 10-90 % rise time in evaluate (the first 90 %
crossing after the clock edge, back to the last 10 % crossing before it), the largest
over the vectors that raise it.  The leaf bench's slow driver takes the largest over
every net (``worst``).

Time step: at most T_EDGE / 5 (``bench.tran``, 10 ps).  Halving it (``--steps 10``, tt, on the
one-row macro of commit 79894e5) moved its worst net, c16, from 1323.5 to 1324.0 ps (0.04 %);
the fastest nets (GG_1 92.5 -> 91.4 ps, 1.2 %: nine steps on their rise) more.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from .. import cells, model, refadd, tree
from . import bench, tree as tree_sim, tree_post
from .bench import SimError

TREE = "BK32_MIX"
LO, HI = 0.1, 0.9                      # the slew's levels (fractions of VDD)
CASES = bench.ROOT / "tests" / "cases" / "tree_slew"
FOOTLESS_LEVELS = ("LEV2", "LEV3")     # the footless leaves' names start so
WORK = bench.OUT_DIR / "tree_slew"


def json_path(name: str = TREE, corner: str = "tt") -> Path:
    return CASES / f"{name}_{corner}.json"


def leaf_input_nets(t: tree.Tree) -> dict[str, list[str]]:
    """{net: ['inst.pin', ...]} of every data input of a footless leaf of tree t."""
    out: dict[str, list[str]] = {}
    for inst, cell, pins in t.insts:
        if not cells.base(cell).startswith(FOOTLESS_LEVELS):
            continue
        data = model.data_inputs(cells.base(cell))
        for pin, net in pins.items():
            if pin in data:
                out.setdefault(net, []).append(f"{inst}.{pin}")
    return out


def vectors(width: int) -> list[tuple[str, int, int]]:
    full = (1 << width) - 1
    return [("critical", *refadd.critical_vector(width)), ("ones", full, full)]


def labelled_gds(name: str, nets: set[str], work: Path) -> Path:
    """A copy of out/gds/NAME.gds with a Metal4 text label on each internal net of
    ``nets`` (at a Via3 of that net's branch, from shapt.macro.build)."""
    import gdstk
    from .. import macro
    from ..rules import L
    src = tree_post.GDS / f"{name}.gds"
    if not src.is_file():
        raise SimError(f"{src} missing: run `make gds` first")
    m = macro.build(name)
    lib = gdstk.read_gds(str(src))
    top = next((c for c in lib.top_level() if c.name == name), None)
    if top is None:
        raise SimError(f"{src}: no top cell {name}")
    lay, dt = L.Metal4_text
    done = set()
    for p in m.pins:
        if p.net in nets and p.net not in done and p.net not in m.ports:
            top.add(gdstk.Label(p.net, (p.x, p.y), layer=lay, texttype=dt))
            done.add(p.net)
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{name}.gds"
    lib.write_gds(str(out))
    return out


def deck(name: str, corner: str, pex: Path, probes: list[str],
         steps: float = bench.STEPS_PER_EDGE) -> tuple[str, float, list]:
    """(deck, cycle, vectors): the tree bench's stimulus, every probe net written out."""
    t = tree.describe(name)
    cor = bench.corner(corner)
    period = tree_post.cycle(name, corner)
    vecs = vectors(t.width)
    vdd, te = cor.vdd, tree_sim.T_EDGE
    src, tstop = tree_sim.stimulus(t, vecs, period, vdd, te)
    sub, pins = bench.load_cdl(pex, name)
    L = tree_sim.deck_head(t, name, f"{name} extracted, leaf input slews, corner {cor.name}", cor,
                           "method=gear num_threads=1", sub, pins, src, tstop, period)
    missing = [n for n in probes if n not in pins]
    if missing:
        raise SimError(f"{pex}: no port for net(s) {' '.join(missing)} (labels lost?)")
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
          bench.tran(te, tstop, steps), "wrdata slew.dat " + " ".join(f"v(n_{n})" for n in probes),
          "quit", ".endc", ".end", ""]
    return "\n".join(L), period, vecs


def rise_10_90(t: list[float], v: list[float], vdd: float, t0: float, t1: float) -> float | None:
    """10-90 % rise time of v in [t0, t1): from the last LO crossing before the first
    HI crossing; None if v does not reach HI there."""
    from .timing import crossings
    hi = crossings(t, v, HI * vdd, True, t0, t1)
    if not hi:
        return None
    lo = crossings(t, v, LO * vdd, True, t0, hi[0])
    if not lo:
        raise SimError(f"rises through {HI:g} VDD at {hi[0]:g} s without a {LO:g} VDD crossing after {t0:g} s")
    return hi[0] - lo[-1]


def measure(name: str = TREE, corner: str = "tt", work: Path | None = None,
            steps: float = bench.STEPS_PER_EDGE) -> dict:
    """The slews (see the module docstring); ``steps``: points per input edge (the maximum
    step T_EDGE / steps; the step test halves it)."""
    t = tree.describe(name)
    nets = leaf_input_nets(t)
    work = Path(work) if work else WORK / f"{name}-{corner}"
    gds = labelled_gds(name, set(nets), work)
    from ..verify import VerifyError, magic
    try:
        pex = Path(magic.extract(gds, name, work / "extract")["pex"])
    except VerifyError as e:
        raise SimError(str(e)) from None
    probes = sorted(nets)
    text, period, vecs = deck(name, corner, pex, probes, steps)
    bench.run_ngspice(text, work, "slew.sp", timeout=tree_sim.TIMEOUT)
    names, cols = bench.read_wrdata(work / "slew.dat")
    col = dict(zip(names, cols))
    tt = cols[0]
    vdd = bench.corner(corner).vdd
    res = {}
    for n in probes:
        best = None
        for k, (label, _a, _b) in enumerate(vecs):
            s = rise_10_90(tt, col[f"v(n_{n})"], vdd, k * period + period / 2, (k + 1) * period)
            if s is not None and (best is None or s > best[0]):
                best = (s, label)
        if best is None:
            raise SimError(f"{name} {corner}: net {n} never rises on {', '.join(v[0] for v in vecs)}")
        res[n] = {"slew_ps": round(best[0] * 1e12, 1), "vector": best[1], "pins": nets[n]}
    worst = max(res, key=lambda n: res[n]["slew_ps"])
    return {"tree": name, "corner": corner, "levels": [LO, HI],
            "command": f"python3 -m shapt.sim.tree_slew --tree {name} --corner {corner}",
            "method": "shapt/sim/tree_slew.py docstring: Magic C-only extraction of the macro,"
                      " tree bench stimulus, 10-90 % rise in evaluate, largest over the vectors",
            "vectors": [v[0] for v in vecs],
            "nets": res, "worst": {"net": worst, "slew_ps": res[worst]["slew_ps"]},
            "range_ps": [min(r["slew_ps"] for r in res.values()), res[worst]["slew_ps"]]}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shapt.sim.tree_slew", description=__doc__.splitlines()[0])
    ap.add_argument("--tree", default=TREE)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", type=Path, default=None, help="JSON (default tests/cases/tree_slew/TREE_CORNER.json)")
    ap.add_argument("--steps", type=float, default=bench.STEPS_PER_EDGE,
                    help="points per input edge (maximum step T_EDGE / steps)")
    a = ap.parse_args(argv)
    try:
        r = measure(a.tree, a.corner, WORK / f"{a.tree}-{a.corner}-steps{a.steps:g}", steps=a.steps)
    except SimError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    out = a.out or json_path(a.tree, a.corner)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(r, indent=1) + "\n")
    for n, x in sorted(r["nets"].items(), key=lambda kv: -kv[1]["slew_ps"]):
        print(f"{n:6s} {x['slew_ps']:7.1f} ps ({x['vector']})")
    print(f"wrote {out}: worst {r['worst']['net']} {r['worst']['slew_ps']} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
