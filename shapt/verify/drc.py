"""Kit KLayout DRC (run_drc.py, all rules except density)."""
from __future__ import annotations

import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import VerifyError, kit_dir, kit_python, tool_env


@dataclass
class DrcResult:
    errors: int
    by_rule: dict[str, int]
    log: Path
    ok: bool
    lyrdb: Path | None = None
    seconds: float = 0.0
    returncode: int = 0

    def summary(self, top: str = "") -> str:
        if self.ok:
            return f"DRC {top}: clean ({self.seconds:.1f} s)"
        rules = ", ".join(f"{k}:{v}" for k, v in sorted(self.by_rule.items()))
        return f"DRC {top}: {self.errors} violations [{rules}] ({self.seconds:.1f} s)"


def _category(text: str) -> str:
    # lyrdb categories are quoted ('NW.c'); sub-categories are dotted paths
    # of quoted names ('a'.'b').
    text = (text or "").strip()
    if text.startswith("'") and text.endswith("'"):
        text = text[1:-1].replace("'.'", ".")
    return text


def parse_lyrdb(path: Path) -> tuple[str, Counter]:
    """Return (top-cell, Counter of rule -> number of items)."""
    top = (ET.parse(path).getroot().findtext("top-cell") or "").strip()
    return top, Counter(cat for cat, _cell, _vals in _item_cells(path))


def _item_cells(path: Path) -> list[tuple[str, str, str]]:
    """(category, cell, values text) of every item of a lyrdb."""
    root = ET.parse(path).getroot()
    items = root.find("items")
    out = []
    for item in (items.findall("item") if items is not None else []):
        vals = " ".join((v.text or "") for v in item.iter("value"))
        out.append((_category(item.findtext("category")), (item.findtext("cell") or "").strip(), vals))
    return out


def run(gds: Path, top: str, run_dir: Path, timeout: float = 3600) -> DrcResult:
    """Kit DRC of one top cell.  KLayout 0.30.8 sometimes segfaults while
    tearing down after a finished deck (signal 11 in free); such a crash is
    retried once from scratch, and a second crash is an error."""
    try:
        return _run_once(gds, top, run_dir, timeout)
    except VerifyError as exc:
        if "Signal number: 11" not in (Path(run_dir) / "drc_stdout.log").read_text(errors="replace"):
            raise
        print(f"DRC {top}: KLayout crashed on exit ({exc}); running again", file=sys.stderr)
        return _run_once(gds, top, run_dir, timeout)


