"""klayout-pex beside Magic on the frames: function check, net capacitance, delay.

    python3 -m shapt.sim.kpex_compare [CELL ...] [-j N] [--gds-dir out/gds]
                                      [--cdl-dir out/cdl] [--out reports/kpex.md]

Per cell (default: the leaves LEV1_DOM LEV1_CD LEV2_DOM LEV3_DOM LEV3_CD and
the small cells DOM_OR2 DOM_AND2 INV_X1), from ``out/gds/CELL_frame.gds`` and
its hand CDL ``out/cdl/CELL_frame.cdl`` (``make gds``):

  * kpex (shapt.verify.kpex: 2.5D engine, CC mode = every ground and coupling
    C, no R; its own kit LVS must match) -> out/kpex/CELL/; Magic
    (shapt.verify.magic, the flow's C-only 'pex' netlist, cthresh 0) ->
    out/kpex/CELL/magic/.
  * function: the kpex netlist, .subckt renamed to CELL, through
    shapt.sim.func.check (every vector, precharge/evaluate, 0.8 fF) at tt and
    ss: the same check shapt.sim.post runs on Magic's netlist.
  * capacitance: total C on each output and each dynamic node (a net a
    clk-gated PMOS precharges to VDD in the hand CDL) = the sum of every
    capacitor on the net (to VSS/substrate and coupling).  Both netlists are
    read net by net through their cross reference to the hand CDL (kpex: its
    LVS database; Magic: KLayout's netlist comparer).  Device junction
    capacitance is in the models (as/ad/ps/pd, the same in both) and not
    counted.
  * delay (domino cells): shapt.sim.timing.run_domino at tt, 0.8 fF, clk
    through Magic's CLKBUF at its rated load, each output on its designed
    critical vector (shapt.sim.timing.CRITICAL); Magic and kpex netlists of
    the cell in the same bench.  Static cells: shapt.sim.timing.run_static
    (rise and fall through an extracted INV_X1).

Writes the committed reports/kpex.md (``make kpex``); products under out/kpex/.
"""
from __future__ import annotations

import argparse
import hashlib
import subprocess
import os
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from shapt import model
from shapt.jobs import pmap
from shapt.sim import bench, func, keeper, timing
from shapt.sim.post import adapt
from shapt.sim.bench import SimError
from shapt.verify import VerifyError, kpex, magic

ROOT = bench.ROOT
OUT = ROOT / "out" / "kpex"
REPORT = ROOT / "reports" / "kpex.md"
LEAVES = ["LEV1_DOM", "LEV1_CD", "LEV2_DOM", "LEV3_DOM", "LEV3_CD"]
SMALL = ["DOM_OR2", "DOM_AND2", "INV_X1"]
LOAD = 0.8e-15
DELAY_CORNER = "tt"


# ------------------------------------------------------------------ netlists
def key_nets(cell: str, schematic: Path) -> tuple[list[str], list[str]]:
    """(outputs, dynamic nodes) of the hand frame CDL, in its spelling."""
    top = f"{cell}_frame"
    _fn, _ins, outs = model.CELL_MODEL[cell]
    spell = kpex.hand_nets(schematic, top)
    dyn: list[str] = []
    if model.is_clocked(cell):
        devs = keeper.devices(schematic.read_text(), top)
        dyn = sorted(keeper.base(n) for n in keeper.dynamic_nodes(devs))
    return [spell.get(o.upper(), o) for o in outs], dyn


# ------------------------------------------------------------------ per cell
@dataclass
class CellResult:
    cell: str
    func: dict = field(default_factory=dict)        # corner -> (ok, n_vectors, n_mismatch, margin)
    caps: dict = field(default_factory=dict)        # net -> (magic F, kpex F, kind)
    delay: dict = field(default_factory=dict)       # output -> (magic s, kpex s)
    t_kpex: float = 0.0
    t_magic: float = 0.0
    n_c: tuple = (0, 0)                             # capacitors (magic, kpex)
    pairs: list = field(default_factory=list)       # (a, b, magic F, kpex F): largest differences
    split: dict = field(default_factory=dict)       # 'gsd' / 'other' -> (magic F, kpex F)
    gds_sha: str = ""
    error: str | None = None


