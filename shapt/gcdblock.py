"""make gcd: a block nobody here wrote -- the flow's own `gcd` for ihp-sg13g2, read from
$FLOW_HOME at run time -- built twice in one run and measured side by side:

- ``kit``: blocks/gcd/kit.mk, the shipped config.mk with the kit's cells only (two settings
  added: no decap fill, whose kit cells break M1.b in the full deck and are not in the CDL;
  the detailed router reusing global route's access points, as the SHAPT variant);
- ``shapt``: blocks/gcd/config.mk, which includes the shipped config and adds SHAPT's row
  views and the kit cells SHAPT replaces in DONT_USE_CELLS (the buffer list is its one
  setting SHAPT_BUFFERS, empty while SHAPT has no data buffer).

    python3 -m shapt.gcdblock [-j N] [--stage all|flow|measure]
    python3 -m shapt.gcdblock --kit-only [-j N]      # make gcd-kit: tests/cases/gcd/kit.json

The kit-only variant depends on nothing of SHAPT's cells, so it is made once per kit and
tool version (``make gcd-kit``, ``--kit-only``) into the committed tests/cases/gcd/kit.json
with the versions it was made with (``versions``: each tool's own version line, a hash of
the kit's standard cells and KLayout decks, of the flow's platform and gcd design and of
blocks/gcd/kit.mk).  ``make gcd`` runs the SHAPT variant and takes the kit variant from that
file only when every version there equals the installed one (``check_versions``; a
mismatch stops the run naming it: run `make gcd-kit`).

1. out/gcd/shapt_row.gds + masters.cdl (shapt.rowblock.write_inputs).
2. ORFS in $FLOW_HOME for the variant (WORK_HOME out/gcd/kit or out/gcd/shapt) to 6_final.gds
   and 6_final.cdl, NUM_CORES = half of J (as when both variants ran side by side).
3. On each 6_final.gds: kit run_drc.py --no_density, every other rule (shapt.verify.drc, as
   shapt.rowblock); kit run_lvs.py deep against 6_final.cdl with every row-cell instance
   expanded into its devices (shapt.rowblock.lvs_reference) + the platform's cell CDL.
4. From 6_final.def: the instances of every master; SHAPT's cells by kind; standard-cell
   area (every instance but the variant's FILL_CELLS, sizes from the LEFs).
5. OpenSTA on 6_final.v + 6_final.sdc + the flow's OpenRCX 6_final.spef, at typ / slow / fast
   with the platform's Liberty of that corner (+ SHAPT's of the same corner): worst setup
   slack, achieved period = clock period - worst slack; report_power at typ.
Result: out/gcd/result.json (written through a temporary file; removed at the start of a
run, so an earlier run's result is never read as this one's).  Any missing product, tool
failure or unparsed report stops the run with one line naming it.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

from . import jobs, rowblock
from .verify import VerifyError

ROOT = rowblock.ROOT
OUT = ROOT / "out" / "gcd"
RESULT = OUT / "result.json"
BLOCK = ROOT / "blocks" / "gcd"
DESIGN = "gcd"
PLATFORM = "ihp-sg13g2"
VARIANTS = ("kit", "shapt")
# the STA corners: the platform's Liberty of the kit cells and SHAPT's of the same corner
CORNERS = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
ROW_LIB = {"typ": "shapt_row_typ_1p20V_25C", "slow": "shapt_row_slow_1p08V_125C",
           "fast": "shapt_row_fast_1p32V_m40C"}
POWER_CORNER = "typ"
STA_DIGITS = 4              # decimals of the slacks OpenSTA prints (ns)
KIT_CASE = ROOT / "tests" / "cases" / "gcd" / "kit.json"
# the flow's own steps are not bounded by count; a hung tool stops the run with an error
FLOW_TIMEOUT = 5400
STA_TIMEOUT = 900


class GcdError(RuntimeError):
    """A product is missing or a tool failed: one line naming it."""


# ---------------------------------------------------------------- where things are
def shipped_config() -> Path:
    p = rowblock.flow_home() / "designs" / PLATFORM / DESIGN / "config.mk"
    if not p.is_file():
        raise GcdError(f"the flow's gcd design not found: {p}")
    return p


def config(variant: str) -> Path:
    shipped_config()
    return BLOCK / {"kit": "kit.mk", "shapt": "config.mk"}[variant]


def work(variant: str, out: Path = OUT) -> Path:
    return out / variant


def results(variant: str, out: Path = OUT) -> Path:
    return work(variant, out) / "results" / PLATFORM / DESIGN / "base"


def platform_dir() -> Path:
    return rowblock.flow_home() / "platforms" / PLATFORM


def kit_lib(corner: str) -> Path:
    p = platform_dir() / "lib" / f"sg13g2_stdcell_{CORNERS[corner]}.lib"
    if not p.is_file():
        raise GcdError(f"platform Liberty not found: {p}")
    return p


def row_lib(corner: str) -> Path:
    p = ROOT / "views" / "lib" / f"{ROW_LIB[corner]}.lib"
    if not p.is_file():
        raise GcdError(f"SHAPT Liberty not found: {p}")
    return p


def libs(variant: str, corner: str) -> list[Path]:
    return [kit_lib(corner)] + ([row_lib(corner)] if variant == "shapt" else [])


def lefs(variant: str) -> list[Path]:
    out = [platform_dir() / "lef" / "sg13g2_stdcell.lef"]
    if variant == "shapt":
        out.append(ROOT / "views" / "lef" / "shapt_row.lef")
    for p in out:
        if not p.is_file():
            raise GcdError(f"LEF not found: {p}")
    return out


def make_args(variant: str, cores: int, buffers: list[str] | None, out: Path = OUT) -> list[str]:
    """The flow's make command; SHAPT_BUFFERS only when given (else blocks/gcd/config.mk's)."""
    args = ["make", "-C", str(rowblock.flow_home()), f"DESIGN_CONFIG={config(variant)}",
            f"WORK_HOME={work(variant, out)}", f"NUM_CORES={cores}"]
    if variant == "shapt":
        args += [f"SHAPT_ROOT={ROOT}", f"SHAPT_GDS={out / 'shapt_row.gds'}",
                 f"CDL_FILE={out / 'masters.cdl'}"]
        if buffers is not None:
            args.append(f"SHAPT_BUFFERS={' '.join(buffers)}")
    return args


def _make(args: list[str], log: Path, timeout: float, what: str) -> str:
    from .verify import orfs_env
    with open(log, "a") as fh:
        fh.write("# " + " ".join(args) + "\n")
        fh.flush()
        try:
            p = subprocess.run(args, stdout=fh, stderr=subprocess.STDOUT, env=orfs_env(), timeout=timeout)
        except subprocess.TimeoutExpired:
            raise GcdError(f"{what} timed out after {timeout:.0f} s (log {log})") from None
    if p.returncode != 0:
        raise GcdError(f"{what} failed (rc={p.returncode}), see {log}")
    return log.read_text(errors="replace")


def flow_setting(variant: str, name: str, buffers: list[str] | None, out: Path = OUT) -> list[str]:
    """A variable's value in the variant's flow (ORFS `make print-NAME`), as words."""
    from .verify import orfs_env
    p = subprocess.run(make_args(variant, 1, buffers, out) + [f"print-{name}"], capture_output=True,
                       text=True, env=orfs_env(), timeout=300)
    m = re.search(rf"^{name}: ?(.*)$", p.stdout, re.M)
    if p.returncode != 0 or not m:
        raise GcdError(f"{variant}: cannot read {name} from the flow (make print-{name}, rc={p.returncode})")
    return m.group(1).split()


def check_buffers(buffers: list[str], lef: str | None = None, lib: str | None = None,
                  row_cells: tuple[str, ...] | None = None) -> None:
    """Every named SHAPT buffer is a row cell with a LEF macro and a Liberty cell whose
    output Y is A (the pins MIN_BUF_CELL_AND_PORTS names in blocks/gcd/config.mk)."""
    from . import cells
    from .views import rowcheck
    lef = (ROOT / "views" / "lef" / "shapt_row.lef").read_text() if lef is None else lef
    lib = row_lib("typ").read_text() if lib is None else lib
    row_cells = cells.ROW_CELLS if row_cells is None else row_cells
    for b in buffers:
        m = re.search(rf"\bcell \({re.escape(b)}\)", lib)
        body = lib[slice(*rowcheck._block(lib, m.end()))] if m else ""
        y = re.search(r"\bpin \(Y\)", body)
        ok = (b in row_cells and re.search(rf"^MACRO {re.escape(b)}\s*$", lef, re.M) and y
              and re.search(r"\bpin \(A\)", body)
              and re.search(r'\bfunction : "\(?A\)?";', body[slice(*rowcheck._block(body, y.end()))]))
        if not ok:
            raise GcdError(f"SHAPT buffer {b}: not a row cell with LEF and Liberty views and Y = A")


def run_flow(variant: str, cores: int, buffers: list[str] | None, out: Path = OUT) -> dict:
    """The variant's flow from scratch; its settings and time in WORK_HOME/flow.json."""
    w = work(variant, out)
    if w.exists():
        shutil.rmtree(w)
    w.mkdir(parents=True)
    log = w / "flow.log"
    t0 = time.monotonic()
    args = make_args(variant, cores, buffers, out)
    _make(args, log, FLOW_TIMEOUT, f"ORFS {variant}")
    _make(args + [str(results(variant, out) / "6_final.cdl")], log, FLOW_TIMEOUT, f"ORFS {variant} 6_final.cdl")
    info = {"variant": variant, "config": str(config(variant)), "cores": cores,
            "flow_seconds": round(time.monotonic() - t0, 1),
            "dont_use": flow_setting(variant, "DONT_USE_CELLS", buffers, out),
            "fill_cells": flow_setting(variant, "FILL_CELLS", buffers, out),
            "shapt_buffers": flow_setting(variant, "SHAPT_BUFFERS", buffers, out) if variant == "shapt" else []}
    write_json(w / "flow.json", info)
    return info


