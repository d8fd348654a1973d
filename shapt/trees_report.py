"""reports/trees.md: the two trees before layout (schematic from the tree
description over the hand leaf CDLs), beside the paper's Table III / Fig. 9.

    python3 -m shapt.trees_report [reports/trees.md] [--random 20]
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import tree
from .sim import tree as tree_sim

PAPER = {"BK32_DOM": ("CONV_DOM", 228.14, 249.4, 286), "BK32_MIX": ("NEW_CD+CONV_CD", 162.01, 144.3, 139)}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("dest", nargs="?", default="reports/trees.md")
    ap.add_argument("--random", type=int, default=20)
    a = ap.parse_args(argv)
    res = {(n, c): tree_sim.run(n, c, a.random) for n in tree.VARIANTS for c in ("tt", "ss")}
    L = ["# The 32-bit radix-4 Brent-Kung trees", "",
         "Written by `make trees`. **Pre-layout**: the schematic netlist written from "
         "`shapt/tree.py` over the hand leaf CDLs, in ngspice (mos_tt 1.2 V 27 C; mos_ss 1.08 V 125 C), "
         "0.4 fF on every carry. The tiled, extracted trees are the next step (issue 5); this "
         "report will gain their columns.", "",
         f"Vectors per run: the paper's critical vector (a0 = b0 = 1, a_i = 0, b_i = 1), all zeros, "
         f"all ones, alternating, a carry killed in each group 1..7, and {a.random} random pairs; "
         "every carry compared with the reference adder (`shapt/refadd.py`, plain integer addition).", "",
         "| tree | corner | vectors | carries = reference adder | worst carry (ps) | energy / cycle (fJ) |",
         "|---|---|---|---|---|---|"]
    for (n, c), r in res.items():
        worst = max(v for k, v in r.arrival_ps.items() if k.startswith("c"))
        L.append(f"| {n} | {c} | {r.n_vectors} | {'yes' if r.ok else '**NO** ' + r.mismatches[0]} | "
                 f"{worst:.0f} | {r.energy_fj:.0f} |")
    L += ["", "Energy per cycle is the supply charge times VDD over all vectors of the run, "
          "clock input driven ideally (the clock buffers come with the tiled tree).", "",
          "## Arrival of the carries on the critical vector (tt), beside the paper's Fig. 9", ""]
    for n in tree.VARIANTS:
        r = res[(n, "tt")]
        order = sorted((k for k in r.arrival_ps if k.startswith("c")), key=r.arrival_ps.get)
        L.append(f"- **{n}**: " + ", ".join(f"{k} {r.arrival_ps[k]:.0f} ps" for k in order))
    L += ["", "Paper, Fig. 9: the all-domino tree gives c4 .. c28 in order; the mixed tree gives "
          "c16 before c12 and c28 before c24.", "",
          "## Beside the paper's Table III (ST 45 nm, 1 V, post-layout, 75 C)", "",
          "| tree | paper | paper mu (ps) | paper energy TT (fJ) | paper area (um2) | ours worst carry tt (ps) | ours energy tt (fJ) |",
          "|---|---|---|---|---|---|---|"]
    for n, (lab, mu, e, area) in PAPER.items():
        r = res[(n, "tt")]
        worst = max(v for k, v in r.arrival_ps.items() if k.startswith("c"))
        L.append(f"| {n} | {lab} | {mu} | {e} | {area} | {worst:.0f} | {r.energy_fj:.0f} |")
    d, m = res[("BK32_DOM", "tt")], res[("BK32_MIX", "tt")]
    wd = max(v for k, v in d.arrival_ps.items() if k.startswith("c"))
    wm = max(v for k, v in m.arrival_ps.items() if k.startswith("c"))
    L += ["", f"Mixed / all-domino at tt: delay {wm / wd:.2f}, energy {m.energy_fj / d.energy_fj:.2f} "
          f"(paper: {162.01 / 228.14:.2f} and {144.3 / 249.4:.2f}).", ""]
    Path(a.dest).write_text("\n".join(L))
    print(f"wrote {a.dest}")
    bad = [k for k, r in res.items() if not r.ok]
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