def _frame_files(cell: str, gds_dir: Path, cdl_dir: Path) -> tuple[Path, Path]:
    gds, cdl = gds_dir / f"{cell}_frame.gds", cdl_dir / f"{cell}_frame.cdl"
    for p in (gds, cdl):
        if not p.is_file():
            raise SimError(f"{p} missing: run `make gds` first")
    return gds, cdl


def extract_both(cell: str, gds_dir: Path, cdl_dir: Path, work: Path | None = None) -> dict:
    """{'kpex': kpex result, 'magic': magic result, 'cdl': hand CDL, 'magic_names': {...}}."""
    gds, cdl = _frame_files(cell, gds_dir, cdl_dir)
    top = f"{cell}_frame"
    work = Path(work) if work else OUT / cell
    # one copy read by both extractors and the checks (out/gds may be rebuilt meanwhile)
    src = work / "src"
    src.mkdir(parents=True, exist_ok=True)
    for p in (gds, cdl):
        shutil.copyfile(p, src / (p.name + ".tmp"))
        (src / (p.name + ".tmp")).replace(src / p.name)
    gds, cdl = src / gds.name, src / cdl.name
    sha = hashlib.sha1(gds.read_bytes()).hexdigest()[:10]
    try:
        k = kpex.extract(gds, cdl, top, work)
        m = magic.extract(gds, top, work / "magic")
        names = kpex.magic_names(m["lvs"], cdl, top, work / "magic")
    except VerifyError as e:
        raise SimError(str(e)) from None
    return {"kpex": k, "magic": m, "cdl": cdl, "magic_names": names, "sha": sha}


def _support(gds_dir: Path, work: Path) -> dict:
    """Magic netlists of INV_X1 and CLKBUF frames (the delay benches' driver and load)."""
    out = {}
    for c in ("INV_X1", "CLKBUF"):
        gds = gds_dir / f"{c}_frame.gds"
        if not gds.is_file():
            raise SimError(f"{gds} missing: run `make gds` first")
        try:
            out[c] = magic.extract(gds, f"{c}_frame", work / c)["pex"]
        except VerifyError as e:
            raise SimError(str(e)) from None
    return out


def delays(cell: str, netlist: Path, support: dict, work: Path,
           corner: str = DELAY_CORNER) -> dict[str, float]:
    """{output (edge): delay} of ``netlist`` (top CELL_frame)."""
    if cell in timing.STATIC:
        return _static_delays(cell, netlist, support["INV_X1"], work, corner)
    crit = timing.CRITICAL[cell]
    outs = list(crit)
    vecs = [crit[o] for o in outs]
    cor = bench.corner(corner)
    inv = support["INV_X1"]
    rated = timing.RATED_FANOUT * timing.pin_cap("INV_X1", "A", cor.name, inv,
                                                 workdir=work / "pincap-inv")
    c_clk = timing.pin_cap(cell, model.CLOCK, cor.name, netlist, workdir=work / "pincap-clk")
    r = timing.run_domino(cell, cor.name, LOAD, vecs, netlist=netlist,
                          buf_netlist=support["CLKBUF"], c_rest=max(0.0, rated - c_clk),
                          workdir=work / "dom")
    out = {}
    for k, o in enumerate(outs):
        d = r.delay[k][o]
        if d is None:
            raise SimError(f"{cell}: {o} did not rise on its critical vector ({netlist})")
        out[o] = d
    return out