# ---------------------------------------------------------------- checks
def run_drc(variant: str, out: Path = OUT) -> dict:
    from .verify import drc
    d = drc.run(results(variant, out) / "6_final.gds", DESIGN, work(variant, out) / "drc")
    return {"errors": d.errors, "by_rule": d.by_rule, "seconds": round(d.seconds, 1)}


def run_lvs(variant: str, out: Path = OUT) -> dict:
    from .verify import lvs
    cdl = results(variant, out) / "6_final.cdl"
    if not cdl.is_file():
        raise GcdError(f"{variant}: {cdl} missing")
    ref = work(variant, out) / "gcd_lvs.cdl"
    rowblock._write(ref, rowblock.lvs_reference(cdl.read_text()) + "\n" + rowblock.kit_cdl().read_text())
    v = lvs.run(results(variant, out) / "6_final.gds", ref, DESIGN, work(variant, out) / "lvs")
    return {"match": bool(v.match), "seconds": round(v.seconds, 1), "summary": "" if v.match else v.summary[:2000]}


# ---------------------------------------------------------------- netlist, area
def lef_sizes(texts: list[str]) -> dict[str, float]:
    """{macro: area um2} of LEF texts (rowcheck.parse_lef); a MACRO without SIZE is an error."""
    from .views import rowcheck
    out = {}
    for text in texts:
        for name, m in rowcheck.parse_lef(text).items():
            if "size" not in m:
                raise GcdError(f"LEF macro {name} has no SIZE")
            out[name] = m["size"][0] * m["size"][1]
    if not out:
        raise GcdError("no MACRO in the LEF files")
    return out


