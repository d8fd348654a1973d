"""make gds: every cell, its frame and the abutment array, into out/.

    python3 -m shapt.build [--out out] [-j J] [CELL ...]

With -j J the router's solves (shapt/stack.py, cached in out/cache/cpsat) run first in J
processes; the cells are then drawn from the cache one by one, as without -j.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import gdstk

from .pdk import PdkError


def write_gds(path: Path, top: gdstk.Cell):
    """Write top and everything under it; via a temporary name so no half file is left."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    tmp = path.with_suffix(".tmp")
    lib.write_gds(tmp)
    tmp.replace(path)


def write_text(path: Path, text: str):
    tmp = path.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def _solve(name: str) -> None:
    """Build one cell for its router solves only (they land in the solve cache)."""
    from . import cells
    cells.get(name)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default="out")
    ap.add_argument("-j", type=int, default=1, help="processes for the router's solves")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    out = Path(a.out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "cdl").mkdir(parents=True, exist_ok=True)
    try:
        from . import cells, tile      # the template reads the kit on import
        names = a.cells or list(cells.CELLS)
        # no stale product may stand in for one that fails to build now
        stale = [f"{n}{sfx}" for n in names for sfx in ("", "_frame")] + ([] if a.cells else ["array", "kit_abutment"])
        for stem in stale:
            for d, ext in (("gds", "gds"), ("cdl", "cdl")):
                (out / d / f"{stem}.{ext}").unlink(missing_ok=True)
        if a.j > 1:
            from .jobs import pmap
            pmap(_solve, sorted(names, key=lambda n: n != "CSEL4"), a.j, processes=True)
        builts = {n: cells.get(n) for n in set(names) | {"TAP"}}
        for n in names:
            b = builts[n]
            write_gds(out / "gds" / f"{n}.gds", b.cell)
            write_text(out / "cdl" / f"{n}.cdl", tile.cdl_text(n))
            if n == "TAP":
                continue
            top, cdl = tile.frame(b, builts["TAP"])
            write_gds(out / "gds" / f"{n}_frame.gds", top)
            write_text(out / "cdl" / f"{n}_frame.cdl", cdl)
        if not a.cells:
            top, cdl = tile.array(builts, [n for n in names if n != "TAP"])
            write_gds(out / "gds" / "array.gds", top)
            write_text(out / "cdl" / "array.cdl", cdl)
            write_gds(out / "gds" / "kit_abutment.gds",
                      tile.kit_abutment(builts, names))
    except PdkError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"wrote {len(names)} cells to {out}/gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