def _static_delays(cell: str, netlist: Path, inv: Path, work: Path, corner: str) -> dict:
    """timing.run_static's bench and measurement with an explicit INV_X1 shaper."""
    cor = bench.corner(corner)
    period = 2e-9
    if cell == "INV_X1":
        # static_deck writes the DUT's .subckt text once for both when the DUT is
        # INV_X1 itself, but takes the shaper's pin order from inv: use the same file
        inv = netlist
    deck, vecs = timing.static_deck(cell, cor, LOAD, netlist, inv, period)
    _n, (t, vin, vout, _idd) = timing._run(deck, work, "st.sp", len(vecs))
    half, t0 = cor.vdd / 2, period
    in_fall = timing.crossings(t, vin, half, False, t0, t0 + period)
    in_rise = timing.crossings(t, vin, half, True, t0, t0 + period)
    o_rise = timing.crossings(t, vout, half, True, t0, t0 + period)
    o_fall = timing.crossings(t, vout, half, False, t0, t0 + period)
    if not (in_fall and in_rise and o_rise and o_fall):
        raise SimError(f"{cell} {corner}: output does not switch (workdir {work})")
    _fn, _ins, (out,) = model.CELL_MODEL[cell]
    if cell.startswith("INV"):
        return {f"{out} rise": o_rise[0] - in_fall[0], f"{out} fall": o_fall[0] - in_rise[0]}
    return {f"{out} rise": o_rise[0] - in_rise[0], f"{out} fall": o_fall[0] - in_fall[0]}


def run_cell(cell: str, gds_dir: Path, cdl_dir: Path, support: dict,
             corners=("tt", "ss"), do_delay: bool = True) -> CellResult:
    res = CellResult(cell)
    base = OUT / cell
    try:
        ex = extract_both(cell, gds_dir, cdl_dir, base)
        res.t_kpex, res.t_magic = ex["kpex"]["seconds"], ex["magic"]["seconds"]
        res.gds_sha = ex["sha"]
        kp = Path(ex["kpex"]["pex"])
        mp = Path(ex["magic"]["pex"])
        top = f"{cell}_frame"
        adapted = adapt(kp, cell, base / "func" / f"{cell}.cdl")
        for c in corners:
            r = func.check(cell, c, adapted, workdir=base / f"func-{c}")
            res.func[c] = (r.ok, r.n_vectors, len(r.mismatches), r.min_margin)
        kc = kpex.net_caps(kp, top)
        kpair = kpex.pair_caps(kp, top)
        mpair: dict[tuple[str, str], float] = {}
        for (a, b), v in kpex.pair_caps(mp, top).items():
            ha, hb = ex["magic_names"].get(a), ex["magic_names"].get(b)
            if ha is None or hb is None:
                raise SimError(f"{cell}: Magic net {a if ha is None else b} not in its cross reference")
            if ha != hb:
                key = tuple(sorted((ha, hb)))
                mpair[key] = mpair.get(key, 0.0) + v
        mc: dict[str, float] = {}
        for (a, b), v in mpair.items():
            for n in (a, b):
                mc[n] = mc.get(n, 0.0) + v
        diffs = sorted(set(mpair) | set(kpair),
                       key=lambda k: -abs(mpair.get(k, 0.0) - kpair.get(k, 0.0)))
        res.pairs = [(a, b, mpair.get((a, b), 0.0), kpair.get((a, b), 0.0)) for a, b in diffs[:4]]
        # gate net <-> source/drain net of the same transistor, against all the rest
        gsd = set()
        for d in keeper.devices(ex["cdl"].read_text(), top):
            for x in (d.d, d.s):
                if x != d.g:
                    gsd.add(tuple(sorted((d.g, x))))
        for key in set(mpair) | set(kpair):
            if set(key) == {"VDD", "VSS"}:
                continue
            kind = "gsd" if key in gsd else "other"
            m0, k0 = res.split.get(kind, (0.0, 0.0))
            res.split[kind] = (m0 + mpair.get(key, 0.0), k0 + kpair.get(key, 0.0))
        res.n_c = (_count_c(mp, top), _count_c(kp, top))
        outs, dyn = key_nets(cell, ex["cdl"])
        for kind, nets in (("out", outs), ("dyn", dyn)):
            for n in nets:
                res.caps[n] = (mc.get(n, 0.0), kc.get(n, 0.0), kind)
        if do_delay:
            dm = delays(cell, mp, support, base / "delay-magic")
            dk = delays(cell, kp, support, base / "delay-kpex")
            res.delay = {o: (dm[o], dk[o]) for o in dm}
    except (SimError, VerifyError, OSError, ValueError) as e:
        res.error = str(e)
    return res


