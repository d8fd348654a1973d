"""Post-layout function check: the Magic-extracted netlist of CELL_frame through
the same all-vector precharge/evaluate check as the pre-layout one.

    python3 -m shapt.sim.post CELL [--corner tt|ss] [--netlist pex|rc] [--gds PATH]
                              [--fresh] [--period 2n]

- Extraction (shapt.verify.magic.extract, flattened frame, ports from the top
  cell's labels) of ``out/gds/CELL_frame.gds`` (``--gds`` for another file;
  ``--fresh`` builds the frame from the current source into
  out/sim/post/CELL/gds/ first).  ``pex``: devices + every coupling/ground C
  (cthresh 0); ``rc``: extresist R network + C.
- Adapter: the extracted ``.subckt CELL_frame <ports>`` is written out renamed
  to ``.subckt CELL <ports>`` (ports keep their label names; the device lines,
  R and C are unchanged), so shapt.sim.func.check takes it as a netlist: it
  checks the port set against shapt.model and connects the DUT by pin name.
  Nothing in shapt/sim/func.py is changed.
- The check itself is func.check (precharge: clk and inputs low; evaluate:
  inputs rise t_in after clk; samples at 90 % of each phase; 0.8 fF load), on
  the netlist with its parallel fingers merged (func.merged: bench.merge_fingers,
  ad / as / pd / ps summed; the nominal models; every C unchanged).

Products: out/sim/post/CELL/extract/ (Magic), out/sim/post/CELL/<netlist>/
CELL.cdl (adapted netlist), out/sim/post/CELL/<netlist>-<corner>/ (deck, data).
Exit code 0 on a pass, 1 on a mismatch, 2 on a failed extraction/run.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from shapt import model
from shapt.sim import bench, func
from shapt.sim.bench import SimError

ROOT = bench.ROOT
GDS_DIR = ROOT / "out" / "gds"
POST_DIR = bench.OUT_DIR / "post"
NETLISTS = ("pex", "rc")


def frame_gds(cell: str) -> Path:
    return GDS_DIR / f"{cell}_frame.gds"


def build_frame(cell: str, dest_dir: Path) -> Path:
    """Build CELL_frame from the current source into dest_dir; return the GDS path."""
    from shapt import cells, tile
    from shapt.build import write_gds
    dest_dir = Path(dest_dir)
    dest_dir.mkdir(parents=True, exist_ok=True)
    top, _cdl = tile.frame(cells.get(cell), cells.get("TAP"))
    p = dest_dir / f"{cell}_frame.gds"
    write_gds(p, top)
    return p


def extract(cell: str, gds: str | Path | None = None, run_dir: str | Path | None = None,
            top: str | None = None) -> dict:
    """Magic extraction of the frame: {'lvs', 'pex', 'rc', 'log', 'seconds'}."""
    from shapt.verify import VerifyError, magic
    gds = Path(gds) if gds is not None else frame_gds(cell)
    if not gds.is_file():
        raise SimError(f"{gds} missing: run `python3 -m shapt.build {cell}` first (or --fresh)")
    top = top or f"{cell}_frame"
    run_dir = Path(run_dir) if run_dir is not None else POST_DIR / cell / "extract"
    try:
        return magic.extract(gds, top, run_dir)
    except VerifyError as e:
        raise SimError(str(e)) from None


_SUBCKT = re.compile(r"^(\s*\.subckt\s+)(\S+)(.*)$", re.I)


def adapt(netlist: str | Path, cell: str, dest: str | Path, top: str | None = None) -> Path:
    """Write the extracted netlist with its top .subckt renamed to ``cell``.

    The ports stay as extracted (label names).  Fails when the ports are not
    exactly the model's pins (a missing or extra label is a layout error, not
    something to paper over here)."""
    top = top or f"{cell}_frame"
    text = Path(netlist).read_text()
    out, found = [], None
    for line in text.splitlines():
        m = _SUBCKT.match(line)
        tok = line.split()
        if m and m.group(2).upper() == top.upper():
            found = [t for t in m.group(3).split() if "=" not in t]
            line = f"{m.group(1)}{cell}{m.group(3)}"
        elif len(tok) > 1 and tok[0].lower() == ".ends" and tok[1].upper() == top.upper():
            line = f".ends {cell}"          # kpex names the subckt it ends
        out.append(line)
    if found is None:
        raise SimError(f"{netlist}: no .subckt {top}")
    _fn, ins, outs = model.CELL_MODEL[cell]
    want = {p.upper() for p in ins + outs + model.SUPPLIES}
    got = {p.upper() for p in found}
    if got != want or len(found) != len(want):
        raise SimError(f"{netlist}: extracted ports {' '.join(found)} differ from the model's "
                       f"{' '.join(ins + outs + model.SUPPLIES)} (missing: "
                       f"{' '.join(sorted(want - got)) or '-'}; extra: {' '.join(sorted(got - want)) or '-'})")
    dest = Path(dest)
    dest.parent.mkdir(parents=True, exist_ok=True)
    tmp = dest.with_name(dest.name + ".tmp")
    tmp.write_text(f"* {cell}: extracted by Magic from {top}, .subckt renamed by shapt.sim.post\n"
                   + "\n".join(out) + "\n")
    tmp.replace(dest)
    return dest


def extracted_netlists(cell: str, gds: str | Path | None = None,
                       workdir: str | Path | None = None) -> dict[str, Path]:
    """Extract once; return {'pex': adapted netlist, 'rc': adapted netlist, 'lvs': raw}."""
    base = Path(workdir) if workdir is not None else POST_DIR / cell
    ext = extract(cell, gds, base / "extract")
    res = {"lvs": Path(ext["lvs"]), "seconds": ext["seconds"]}
    for k in NETLISTS:
        res[k] = adapt(ext[k], cell, base / k / f"{cell}.cdl")
    return res


def check_post(cell: str, corner: str = "tt", netlist: str = "pex", *,
               gds: str | Path | None = None, workdir: str | Path | None = None,
               fresh: bool = False, extracted: dict | None = None,
               vectors: list[int] | None = None, **kw) -> func.Result:
    """Post-layout function check of ``cell``: extract, adapt, func.check.

    ``extracted``: the dict of a previous extracted_netlists() call (skips
    Magic).  ``fresh``: build the frame from source first (ignores ``gds``).
    Other keywords (period, t_edge, t_in, c_load) go to func.check."""
    if netlist not in NETLISTS:
        raise SimError(f"unknown netlist kind {netlist!r} (pex or rc)")
    if cell not in model.CELL_MODEL:
        raise SimError(f"unknown cell: {cell} (not in shapt.model.CELL_MODEL)")
    base = Path(workdir) if workdir is not None else POST_DIR / cell
    if extracted is None:
        if fresh:
            gds = build_frame(cell, base / "gds")
        extracted = extracted_netlists(cell, gds, base)
    cor = bench.corner(corner)
    r = func.check(cell, cor.name, extracted[netlist], workdir=base / f"{netlist}-{cor.name}",
                   vectors=vectors, **kw)
    r.corner = f"{cor.name}/{netlist}"
    return r


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shapt.sim.post", description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--corner", default="tt", help="tt (1.2 V, 27 C) or ss (1.08 V, 125 C); ff, sf, fs too")
    ap.add_argument("--netlist", default="pex", choices=NETLISTS)
    ap.add_argument("--gds", default=None, help="frame GDS (default out/gds/CELL_frame.gds)")
    ap.add_argument("--fresh", action="store_true", help="build the frame from source first")
    ap.add_argument("--period", default=None, help="cycle per vector (default: the corner's rated cycle)")
    ap.add_argument("-v", "--verbose", action="store_true", help="list every mismatch")
    a = ap.parse_args(argv)
    try:
        r = check_post(a.cell, a.corner, a.netlist, gds=a.gds, fresh=a.fresh,
                       period=func._time(a.period) if a.period else None)
    except (SimError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(r.summary())
    if a.verbose:
        for m in r.mismatches:
            print(f"  {m}")
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())