def def_components(text: str) -> Counter:
    """{master: instances} of a DEF's COMPONENTS; the count in its header must be the
    number of components read."""
    m = re.search(r"^COMPONENTS (\d+) ;\s*$(.*?)^END COMPONENTS\s*$", text, re.M | re.S)
    if not m:
        raise GcdError("DEF has no COMPONENTS section")
    comps = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", m.group(2), re.M)
    if len(comps) != int(m.group(1)):
        raise GcdError(f"DEF COMPONENTS says {m.group(1)}, {len(comps)} read")
    return Counter(master for _name, master in comps)


def area(counts: Counter, sizes: dict[str, float], fillers: list[str]) -> dict:
    """Standard-cell area: every instance but the fillers (the variant's FILL_CELLS)."""
    missing = sorted(set(counts) - set(sizes))
    if missing:
        raise GcdError(f"no LEF size for {', '.join(missing)}")
    cells = {m: n for m, n in counts.items() if m not in fillers}
    if not cells:
        raise GcdError("no standard cell in the DEF")
    return {"std_cell_um2": round(sum(sizes[m] * n for m, n in cells.items()), 4),
            "std_cells": sum(cells.values()),
            "filler_um2": round(sum(sizes[m] * n for m, n in counts.items() if m in fillers), 4),
            "fillers": {m: n for m, n in sorted(counts.items()) if m in fillers}}


