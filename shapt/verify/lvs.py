"""Kit KLayout LVS (run_lvs.py, deep mode, strict top-level ports)."""
from __future__ import annotations

import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import VerifyError, kit_dir, kit_python, tool_env

MATCH_TEXT = "Congratulations! Netlists match."
MISMATCH_TEXT = "Netlists don't match"

# Options deliberately NOT passed (they weaken the comparison):
#   --ignore_top_ports_mismatch (drops flag_missing_ports), --purge,
#   --purge_nets, --implicit_nets, --combine_devices, --net_only.
# The kit deck already simplifies both netlists (parallel devices are merged,
# so an extra parallel device shows up as a W mismatch).

# Run under the kit python (has klayout.db): print non-matching items of the
# LVS cross-reference.
_XREF_SCRIPT = r'''
import sys
import klayout.db as kdb
l = kdb.LayoutVsSchematic()
l.read(sys.argv[1])
x = l.xref()
M = kdb.NetlistCrossReference.Match
def nm(o):
    if o is None:
        return "(none)"
    return o.expanded_name() if hasattr(o, "expanded_name") else o.name
def dev(d):
    if d is None:
        return "(none)"
    names = [p.name for p in d.device_class().parameter_definitions()]
    ps = " ".join("%s=%g" % (n, d.parameter(n)) for n in names if n in ("L", "W", "NF", "M", "ng", "m"))
    terms = ",".join("%s:%s" % (t.name, nm(d.net_for_terminal(t.id())))
                     for t in d.device_class().terminal_definitions())
    return "%s %s %s [%s]" % (d.expanded_name(), d.device_class().name, ps, terms)
for cp in x.each_circuit_pair():
    st = str(cp.status())
    print("circuit %s <> %s: %s" % (nm(cp.first()), nm(cp.second()), st))
    if cp.status() == M:
        continue
    for pp in x.each_pin_pair(cp):
        if pp.status() != M:
            print("  pin %s <> %s: %s" % (nm(pp.first()), nm(pp.second()), pp.status()))
    for np in x.each_net_pair(cp):
        if np.status() != M:
            print("  net %s <> %s: %s" % (nm(np.first()), nm(np.second()), np.status()))
    for dp in x.each_device_pair(cp):
        if dp.status() != M:
            print("  device %s <> %s: %s" % (dev(dp.first()), dev(dp.second()), dp.status()))
    for sp in x.each_subcircuit_pair(cp):
        if sp.status() != M:
            print("  subckt %s <> %s: %s" % (nm(sp.first()), nm(sp.second()), sp.status()))
'''


@dataclass
class LvsResult:
    match: bool
    log: Path
    summary: str
    lvsdb: Path | None = None
    extracted: Path | None = None
    seconds: float = 0.0


def _xref_summary(lvsdb: Path, run_dir: Path) -> str:
    helper = run_dir / "lvsdb_xref.py"
    helper.write_text(_XREF_SCRIPT)
    try:
        p = subprocess.run([kit_python(), str(helper), str(lvsdb)], capture_output=True,
                           text=True, timeout=300, env=tool_env())
    except (OSError, subprocess.TimeoutExpired) as exc:
        return f"(could not read lvsdb: {exc})"
    if p.returncode != 0:
        tail = (p.stderr.strip().splitlines() or ["?"])[-1]
        return f"(could not read lvsdb: {tail})"
    return p.stdout.rstrip()


def _first_error(log: Path) -> str:
    """First tool error message in a log, as ': message' (or '')."""
    try:
        lines = log.read_text(errors="replace").splitlines()
    except OSError:
        return ""
    for pat in (r"KLayout stderr: (ERROR: .*)", r"\| ERROR +\| +(?:- )?(.*)"):
        for ln in lines:
            m = re.search(pat, ln)
            if m and "Key errors" not in m.group(1):
                return ": " + m.group(1).strip()
    return ""


