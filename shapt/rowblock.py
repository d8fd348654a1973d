"""make rowblock: the OpenROAD-flow-scripts block on the row cells, then the kit's
full DRC and LVS on its merged GDS.

    python3 -m shapt.rowblock [--stage all|flow|check] [-j N]

1. out/rowblock/shapt_row.gds (every row cell, from the generators) and
   out/rowblock/shapt_row.cdl (their hand CDLs), which blocks/rowblock/config.mk
   names (ADDITIONAL_GDS; CDL_FILE with the kit's for write_cdl / LVS).
2. ORFS (platform ihp-sg13g2) in $FLOW_HOME with WORK_HOME=out/rowblock:
   synthesis to 6_final.gds, then 6_final.cdl.
3. Kit run_drc.py --no_density (all other rules) on 6_final.gds; kit run_lvs.py
   --run_mode=deep against 6_final.cdl + the cell CDLs.
Result: out/rowblock/result.json.
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "out" / "rowblock"
BLOCK = ROOT / "blocks" / "rowblock"
RESULTS = OUT / "results" / "ihp-sg13g2" / "rowblock" / "base"


def flow_home() -> Path:
    p = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (p / "Makefile").is_file():
        raise SystemExit(f"error: OpenROAD-flow-scripts not found at {p} (set FLOW_HOME)")
    return p


def kit_cdl() -> Path:
    return flow_home() / "platforms" / "ihp-sg13g2" / "cdl" / "sg13g2_stdcell.cdl"


def write_inputs():
    import gdstk
    from . import cells
    OUT.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library("shapt_row", unit=1e-6, precision=1e-9)
    texts = []
    for n in cells.ROW_CELLS:
        lib.add(cells.get(n).cell)
        texts.append(cells.cdl_path(n).read_text())
    tmp = OUT / "shapt_row.gds.tmp"
    lib.write_gds(tmp)
    tmp.replace(OUT / "shapt_row.gds")
    (OUT / "shapt_row.cdl").write_text("\n".join(texts))
    # the CDL masters for write_cdl and the LVS: the kit's cells and ours
    (OUT / "masters.cdl").write_text(kit_cdl().read_text() + "\n" + "\n".join(texts))


LIB_DIR = ROOT / "views" / "lib"


def make_args(jobs: int) -> list[str]:
    return ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={BLOCK / 'config.mk'}",
            f"SHAPT_ROOT={ROOT}", f"WORK_HOME={OUT}", f"NUM_CORES={jobs}",
            f"CDL_FILE={OUT / 'masters.cdl'}", f"ROW_LIB_DIR={LIB_DIR}"]


def run_flow(jobs: int) -> float:
    env = dict(os.environ, TMPDIR="/tmp")
    t0 = time.monotonic()
    log = OUT / "flow.log"
    with open(log, "w") as fh:
        for target in ([], [str(RESULTS / "6_final.cdl")]):
            p = subprocess.run(make_args(jobs) + target, stdout=fh, stderr=subprocess.STDOUT, env=env)
            if p.returncode != 0:
                raise SystemExit(f"error: ORFS failed (make {' '.join(target) or 'all'}), see {log}")
    return time.monotonic() - t0


def run_checks() -> dict:
    from .verify import drc, lvs
    gds = RESULTS / "6_final.gds"
    if not gds.is_file():
        raise SystemExit(f"error: {gds} missing: run the flow first")
    d = drc.run(gds, "rowblock", OUT / "drc")
    ref = OUT / "rowblock_lvs.cdl"
    ref.write_text((RESULTS / "6_final.cdl").read_text() + "\n" + (OUT / "masters.cdl").read_text())
    v = lvs.run(gds, ref, "rowblock", OUT / "lvs")
    return {"drc_errors": d.errors, "drc_by_rule": d.by_rule, "drc_seconds": round(d.seconds, 1),
            "lvs_match": bool(v.match), "lvs_seconds": round(v.seconds, 1),
            "lvs_summary": "" if v.match else v.summary[:2000]}


def cell_counts() -> dict:
    from . import cells
    v = RESULTS / "6_final.v"
    text = v.read_text() if v.is_file() else ""
    import re
    counts = {}
    for n in cells.ROW_CELLS:
        counts[n] = len(re.findall(rf"^\s*{n}\s+\S+\s*\(", text, re.M))
    return counts


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shapt.rowblock")
    ap.add_argument("--stage", default="all", choices=["all", "flow", "check"])
    ap.add_argument("-j", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--libdir", default=None, help="Liberty folder (default views/lib)")
    a = ap.parse_args(argv)
    global LIB_DIR
    if a.libdir:
        LIB_DIR = Path(a.libdir).resolve()
    res = {}
    if a.stage in ("all", "flow"):
        write_inputs()
        res["flow_seconds"] = round(run_flow(a.j), 1)
    if a.stage in ("all", "check"):
        res.update(run_checks())
        res["instances"] = cell_counts()
    prev = OUT / "result.json"
    old = json.loads(prev.read_text()) if prev.is_file() else {}
    old.update(res)
    prev.write_text(json.dumps(old, indent=1))
    print(json.dumps(res, indent=1))
    if a.stage in ("all", "check") and not (res["drc_errors"] == 0 and res["lvs_match"]):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
