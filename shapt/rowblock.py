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
import re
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


def write_inputs(out: Path = OUT) -> None:
    """Into ``out``: shapt_row.gds (every row cell), shapt_row.cdl (their hand CDLs) and
    masters.cdl (the kit's cell CDL, then ours: the masters of write_cdl and the LVS)."""
    import gdstk
    from . import cells
    out.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library("shapt_row", unit=1e-6, precision=1e-9)
    texts = []
    # `make gds` (a prerequisite of `make rowblock`) wrote out/gds/CELL.gds: take
    # those when they are newer than every generator source (CSEL4's router
    # takes about a minute), else build the cells here
    src = ROOT / "shapt"
    gen = [*(src / "cells").glob("*.py"), *(src / f"{m}.py" for m in ("stack", "prims", "rules", "template", "pdk"))]
    newest = max(f.stat().st_mtime for f in gen if f.is_file())
    for n in cells.ROW_CELLS:
        g = ROOT / "out" / "gds" / f"{n}.gds"
        if g.is_file() and g.stat().st_mtime > newest:
            cell = next(c for c in gdstk.read_gds(str(g)).cells if c.name == n)
        else:
            cell = cells.get(n).cell
        lib.add(cell)
        texts.append(cells.cdl_path(n).read_text())
    tmp = out / "shapt_row.gds.tmp"
    lib.write_gds(tmp)
    tmp.replace(out / "shapt_row.gds")
    _write(out / "shapt_row.cdl", "\n".join(texts))
    # the CDL masters for write_cdl and the LVS: the kit's cells and ours
    _write(out / "masters.cdl", kit_cdl().read_text() + "\n" + "\n".join(texts))


def _write(path: Path, text: str) -> None:
    """Write text to path through a temporary file (never left half written)."""
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)


LIB_DIR = ROOT / "views" / "lib"


def make_args(jobs: int) -> list[str]:
    return ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={BLOCK / 'config.mk'}",
            f"SHAPT_ROOT={ROOT}", f"WORK_HOME={OUT}", f"NUM_CORES={jobs}",
            f"CDL_FILE={OUT / 'masters.cdl'}", f"ROW_LIB_DIR={LIB_DIR}"]


def run_flow(jobs: int) -> float:
    from .verify import orfs_env
    env = orfs_env()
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
    ref.write_text(lvs_reference((RESULTS / "6_final.cdl").read_text()) + "\n" + kit_cdl().read_text())
    v = lvs.run(gds, ref, "rowblock", OUT / "lvs")
    return {"drc_errors": d.errors, "drc_by_rule": d.by_rule, "drc_seconds": round(d.seconds, 1),
            "lvs_match": bool(v.match), "lvs_seconds": round(v.seconds, 1),
            "lvs_summary": "" if v.match else v.summary[:2000]}


def _cdl_lines(text: str) -> list[str]:
    """CDL lines with '+' continuations joined, comments dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.lstrip().startswith("*"):
            out.append(raw.strip())
    return out


def row_subckts() -> dict:
    """{cell: (pins, device lines)} of every row cell's hand CDL."""
    from . import cells
    subs = {}
    for n in cells.ROW_CELLS:
        pins, devs, cur = None, [], None
        for ln in _cdl_lines(cells.cdl_path(n).read_text()):
            t = ln.split()
            if t[0].upper() == ".SUBCKT" and t[1] == n:
                pins, cur = t[2:], n
            elif t[0].upper() == ".ENDS":
                cur = None
            elif cur and t[0][0] in "Mm":
                devs.append(t)
            elif cur:
                raise ValueError(f"{n}.cdl: unexpected line {ln!r}")
        subs[n] = (pins, devs)
    return subs


