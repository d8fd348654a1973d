"""make compare: the SHAPT 32-bit adder beside the kit's, one report (the specification §6.5).

    python3 -m shapt.compare.run            # full: reports/compare.md
    python3 -m shapt.compare.run --ci       # reduced (CI): out/compare/compare_ci.md

Steps:
 1. views/verilog/SHAPT_ADD32_{MIX,DOM}.v regenerated into out/ and compared with the
    committed ones; both simulated in Icarus against a + b (shapt/compare/adder.py).
 2. the shared block (blocks/compare, shapt/compare/block.py): ORFS, kit DRC
    --no_density and kit LVS (deep) of the merged GDS.
 3. its export (OpenRCX SPEF); the SHAPT adder in ngspice, extracted cells and the
    block's wiring (shapt/compare/shapt_sim.py): the critical vector, zeros, ones and
    random vectors at tt and ss; leakage.  BK32_DOM (full only): the same cells with
    the MIX block's wire C lumped per net.
 4. the kit adder in the block (shapt/compare/blockkit.py): STA tt/ss with the routed
    parasitics, ngspice cross-check, energy, leakage.  The full report takes the kit's
    own blocks (TIGHT, RELAXED) from out/compare/kitadder.json (make kitadder).
 5. FO4 and FO4x at tt and ss (shapt/sim/fo4.py, the project's one yardstick); reports/compare.md.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from pathlib import Path

from .. import jobs, paper
from ..sim import fo4
from . import adder, block, blockkit, kitadder, shapt_sim

ROOT = adder.ROOT
OUT = ROOT / "out" / "compare"
REPORT = ROOT / "reports" / "compare.md"
# the kit's own blocks: the committed fixture of one `make kitadder` run (its README names the
# command); --kit-json takes a fresh out/compare/kitadder.json instead
KIT_JSON = ROOT / "tests" / "fixtures" / "kitadder" / "kitadder.json"
# Table III (Section 4) of *Design of high-speed low-power parallel-prefix adder trees in nanometer
# technologies*: its 45 nm 1 V CMOS process (Section 3.3), post-layout, 75 C, the 32-bit tree alone (carries)
PAPER = paper.tree32()
# The paper gives no FO4 of its 45 nm 1 V process: a band, not a figure of the paper
PAPER_FO4_PS = (15.0, 25.0)


class Plan:
    def __init__(self, ci: bool):
        self.ci = ci
        self.shapt_random = 2 if ci else 20
        self.shapt_corners = ["tt"] if ci else ["tt", "ss"]
        self.dom = not ci
        self.leak_vectors = 1 if ci else 2
        self.kit_vectors = 2 if ci else 20
        self.kit_corners = ("tt",) if ci else ("tt", "ss")
        self.kit_paths = 1 if ci else 4


def lvs_devices(cdl: Path, top: str | None = None) -> int:
    """M lines of a CDL (one per device finger group, as the kit CDL counts)."""
    return sum(1 for ln in cdl.read_text().splitlines() if ln[:1] in "Mm")


def shapt_counts(variant: str) -> dict:
    from .. import cells
    kit = kitadder.read_kit_cells()
    tname = adder.TREES[variant]
    macro_cdl = ROOT / "out" / "cdl" / f"{tname}.lvs.cdl"
    dev = {"macro": lvs_devices(macro_cdl)}
    n: dict[str, int] = {}
    for i in adder.describe(variant):
        n[i.cell] = n.get(i.cell, 0) + 1
    for c, k in n.items():
        if c == tname:
            continue
        per = kit[c].devices if c in kit else lvs_devices(cells.cdl_path(c))
        dev[c] = per * k
    # areas: the macro's outline, the row cells' LEF size, kit cells from the kit LEF
    lef = (ROOT / "views" / "lef" / "shapt_row.lef").read_text()
    klef = (kitadder.kit() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef").read_text()

    def size(cell):
        for text in (lef, klef):
            m = re.search(rf"^MACRO {cell}\s*\n.*?SIZE ([\d.]+) BY ([\d.]+)", text, re.S | re.M)
            if m:
                return float(m.group(1)) * float(m.group(2))
        raise RuntimeError(f"no LEF size for {cell}")
    mlef = (ROOT / "views" / "lef" / f"{tname}.lef").read_text()
    m = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", mlef)
    area = {"macro": float(m.group(1)) * float(m.group(2))}
    for c, k in n.items():
        if c == tname:
            continue
        area[c] = size(c) * k
    return {"instances": n, "transistors": dev, "transistors_total": sum(dev.values()),
            "area_um2": {k: round(v, 2) for k, v in area.items()}, "area_total_um2": round(sum(area.values()), 2),
            "macro_um": [float(m.group(1)), float(m.group(2))], "cells_total": sum(n.values())}


def tree_alone() -> dict:
    """The extracted trees alone at tt (out/results/trees.json, `make trees`): the worst
    carry on the critical vector and the energy per cycle, the figures the paper's Table III
    (Section 4) gives."""
    f = ROOT / "out" / "results" / "trees.json"
    if not f.is_file():
        return {}
    out = {}
    for x in json.loads(f.read_text())["runs"]:
        if x["kind"] == "post" and x["corner"] == "tt" and x["tree"] in adder.TREES.values():
            out[x["tree"]] = {"worst_ps": x["worst_ps"], "energy_fj": x["energy_fj"], "ok": x["ok"]}
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shapt.compare.run")
    ap.add_argument("--ci", action="store_true")
    ap.add_argument("--cores", type=int, default=2)
    ap.add_argument("--out", type=Path, default=None)
    ap.add_argument("--kit-json", type=Path, default=KIT_JSON, help="the kit's own blocks (`make kitadder`)")
    ap.add_argument("--measure-only", action="store_true",
                    help="the block, its checks and the ngspice runs into the JSON, no report")
    ap.add_argument("--report-only", action="store_true",
                    help="the report from the JSON of a --measure-only run, with the FO4 and the "
                         "tree-alone rows (out/results/trees.json) read now")
    a = ap.parse_args(argv)
    if a.report_only:
        return report_from(OUT / ("compare_ci.json" if a.ci else "compare.json"), a)
    plan = Plan(a.ci)
    t0 = time.monotonic()
    secs: dict[str, float] = {}
    res: dict = {"mode": "ci" if a.ci else "full", "cores": a.cores}
    try:
        # 1. Verilog
        t = time.monotonic()
        gen = OUT / "verilog"
        gen.mkdir(parents=True, exist_ok=True)
        adder.write_views(gen)
        res["verilog"] = {}
        for v in adder.TREES:
            f = f"{adder.top_name(v)}.v"
            same = (gen / f).read_text() == (adder.VIEWS / f).read_text()
            res["verilog"][v] = {"committed_equals_generated": same, **adder.sim(v)}
        secs["verilog"] = time.monotonic() - t
        # 2. block flow; then its DRC beside everything that reads the routed block
        #    (LVS, export, the ngspice runs), `cores` jobs at a time
        t = time.monotonic()
        dims = block.write_inputs("BK32_MIX")
        geo = block.geometry(dims["width"])
        res["block"] = {"tree": "BK32_MIX", "macro_um": [dims["width"], dims["height"]], "geometry": geo,
                        "cores": a.cores}
        res["block"]["flow_seconds"] = round(block.run_flow("BK32_MIX", geo, a.cores), 1)
        secs["block_flow"] = time.monotonic() - t

        def timed(key, fn, *args):
            t1 = time.monotonic()
            out = fn(*args)
            secs[key] = time.monotonic() - t1
            return out

        def prepare():
            """The block's LVS, the export and the SHAPT netlists (beside the block DRC)."""
            r = dict(timed("block_lvs", block.check_lvs), instances=block.instances())
            timed("export", shapt_sim.export_block)
            for v in variants:      # netlists first (shared extraction), then the runs in parallel
                shapt_sim.build(v, "spef" if v == "MIX" else "lumped")
            return r
        variants = ["MIX"] + (["DOM"] if plan.dom else [])
        for r in jobs.pmap(lambda f: f(), [lambda: timed("block_drc", block.check_drc), prepare], a.cores):
            res["block"].update(r)
        res["shapt"] = {v: {"counts": shapt_counts(v), "runs": {}, "leakage": {}} for v in variants}
        runs = {"kit": lambda: timed("kit_block", blockkit.measure, plan.kit_vectors, plan.kit_paths,
                                     plan.kit_corners, 3600, plan.leak_vectors)}
        for v in variants:
            w = "spef" if v == "MIX" else "lumped"
            for c in plan.shapt_corners:
                # reuse: waveforms of a finished run of the same deck on the same netlist
                # (a re-run after a failure elsewhere); a new block gives a new netlist
                runs[(v, c)] = (lambda v=v, c=c, w=w: timed(f"shapt_{v}_{c}", shapt_sim.run, v, c,
                                                            plan.shapt_random, w, None, 3600, False, True))
                runs[(v, c, "leak")] = (lambda v=v, c=c, w=w: shapt_sim.leakage(v, c, w, plan.leak_vectors,
                                                                                 20e-9, True))
        for k, r in zip(runs, jobs.pmap(lambda f: f(), runs.values(), a.cores)):
            if k == "kit":
                res["kit_block"] = r
            elif len(k) == 2:
                res["shapt"][k[0]]["runs"][k[1]] = r
            else:
                res["shapt"][k[0]]["leakage"][k[1]] = r
        (block.OUT / "result.json").write_text(json.dumps(res["block"], indent=1) + "\n")
        if not a.ci:
            if not a.kit_json.is_file():
                raise RuntimeError(f"{a.kit_json} missing: run `make kitadder` (the kit's own blocks) first")
            res["kitadder"] = json.loads(a.kit_json.read_text())
            res["kitadder_json"] = str(a.kit_json.resolve().relative_to(ROOT))
    except (RuntimeError, shapt_sim.SimError, fo4.SimError, kitadder.KitAdderError, block.BlockError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    res["seconds"] = {k: round(v, 1) for k, v in secs.items()}
    res["seconds"]["total"] = round(time.monotonic() - t0, 1)
    dest = OUT / ("compare_ci.json" if a.ci else "compare.json")
    dest.write_text(json.dumps(res, indent=1, default=str) + "\n")
    if a.measure_only:
        print(f"wrote {dest} ({res['seconds']['total']:.0f} s; the report: --report-only)")
        return 0
    return report_from(dest, a)


def report_from(src: Path, a) -> int:
    """The report of one run's measurements (src), with the FO4 (the project's yardstick)
    and the trees alone (`make trees`) read now: `make compare-ci` measures while the trees
    are simulated and reports after them."""
    from . import report
    if not src.is_file():
        print(f"error: {src} missing: run python3 -m shapt.compare.run --measure-only first", file=sys.stderr)
        return 2
    res = json.loads(src.read_text())
    t = time.monotonic()
    try:
        res["fo4"] = fo4.table(("tt", "ss"))
    except fo4.SimError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    secs = res["seconds"]
    total = secs.pop("total")
    secs["fo4"] = round(time.monotonic() - t, 1)
    secs["total"] = round(total + secs["fo4"], 1)
    res["trees"] = tree_alone()
    src.write_text(json.dumps(res, indent=1, default=str) + "\n")
    dest = a.out or (OUT / "compare_ci.md" if res["mode"] == "ci" else REPORT)
    dest.write_text(report.markdown(res))
    print(f"wrote {dest} ({res['seconds']['total']:.0f} s)")
    return 0 if report.ok(res) else 1


if __name__ == "__main__":
    sys.exit(main())