def _run_once(gds: Path, top: str, run_dir: Path, timeout: float) -> DrcResult:
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    if not gds.is_file():
        raise VerifyError(f"DRC {top}: GDS not found: {gds}")
    # Stale reports would be mistaken for this run's result.
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    script = kit_dir() / "libs.tech/klayout/tech/drc/run_drc.py"
    cmd = [kit_python(), str(script), f"--path={gds}", f"--topcell={top}",
           "--no_density", f"--run_dir={run_dir}"]
    log = run_dir / "drc_stdout.log"
    t0 = time.monotonic()
    with open(log, "w") as fh:
        fh.write("# " + " ".join(cmd) + "\n")
        fh.flush()
        try:
            proc = subprocess.run(cmd, cwd=run_dir, env=tool_env(), stdout=fh,
                                  stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise VerifyError(f"DRC {top}: timed out after {timeout:.0f} s (log {log})")
    dt = time.monotonic() - t0
    text = log.read_text(errors="replace")
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if not reports:
        raise VerifyError(f"DRC {top}: no *_full.lyrdb written (tool crashed, rc={proc.returncode}; log {log})")
    if "Traceback (most recent call last)" in text or proc.returncode not in (0, 1):
        raise VerifyError(f"DRC {top}: tool crashed (rc={proc.returncode}; log {log})")
    try:
        rdb_top, counts = parse_lyrdb(reports[-1])
    except ET.ParseError as exc:
        raise VerifyError(f"DRC {top}: unreadable lyrdb {reports[-1]}: {exc}")
    if rdb_top and rdb_top != top:
        raise VerifyError(f"DRC {top}: lyrdb is for top cell {rdb_top!r}")
    errors = sum(counts.values())
    if proc.returncode == 1 and errors == 0:
        raise VerifyError(f"DRC {top}: rc=1 but lyrdb has no items (tool failure?; log {log})")
    return DrcResult(errors=errors, by_rule=dict(sorted(counts.items())), log=log,
                     ok=(errors == 0), lyrdb=reports[-1], seconds=dt,
                     returncode=proc.returncode)


# ------------------------------------------------------------------ several tops, one run
BATCH_TOP = "DRC_BATCH"
# Space between two tops in a batch: more than any distance a rule of the deck measures
# between shapes that are not pads or fill (LU.a / LU.b 20 um to a tap, the largest), so no
# marker of one top depends on another.
BATCH_GAP = 100.0


def run_batch(tops: list[tuple[Path, str]], run_dir: Path, gap: float = BATCH_GAP,
              timeout: float = 3600) -> dict[str, DrcResult]:
    """Kit DRC of several top cells in one KLayout run: {top: DrcResult}.

    One GDS holds every top in a row, ``gap`` apart, each with its own copy of every cell
    under it (renamed ``B<k>_<name>``), so each top's hierarchy and surroundings are
    those of a run on it alone; run_drc.py reports a marker in the cell it lies in
    (deep mode), which names its top.  A marker in the batch's own top cell goes to the
    top whose box (widened by half the gap) holds it; a marker no top holds is an error.
    The KLayout start-up (most of a small cell's 15-20 s) is paid once."""
    import gdstk
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    names = [t for _, t in tops]
    if len(set(names)) != len(names) or BATCH_TOP in names:
        raise VerifyError(f"DRC batch: top names must be distinct and not {BATCH_TOP}: {names}")
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell(BATCH_TOP)
    owner: dict[str, str] = {}
    boxes: list[tuple[str, float, float]] = []
    x = 0.0
    for k, (gds, name) in enumerate(tops):
        gds = Path(gds)
        if not gds.is_file():
            raise VerifyError(f"DRC {name}: GDS not found: {gds}")
        src = gdstk.read_gds(str(gds))
        found = [c for c in src.cells if c.name == name]
        if not found:
            raise VerifyError(f"DRC {name}: no cell {name} in {gds}")
        t = found[0]
        for c in [t, *t.dependencies(True)]:
            if not isinstance(c, gdstk.Cell):
                raise VerifyError(f"DRC {name}: raw cell {c.name} in {gds}")
            c.name = f"B{k}_{c.name}"
            owner[c.name] = name
            lib.add(c)
        (x0, y0), (x1, _y1) = t.bounding_box()
        top.add(gdstk.Reference(t, (x - x0, 0.0)))
        boxes.append((name, x, x + (x1 - x0)))
        x += (x1 - x0) + gap
    lib.add(top)
    gds_path = run_dir / f"{BATCH_TOP}.gds"
    lib.write_gds(str(gds_path))
    whole = run(gds_path, BATCH_TOP, run_dir, timeout)
    per: dict[str, Counter] = {n: Counter() for n in names}
    for cat, cell, vals in _item_cells(whole.lyrdb):
        cell = cell.split(":")[0]
        if cell in owner:
            per[owner[cell]][cat] += 1
            continue
        xs = [float(a) for a in re.findall(r"([-+]?[0-9.]+(?:e[-+]?\d+)?),[-+]?[0-9.]", vals)]
        hit = [n for n, a, b in boxes if xs and a - gap / 2 <= min(xs) and max(xs) <= b + gap / 2]
        if cell != BATCH_TOP or len(hit) != 1:
            raise VerifyError(f"DRC batch: marker {cat} in cell {cell!r} ({vals.strip()[:80]}) belongs to no one top"
                              f" (log {whole.log})")
        per[hit[0]][cat] += 1
    if sum(sum(c.values()) for c in per.values()) != whole.errors:
        raise VerifyError(f"DRC batch: {whole.errors} markers, not all attributed (log {whole.log})")
    return {n: DrcResult(errors=sum(per[n].values()), by_rule=dict(sorted(per[n].items())), log=whole.log,
                         ok=not per[n], lyrdb=whole.lyrdb, seconds=whole.seconds, returncode=whole.returncode)
            for n in names}


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m shapt.verify.drc GDS TOP RUN_DIR", file=sys.stderr)
        return 2
    gds, top, run_dir = argv
    try:
        res = run(Path(gds), top, Path(run_dir))
    except VerifyError as exc:
        print(f"ERROR {exc}")
        return 2
    print(res.summary(top))
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())