def _count_c(netlist: Path, top: str) -> int:
    return sum(1 for ln in kpex.logical_lines(netlist.read_text())
               if ln.split() and ln.split()[0][0] in "Cc")


def _job(args):
    return run_cell(*args)


# ------------------------------------------------------------------ report
def _ff(x: float) -> str:
    return f"{x * 1e15:.2f}"


def _ps(x: float) -> str:
    return f"{x * 1e12:.1f}"


def write_report(results: list[CellResult], path: Path, seconds: float, ver: str, jobs: int):
    L = ["# klayout-pex beside Magic",
         "",
         f"Written by `python3 -m shapt.sim.kpex_compare` (`make kpex`, shapt/sim/kpex_compare.py; "
         f"method in its docstring) in {seconds:.0f} s with {jobs} parallel jobs. {ver}, "
         "2.5D engine, `--mode CC` (ground and coupling C, no R), one thread; Magic: the flow's "
         "C-only `pex` netlist (shapt.verify.magic, cthresh 0). Both from the same "
         "`out/gds/CELL_frame.gds`; kpex's own kit LVS against `out/cdl/CELL_frame.cdl` matched "
         "for every cell below (a mismatch is an error, not a row).",
         "",
         "Function: shapt.sim.func.check on the kpex netlist (every input vector, precharge and "
         "evaluate, 0.8 fF), tt (1.2 V, 27 C, 2 ns) and ss (1.08 V, 125 C, 4 ns). "
         "C: total capacitance (every capacitor on the net, ground and coupling) summed over the "
         "outputs and the dynamic nodes; per net below. Delay at tt, 0.8 fF, clk 50 % at the "
         "pin -> output 50 % rising on the output's designed critical vector "
         "(shapt.sim.timing.CRITICAL), clk through Magic's CLKBUF at its rated load; the "
         "slowest output (by Magic) in this table, every output below. ratio = kpex / Magic.",
         "",
         "| cell | kpex function tt | kpex function ss | key nets | C Magic [fF] | C kpex [fF] | "
         "C ratio | delay of | delay Magic [ps] | delay kpex [ps] | delay ratio | kpex [s] | Magic [s] |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        if r.error:
            L.append(f"| {r.cell} | ERROR: {r.error} |" + " |" * 11)
            continue

        def fc(c):
            if c not in r.func:
                return "-"
            ok, n, nm, mg = r.func[c]
            return f"pass ({n} vectors)" if ok else f"FAIL ({nm} mismatches)"
        cm = sum(v[0] for v in r.caps.values())
        ck = sum(v[1] for v in r.caps.values())
        if r.delay:
            o = max(r.delay, key=lambda k: r.delay[k][0])
            dm, dk = r.delay[o]
            dcols = f"{o} | {_ps(dm)} | {_ps(dk)} | {dk / dm:.3f}"
        else:
            dcols = "- | - | - | -"
        L.append(f"| {r.cell} | {fc('tt')} | {fc('ss')} | {len(r.caps)} | {_ff(cm)} | {_ff(ck)} | "
                 f"{ck / cm:.3f} | {dcols} | {r.t_kpex:.1f} | {r.t_magic:.1f} |")
    ok = [r for r in results if not r.error]
    if ok:
        cr = [sum(v[1] for v in r.caps.values()) / sum(v[0] for v in r.caps.values()) for r in ok]
        dr = [k / m for r in ok for m, k in r.delay.values()]
        dtxt = f"delay: {min(dr):.2f} to {max(dr):.2f} (every output below)" if dr else "delay: not run"
        L += ["", f"kpex / Magic, key-net capacitance: {min(cr):.2f} to {max(cr):.2f}; {dtxt}."
              " Split by net pair (all capacitors of the cell except VDD-VSS): a transistor's "
              "gate net with its own source/drain net (gate-S/D) against every other pair:", "",
              "| cell | gate-S/D Magic [fF] | gate-S/D kpex [fF] | ratio | other Magic [fF] | "
              "other kpex [fF] | ratio |", "|---|---|---|---|---|---|---|"]
        for r in ok:
            gm, gk = r.split.get("gsd", (0.0, 0.0))
            om, ok_ = r.split.get("other", (0.0, 0.0))
            L.append(f"| {r.cell} | {_ff(gm)} | {_ff(gk)} | {gk / gm if gm else 0:.3f} | "
                     f"{_ff(om)} | {_ff(ok_)} | {ok_ / om if om else 0:.3f} |")
    rev = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                         text=True).stdout.strip() or "unknown"
    L += ["", f"Source: git {rev}. Frame GDS (sha1): "
          + ", ".join(f"{r.cell} {r.gds_sha}" for r in ok) + "."]
    L += ["", "## Total capacitance per net", "",
          "out = output pin (plus its 0.8 fF load in the benches, not counted here); "
          "dyn = dynamic node (hand CDL name).", "",
          "| cell | net | kind | Magic [fF] | kpex [fF] | ratio |", "|---|---|---|---|---|---|"]
    for r in results:
        if r.error:
            continue
        for n, (m, k, kind) in r.caps.items():
            rat = f"{k / m:.3f}" if m > 0 else "-"
            L.append(f"| {r.cell} | {n} | {kind} | {_ff(m)} | {_ff(k)} | {rat} |")
    L += ["", "## Delay per output (tt, 0.8 fF)", "",
          "| cell | output | Magic [ps] | kpex [ps] | ratio |", "|---|---|---|---|---|"]
    for r in results:
        for o, (m, k) in r.delay.items():
            L.append(f"| {r.cell} | {o} | {_ps(m)} | {_ps(k)} | {k / m:.3f} |")
    L += ["", "## Where the two differ", "",
          "The four net pairs of each cell with the largest |Magic - kpex| capacitance "
          "(coupling, or to VDD/VSS = ground).", "",
          "| cell | net pair | Magic [fF] | kpex [fF] | kpex - Magic [fF] |", "|---|---|---|---|---|"]
    for r in results:
        for a, b, m, k in r.pairs:
            L.append(f"| {r.cell} | {a} - {b} | {_ff(m)} | {_ff(k)} | {_ff(k - m)} |")
    L += ["", "## Capacitor count", "", "| cell | Magic | kpex |", "|---|---|---|"]
    for r in results:
        if not r.error:
            L.append(f"| {r.cell} | {r.n_c[0]} | {r.n_c[1]} |")
    L.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text("\n".join(L))
    tmp.replace(path)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shapt.sim.kpex_compare",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("-j", type=int, default=int(os.environ.get("J", "2")))
    ap.add_argument("--gds-dir", default=str(ROOT / "out" / "gds"))
    ap.add_argument("--cdl-dir", default=str(ROOT / "out" / "cdl"))
    ap.add_argument("--out", default=str(REPORT))
    ap.add_argument("--no-delay", action="store_true")
    a = ap.parse_args(argv)
    why = kpex.unavailable()
    if why:
        print(f"error: {why}", file=sys.stderr)
        return 2
    cells = a.cells or LEAVES + SMALL
    for c in cells:
        if c not in model.CELL_MODEL:
            print(f"error: unknown cell {c}", file=sys.stderr)
            return 2
    t0 = time.monotonic()
    gds_dir, cdl_dir = Path(a.gds_dir), Path(a.cdl_dir)
    try:
        support = _support(gds_dir, OUT / "support") if not a.no_delay else {}
    except SimError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    jobs = [(c, gds_dir, cdl_dir, support, ("tt", "ss"), not a.no_delay) for c in cells]
    results = pmap(_job, jobs, a.j, processes=True)
    dt = time.monotonic() - t0
    write_report(results, Path(a.out), dt, kpex.version(), a.j)
    bad = 0
    for r in results:
        if r.error:
            print(f"{r.cell}: ERROR {r.error}")
            bad += 1
            continue
        fails = [c for c, v in r.func.items() if not v[0]]
        bad += bool(fails)
        print(f"{r.cell}: function {'FAIL ' + ','.join(fails) if fails else 'pass'}; "
              f"kpex {r.t_kpex:.1f} s")
    print(f"wrote {a.out} ({dt:.0f} s)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
