"""netgen LVS of a Magic-extracted netlist against the hand CDL."""
from __future__ import annotations

import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import VerifyError, kit_dir, tool_env

PASS_TEXT = "Circuits match uniquely."
PROP_TEXT = "Property errors were found."


@dataclass
class NetgenResult:
    match: bool
    log: Path
    summary: str = ""
    ref_spice: Path | None = None
    seconds: float = 0.0


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def cdl_to_spice(cdl_text: str) -> str:
    """Convert CDL to a netgen-readable SPICE netlist.

    The kit devices (sg13_lv_nmos, ...) are subcircuits in the Magic netlist,
    so primitive M (and D, Q) lines become X calls: `MN0 d g s b mdl w=..` ->
    `XMN0 d g s b mdl w=..`.  CDL-only syntax is removed: the `/` before the
    cell name on X lines, `$[model]` (moved to the model position) and other
    `$...` tokens.  Plain R/C elements without `$[model]` are kept.
    """
    out = ["* converted from CDL by shapt.verify.netgen"]
    for line in _logical_lines(cdl_text):
        s = line.strip()
        if not s or s.startswith("*"):
            continue  # comments, *.PININFO, *.BIPOLAR ...
        if s.startswith("."):
            out.append(s)
            continue
        tok = s.split()
        name = tok[0]
        c = name[0].upper()
        model = None
        rest = []
        for t in tok[1:]:
            m = re.fullmatch(r"\$\[(.+)\]", t)
            if m:
                model = m.group(1)
            elif t.startswith("$"):
                continue
            elif t == "/":
                continue
            else:
                rest.append(t)
        if c == "X":
            out.append(" ".join([name, *rest]))
        elif c in "MDQ" or (c in "RC" and model):
            nodes = [t for t in rest if "=" not in t]
            params = [t for t in rest if "=" in t]
            if model is None:
                if not nodes:
                    raise VerifyError(f"CDL line without model: {s}")
                model = nodes.pop()
            elif c in "RC" and len(nodes) > 2:
                nodes = nodes[:2]  # drop the value: the model's w/l carry it
            out.append(" ".join(["X" + name, *nodes, model, *params]))
        else:
            out.append(s)
    return "\n".join(out) + "\n"


_FLOATING = re.compile(r"^(sub!?|VSUBS|w_.*#|a_.*#)$", re.I)


def _bulk_notes(layout_spice: Path, top: str) -> list[str]:
    """Point out MOS bulks that are not tied to a named net (missing taps)."""
    notes: list[str] = []
    try:
        lines = _logical_lines(layout_spice.read_text(errors="replace"))
    except OSError:
        return notes
    for ln in lines:
        tok = ln.split()
        if len(tok) >= 6 and tok[0][:1].upper() == "X" and re.search(r"mos", tok[5], re.I):
            bulk = tok[4].split(".t")[0]
            if _FLOATING.match(bulk):
                notes.append(f"  {tok[0]} ({tok[5]}) bulk on unnamed net {bulk}: no tap connection?")
    return notes


def run(layout_spice: Path, ref_cdl: Path, top: str, run_dir: Path,
        timeout: float = 3600) -> NetgenResult:
    layout_spice = Path(layout_spice).resolve()
    ref_cdl = Path(ref_cdl).resolve()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for f, what in ((layout_spice, "layout netlist"), (ref_cdl, "reference CDL")):
        if not f.is_file():
            raise VerifyError(f"netgen {top}: {what} not found: {f}")
    ref = run_dir / f"{top}_ref.spice"
    ref.write_text(cdl_to_spice(ref_cdl.read_text(errors="replace")))
    out = run_dir / "netgen_out.txt"
    out.unlink(missing_ok=True)
    setup = kit_dir() / "libs.tech/netgen/ihp-sg13g2_setup.tcl"
    cmd = ["netgen", "-batch", "lvs", f"{layout_spice} {top}", f"{ref} {top}",
           str(setup), str(out)]
    log = run_dir / "netgen.log"
    t0 = time.monotonic()
    with open(log, "w") as fh:
        fh.write("# " + " ".join(repr(c) if " " in c else c for c in cmd) + "\n")
        fh.flush()
        try:
            proc = subprocess.run(cmd, cwd=run_dir, env=tool_env(), stdout=fh,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  timeout=timeout)
        except subprocess.TimeoutExpired:
            raise VerifyError(f"netgen {top}: timed out after {timeout:.0f} s (log {log})")
    dt = time.monotonic() - t0
    if not out.is_file():
        why = ""
        for ln in log.read_text(errors="replace").splitlines():
            if re.search(r"cannot find|error|no such", ln, re.I):
                why = ": " + ln.strip()
                break
        raise VerifyError(f"netgen {top}: no output file (rc={proc.returncode}{why}; log {log})")
    text = out.read_text(errors="replace")
    final = [ln.strip() for ln in text.splitlines() if ln.startswith("Final result:")]
    if not final:
        raise VerifyError(f"netgen {top}: comparison did not finish (no 'Final result'; see {out}, {log})")
    ok = PASS_TEXT in final[-1] and PROP_TEXT not in text
    if ok:
        return NetgenResult(True, out, f"netgen {top}: match ({dt:.1f} s)", ref, dt)
    lines = [f"netgen {top}: MISMATCH ({dt:.1f} s) - {final[-1]}"
             + (" / property errors" if PROP_TEXT in text else "") + f", see {out}"]
    keep = re.compile(r"\*\*Mismatch\*\*|mismatch|no matching|circuit1:|delta=|failed|do not match"
                      r"|altered to match|^Net: |^Instance: |^\(no pin", re.I)
    for ln in text.splitlines():
        if keep.search(ln) and "black box" not in ln:
            lines.append("  " + ln.rstrip())
            if len(lines) > 60:
                lines.append("  ...")
                break
    lines += _bulk_notes(layout_spice, top)
    return NetgenResult(False, out, "\n".join(lines), ref, dt)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python3 -m shapt.verify.netgen LAYOUT_SPICE REF_CDL TOP RUN_DIR", file=sys.stderr)
        return 2
    lay, cdl, top, run_dir = argv
    try:
        res = run(Path(lay), Path(cdl), top, Path(run_dir))
    except VerifyError as exc:
        print(f"ERROR {exc}")
        return 2
    first, _, rest = res.summary.partition("\n")
    print(first)
    if rest:
        print(rest, file=sys.stderr)
    return 0 if res.match else 1


if __name__ == "__main__":
    sys.exit(main())
