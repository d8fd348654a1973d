"""Magic extraction: LVS netlist, C-only PEX netlist, R+C netlist."""
from __future__ import annotations

import re
import subprocess
import sys
import time
from pathlib import Path

from . import VerifyError, kit_dir, tool_env

_FLAT = "shapt_flat_tmp__"

# Extraction style: the default ngspice() style.  Do NOT switch to the tech's
# "ngspice(lvs)" variant: it extracts every tap as a ptap1/ntap1 device, which
# the hand CDL does not have.


def _tcl_word(s: str) -> str:
    if re.search(r"[{}\\\s]", s):
        raise VerifyError(f"Magic: unsupported character in {s!r}")
    return "{" + s + "}"


def _script(gds: Path, top: str, flatten: bool, ports_from_labels: bool) -> str:
    t = _tcl_word(top)
    lines = [
        f"gds read {_tcl_word(str(gds))}",
        f"if {{[lsearch -exact [cellname list allcells] {t}] < 0}} {{",
        f"    puts stdout \"SHAPT_ERROR: cell {top} not in GDS\"",
        "    quit -noprompt",
        "}",
        f"load {t}",
    ]
    if ports_from_labels:
        # Magic makes a port only from a label on a pin shape (8/2) of the
        # same cell; a text label (8/25) alone is a plain net name and the
        # .subckt gets no pins.  The kit KLayout LVS takes the top cell's
        # text labels as pins, so do the same: every label of the top cell
        # itself (not of its sub-cells) becomes a port.
        lines += ["select top cell", "port makeall"]
    if flatten:
        # Flatten so that device bulks, wells and the substrate resolve to the
        # tap nets in one cell (no sub / w_... ports on sub-cells) and the R+C
        # netlist is not split across the hierarchy.  The flat copy is renamed
        # back to TOP so the netlists carry .subckt TOP.
        lines += [
            f"flatten {_FLAT}",
            f"load {_FLAT}",
            f"cellname delete {t}",
            f"cellname rename {_FLAT} {t}",
        ]
    lines += [
        "select top cell",
        "extract path .",
        "extract all",
        # LVS netlist
        "ext2spice lvs",
        f"ext2spice -o {_tcl_word(top + '_lvs.spice')}",
        # C-only parasitic netlist
        "ext2spice cthresh 0",
        "ext2spice rthresh 0",
        f"ext2spice -o {_tcl_word(top + '_pex.spice')}",
        # R+C
        "ext2sim labels on",
        "ext2sim",
        "extresist tolerance 10",
        "extresist all",
        "ext2spice lvs",
        "ext2spice cthresh 0",
        "ext2spice extresist on",
        f"ext2spice -o {_tcl_word(top + '_rc.spice')}",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def _has_subckt(path: Path, top: str) -> bool:
    pat = re.compile(r"^\s*\.subckt\s+" + re.escape(top) + r"(\s|$)", re.I | re.M)
    return bool(pat.search(path.read_text(errors="replace")))


def extract(gds: Path, top: str, run_dir: Path, flatten: bool = True,
            ports_from_labels: bool = True, timeout: float = 3600) -> dict:
    """Return {'lvs': Path, 'pex': Path, 'rc': Path, 'log': Path, 'seconds': float}."""
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    if not gds.is_file():
        raise VerifyError(f"Magic {top}: GDS not found: {gds}")
    outs = {k: run_dir / f"{top}_{k}.spice" for k in ("lvs", "pex", "rc")}
    for old in [*outs.values(), *run_dir.glob("*.ext"), *run_dir.glob("*.sim"),
                *run_dir.glob("*.nodes")]:
        old.unlink(missing_ok=True)
    tcl = run_dir / "extract.tcl"
    tcl.write_text(_script(gds, top, flatten, ports_from_labels))
    rc = kit_dir() / "libs.tech/magic/ihp-sg13g2.magicrc"
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)]
    log = run_dir / "magic.log"
    t0 = time.monotonic()
    with open(log, "w") as fh:
        fh.write("# " + " ".join(cmd) + "\n")
        fh.flush()
        try:
            proc = subprocess.run(cmd, cwd=run_dir, env=tool_env(), stdout=fh,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  timeout=timeout)
        except subprocess.TimeoutExpired:
            raise VerifyError(f"Magic {top}: timed out after {timeout:.0f} s (log {log})")
    dt = time.monotonic() - t0
    text = log.read_text(errors="replace")
    m = re.search(r"SHAPT_ERROR: (.*)", text)
    if m:
        raise VerifyError(f"Magic {top}: {m.group(1).strip()} (log {log})")
    for key, path in outs.items():
        if not path.is_file():
            raise VerifyError(f"Magic {top}: {key} netlist {path.name} not written (rc={proc.returncode}; log {log})")
        if not _has_subckt(path, top):
            raise VerifyError(f"Magic {top}: {path.name} has no .subckt {top} (log {log})")
    return {**outs, "log": log, "seconds": dt}


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m shapt.verify.magic GDS TOP RUN_DIR", file=sys.stderr)
        return 2
    gds, top, run_dir = argv
    try:
        res = extract(Path(gds), top, Path(run_dir))
    except VerifyError as exc:
        print(f"ERROR {exc}")
        return 2
    print(f"Magic {top}: lvs={res['lvs']} pex={res['pex']} rc={res['rc']} ({res['seconds']:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
