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
    for top, res in zip(names, jobs.pmap(CHECKS[a.check], names, a.j, processes=True)):
        (outdir / f"{top}.json").write_text(json.dumps(res, indent=1))
        ok = (res.get("errors", 0) == 0 and res.get("klayout", True) and res.get("netgen", True)
              and res.get("ok", True))
        bad += not ok
        print(f"{a.check} {top}: {'ok' if ok else 'FAIL'} {json.dumps({k: v for k, v in res.items() if k != 'top'})}")
    print(f"{a.check}: {len(names) - bad} clean, {bad} failing")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
