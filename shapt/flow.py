"""Run the checks over the built cells and keep one JSON result per check.

    python3 -m shapt.flow drc|lvs [TOP ...]     (default: every frame and the array)

Results: out/results/<check>/<TOP>.json.  Kit DRC (run_drc.py --no_density, all
other rules on), kit KLayout LVS (deep), Magic extraction + netgen.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from . import cells, jobs

OUT = Path("out")


def tops(check: str = "drc") -> list[str]:
    frames = [f"{n}_frame" for n in cells.CELLS if n != "TAP"]
    from .tree import VARIANTS, NEXT
    extra = {"drc": ["array", "kit_abutment"], "lvs": ["array"]}.get(check, [])
    macros = [*VARIANTS, *NEXT] if check in ("drc", "lvs") else []
    return frames + extra + macros


def _gds(top):
    p = OUT / "gds" / f"{top}.gds"
    if not p.is_file():
        raise SystemExit(f"error: {p} missing: run `make gds` first")
    return p


def do_drc(top: str) -> dict:
    from .verify import drc
    r = drc.run(_gds(top), top, OUT / "drc" / top)
    return {"top": top, "errors": r.errors, "by_rule": dict(r.by_rule)}


# The DRC's KLayout runs: the kit abutment layout and the array alone (most of their time
# is the deck's work), the cell frames in one run and the macros in another
# (shapt.verify.drc.run_batch: the deck's start-up, most of a small frame's 15-20 s, once a
# batch; one run of all of them together was slower than these four side by side)
DRC_ALONE = ("kit_abutment", "array")


def drc_groups(names: list[str]) -> list[list[str]]:
    """The KLayout runs of a DRC over ``names``, longest first: each DRC_ALONE top alone,
    the frames in one batch, the macros in another."""
    alone = [[t] for t in DRC_ALONE if t in names]
    frames = [t for t in names if t not in DRC_ALONE and t.endswith("_frame")]
    others = [t for t in names if t not in DRC_ALONE and not t.endswith("_frame")]
    return alone[:1] + [g for g in (frames, others) if g] + alone[1:]


def do_drc_group(group: list[str]) -> list[dict]:
    if len(group) == 1:
        return [do_drc(group[0])]
    from .verify import drc
    tag = "frames" if group[0].endswith("_frame") else "macros"
    res = drc.run_batch([(_gds(t), t) for t in group], OUT / "drc" / f"batch_{tag}")
    return [{"top": t, "errors": res[t].errors, "by_rule": dict(res[t].by_rule)} for t in group]


def do_lvs(top: str) -> dict:
    from .verify import lvs, magic, netgen
    gds, cdl = _gds(top), OUT / "cdl" / f"{top}.cdl"
    if (OUT / "cdl" / f"{top}.lvs.cdl").is_file():     # a macro's flat schematic for LVS
        cdl = OUT / "cdl" / f"{top}.lvs.cdl"
    k = lvs.run(gds, cdl, top, OUT / "lvs" / top)
    res = {"top": top, "klayout": bool(k.match), "klayout_summary": k.summary if not k.match else ""}
    ext = magic.extract(gds, top, OUT / "magic" / top)
    n = netgen.run(Path(ext["lvs"]), cdl, top, OUT / "netgen" / top)
    res["netgen"] = bool(n.match)
    return res


def do_func(top: str) -> dict:
    """Pre-layout function check of the hand CDL at tt and ss (shapt.sim.func)."""
    from .sim import func
    cell = top.removesuffix("_frame")
    res = {"top": top}
    for corner in ("tt", "ss"):
        r = func.check(cell, corner)
        res[corner] = bool(r.ok)
        res[f"{corner}_vectors"] = r.n_vectors
        if not r.ok:
            res[f"{corner}_summary"] = r.summary()
    res["ok"] = res["tt"] and res["ss"]
    return res


CHECKS = {"drc": do_drc, "lvs": do_lvs, "func": do_func}


def cost(check: str, top: str) -> float:
    """A guess of a check's run time, to start the longest first (the results do not depend
    on the order): func, vectors x the hand CDL's size; lvs, the GDS's size."""
    if check == "func":
        from . import model
        cell = top.removesuffix("_frame")
        cdl = Path(__file__).parent / "cells" / f"{cell}.cdl"
        size = cdl.stat().st_size if cdl.is_file() else 0
        return (1 << len(model.data_inputs(cell))) * size if cell in model.CELL_MODEL else 0
    p = OUT / "gds" / f"{top}.gds"
    return p.stat().st_size if p.is_file() else 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("check", choices=CHECKS)
    ap.add_argument("tops", nargs="*")
    ap.add_argument("-j", type=int, default=2)
    a = ap.parse_args(argv)
    names = a.tops or tops(a.check)
    outdir = OUT / "results" / a.check
    outdir.mkdir(parents=True, exist_ok=True)
    for top in names:       # no stale verdicts
        (outdir / f"{top}.json").unlink(missing_ok=True)
    bad = 0
    if a.check == "drc":
        groups = drc_groups(names)
        got = {r["top"]: r for rs in jobs.pmap(do_drc_group, groups, a.j, processes=True) for r in rs}
        results = [got[t] for t in names]
    else:
        order = sorted(names, key=lambda t: -cost(a.check, t))
        got = dict(zip(order, jobs.pmap(CHECKS[a.check], order, a.j, processes=True)))
        results = [got[t] for t in names]
    for top, res in zip(names, results):
        (outdir / f"{top}.json").write_text(json.dumps(res, indent=1))
        ok = (res.get("errors", 0) == 0 and res.get("klayout", True) and res.get("netgen", True)
              and res.get("ok", True))
        bad += not ok
        print(f"{a.check} {top}: {'ok' if ok else 'FAIL'} {json.dumps({k: v for k, v in res.items() if k != 'top'})}")
    print(f"{a.check}: {len(names) - bad} clean, {bad} failing")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