def _subckt_pins(netlist: Path, top: str) -> set[str] | None:
    """Upper-cased pin names of .subckt TOP in a SPICE/CDL file (+ continuations)."""
    try:
        text = netlist.read_text(errors="replace")
    except OSError:
        return None
    text = re.sub(r"\n\+", " ", text)
    for ln in text.splitlines():
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == top.lower():
            return {t.upper() for t in tok[2:] if "=" not in t}
    return None


def run(gds: Path, cdl: Path, top: str, run_dir: Path, timeout: float = 3600) -> LvsResult:
    gds = Path(gds).resolve()
    cdl = Path(cdl).resolve()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for f, what in ((gds, "GDS"), (cdl, "CDL")):
        if not f.is_file():
            raise VerifyError(f"LVS {top}: {what} not found: {f}")
    # The kit names its outputs after the GDS file (not the top cell):
    # remove stale ones so they cannot be mistaken for this run's result.
    base = gds.stem
    klog = run_dir / f"{base}.log"
    lvsdb = run_dir / f"{base}.lvsdb"
    extracted = run_dir / f"{base}_extracted.cir"
    for old in [klog, lvsdb, extracted, *run_dir.glob("lvs_run_*.log")]:
        if old.exists():
            old.unlink()
    script = kit_dir() / "libs.tech/klayout/tech/lvs/run_lvs.py"
    cmd = [kit_python(), str(script), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={top}", "--run_mode=deep", f"--run_dir={run_dir}"]
    out = run_dir / "lvs_stdout.log"
    t0 = time.monotonic()
    with open(out, "w") as fh:
        fh.write("# " + " ".join(cmd) + "\n")
        fh.flush()
        try:
            proc = subprocess.run(cmd, cwd=run_dir, env=tool_env(), stdout=fh,
                                  stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise VerifyError(f"LVS {top}: timed out after {timeout:.0f} s (log {out})")
    dt = time.monotonic() - t0
    if not klog.is_file():
        raise VerifyError(f"LVS {top}: no {klog.name} written (tool crashed, rc={proc.returncode}"
                          f"{_first_error(out)}; log {out})")
    text = klog.read_text(errors="replace")
    if MATCH_TEXT in text:
        return LvsResult(True, klog, f"LVS {top}: match ({dt:.1f} s)", lvsdb, extracted, dt)
    if MISMATCH_TEXT not in text:
        raise VerifyError(f"LVS {top}: comparison did not finish (rc={proc.returncode}"
                          f"{_first_error(out)}; log {klog})")
    lines = [f"LVS {top}: MISMATCH ({dt:.1f} s), log {klog}"]
    # kit log: ERROR / WARNING lines
    for ln in text.splitlines():
        if re.search(r"\b(ERROR|WARNING|Warning|Error)\b", ln):
            lines.append("  log: " + ln.split(" : ", 1)[-1].strip())
    if lvsdb.is_file():
        lines.append(_xref_summary(lvsdb, run_dir))
    if extracted.is_file():
        lay_pins = _subckt_pins(extracted, top)
        ref_pins = _subckt_pins(cdl, top)
        if lay_pins is not None and ref_pins is not None:
            miss = sorted(ref_pins - lay_pins)
            extra = sorted(lay_pins - ref_pins)
            if miss:
                lines.append("  ports missing in layout (no pin label / not connected): " + " ".join(miss))
            if extra:
                lines.append("  ports in layout but not in CDL: " + " ".join(extra))
    if extracted.is_file():
        lines.append(f"  extracted netlist: {extracted}")
    return LvsResult(False, klog, "\n".join(lines), lvsdb if lvsdb.is_file() else None,
                     extracted if extracted.is_file() else None, dt)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python3 -m shapt.verify.lvs GDS CDL TOP RUN_DIR", file=sys.stderr)
        return 2
    gds, cdl, top, run_dir = argv
    try:
        res = run(Path(gds), Path(cdl), top, Path(run_dir))
    except VerifyError as exc:
        print(f"ERROR {exc}")
        return 2
    if res.match:
        print(res.summary)
        return 0
    first, _, rest = res.summary.partition("\n")
    print(first)
    if rest:
        print(rest, file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