def lvs_reference(top_cdl: str) -> str:
    """The block's schematic for the kit LVS: OpenROAD's CDL with every row-cell
    instance expanded into its hand-CDL devices (internal nets named
    instance/net).  Our row cells are tapless: their NWell and substrate are tied
    by the TAP cells of the row, so in the layout their bulk is not the cell's own
    VDD/VSS pin and a row cell cannot be compared as a subcircuit of its own; with
    no subcircuit of that name in the schematic the kit LVS flattens the layout
    cell too and compares every device of it in place.  The kit cells stay
    subcircuits (the kit's CDL)."""
    subs = row_subckts()
    out = []
    for ln in _cdl_lines(top_cdl):
        t = ln.split()
        if t[0][0] in "Xx" and t[-1] in subs:
            pins, devs = subs[t[-1]]
            conn = t[1:-1]
            if len(conn) != len(pins):
                raise ValueError(f"{t[0]}: {len(conn)} nets for {len(pins)} pins of {t[-1]}")
            inst = re.sub(r"[^A-Za-z0-9_]", "_", t[0][1:].replace("\\", ""))
            amap = dict(zip(pins, conn))
            for d in devs:
                nets = [amap.get(x, f"{inst}/{x}") for x in d[1:5]]
                out.append(" ".join([f"{d[0]}_{inst}"] + nets + d[5:]))
        else:
            out.append(ln)
    return "\n".join(out) + "\n"


def flow_facts() -> dict:
    """Die size, instance count, detailed-route violations and pin-access time of the run."""
    out: dict = {}
    d = RESULTS / "6_final.def"
    if d.is_file():
        t = d.read_text()
        m = re.search(r"^UNITS DISTANCE MICRONS (\d+)", t, re.M)
        u = int(m.group(1)) if m else 1000
        m = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", t, re.M)
        if m:
            x0, y0, x1, y1 = (int(v) for v in m.groups())
            out["die_um"] = [(x1 - x0) / u, (y1 - y0) / u]
        comps = re.findall(r"^\s*-\s+\S+\s+(\S+)", t[t.find("COMPONENTS"):t.find("END COMPONENTS")], re.M)
        out["std_cells"] = sum(1 for c in comps if c not in ("TAP",) and not c.startswith("sg13g2_fill"))
    m = re.search(r"^export CORE_UTILIZATION\s*=\s*(\S+)", (BLOCK / "config.mk").read_text(), re.M)
    if m:
        out["core_utilization"] = float(m.group(1))
    logs = OUT / "logs" / "ihp-sg13g2" / "rowblock" / "base"
    route = logs / "5_2_route.log"
    if route.is_file():
        v = re.findall(r"Number of violations = (\d+)", route.read_text())
        out["drt_violations"] = int(v[-1]) if v else None
    grt = logs / "5_1_grt.log"
    if grt.is_file():
        m = re.search(r"Complete pin access\.\s*\n.*?elapsed time = (\d+):(\d+):(\d+)", grt.read_text())
        if m:
            h, mi, se = (int(x) for x in m.groups())
            out["pin_access_seconds"] = h * 3600 + mi * 60 + se
    return out


def cell_counts() -> dict:
    """Instances of each row cell in the routed block (6_final.def: TAP is a filler
    and does not appear in the Verilog)."""
    from . import cells
    d = RESULTS / "6_final.def"
    text = d.read_text() if d.is_file() else ""
    counts = {}
    for n in cells.ROW_CELLS:
        counts[n] = len(re.findall(rf"^\s*-\s+\S+\s+{n}\b", text, re.M))
    return counts


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shapt.rowblock")
    ap.add_argument("--stage", default="all", choices=["all", "flow", "check"])
    ap.add_argument("-j", type=int, default=2)
    ap.add_argument("--libdir", default=None, help="Liberty folder (default views/lib)")
    a = ap.parse_args(argv)
    global LIB_DIR
    if a.libdir:
        LIB_DIR = Path(a.libdir).resolve()
    res = {}
    t_start = time.monotonic()
    if a.stage in ("all", "flow"):
        t0 = time.monotonic()
        write_inputs()
        res["inputs_seconds"] = round(time.monotonic() - t0, 1)
        res["flow_seconds"] = round(run_flow(a.j), 1)
    if a.stage in ("all", "flow"):
        res.update(flow_facts())
    if a.stage in ("all", "check"):
        # the kit's run_drc.py starts a thread per CPU: keep it (and the LVS) on -j CPUs
        if hasattr(os, "sched_setaffinity"):
            cpus = sorted(os.sched_getaffinity(0))
            os.sched_setaffinity(0, cpus[:max(1, a.j)])
        t0 = time.monotonic()
        res.update(run_checks())
        res["check_seconds"] = round(time.monotonic() - t0, 1)
        res["instances"] = cell_counts()
    if a.stage == "all":
        res["total_seconds"] = round(time.monotonic() - t_start, 1)
        res["jobs"] = a.j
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
