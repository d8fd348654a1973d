"""reports/trees.md: the two trees before layout (schematic from the tree
description over the hand leaf CDLs) and after (the tiled macro of shapt/macro.py,
Magic C extraction), beside Table III and Figs. 9 and 10 (Section 4) of *Design of
high-speed low-power parallel-prefix adder trees in nanometer technologies*.

    python3 -m shapt.trees_report [reports/trees.md] [--random 20] [--mc N] [-j J]
    python3 -m shapt.trees_report reports/trees_mc.md --mc-only --mc 200

Also writes out/results/trees.json (pass/fail of every run, read by the tests).
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from . import paper, tree
from .jobs import pmap
from .sim import fo4, tree as tree_sim, tree_post

# the paper's Table III (Section 4; its 45 nm 1 V CMOS process, Section 3.3; post-layout, 75 C):
# label, mu, sigma, E_TT, E_FF, E_SS, area
PAPER = {n: (lab, *paper.tree32()[lab].values())
         for n, lab in (("BK32_DOM", "CONV_DOM"), ("BK32_MIX", "NEW_CD+CONV_CD"))}
RESULTS = Path("out/results/trees.json")


def worst(r) -> float:
    want = tree.carries(tree.describe(r.name))
    c = [r.arrival_ps[k] for k in want if k in r.arrival_ps]
    return max(c) if len(c) == len(want) else float("nan")


def noise(r) -> str:
    return f"{r.noise_v:.2f} {r.noise_at}" if r.noise_at else "0"


def lef_size(name: str) -> tuple[float, float]:
    """The macro's W x H from its committed LEF (tests/test_macro.py keeps it equal to
    the regenerated one)."""
    import re
    m = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", Path(f"views/lef/{name}.lef").read_text())
    return float(m.group(1)), float(m.group(2))


MACRO_JSON = Path("out/macro")


def macro_summary(name: str) -> dict:
    """out/macro/NAME.json, written with the macro by `make gds` (shapt.macro.summary)."""
    f = MACRO_JSON / f"{name}.json"
    if not f.is_file():
        raise SystemExit(f"error: {f} missing: run `make gds` first")
    return json.loads(f.read_text())


def carry_c_ff(pex: Path, name: str, nets: list[str]) -> dict[str, float]:
    """{carry: its extracted wire C [fF]}: every capacitor on the net in the Magic C netlist,
    to ground and coupling alike (shapt.parasitics.wire_split); the carries are ports, so
    Magic keeps their names."""
    from . import parasitics
    w = parasitics.wire_split(parasitics.pairs_by_name(pex, name, None))
    missing = [n for n in nets if n not in w]
    if missing:
        raise SystemExit(f"error: {pex}: no extracted net for {', '.join(missing)}")
    return {n: w[n][0] * 1e15 for n in nets}


def floorplan_section(names: list[str], pex: dict) -> list[str]:
    """Each macro's leaf positions with their drives, and each carry's trunk and C."""
    L = ["## Floorplan: the leaves on the bit pitch, and the carry nets", "",
         "Written with each macro by `make gds` (`out/macro/NAME.json`, `shapt.macro.summary`); the carry C from the "
         "extraction this report runs (Magic, C only: every capacitor on the net, to ground and coupling alike).", "",
         "| macro | W x H (um) | bit pitch (um) | operand ports a / b (um past i x pitch) | farthest point from a tie (um) |",
         "|---|---|---|---|---|"]
    sums = {n: macro_summary(n) for n in names}
    for n, s in sums.items():
        L.append(f"| {n} | {s['width_um']:.2f} x {s['height_um']:.2f} | {s['bit_pitch_um']:.2f} | "
                 f"{s['operand_offsets_um'][0]:.3f} / {s['operand_offsets_um'][1]:.3f} | {s['tie_reach']['um']:.2f} "
                 f"(row {s['tie_reach']['row']}) |")
    L += ["", "Each leaf position and its drive (x in bit pitches from the core's left edge; the clock buffers "
          "sit in the clock column left of the core):", "",
          "| macro | leaf | cell (drive) | x (pitches) | rows |", "|---|---|---|---|---|"]
    from . import cells
    for n, s in sums.items():
        for lf in s["leaves"]:
            drv = f"X{cells.drive(lf['cell'])}" if cells.base(lf["cell"]) in cells.LEAVES else "buffer"
            rows = f"{lf['row']}" if lf["rows"] == 1 else f"{lf['row']}..{lf['row'] + lf['rows'] - 1}"
            L.append(f"| {n} | {lf['inst']} | {lf['cell']} ({drv}) | {lf['pitch']:g} | {rows} |")
    L += ["", "Carry nets: the Metal5 trunk (0: one straight Metal4 line), the Metal4 branches and the "
          "extracted C:", "", "| macro | carry | leaf pins | trunk (um) | Metal4 (um) | C (fF) |", "|---|---|---|---|---|---|"]
    for n, s in sums.items():
        cs = carry_c_ff(pex[n], n, [c["net"] for c in s["carries"]])
        for c in s["carries"]:
            L.append(f"| {n} | {c['net']} | {c['pins']} | {c['trunk_um']:.1f} | {c['metal4_um']:.1f} | {cs[c['net']]:.1f} |")
    return L + [""]


def order(r) -> str:
    ks = sorted((k for k in r.arrival_ps if k.startswith("c")), key=r.arrival_ps.get)
    return ", ".join(f"{k} {r.arrival_ps[k]:.0f}" for k in ks)


def fo4_section(worst_ps: dict, corners=("tt", "ss")) -> list[str]:
    """The worst carry of every run at ``corners`` in FO4 and, extracted runs, FO4x
    (shapt/sim/fo4.py); ``worst_ps``: {(kind, tree, corner): ps}, kind 'pre' or 'post'."""
    tab = fo4.table(corners)
    L = ["## Worst carry in FO4", "", fo4.line(corners, tab) + " Schematic runs: FO4 only.", "",
         "| tree | netlist | corner | worst carry (ps) | FO4 | FO4x |", "|---|---|---|---|---|---|"]
    runs = sorted((k for k in worst_ps if k[2] in corners),
                  key=lambda k: (k[1], k[0] == "post", corners.index(k[2])))
    for kind, n, c in runs:
        w = worst_ps[(kind, n, c)]
        fx = f"{w / tab[c]['fo4x_ps']:.1f}" if kind == "post" else "-"
        L.append(f"| {n} | {'schematic' if kind == 'pre' else 'extracted'} | {c} | {w:.0f} | "
                 f"{w / tab[c]['fo4_ps']:.1f} | {fx} |")
    return L + [""]


def mc_section(names, n, jobs) -> tuple[list[str], dict]:
    L = [f"## Mismatch Monte Carlo of the extracted trees ({n} samples), beside the paper's Fig. 10 (Section 4)", "",
         f"`{tree_post.MC_LIB}`, {tree_post.MC_TEMP:g} C, 1.2 V, the paper's critical vector (Fig. 9, Section 4) after a "
         "precharge, 0.4 fF per carry; delay = clk 50 % at the macro pin to the last carry's 50 %.", "",
         "| tree | samples | failed | mu (ps) | sigma (ps) | mu+3sigma (ps) | sigma/mu | paper mu | paper sigma | paper mu+3sigma |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    res = {}
    for name in names:
        w, fails = tree_post.mc(name, n, jobs=jobs)
        mu, sd = tree_post.stats(w) if w else (float("nan"), float("nan"))
        p = PAPER[name]
        L.append(f"| {name} | {n} | {fails} | {mu:.0f} | {sd:.1f} | {mu + 3 * sd:.0f} | {sd / mu:.3f} | "
                 f"{p[1]} | {p[2]} | {p[1] + 3 * p[2]:.0f} |")
        res[name] = {"n": n, "fails": fails, "mu": mu, "sigma": sd}
    return L + [""], res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("dest", nargs="?", default="reports/trees.md")
    ap.add_argument("--random", type=int, default=20)
    ap.add_argument("--random-wide", type=int, default=4,
                    help="random vectors for the next-release trees (BK64, HC32)")
    ap.add_argument("--random-corners", type=int, default=None,
                    help="random vectors of the 32-bit trees at ss and ff (default: --random; -1: the reduced set)")
    ap.add_argument("--wide-corners", default="tt,ss",
                    help="corners of the 64-bit and Han-Carlson trees (CI: tt)")
    ap.add_argument("--mc", type=int, default=10)
    ap.add_argument("--mc-only", action="store_true")
    ap.add_argument("--no-pre", action="store_true", help="skip the pre-layout runs (CI: tests/test_trees.py runs them)")
    ap.add_argument("-j", type=int, default=2)
    a = ap.parse_args(argv)
    if a.random_corners is None:
        a.random_corners = a.random
    names = list(tree.VARIANTS)
    if a.mc_only:
        L, mc = mc_section(names, a.mc, a.j)
        Path(a.dest).parent.mkdir(parents=True, exist_ok=True)
        Path(a.dest).write_text("\n".join(["# Tree Monte Carlo", "", f"Written by `make mc-trees`. The paper: *{paper.title()}*.",
                                           ""] + L))
        print(f"wrote {a.dest}")
        return 0 if all(m["fails"] == 0 for m in mc.values()) else 1
    wide = list(tree.NEXT)
    pex = {n: tree_post.extract(n) for n in names + wide}
    wide_corners = a.wide_corners.split(",")
    jobs = [("post", n, c) for n in wide for c in wide_corners] + \
           [("post", n, c) for n in names for c in ("tt", "ss", "ff")] + \
           ([] if a.no_pre else [("pre", n, c) for n in names for c in ("tt", "ss")])

    def run(job):
        kind, n, c = job
        if kind == "pre":
            return tree_sim.run(n, c, a.random)
        return tree_post.check(n, c, a.random_wide if n in wide else a.random if c == "tt" else a.random_corners,
                               pex=pex[n])
    res = dict(zip(jobs, pmap(run, jobs, a.j)))
    areas = {n: lef_size(n) for n in names + wide}
    cyc = tree_post.BENCH_CYCLE
    L = ["# The carry trees: 32-bit radix-4 Brent-Kung, and the next release (64-bit, Han-Carlson)", "",
         f"Written by `{'make trees-full' if Path(a.dest) == Path('reports/trees.md') else 'make trees'}` "
         "(`make trees` is the reduced CI run; tests/test_regen.py holds its worst carries within 2 % of "
         "`make trees-full`'s, the committed report). Both trees come from one description (`shapt/tree.py`): the "
         "schematic netlist over the hand leaf CDLs, the Verilog model and the tiled macro "
         "(`shapt/macro.py`: leaves on the bit pitch, the LEV1 band and the upper band each on one clock spine "
         "driven by the CLKBUF_X4s its load needs, taps, Metal4/Metal5 routing; DRC and LVS in "
         "`reports/cells.md`'s flow, LEF in `views/lef/`).", "",
         "- **pre-layout**: the schematic (with its clock buffers) in ngspice, cycle 2x the leaves' rated cycle.",
         f"- **extracted**: the macro GDS through Magic (C, cthresh 0), the check's cycle (`tree_post.BENCH_CYCLE`: "
         f"evaluate at least {tree_post.BENCH_MARGIN:g}x the slowest carry) {cyc['tt'] * 1e9:g} ns at tt, "
         f"{cyc['ss'] * 1e9:g} ns at ss, {cyc['ff'] * 1e9:g} ns at ff, twice that for 64 bits (half precharge, half "
         "evaluate); KLU, Gear.", "",
         f"Corners: tt = mos_tt 1.2 V 27 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C; 0.4 fF on every "
         f"carry. Vectors per run: the critical vector of *{paper.title()}* (\"the paper\"; Section 4, Fig. 9: "
         f"a0 = b0 = 1, a_i = 0, b_i = 1), all zeros, "
         f"all ones, alternating, a carry killed in each group 1..7, and {a.random} random pairs"
         + ("" if a.random_corners == a.random else
            " at tt; at ss and ff " + (f"the same with {a.random_corners} random pairs" if a.random_corners >= 0
                                       else "the critical vector and all zeros only (reduced set, CI)"))
         + "; every carry "
         "at the end of evaluate (and low at the end of precharge) compared with the reference adder "
         "(`shapt/refadd.py`, plain integer addition). Energy per cycle: supply charge x VDD, mean over all "
         "vectors of the run, the macro's clock buffers included.", "",
         "Noise: the highest voltage, during evaluate, of a carry that must stay low (clock-edge coupling "
         "onto the carry trunks, charge sharing), with the carry and vector where it was seen.", "",
         "| tree | netlist | corner | vectors | carries = reference adder | worst carry (ps) | energy / cycle (fJ) | noise (V) |",
         "|---|---|---|---|---|---|---|---|"]
    for (kind, n, c), r in sorted(res.items(), key=lambda kv: (kv[0][1], kv[0][0] == "post", kv[0][2])):
        if n in wide:
            continue
        ok = "yes" if r.ok else "**NO** " + r.mismatches[0]
        L.append(f"| {n} | {'schematic' if kind == 'pre' else 'extracted'} | {c} | {r.n_vectors} | {ok} | "
                 f"{worst(r):.0f} | {r.energy_fj:.0f} | {noise(r)} |")
    L += [""] + fo4_section({k: worst(r) for k, r in res.items()})
    L += ["## Arrival of the carries on the critical vector (tt, ps from the clock pin), beside the paper's Fig. 9 "
          "(Section 4)", ""]
    for n in names:
        if ("pre", n, "tt") in res:
            L.append(f"- **{n}** schematic: {order(res[('pre', n, 'tt')])}")
        L.append(f"- **{n}** extracted: {order(res[('post', n, 'tt')])}")
    L += ["", "Paper, Fig. 9 (Section 4): the all-domino tree gives c4 .. c28 in order; the mixed tree gives "
          "c16 before c12 and c28 before c24.", "",
          "## Beside the paper's Table III (Section 4: its 45 nm 1 V CMOS process of Section 3.3, post-layout, 75 C)", "",
          "| tree | paper | paper mu (ps) | paper E TT / FF / SS (fJ) | paper area (um2) | ours: worst carry tt extracted (ps) "
          "| ours: E tt / ff / ss extracted (fJ) | ours: macro W x H (um) | ours: area (um2) |",
          "|---|---|---|---|---|---|---|---|---|"]
    for n in names:
        lab, mu, sd, ett, eff, ess, area = PAPER[n]
        e = [res[("post", n, c)].energy_fj for c in ("tt", "ff", "ss")]
        w, h = areas[n]
        L.append(f"| {n} | {lab} | {mu} | {ett} / {eff} / {ess} | {area} | {worst(res[('post', n, 'tt')]):.0f} | "
                 f"{e[0]:.0f} / {e[1]:.0f} / {e[2]:.0f} | {w:.2f} x {h:.2f} | {w * h:.0f} |")
    d, m = res[("post", "BK32_DOM", "tt")], res[("post", "BK32_MIX", "tt")]
    (wd, hd), (wm, hm) = areas["BK32_DOM"], areas["BK32_MIX"]
    pm, pd = PAPER["BK32_MIX"], PAPER["BK32_DOM"]     # label, mu, sigma, E_TT, E_FF, E_SS, area
    L += ["", f"Mixed / all-domino, extracted at tt: delay {worst(m) / worst(d):.2f}, energy "
          f"{m.energy_fj / d.energy_fj:.2f}, area {wm * hm / (wd * hd):.2f} (paper, Table III: {pm[1] / pd[1]:.2f}, "
          f"{pm[3] / pd[3]:.2f}, {pm[6] / pd[6]:.2f}).", ""]
    L += ["## Next release: 64-bit Brent-Kung and 32-bit Han-Carlson trees from the same leaves", "",
          "`BK64_DOM` / `BK64_MIX` (`shapt/tree.py` `_bk64`): 16 LEV1; LEV3 over groups 0..3 (c8, c12, c16); "
          "LEV2 over each upper 16-bit block (its group P/G); one LEV3 over the four blocks (G0 = c16: c32, c48, "
          "c64); one LEV3 per upper block for its inner carries from c16k (the paper's eq. 4, Section 2). "
          "No new leaf: the block-level carries are the paper's eqs. 3/4 one level up, which LEV3 already "
          "computes. Cycle 2x the 32-bit one.", "",
          "`HC32_DOM` / `HC32_MIX` (`shapt/tree.py` `_hc32`, radix-4 Han-Carlson, the paper's Fig. 1a (Section 2) as far as "
          "its text describes it): the odd group carries c8/c16/c24/c32 through a Kogge-Stone step over "
          "overlapping windows (LEV3 over groups 0..3, LEV2 over groups 2..5, then LEV3 from c8 over "
          "(groups 2..5, 6, 7)), the even ones one level later (c20 = LEV3's first output from c16). No new leaf: "
          "the radix-2 fix-up is LEV3's first output; that LEV3's two other outputs repeat c24/c28 and stay open "
          "(a 2-input grey leaf would save them). HC32 also gives the carry out c32.", "",
          "Same tiler, same checks (DRC/LVS in `reports/cells.md`); extracted with the paper's critical vector "
          "generalised to the width, " +
          (f"the fixed vectors and {a.random_wide} random pairs" if a.random_wide >= 0 else
           "the critical vector and all zeros only (reduced set, CI)") + ".", "",
          "| tree | corner | vectors | carries = reference adder | worst carry (ps) | energy / cycle (fJ) | noise (V) | W x H (um) | area (um2) |",
          "|---|---|---|---|---|---|---|---|---|"]
    for n in wide:
        w, h = areas[n]
        for c in wide_corners:
            r = res[("post", n, c)]
            ok = "yes" if r.ok else "**NO** " + r.mismatches[0]
            L.append(f"| {n} | {c} | {r.n_vectors} | {ok} | {worst(r):.0f} | {r.energy_fj:.0f} | {noise(r)} | "
                     f"{w:.2f} x {h:.2f} | {w * h:.0f} |")
    for n32 in names:
        w, h = areas[n32]
        r = res[("post", n32, "tt")]
        L.append(f"| {n32} (beside) | tt | {r.n_vectors} | {'yes' if r.ok else 'NO'} | {worst(r):.0f} | "
                 f"{r.energy_fj:.0f} | {noise(r)} | {w:.2f} x {h:.2f} | {w * h:.0f} |")
    L.append("")
    for n in wide:
        L.append(f"- **{n}** extracted arrival order (tt, ps): {order(res[('post', n, 'tt')])}")
    L.append("")
    L += floorplan_section(names + wide, pex)
    mc = {}
    if a.mc:
        sec, mc = mc_section(names, a.mc, a.j)
        L += sec
        L += ["`make mc-trees N=...` runs more samples into `reports/trees_mc.md`.", ""]
    Path(a.dest).parent.mkdir(parents=True, exist_ok=True)
    Path(a.dest).write_text("\n".join(L))
    RESULTS.parent.mkdir(parents=True, exist_ok=True)
    RESULTS.write_text(json.dumps({
        "runs": [{"kind": k, "tree": n, "corner": c, "ok": r.ok, "worst_ps": worst(r),
                  "arrival_ps": r.arrival_ps, "energy_fj": r.energy_fj, "noise_v": r.noise_v,
                  "noise_at": r.noise_at, "mismatches": r.mismatches[:5]}
                 for (k, n, c), r in res.items()],
        "mc": mc}, indent=1))
    print(f"wrote {a.dest}")
    bad = [k for k, r in res.items() if not r.ok]
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