def die_area(text: str) -> float:
    u = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    d = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.M)
    if not (u and d):
        raise GcdError("DEF has no UNITS or DIEAREA")
    x0, y0, x1, y1 = (int(v) for v in d.groups())
    return round((x1 - x0) * (y1 - y0) / int(u.group(1)) ** 2, 4)


def map_cells(map_text: str) -> list[str]:
    """The row cells an adder map (the flow's ADDER_MAP_FILE) instantiates: a line
    `CELL name (` of Verilog, CELL a row cell.  Raises when it names none."""
    from . import cells
    found = [n for n in cells.ROW_CELLS if re.search(rf"^\s*{n}\s+\w+\s*\(", map_text, re.M)]
    if not found:
        raise GcdError("the adder map instantiates no SHAPT row cell")
    return found


def synth_kinds(lib_text: str, dont_use: list[str], mapped: list[str] = ()) -> list[str]:
    """SHAPT cells that synthesis and the resizer can pick: one output pin with a function,
    not DONT_USE; and the cells of `mapped` (those the adder map instantiates: a
    multi-output cell -- FA, CSEL4 -- is picked only through a map)."""
    from . import cells
    from .views import rowcheck
    out = []
    for m in re.finditer(r"\bcell \((\w+)\)", lib_text):
        name = m.group(1)
        if name not in cells.ROW_CELLS or name in dont_use:
            continue
        if name in mapped:
            out.append(name)
            continue
        c0, c1 = rowcheck._block(lib_text, m.end())
        body = lib_text[c0:c1]
        outs = [pm for pm in re.finditer(r"\bpin \((\w+)\)", body)
                if re.search(r"\bdirection : output;", body[slice(*rowcheck._block(body, pm.end()))])]
        funcs = [pm for pm in outs if re.search(r"\bfunction :", body[slice(*rowcheck._block(body, pm.end()))])]
        if len(outs) == 1 and len(funcs) == 1:
            out.append(name)
    return out


# ---------------------------------------------------------------- OpenSTA
STA_TCL = """\
{libs}
read_verilog {{{verilog}}}
link_design {design}
read_sdc {{{sdc}}}
set_propagated_clock [all_clocks]
read_spef {{{spef}}}
puts "=== ANNOTATION"
report_parasitic_annotation -report_unannotated
puts "=== CLOCKS"
foreach c [all_clocks] {{ puts "clock [get_name $c] [get_property $c period]" }}
puts "=== SLACK"
report_worst_slack -max -digits {digits}
puts "=== PATH"
report_checks -path_delay max -digits {digits} -format full
{power}puts "=== END"
"""


def sta_script(variant: str, corner: str, out: Path = OUT) -> str:
    r = results(variant, out)
    for f in ("6_final.v", "6_final.sdc", "6_final.spef"):
        if not (r / f).is_file():
            raise GcdError(f"{variant}: {r / f} missing")
    return STA_TCL.format(libs="\n".join(f"read_liberty {{{p}}}" for p in libs(variant, corner)),
                          digits=STA_DIGITS, verilog=r / "6_final.v", design=DESIGN, sdc=r / "6_final.sdc", spef=r / "6_final.spef",
                          power='puts "=== POWER"\nreport_power -digits 8\n' if corner == POWER_CORNER else "")


def _section(text: str, name: str) -> str:
    parts = re.split(r"^=== (\w+)\s*$", text, flags=re.M)
    got = dict(zip(parts[1::2], parts[2::2]))
    if name not in got:
        raise GcdError(f"STA output has no {name} section")
    return got[name]


def parse_sta(text: str, power: bool) -> dict:
    """The clock period, worst setup slack and achieved period (period - worst slack) of an
    STA log of STA_TCL; the power at POWER_CORNER; the drivers without parasitics (the
    caller holds them to dangling outputs).  Every section must be there and parse."""
    if re.search(r"^Error", text, re.M):
        raise GcdError(f"STA error: {re.search(r'^Error.*', text, re.M).group(0)[:200]}")
    _section(text, "END")
    ann = _section(text, "ANNOTATION")
    m = re.search(r"^Found (\d+) unannotated drivers\.\s*$(.*?)^Found (\d+) partially unannotated drivers",
                  ann, re.M | re.S)
    if not m:
        raise GcdError("STA parasitic annotation: no 'Found N unannotated drivers' report")
    unannotated = m.group(2).split()
    if len(unannotated) != int(m.group(1)):
        raise GcdError(f"STA: {m.group(1)} unannotated drivers, {len(unannotated)} listed")
    if int(m.group(3)):
        raise GcdError(f"STA: {m.group(3)} drivers with part of their parasitics")
    clocks = re.findall(r"^clock (\S+) (\S+)\s*$", _section(text, "CLOCKS"), re.M)
    if len(clocks) != 1:
        raise GcdError(f"STA: {len(clocks)} clocks reported (one expected)")
    period = _float(clocks[0][1], "clock period")
    if period <= 0:
        raise GcdError(f"STA: clock period {period}")
    m = re.fullmatch(r"\s*worst slack(?: max)? (\S+)\s*", _section(text, "SLACK"))
    if not m:
        raise GcdError("STA: no 'worst slack' line")
    slack = _float(m.group(1), "worst slack")
    path = _section(text, "PATH")
    m = re.search(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", path, re.M)
    if not m:
        raise GcdError("STA: no worst path reported")
    if abs(float(m.group(1)) - slack) > 0.5 * 10 ** -STA_DIGITS:
        raise GcdError(f"STA: worst path slack {m.group(1)} is not the worst slack {slack}")
    ep = re.search(r"^Endpoint: (\S+)", path, re.M)
    sp = re.search(r"^Startpoint: (\S+)", path, re.M)
    res = {"period_ns": period, "worst_slack_ns": slack, "achieved_period_ns": round(period - slack, STA_DIGITS),
           "worst_path": [sp.group(1) if sp else None, ep.group(1) if ep else None],
           "unannotated_drivers": unannotated}
    if power:
        m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", _section(text, "POWER"), re.M)
        if not m:
            raise GcdError("STA: no Total line in report_power")
        internal, switching, leakage, total = (_float(x, "power") for x in m.groups())
        if min(internal, switching, leakage) < 0 or total <= 0:
            raise GcdError(f"STA: power {m.group(0).strip()!r} is not a power")
        res["power_w"] = {"internal": internal, "switching": switching, "leakage": leakage, "total": total}
    return res


def _float(s: str, what: str) -> float:
    try:
        x = float(s)
    except ValueError:
        raise GcdError(f"STA: {what} {s!r} is not a number") from None
    if not math.isfinite(x):
        raise GcdError(f"STA: {what} is {x}")
    return x


def dangling(verilog: str, pins: list[str]) -> None:
    """Every driver STA found without parasitics is an output that drives no net in the
    routed netlist (the clock tree's dummy loads): else a net went unextracted."""
    for pin in pins:
        inst, _, name = pin.rpartition("/")
        m = re.search(rf"(?<!\S)\\?{re.escape(inst)}\s*\(([^;]*)\);", verilog)
        if not m:
            raise GcdError(f"STA: unannotated driver {pin}: no instance {inst} in the netlist")
        if re.search(rf"\.{re.escape(name)}\s*\(\s*[^\s)]", m.group(1)):
            raise GcdError(f"STA: driver {pin} has a net but no parasitics")


def run_sta(variant: str, corner: str, out: Path = OUT) -> dict:
    from .compare.kitadder import _tool
    d = work(variant, out) / "sta"
    d.mkdir(parents=True, exist_ok=True)
    tcl, log = d / f"{corner}.tcl", d / f"{corner}.log"
    log.unlink(missing_ok=True)
    tcl.write_text(sta_script(variant, corner, out))
    with open(log, "w") as fh:
        try:
            p = subprocess.run([_tool("sta"), "-exit", "-no_splash", str(tcl)], stdout=fh,
                               stderr=subprocess.STDOUT, timeout=STA_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise GcdError(f"sta {variant} {corner} timed out after {STA_TIMEOUT} s (log {log})") from None
    if p.returncode != 0:
        raise GcdError(f"sta {variant} {corner} failed (rc={p.returncode}, log {log})")
    try:
        res = parse_sta(log.read_text(errors="replace"), corner == POWER_CORNER)
        dangling((results(variant, out) / "6_final.v").read_text(), res["unannotated_drivers"])
    except GcdError as e:
        raise GcdError(f"{variant} {corner}: {e} (log {log})") from None
    res["liberty"] = [p.name for p in libs(variant, corner)]
    return res


# ---------------------------------------------------------------- the kit variant, once per version
def tree_hash(*roots: Path) -> str:
    """sha256 over every file under roots (sorted paths relative to their root, and contents;
    Python's byte-code caches left out: a tool that imports the kit's scripts writes them)."""
    h = hashlib.sha256()
    for root in roots:
        if not root.exists():
            raise GcdError(f"not found: {root}")
        files = [root] if root.is_file() else sorted(
            f for f in root.rglob("*") if f.is_file() and "__pycache__" not in f.parts and f.suffix != ".pyc")
        for f in files:
            h.update(str(f.relative_to(root.parent if root.is_file() else root)).encode() + b"\0")
            h.update(hashlib.sha256(f.read_bytes()).digest())
    return h.hexdigest()


def tool_version(cmd: list[str]) -> str:
    """The first line a tool prints of its own version."""
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise GcdError(f"{cmd[0]}: no version ({e})") from None
    line = (p.stdout.strip() or p.stderr.strip()).splitlines()
    if p.returncode != 0 or not line:
        raise GcdError(f"{' '.join(cmd)}: no version (rc={p.returncode})")
    return line[0].strip()


def versions() -> dict:
    """What the kit-only variant's figures depend on, as installed now."""
    from .pdk import PdkError, pdk_root
    try:
        kit = pdk_root()
    except PdkError as e:
        raise GcdError(str(e)) from None
    design = rowblock.flow_home() / "designs"
    return {"openroad": tool_version(["openroad", "-version"]), "yosys": tool_version(["yosys", "-V"]),
            "klayout": tool_version(["klayout", "-v"]), "sta": tool_version(["sta", "-version"]),
            "kit_stdcell": tree_hash(kit / "libs.ref" / "sg13g2_stdcell"),
            "kit_klayout_tech": tree_hash(kit / "libs.tech" / "klayout"),
            "flow_platform": tree_hash(platform_dir()),
            "flow_gcd": tree_hash(design / PLATFORM / DESIGN, design / "src" / DESIGN),
            "kit_mk": tree_hash(BLOCK / "kit.mk")}


def check_versions(made: dict, now: dict) -> None:
    """Stop, naming them, when the kit variant was made with other versions than installed."""
    bad = [k for k in sorted(set(made) | set(now)) if made.get(k) != now.get(k)]
    if bad:
        raise GcdError(f"{KIT_CASE.relative_to(ROOT)} was made with other versions of "
                       + ", ".join(f"{k} ({made.get(k)!r}, installed {now.get(k)!r})" for k in bad)
                       + ": run `make gcd-kit`")


def load_kit(path: Path = KIT_CASE) -> dict:
    """The kit variant of the committed case, its versions checked against the installed ones."""
    case = read_json(path, "make gcd-kit")
    if not isinstance(case, dict) or not isinstance(case.get("kit"), dict) or not isinstance(case.get("versions"), dict):
        raise GcdError(f"{path}: not a kit-variant case (no kit or versions)")
    check_versions(case["versions"], versions())
    return case


# ---------------------------------------------------------------- one variant's figures
def measure(variant: str, out: Path = OUT) -> dict:
    from . import cells
    stamp = work(variant, out) / "flow.json"
    if not stamp.is_file():
        raise GcdError(f"{variant}: {stamp} missing: run the flow first")
    info = json.loads(stamp.read_text())
    d = results(variant, out) / "6_final.def"
    if not d.is_file():
        raise GcdError(f"{variant}: {d} missing")
    text = d.read_text()
    counts = def_components(text)
    sizes = lef_sizes([p.read_text() for p in lefs(variant)])
    info["instances"] = dict(sorted(counts.items()))
    info["shapt_cells"] = {n: counts.get(n, 0) for n in cells.ROW_CELLS}
    info["area"] = area(counts, sizes, info["fill_cells"])
    info["area"]["die_um2"] = die_area(text)
    return info


def verdict(res: dict) -> list[str]:
    """What keeps result.json from being a good run: every variant DRC 0 and LVS match, STA
    at every corner and power, the SHAPT variant using SHAPT cells.  Empty when good."""
    bad = []
    for v in VARIANTS:
        r = res.get("variants", {}).get(v)
        if not isinstance(r, dict):
            bad.append(f"no {v} variant")
            continue
        if r.get("drc", {}).get("errors") != 0:
            bad.append(f"{v}: DRC {r.get('drc', {}).get('errors')!r} errors")
        if r.get("lvs", {}).get("match") is not True:
            bad.append(f"{v}: LVS does not match")
        for c in CORNERS:
            p = r.get("sta", {}).get(c, {}).get("achieved_period_ns")
            if not isinstance(p, (int, float)) or isinstance(p, bool) or not math.isfinite(p) or p <= 0:
                bad.append(f"{v}: no achieved period at {c}")
        pw = r.get("sta", {}).get(POWER_CORNER, {}).get("power_w", {}).get("total")
        if not isinstance(pw, (int, float)) or isinstance(pw, bool) or not pw > 0:
            bad.append(f"{v}: no power at {POWER_CORNER}")
        a = r.get("area", {}).get("std_cell_um2")
        if not isinstance(a, (int, float)) or isinstance(a, bool) or not a > 0:
            bad.append(f"{v}: no standard-cell area")
    s = res.get("variants", {}).get("shapt", {})
    if isinstance(s, dict):
        used = [k for k in res.get("synth_kinds", []) if s.get("shapt_cells", {}).get(k, 0) > 0]
        if not used:
            bad.append("shapt: no SHAPT cell that synthesis can use was placed")
    k = res.get("variants", {}).get("kit", {})
    if isinstance(k, dict) and any(k.get("shapt_cells", {}).values()):
        bad.append("kit: SHAPT cells in the kit-only block")
    return bad


def _check(vk: tuple[str, str]) -> dict:
    """One kit check of one variant (a process of its own: KLayout's DRC or LVS)."""
    variant, kind = vk
    return {"drc": run_drc, "lvs": run_lvs}[kind](variant)


def read_json(path: Path, make: str):
    """A JSON file's data, or one line naming it missing (and the command that writes it) or garbled."""
    if not Path(path).is_file():
        raise GcdError(f"{path} missing: run `{make}`")
    try:
        return json.loads(Path(path).read_text())
    except json.JSONDecodeError as e:
        raise GcdError(f"{path}: not JSON ({e.msg}, line {e.lineno})") from None


def load_result(path: Path = RESULT) -> dict:
    """out/gcd/result.json, or one line naming what is wrong with it."""
    r = read_json(path, "make gcd")
    if not isinstance(r, dict) or not isinstance(r.get("variants"), dict):
        raise GcdError(f"{path}: not a gcd result (no variants)")
    return r


def write_json(path: Path, data: dict) -> None:
    rowblock._write(path, json.dumps(data, indent=1) + "\n")


def git_commit() -> str:
    p = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return (p.stdout.strip() or "?") + ("+changes" if dirty else "")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shapt.gcdblock", description=__doc__.splitlines()[0])
    ap.add_argument("-j", type=int, default=2)
    ap.add_argument("--stage", default="all", choices=["all", "flow", "measure"],
                    help="flow: the two flows only; measure: checks and figures on the flows there")
    ap.add_argument("--kit-only", action="store_true",
                    help="the kit-only variant alone, into tests/cases/gcd/kit.json with its versions (make gcd-kit)")
    ap.add_argument("--buffers", default=None,
                    help="SHAPT's data buffers, smallest first (default: blocks/gcd/config.mk's SHAPT_BUFFERS)")
    a = ap.parse_args(argv)
    try:
        return run(a)
    except (GcdError, VerifyError) as e:
        print(f"error: gcd: {e}", file=sys.stderr)
        return 1


def run(a) -> int:
    if a.j < 1:
        raise GcdError(f"-j must be at least 1 (got {a.j})")
    t_start = time.monotonic()
    commit = git_commit()           # the code this run's figures come from
    RESULT.unlink(missing_ok=True)
    # every tool of the run (the flows, the kit's DRC, which starts a thread per CPU) on J CPUs
    if hasattr(os, "sched_setaffinity"):
        os.sched_setaffinity(0, sorted(os.sched_getaffinity(0))[:a.j])
    buffers = a.buffers.split() if a.buffers is not None else None
    run_variants = ["kit"] if a.kit_only else ["shapt"]
    case = None if a.kit_only else load_kit()       # a version mismatch stops here, before the flow
    if a.stage in ("all", "flow"):
        OUT.mkdir(parents=True, exist_ok=True)
        t0 = time.monotonic()
        rowblock.write_inputs(OUT)
        inputs_seconds = round(time.monotonic() - t0, 1)
        if not a.kit_only:
            check_buffers(flow_setting("shapt", "SHAPT_BUFFERS", buffers) if buffers is None else buffers)
        t0 = time.monotonic()
        cores = max(1, -(-a.j // 2))      # each flow's NUM_CORES as when both ran side by side
        for v in run_variants:
            run_flow(v, cores, buffers)
        flows_seconds = round(time.monotonic() - t0, 1)
        if a.stage == "flow":
            return 0
    t_measure = time.monotonic()
    res = {"design": DESIGN, "platform": PLATFORM, "flow_home": str(rowblock.flow_home()),
           "shipped_config": str(shipped_config()), "commit": commit, "jobs": a.j,
           "corners": {c: [kit_lib(c).name, row_lib(c).name] for c in CORNERS}, "power_corner": POWER_CORNER,
           "spef": "the flow's OpenRCX 6_final.spef (one RC corner, platform rcx_patterns.rules) at every corner"}
    variants = {v: measure(v) for v in run_variants}
    checks = [(v, k) for v in run_variants for k in ("drc", "lvs")]
    got = jobs.pmap(_check, checks, a.j, processes=True)
    for (v, k), r in zip(checks, got):
        variants[v][k] = r
    runs = [(v, c) for v in run_variants for c in CORNERS]
    got = jobs.pmap(lambda vc: run_sta(*vc), runs, a.j)
    for (v, c), r in zip(runs, got):
        variants[v].setdefault("sta", {})[c] = r
    if a.kit_only:
        KIT_CASE.parent.mkdir(parents=True, exist_ok=True)
        write_json(KIT_CASE, {"made_by": "make gcd-kit (python3 -m shapt.gcdblock --kit-only)", "commit": commit,
                              "versions": versions(), "kit": variants["kit"]})
        print(f"wrote {KIT_CASE.relative_to(ROOT)}")
        return 0
    variants["kit"] = case["kit"]
    res["kit_case"] = {"file": str(KIT_CASE.relative_to(ROOT)), "commit": case.get("commit"),
                       "versions": case["versions"]}
    res["variants"] = variants
    amap = flow_setting("shapt", "ADDER_MAP_FILE", buffers)
    mapped = map_cells(Path(amap[0]).read_text()) if amap else []
    res["adder_map"] = amap[0] if amap else None
    res["synth_kinds"] = synth_kinds(row_lib("typ").read_text(), variants["shapt"]["dont_use"], mapped)
    if a.stage == "all":
        res["inputs_seconds"], res["flows_seconds"] = inputs_seconds, flows_seconds
    res["measure_seconds"] = round(time.monotonic() - t_measure, 1)
    res["total_seconds"] = round(time.monotonic() - t_start, 1)
    res["verdict"] = verdict(res)
    write_json(RESULT, res)
    print(summary(res))
    return 1 if res["verdict"] else 0


def summary(res: dict) -> str:
    L = [f"gcd ({res['commit']}, J = {res['jobs']}):"]
    for v in VARIANTS:
        r = res["variants"][v]
        sta = ", ".join(f"{c} {r['sta'][c]['achieved_period_ns']:.4f} ns" for c in CORNERS)
        L.append(f"  {v}: DRC {r['drc']['errors']}, LVS {'match' if r['lvs']['match'] else 'MISMATCH'}, "
                 f"area {r['area']['std_cell_um2']:.1f} um2, period {sta}, "
                 f"power {r['sta'][POWER_CORNER]['power_w']['total'] * 1e3:.4f} mW, flow {r['flow_seconds']} s")
    s = {k: n for k, n in res["variants"]["shapt"]["shapt_cells"].items() if n}
    L.append(f"  SHAPT cells in the shapt variant: {s}; synthesis can use {res['synth_kinds']}")
    L += [f"  FAIL: {b}" for b in res["verdict"]]
    return "\n".join(L)


if __name__ == "__main__":
    sys.exit(main())
