"""The kit side of the adder comparison (the specification §6.5): a 32-bit adder from
sg13g2_stdcell alone, built with OpenROAD-flow-scripts and measured the way the SHAPT macro
is.

    python3 -m shapt.compare.kitadder          # full: survey, sweep, TIGHT + RELAXED, 100 vectors, tt + ss
    python3 -m shapt.compare.kitadder --ci     # TIGHT only at the swept period, 20 vectors, tt
    python3 -m shapt.compare.kitadder --reuse  # measure again, taking finished flow runs as they are

Full mode runs the survey and sweep flows in parallel, two cores each
(NUM_CORES=2, nproc/2 at a time); single flows get NUM_CORES=nproc (--cores).

Steps (all from scratch, products under out/kitadder/, figures in
out/compare/kitadder.json):

1. ``blocks/kitadder``: ``assign {cout, s} = a + b`` (combinational), a virtual
   clock whose period is the input-to-output budget (KITADDER_PERIOD), inputs
   ideal with a 50 ps 0-100 % ramp, 0.4 fF on every output.
2. ORFS on ihp-sg13g2.  TIGHT: the flow's wrapped-operator synthesis
   (SWAP_ARITH_OPERATORS, Kogge-Stone, the only setting that beat ~1.5 ns in the
   synthesis survey below), the period swept (full mode) and the fastest routed
   result kept.  RELAXED: a ripple-carry $lcu map with ABC's area script and a
   20 ns budget, the smallest the flow gave.  The survey (full mode) runs each
   synthesis setting to the floorplan and records the unplaced critical delay.
   DONT_BUFFER_PORTS=1 (the macro has no port buffers either); FILL_CELLS =
   fill cells only (the kit's decaps break M1.b).
3. OpenSTA (``sta``) on the routed netlist with the OpenRCX SPEF (the flow's
   own rules, re-extracted from 6_final.odb flat; the flow's 6_final.spef gives
   the same numbers and is also timed) at tt and ss with the kit's Liberty;
   leakage from report_power; area and cell count from the placed instances.
   ngspice on the whole routed netlist (kit cell CDL, SPEF R and C including
   coupling, 0.4 fF loads): energy per addition over the random vectors of
   shapt/sim/tree.py (same seed), and the critical vectors (each of the STA's
   worst endpoints, a carry from the path's start bit to its end bit, both
   edges, plus bit 0 to cout) as the cross-check of the STA delay.
4. FO4 and FO4x at tt and ss from shapt/sim/fo4.py (the project's one yardstick: the kit's
   sg13g2_inv_1 in a five-stage FO4 chain, middle stage).
5. Kit DRC (run_drc.py --no_density, every rule on) and LVS (run_lvs.py
   --run_mode=deep) of the merged 6_final.gds against the flow's netlist
   written as CDL with the kit's cell CDL.
6. Gate-level Icarus simulation of each routed netlist with the kit's Verilog
   models against a + b.

ngspice corners are the project's (shapt/sim/bench.py CORNERS: tt = mos_tt
1.2 V 27 C, ss = mos_ss 1.08 V 125 C); the Liberty files are 25 C / 125 C.
The kit's cell CDL are schematic netlists (no cell-internal parasitics), the
wires are the SPEF's.
"""
from __future__ import annotations

import argparse
import json
import os
import random
import re
import shutil
import subprocess
import sys
import tempfile
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from ..jobs import pmap
from ..sim import bench, fo4
from ..verify import VerifyError, orfs_env
from ..verify import drc as kit_drc
from ..verify import lvs as kit_lvs

ROOT = Path(__file__).resolve().parents[2]
BLOCK = ROOT / "blocks" / "kitadder"
OUT = ROOT / "out" / "kitadder"
JSON_OUT = ROOT / "out" / "compare" / "kitadder.json"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
TOP = "kitadder"
WIDTH = 32

C_LOAD = 0.4e-15        # F on every output, as the SHAPT trees are loaded
T_EDGE = 50e-12         # s, 0-100 % input ramp (shapt/sim/tree.py)
SEED = 1                # the random operands of shapt/sim/tree.py (same generator, same seed)

FILLERS = {"sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_fill_8",
           "sg13g2_decap_4", "sg13g2_decap_8"}

# ---------------------------------------------------------------- flow settings
COMMON_FLOW = {"DONT_BUFFER_PORTS": "1"}
TIGHT_FLOW = {"SWAP_ARITH_OPERATORS": "1", "OPENROAD_HIERARCHICAL": "1",
              "SYNTH_WRAPPED_ADDERS": "KOGGE_STONE"}
RELAXED_FLOW = {"SYNTH_OPERATIONS_ARGS": f"-extra-map {BLOCK / 'lcu_ripple.v'}", "ABC_AREA": "1"}
# The budget the TIGHT variant is built at in --ci mode: the fastest routed result
# of the full sweep (out/compare/kitadder.json "tight_sweep").  Between 0.4 and
# 1.2 ns the routed delay stayed within 1.26-1.29 ns (placement noise): timing
# stopped improving; the flow's timing-driven placement and repair_timing add
# ~200 buffers (GPL_TIMING_DRIVEN=0, or a denser core, came out slower).
TIGHT_PERIOD = 0.4
TIGHT_SWEEP = (0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2)
RELAXED_PERIOD = 20.0
# synthesis survey (floorplan only, 0.5 ns budget): which flow setting gives the fastest adder
SURVEY = {
    "flat_abc_speed": {},
    "flat_noabc": {"SYNTH_ARGS": "-noabc"},
    "flat_abc_area": {"ABC_AREA": "1"},
    **{f"wrapped_{a.lower()}": {"SWAP_ARITH_OPERATORS": "1", "OPENROAD_HIERARCHICAL": "1",
                                "SYNTH_WRAPPED_ADDERS": a}
       for a in ("KOGGE_STONE", "HAN_CARLSON", "SKLANSKY", "BRENT_KUNG")},
    "wrapped_kogge_stone_noabc": {"SYNTH_ARGS": "-noabc", **TIGHT_FLOW},
    "flat_ripple_abc_area": RELAXED_FLOW,
}
SURVEY_PERIOD = 0.5


class KitAdderError(RuntimeError):
    """A tool failed or a product is missing: one line naming it."""


def kit() -> Path:
    k = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not k.is_dir():
        raise KitAdderError(f"PDK not found: {k} (set PDK_ROOT)")
    return k


def kit_lib(corner: str) -> Path:
    name = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}[corner]
    p = kit() / "libs.ref/sg13g2_stdcell/lib" / name
    if not p.is_file():
        raise KitAdderError(f"kit Liberty not found: {p}")
    return p


def kit_cdl() -> Path:
    p = kit() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
    if not p.is_file():
        raise KitAdderError(f"kit cell CDL not found: {p}")
    return p


def kit_verilog() -> list[Path]:
    d = kit() / "libs.ref/sg13g2_stdcell/verilog"
    files = [d / "sg13g2_stdcell.v", d / "sg13g2_udp.v"]
    for f in files:
        if not f.is_file():
            raise KitAdderError(f"kit Verilog models not found: {f}")
    return files


def _tool(name: str) -> str:
    exe = shutil.which(name)
    if exe is None:
        raise KitAdderError(f"{name} not found on PATH")
    return exe


def _run(cmd: list[str], log: Path, env: dict | None = None, cwd: Path | None = None,
         timeout: float = 7200, what: str = "") -> float:
    """Run cmd with output to log; raise KitAdderError naming the log on failure."""
    log.parent.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    with open(log, "w") as fh:
        try:
            p = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                               timeout=timeout)
        except subprocess.TimeoutExpired:
            raise KitAdderError(f"{what or cmd[0]} timed out after {timeout:.0f} s (log {log})") from None
    if p.returncode != 0:
        tail = [ln for ln in log.read_text(errors="replace").splitlines() if ln.strip()][-1:] or ["?"]
        raise KitAdderError(f"{what or cmd[0]} failed (rc={p.returncode}): {tail[0].strip()[:200]} (log {log})")
    return time.monotonic() - t0


# ---------------------------------------------------------------- ORFS
@dataclass
class Flow:
    name: str
    period: float
    work: Path
    seconds: float

    @property
    def results(self) -> Path:
        return self.work / "results" / "ihp-sg13g2" / TOP / self.name

    @property
    def reports(self) -> Path:
        return self.work / "reports" / "ihp-sg13g2" / TOP / self.name

    @property
    def logs(self) -> Path:
        return self.work / "logs" / "ihp-sg13g2" / TOP / self.name


def run_flow(name: str, period: float, settings: dict, cores: int, target: str | None = None,
             base: Path = OUT, reuse: bool = False) -> Flow:
    """The flow from scratch in base/name (WORK_HOME), FLOW_VARIANT=name.  With reuse, a
    finished run of the same name, period and settings is taken as it is."""
    if not (FLOW_HOME / "Makefile").is_file():
        raise KitAdderError(f"OpenROAD-flow-scripts not found: {FLOW_HOME} (set FLOW_HOME)")
    work = base / name
    stamp = work / "kitadder_flow.json"
    key = {"period": period, "settings": settings, "common": COMMON_FLOW, "target": target}
    if reuse and stamp.is_file():
        done = json.loads(stamp.read_text())
        if done.get("key") == key:
            return Flow(name, period, work, done["seconds"])
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = orfs_env(NUM_CORES=str(cores), KITADDER_PERIOD=f"{period:g}", **COMMON_FLOW, **settings)
    cmd = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={BLOCK / 'config.mk'}",
           f"WORK_HOME={work}", f"FLOW_VARIANT={name}"] + ([target] if target else [])
    dt = _run(cmd, work / "flow.log", env=env, cwd=work, what=f"ORFS {name}")
    stamp.write_text(json.dumps({"key": key, "seconds": round(dt, 1)}) + "\n")
    return Flow(name, period, work, dt)


def floorplan_delay(flow: Flow) -> float:
    """Critical delay (ns) after the floorplan's repair_timing (unplaced, no wires)."""
    log = flow.logs / "2_1_floorplan.log"
    rows = [ln for ln in log.read_text().splitlines() if re.match(r"\s+final\s+\|", ln)]
    if not rows:       # no violation: repair_timing printed no table
        return flow.period
    wns = float(rows[-1].split("|")[7])
    return round(flow.period - wns, 4)


def synth_stats(flow: Flow) -> dict:
    """Area and cell count after synthesis: the whole design (the "design hierarchy"
    section when the flow keeps the adder as a module, else the flat top)."""
    text = (flow.reports / "synth_stat.txt").read_text()
    if "=== design hierarchy ===" in text:
        text = text.split("=== design hierarchy ===", 1)[1]
    m = re.findall(r"Chip area for (?:top )?module '\\?kitadder':\s*([\d.]+)", text)
    n = re.findall(r"^\s+(\d+)\s+\S+\s+cells\s*$", text, re.M)
    return {"area_um2": float(m[-1]) if m else None, "cells": int(n[0]) if n else None}


# ---------------------------------------------------------------- export from the routed db
EXPORT_TCL = r"""
read_db $::env(KA_ODB)
set block [ord::get_db_block]
set out [open $::env(KA_DIR)/cells.tsv w]
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  set line [list [$inst getName] [$m getName] [$m getArea]]
  foreach it [$inst getITerms] {
    set n [$it getNet]
    if {$n ne "NULL"} { lappend line "[[$it getMTerm] getName]=[$n getName]" }
  }
  puts $out [join $line "\t"]
}
close $out
set die [$block getDieArea]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set f [open $::env(KA_DIR)/die.txt w]
puts $f "[expr {double([$die dx])/$dbu}] [expr {double([$die dy])/$dbu}] [expr {double([$core dx])/$dbu}] [expr {double([$core dy])/$dbu}]"
close $f
write_verilog -remove_cells {%FILLERS%} $::env(KA_DIR)/flat.v
write_cdl -masters $::env(KA_CDL) $::env(KA_DIR)/flat.cdl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(KA_RCX)
write_spef $::env(KA_DIR)/flat.spef
"""


def export(flow: Flow, dest: Path) -> Path:
    odb = flow.results / "6_final.odb"
    if not odb.is_file():
        raise KitAdderError(f"routed database not found: {odb}")
    dest.mkdir(parents=True, exist_ok=True)
    tcl = dest / "export.tcl"
    tcl.write_text(EXPORT_TCL.replace("%FILLERS%", " ".join(sorted(FILLERS))))
    env = dict(os.environ, KA_ODB=str(odb), KA_DIR=str(dest), KA_CDL=str(kit_cdl()),
               KA_RCX=str(FLOW_HOME / "platforms/ihp-sg13g2/rcx_patterns.rules"))
    _run([_tool("openroad"), "-exit", "-no_splash", "-no_init", str(tcl)], dest / "export.log",
         env=env, what="openroad export")
    for f in ("cells.tsv", "flat.v", "flat.cdl", "flat.spef", "die.txt"):
        if not (dest / f).is_file():
            raise KitAdderError(f"openroad export wrote no {f} (log {dest / 'export.log'})")
    # LVS reference: the kit's cell CDL followed by the routed top (write_cdl writes only the top)
    (dest / "lvs.cdl").write_text(kit_cdl().read_text() + "\n" + (dest / "flat.cdl").read_text())
    return dest


def _norm(name: str) -> str:
    """One spelling for an instance or net name in odb, Verilog and SPEF (escapes dropped)."""
    return name.replace("\\", "")


@dataclass
class Inst:
    name: str
    master: str
    area: float                 # um^2
    pins: dict[str, str]        # pin -> net (normalised)


def read_cells(dest: Path) -> list[Inst]:
    out = []
    for ln in (dest / "cells.tsv").read_text().splitlines():
        f = ln.split("\t")
        if len(f) < 3:
            continue
        pins = dict(p.split("=", 1) for p in f[3:])
        out.append(Inst(_norm(f[0]), f[1], int(f[2]) / 1e6, {k: _norm(v) for k, v in pins.items()}))
    if not out:
        raise KitAdderError(f"no instances in {dest / 'cells.tsv'}")
    return out


# ---------------------------------------------------------------- kit cell netlists
@dataclass
class Cell:
    name: str
    pins: list[str]
    lines: list[str]
    devices: int
    diodes: bool


def read_kit_cells(path: Path | None = None) -> dict[str, Cell]:
    """Every .SUBCKT of the kit's CDL, devices as ngspice subcircuit calls."""
    path = path or kit_cdl()
    cells: dict[str, Cell] = {}
    cur = None
    text = re.sub(r"\n\+", " ", path.read_text())
    for ln in text.splitlines():
        ln = ln.strip()
        if not ln or ln.startswith("*"):
            continue
        tok = ln.split()
        head = tok[0].upper()
        if head == ".SUBCKT":
            cur = Cell(tok[1], [t for t in tok[2:] if "=" not in t], [], 0, False)
        elif head == ".ENDS":
            if cur is None:
                raise KitAdderError(f"{path}: .ENDS without .SUBCKT")
            cells[cur.name] = cur
            cur = None
        elif cur is not None and head[0] == "M":
            cur.lines.append("X" + ln)
            cur.devices += 1
        elif cur is not None and head[0] == "D":
            # kit antenna diodes are subcircuits dantenna / dpantenna with l, w
            keep = [t for t in tok[4:] if t.split("=")[0].lower() in ("l", "w")]
            cur.lines.append(" ".join(["X" + tok[0], tok[1], tok[2], tok[3], *keep]))
            cur.devices += 1
            cur.diodes = True
        elif cur is not None:
            raise KitAdderError(f"{path}: unsupported element {tok[0]} in {cur.name}")
    if not cells:
        raise KitAdderError(f"no .SUBCKT in {path}")
    return cells


# ---------------------------------------------------------------- SPEF
@dataclass
class Parasitics:
    res: list[tuple[str, str, float]]       # node, node, ohm
    cap: list[tuple[str, str | None, float]]  # node, node or None (ground), F
    pin_nodes: set[str]                     # "inst:pin" keys that are SPEF nodes
    ports: set[str]
    bridged: int                            # pin nodes joined with 1 mOhm (no RES path in the SPEF)


def read_spef(path: Path) -> Parasitics:
    if not path.is_file():
        raise KitAdderError(f"SPEF not found: {path}")
    text = path.read_text()
    names: dict[str, str] = {}
    cunit, runit = 1e-12, 1.0
    m = re.search(r"\*C_UNIT\s+([\d.eE+-]+)\s+(\w+)", text)
    if m:
        cunit = float(m.group(1)) * {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}[m.group(2).upper()]
    m = re.search(r"\*R_UNIT\s+([\d.eE+-]+)\s+(\w+)", text)
    if m:
        runit = float(m.group(1)) * {"OHM": 1.0, "KOHM": 1e3}[m.group(2).upper()]
    nm = re.search(r"\*NAME_MAP(.*?)\n\s*\n(?=\*)", text, re.S)
    if nm:
        for ln in nm.group(1).splitlines():
            f = ln.split(None, 1)
            if len(f) == 2:
                names[f[0]] = _norm(f[1].strip())

    def node(tok: str) -> str:
        base, sep, rest = tok.partition(":")
        base = names.get(base, _norm(base))
        return base + sep + rest

    res, cap, pin_nodes, ports = [], [], set(), set()
    bridged = 0
    section = None
    conn: list[str] = []
    edges: list[tuple[str, str]] = []
    netname = ""

    def close_net():
        nonlocal bridged
        # every connection point must reach the others through the RES section
        parent: dict[str, str] = {}

        def find(x):
            parent.setdefault(x, x)
            while parent[x] != x:
                parent[x] = parent[parent[x]]
                x = parent[x]
            return x
        for a, b in edges:
            parent[find(a)] = find(b)
        pts = conn or [netname]
        roots = {find(p) for p in pts}
        if len(roots) > 1:
            first = pts[0]
            for p in pts[1:]:
                if find(p) != find(first):
                    res.append((first, p, 1e-3))
                    parent[find(p)] = find(first)
                    bridged += 1

    for ln in text.splitlines():
        s = ln.strip()
        if not s:
            continue
        if s.startswith("*D_NET"):
            netname = node(s.split()[1])
            section, conn, edges = None, [], []
            continue
        if s.startswith("*CONN"):
            section = "conn"
            continue
        if s.startswith("*CAP"):
            section = "cap"
            continue
        if s.startswith("*RES"):
            section = "res"
            continue
        if s.startswith("*END"):
            if section is not None:
                close_net()
            section = None
            continue
        if section == "conn" and s[:2] in ("*P", "*I"):
            f = s.split()
            n = node(f[1])
            conn.append(n)
            (ports if f[0] == "*P" else pin_nodes).add(n)
        elif section == "cap":
            f = s.split()
            if len(f) == 3:
                cap.append((node(f[1]), None, float(f[2]) * cunit))
            elif len(f) == 4:
                cap.append((node(f[1]), node(f[2]), float(f[3]) * cunit))
        elif section == "res":
            f = s.split()
            if len(f) == 4:
                a, b = node(f[1]), node(f[2])
                res.append((a, b, max(float(f[3]) * runit, 1e-3)))
                edges.append((a, b))
    if not res and not cap:
        raise KitAdderError(f"no parasitics read from {path}")
    return Parasitics(res, cap, pin_nodes, ports, bridged)


# ---------------------------------------------------------------- ngspice netlist of the routed block
def port_node(port: str) -> str:
    m = re.fullmatch(r"(a|b|s)\[(\d+)\]", port)
    if m:
        return f"{m.group(1)}_{m.group(2)}"
    return port


def build_spice(dest: Path, cells: dict[str, Cell] | None = None) -> dict:
    """dest/kitadder.sp: .subckt-free flat netlist (instances, R, C) with node names
    vdd / vss / a_i / b_i / s_i / cout; returns what went in."""
    cells = cells or read_kit_cells()
    insts = read_cells(dest)
    par = read_spef(dest / "flat.spef")
    ids: dict[str, str] = {}

    def nid(key: str) -> str:
        if key in ids:
            return ids[key]
        if key.upper() == "VDD":
            v = "vdd"
        elif key.upper() == "VSS":
            v = "vss"
        elif re.fullmatch(r"(a|b|s)\[\d+\]|cout", key):
            v = port_node(key)
        else:
            v = f"n{len(ids)}"
        ids[key] = v
        return v

    used: set[str] = set()
    lines = []
    diodes = False
    for k, inst in enumerate(insts):
        if inst.master in FILLERS:
            continue
        c = cells.get(inst.master)
        if c is None:
            raise KitAdderError(f"cell {inst.master} ({inst.name}) not in the kit CDL")
        if c.devices == 0:
            continue
        diodes |= c.diodes
        nodes = []
        for p in c.pins:
            if p in ("VDD", "VSS"):
                nodes.append(p.lower())
                continue
            net = inst.pins.get(p)
            if net is None:
                raise KitAdderError(f"{inst.name} ({inst.master}): pin {p} unconnected")
            key = f"{inst.name}:{p}"
            nodes.append(nid(key if key in par.pin_nodes else net))
        used.add(inst.master)
        lines.append(f"Xi{k} {' '.join(nodes)} {inst.master}")
    for i, (a, b, r) in enumerate(par.res):
        lines.append(f"Rp{i} {nid(a)} {nid(b)} {r:.6g}")
    for i, (a, b, c) in enumerate(par.cap):
        lines.append(f"Cp{i} {nid(a)} {nid(b) if b else 0} {c:.6g}")
    sub = []
    for name in sorted(used):
        c = cells[name]
        sub += [f".subckt {c.name} {' '.join(c.pins)}", *c.lines, ".ends"]
    text = "\n".join(sub + lines) + "\n"
    (dest / "kitadder.sp").write_text(text)
    return {"instances": sum(1 for ln in lines if ln.startswith("X")),
            "resistors": len(par.res), "capacitors": len(par.cap), "bridged_pins": par.bridged,
            "diodes": diodes, "nodes": len(ids)}


# ---------------------------------------------------------------- OpenSTA
STA_TCL = r"""
read_liberty {%LIB%}
read_verilog {%V%}
link_design kitadder
set ::env(KITADDER_PERIOD) %PERIOD%
read_sdc {%SDC%}
read_spef {%SPEF%}
report_parasitic_annotation
puts "=== PATHS"
report_checks -path_delay max -digits 4 -group_path_count %N% -endpoint_path_count 1 -unique_paths_to_endpoint -fields {slew cap}
puts "=== PAIRS"
%PAIRS%
puts "=== POWER"
report_power -digits 8
"""


def _parse_paths(text: str) -> list[dict]:
    paths = []
    for block in re.split(r"\n(?=Startpoint: )", text):
        m1 = re.search(r"Startpoint: (\S+)", block)
        m2 = re.search(r"Endpoint: (\S+)", block)
        m3 = re.search(r"([-\d.]+)\s+data arrival time", block)
        if not (m1 and m2 and m3):
            continue
        e_in = re.search(r"\s([\^v])\s+\S+ \(in\)", block)
        e_out = re.search(r"\s([\^v])\s+\S+ \(out\)", block)
        insts = {p.rsplit("/", 1)[0] for p in re.findall(r"\s[\^v]\s+(\S+) \(sg13g2_\w+\)", block)}
        paths.append({"from": m1.group(1), "to": m2.group(1), "arrival_ns": float(m3.group(1)),
                      "from_edge": "rise" if e_in and e_in.group(1) == "^" else "fall",
                      "to_edge": "rise" if e_out and e_out.group(1) == "^" else "fall",
                      "cells_on_path": len(insts)})
    return paths


def sta(dest: Path, corner: str, period: float, verilog: Path | None = None, spef: Path | None = None,
        n_paths: int = 12, pairs: list[tuple[str, str, str, str]] = ()) -> dict:
    """Worst paths, given pin-pair arrivals and leakage with OpenSTA at a kit corner."""
    verilog = verilog or dest / "flat.v"
    spef = spef or dest / "flat.spef"
    pair_cmds = []
    for i, (fr, fe, to, te) in enumerate(pairs):
        pair_cmds.append(f'puts "--- PAIR {i}"')
        pair_cmds.append(f"report_checks -{fe}_from [get_ports {{{fr}}}] -{te}_to [get_ports {{{to}}}] "
                         f"-path_delay max -digits 4")
    tcl = (STA_TCL.replace("%LIB%", str(kit_lib(corner))).replace("%V%", str(verilog))
           .replace("%PERIOD%", f"{period:g}").replace("%SDC%", str(BLOCK / "kitadder.sdc"))
           .replace("%SPEF%", str(spef)).replace("%N%", str(n_paths))
           .replace("%PAIRS%", "\n".join(pair_cmds)))
    tag = f"sta_{corner}_{spef.stem}"
    (dest / f"{tag}.tcl").write_text(tcl)
    log = dest / f"{tag}.log"
    _run([_tool("sta"), "-exit", "-no_splash", str(dest / f"{tag}.tcl")], log, what=f"sta {corner}")
    text = log.read_text()
    if re.search(r"^Error", text, re.M):
        raise KitAdderError(f"sta {corner}: {re.search(r'^Error.*', text, re.M).group(0)} (log {log})")
    m = re.search(r"Found (\d+) unannotated drivers", text)
    unannotated = int(m.group(1)) if m else None
    paths = _parse_paths(text.split("=== PATHS", 1)[1].split("=== PAIRS", 1)[0])
    if not paths:
        raise KitAdderError(f"sta {corner}: no path reported (log {log})")
    pair_arr = []
    pair_text = text.split("=== PAIRS", 1)[1].split("=== POWER", 1)[0]
    for i in range(len(pairs)):
        chunk = pair_text.split(f"--- PAIR {i}\n", 1)[1].split("--- PAIR", 1)[0]
        p = _parse_paths(chunk)
        pair_arr.append(p[0]["arrival_ns"] if p else None)
    pw = re.search(r"^Total\s+([\d.eE+-]+)\s+([\d.eE+-]+)\s+([\d.eE+-]+)\s+([\d.eE+-]+)", text, re.M)
    return {"corner": corner, "liberty": kit_lib(corner).name, "spef": str(spef.relative_to(ROOT)),
            "unannotated_drivers": unannotated,
            "delay_ns": max(p["arrival_ns"] for p in paths), "paths": paths,
            "pair_arrivals_ns": pair_arr,
            "leakage_nw": float(pw.group(3)) * 1e9 if pw else None}


# ---------------------------------------------------------------- ngspice of the routed block
def _ngspice(deck: str, work: Path, name: str = "deck.sp", timeout: float = 3600) -> str:
    """bench.run_ngspice, except that a "singular matrix" warning at the operating point
    (KLU, seen on a PSP noise node and on floating-at-start internal nodes), after which
    ngspice's dynamic gmin stepping completes, is no failure."""
    try:
        return bench.run_ngspice(deck, work, name, timeout=timeout)
    except bench.SimError as exc:
        log = work / (Path(name).stem + ".log")
        text = log.read_text(errors="replace") if log.is_file() else ""
        bad = [ln for ln in text.splitlines() if re.search(bench.FAIL_PATTERN, ln, re.I)
               and "no error" not in ln.lower()]
        benign = bad and all(re.search(r"Warning: singular matrix:\s+check node \S+$", ln.strip())
                             for ln in bad)
        if benign and "Dynamic gmin stepping completed" in text and "simulation(s) aborted" not in text:
            return text.split("\n--- stderr ---", 1)[0]
        raise KitAdderError(str(exc)) from None


def _bits(word: int, prefix: str) -> dict[str, int]:
    return {f"{prefix}_{i}": (word >> i) & 1 for i in range(WIDTH)}


def random_operands(n: int, seed: int = SEED) -> list[tuple[int, int]]:
    """The operands shapt/sim/tree.py draws for its random vectors (same generator)."""
    rng = random.Random(seed)
    return [(rng.getrandbits(WIDTH), rng.getrandbits(WIDTH)) for _ in range(n)]


def _deck(dest: Path, cor: bench.Corner, states: list[tuple[int, int]], hold: float,
          diodes: bool, save: list[str], dat: str) -> str:
    vdd = cor.vdd
    tstop = len(states) * hold
    L = [f"* kitadder routed netlist, corner {cor.name}",
         f".lib cornerMOSlv.lib {cor.lib}"]
    if diodes:
        L.append(f".lib cornerDIO.lib dio_{cor.lib.split('_', 1)[1]}")
    # KLU: same energies as the default solver on this block (checked), 4x faster
    L += [f".temp {cor.temp:g}", ".option method=gear klu", f".include {dest / 'kitadder.sp'}",
          f"Vdd vdd 0 DC {vdd:g}", "Vss vss 0 DC 0"]
    for prefix, idx in (("a", 0), ("b", 1)):
        for i in range(WIDTH):
            pts = [(0.0, vdd * ((states[0][idx] >> i) & 1))]
            for k in range(1, len(states)):
                v = vdd * ((states[k][idx] >> i) & 1)
                if v != pts[-1][1]:
                    t0 = k * hold
                    pts += [(t0, pts[-1][1]), (t0 + T_EDGE, v)]
            pts.append((tstop + hold, pts[-1][1]))
            L.append(f"V{prefix}{i} {prefix}_{i} 0 {bench.pwl(pts)}")
    for o in [f"s_{i}" for i in range(WIDTH)] + ["cout"]:
        L.append(f"Cl_{o} {o} 0 {C_LOAD:g}")
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
          bench.tran(T_EDGE, tstop),           # at most T_EDGE/5 per step
          f"wrdata {dat} {' '.join(save)}", "quit", ".endc", ".end", ""]
    return "\n".join(L)


def _settled(tt, v, t_lo, t_hi, vdd):
    """Last 50 % crossing of v in (t_lo, t_hi], or None."""
    last = None
    for i in range(1, len(tt)):
        if tt[i] <= t_lo:
            continue
        if tt[i - 1] > t_hi:
            break
        a, b = v[i - 1] - vdd / 2, v[i] - vdd / 2
        if (a < 0 <= b) or (a >= 0 > b):
            last = tt[i - 1] + (tt[i] - tt[i - 1]) * (-a) / (b - a) if b != a else tt[i]
    return last


def _outputs() -> list[str]:
    return [f"s_{i}" for i in range(WIDTH)] + ["cout"]


def _expect(a: int, b: int) -> dict[str, int]:
    s = a + b
    out = {f"s_{i}": (s >> i) & 1 for i in range(WIDTH)}
    out["cout"] = (s >> WIDTH) & 1
    return out


def spice_run(dest: Path, corner: str, states: list[tuple[int, int]], hold: float, diodes: bool,
              tag: str, timeout: float) -> tuple[list[float], dict[str, list[float]], float]:
    cor = bench.corner(corner)
    work = dest / f"ngspice_{tag}_{corner}"
    save = ["i(Vdd)"] + [f"v({o})" for o in _outputs()] + [f"v(a_{i})" for i in range(WIDTH)] \
        + [f"v(b_{i})" for i in range(WIDTH)]
    deck = _deck(dest, cor, states, hold, diodes, save, "out.dat")
    t0 = time.monotonic()
    _ngspice(deck, work, timeout=timeout)
    dt = time.monotonic() - t0
    names, cols = bench.read_wrdata(work / "out.dat")
    col = dict(zip(names, cols))
    return cols[0], col, dt


def energy(dest: Path, corner: str, n: int, hold: float, diodes: bool, timeout: float) -> dict:
    """Energy per addition over n random operand pairs (from a = b = 0), the
    function check at the end of every cycle, and the settled supply current."""
    cor = bench.corner(corner)
    ops = random_operands(n)
    states = [(0, 0)] + ops
    tt, col, dt = spice_run(dest, corner, states, hold, diodes, "energy", timeout)
    i = col["i(Vdd)"]
    vdd = cor.vdd
    mism = []
    per = []
    for k in range(1, len(states)):
        t0, t1 = k * hold, (k + 1) * hold
        q = 0.0
        for j in range(len(tt) - 1):
            if tt[j] >= t0 and tt[j + 1] <= t1:
                q += (tt[j + 1] - tt[j]) * (i[j] + i[j + 1]) / 2
        per.append(-q * vdd)
        a, b = states[k]
        want = _expect(a, b)
        for o in _outputs():
            v = bench.sample(tt, col[f"v({o})"], t1 - 0.02 * hold)
            if int(v > vdd / 2) != want[o]:
                mism.append(f"vector {k - 1} a={a:#010x} b={b:#010x}: {o}={int(v > vdd / 2)} ({v:.3f} V)")
    e = sum(per) / len(per)
    return {"corner": corner, "vectors": n, "seed": SEED, "cycle_ns": round(hold * 1e9, 3),
            "energy_fj": round(e * 1e15, 2),
            "energy_min_fj": round(min(per) * 1e15, 2), "energy_max_fj": round(max(per) * 1e15, 2),
            "mismatches": mism, "ngspice_s": round(dt, 1)}


def leakage(dest: Path, corner: str, n: int, diodes: bool) -> dict:
    """Supply power (nW) at the DC operating point of n random operand pairs."""
    cor = bench.corner(corner)
    ops = random_operands(n, seed=SEED + 100)
    L = [f"* kitadder leakage, corner {cor.name}", f".lib cornerMOSlv.lib {cor.lib}"]
    if diodes:
        L.append(f".lib cornerDIO.lib dio_{cor.lib.split('_', 1)[1]}")
    L += [f".temp {cor.temp:g}", ".option klu", f".include {dest / 'kitadder.sp'}",
          f"Vdd vdd 0 DC {cor.vdd:g}", "Vss vss 0 DC 0"]
    L += [f"V{p}{i} {p}_{i} 0 DC 0" for p in "ab" for i in range(WIDTH)]
    L += [f"Cl_{o} {o} 0 {C_LOAD:g}" for o in _outputs()]
    L.append(".control")
    for k, (a, b) in enumerate(ops):
        for p, w in (("a", a), ("b", b)):
            L += [f"alter V{p}{i} dc = {cor.vdd * ((w >> i) & 1):g}" for i in range(WIDTH)]
        L += ["op", f"echo LEAK {k} $&i(Vdd)"]
    L += ["quit", ".endc", ".end", ""]
    work = dest / f"ngspice_leak_{corner}"
    log = _ngspice("\n".join(L), work, timeout=1800)
    vals = [float(x) for x in re.findall(r"^LEAK \d+ (\S+)", log, re.M)]
    if len(vals) != n:
        raise KitAdderError(f"leakage {corner}: {len(vals)} of {n} operating points (log {work})")
    pw = [-v * cor.vdd * 1e9 for v in vals]
    return {"corner": corner, "vectors": n, "leakage_nw": round(sum(pw) / n, 3),
            "min_nw": round(min(pw), 3), "max_nw": round(max(pw), 3)}


def path_vectors(start: str, end: str) -> tuple[int, int, int, int]:
    """(a0, b0, a1, b1): a carry born at the start bit, propagated to the end bit.
    The start pin toggles with the other operand's bit at 1 (generate on / off);
    bits between propagate (a = 1, b = 0); the end bit is a = b = 0, so s_end
    equals the carry into it (rises with it)."""
    m = re.fullmatch(r"([ab])\[(\d+)\]", start)
    if not m:
        raise KitAdderError(f"unexpected path start {start}")
    i = int(m.group(2))
    j = WIDTH if end == "cout" else int(re.fullmatch(r"s\[(\d+)\]", end).group(1))
    a = b = 0
    if j > i:
        for k in range(i + 1, min(j, WIDTH)):
            a |= 1 << k
        other = 1 << i
    else:
        other = 0           # s_i from its own operand bit: no carry involved
    if m.group(1) == "a":
        return a, b | other, a | (1 << i), b | other
    return a | other, b, a | other, b | (1 << i)


def crit_vectors(paths: list[dict]) -> list[dict]:
    seen, out = set(), []
    for p in paths + [{"from": "b[0]", "to": "cout"}]:
        key = (p["from"], p["to"])
        if key in seen:
            continue
        seen.add(key)
        a0, b0, a1, b1 = path_vectors(p["from"], p["to"])
        out.append({"from": p["from"], "to": p["to"], "v0": (a0, b0), "v1": (a1, b1)})
    return out


def crit_delay(dest: Path, corner: str, vecs: list[dict], hold: float, diodes: bool,
               timeout: float) -> list[dict]:
    """ngspice delay (input 50 % to the last output 50 % crossing) of each vector pair, both edges."""
    cor = bench.corner(corner)
    states = []
    for v in vecs:
        states += [v["v0"], v["v1"], v["v0"]]
    tt, col, dt = spice_run(dest, corner, states, hold, diodes, "crit", timeout)
    out = []
    for n, v in enumerate(vecs):
        node = port_node(v["to"])
        for step, edge_in in ((1, "rise"), (2, "fall")):
            k = 3 * n + step
            t_in = k * hold + T_EDGE / 2
            t_out = _settled(tt, col[f"v({node})"], k * hold, (k + 1) * hold, cor.vdd)
            before = bench.sample(tt, col[f"v({node})"], k * hold - 0.01e-9)
            after = bench.sample(tt, col[f"v({node})"], (k + 1) * hold - 0.01e-9)
            toggled = (before > cor.vdd / 2) != (after > cor.vdd / 2)
            out.append({"from": v["from"], "to": v["to"], "from_edge": edge_in,
                        "to_edge": "rise" if after > cor.vdd / 2 else "fall",
                        "a0": f"{v['v0'][0]:#010x}", "b0": f"{v['v0'][1]:#010x}",
                        "a1": f"{v['v1'][0]:#010x}", "b1": f"{v['v1'][1]:#010x}",
                        "toggled": toggled,
                        "delay_ns": round((t_out - t_in) * 1e9, 4) if (t_out and toggled) else None})
    return out


# ---------------------------------------------------------------- gate-level simulation (Icarus)
TB = r"""
`timescale 1ns/10ps
module tb;
  reg [31:0] a, b;
  wire [31:0] s;
  wire cout;
  integer k, bad, seed;
  kitadder dut (.a(a), .b(b), .s(s), .cout(cout));
  task check;
    begin
      #5;
      if ({cout, s} !== {1'b0, a} + {1'b0, b}) begin
        bad = bad + 1;
        if (bad <= 5) $display("MISMATCH a=%h b=%h got %h%h", a, b, cout, s);
      end
    end
  endtask
  initial begin
    bad = 0; seed = %SEED%;
    a = 0; b = 0; check;
    a = 32'hffffffff; b = 1; check;
    a = 32'hffffffff; b = 32'hffffffff; check;
    a = 32'h55555555; b = 32'haaaaaaaa; check;
    for (k = 0; k < 32; k = k + 1) begin
      a = 32'hffffffff >> k; b = 1 << (31 - k); check;
      a = 1 << k; b = 1 << k; check;
    end
    for (k = 0; k < %N%; k = k + 1) begin
      a = $random(seed); b = $random(seed); check;
    end
    $display("CHECKED %0d MISMATCHES %0d", %N% + 68, bad);
    $finish;
  end
endmodule
"""


def gate_sim(netlist: Path, work: Path, n: int = 2000, seed: int = 7) -> dict:
    """Simulate a routed netlist in Icarus with the kit's Verilog models against a + b."""
    if not netlist.is_file():
        raise KitAdderError(f"netlist not found: {netlist}")
    work.mkdir(parents=True, exist_ok=True)
    tb = work / "tb.v"
    tb.write_text(TB.replace("%N%", str(n)).replace("%SEED%", str(seed)))
    exe = work / "tb.vvp"
    # Icarus 13 rejects the models' specify blocks (ifnone with edge paths): they are
    # timing only and are dropped in a run-time copy outside the repository.
    with tempfile.TemporaryDirectory(prefix="kitadder_models_") as tmp:
        models = []
        for f in kit_verilog():
            c = Path(tmp) / f.name
            c.write_text(re.sub(r"\bspecify\b.*?\bendspecify\b", "", f.read_text(), flags=re.S))
            models.append(str(c))
        _run([_tool("iverilog"), "-g2012", "-s", "tb", "-o", str(exe), str(tb), str(netlist), *models],
             work / "iverilog.log", what="iverilog")
    _run([_tool("vvp"), "-n", str(exe)], work / "vvp.log", what="vvp")
    text = (work / "vvp.log").read_text()
    m = re.search(r"CHECKED (\d+) MISMATCHES (\d+)", text)
    if not m:
        raise KitAdderError(f"gate-level simulation printed no result (log {work / 'vvp.log'})")
    return {"vectors": int(m.group(1)), "mismatches": int(m.group(2))}


# ---------------------------------------------------------------- one variant, measured
@dataclass
class Plan:
    """How much of the measurement a run does (full or --ci)."""
    vectors: int                # random operand pairs for the energy
    energy_corners: list[str]
    crit_corners: list[str]     # ngspice cross-check of the STA delay
    crit_paths: int             # distinct worst STA endpoints simulated (plus bit 0 -> cout)
    leak_vectors: int           # DC operating points for the ngspice leakage


FULL = Plan(100, ["tt", "ss"], ["tt", "ss"], 6, 4)
CI = Plan(20, ["tt"], ["tt"], 3, 2)


def _ceil_half_ns(t_ns: float) -> float:
    """Seconds, t rounded up to a multiple of 0.5 ns."""
    return -(-t_ns // 0.5) * 0.5 * 1e-9


def measure(name: str, flow: Flow, plan: Plan, cells: dict[str, Cell], timeout: float,
            base: Path = OUT) -> dict:
    dest = base / "measure" / name
    if dest.exists():
        shutil.rmtree(dest)
    t0 = time.monotonic()
    secs = {}
    export(flow, dest)
    insts = read_cells(dest)
    logic = [i for i in insts if i.master not in FILLERS]
    fill = [i for i in insts if i.master in FILLERS]
    by_master = Counter(i.master for i in logic)
    die = [float(x) for x in (dest / "die.txt").read_text().split()]
    res = {
        "flow": {"period_ns": flow.period, "flow_s": round(flow.seconds, 1),
                 "settings": {**COMMON_FLOW, **(TIGHT_FLOW if name == "TIGHT" else RELAXED_FLOW)},
                 "work": str(flow.work.relative_to(ROOT))},
        "cells": len(logic),
        "cells_by_master": dict(sorted(by_master.items())),
        "buffers": sum(v for k, v in by_master.items() if k.startswith("sg13g2_buf")),
        "fill_cells": len(fill),
        "transistors": sum(cells[i.master].devices for i in logic),
        "area_um2": round(sum(i.area for i in logic), 3),
        "die_um": die[:2], "core_um": die[2:],
        "synth": synth_stats(flow),
        "netlist": str((dest / "flat.v").relative_to(ROOT)),
        "gds": str((flow.results / "6_final.gds").relative_to(ROOT)),
    }
    net = build_spice(dest, cells)
    res["spice_netlist"] = net
    # STA at both corners on the re-extracted flat SPEF, and on the flow's own 6_final.spef
    t = time.monotonic()
    res["sta"] = {c: sta(dest, c, flow.period) for c in ("tt", "ss")}
    res["sta_flow_spef_ns"] = {c: sta(dest, c, flow.period, verilog=flow.results / "6_final.v",
                                      spef=flow.results / "6_final.spef", n_paths=1)["delay_ns"]
                               for c in ("tt", "ss")}
    secs["sta"] = time.monotonic() - t
    # ngspice: the critical vectors (cross-check of the STA delay)
    vecs = crit_vectors(res["sta"]["tt"]["paths"][:plan.crit_paths])
    res["crit"] = {}
    for c in plan.crit_corners:
        t = time.monotonic()
        hold = _ceil_half_ns(2 * res["sta"][c]["delay_ns"])
        meas = crit_delay(dest, c, vecs, hold, net["diodes"], timeout)
        pairs = [(m["from"], m["from_edge"], m["to"], m["to_edge"]) for m in meas]
        arr = sta(dest, c, flow.period, n_paths=1, pairs=pairs)["pair_arrivals_ns"]
        for m, a in zip(meas, arr):
            m["sta_ns"] = a
        got = [m["delay_ns"] for m in meas if m["delay_ns"] is not None]
        r = {"cycle_ns": round(hold * 1e9, 3), "transitions": meas,
             "ngspice_delay_ns": max(got) if got else None,
             "sta_delay_ns": res["sta"][c]["delay_ns"],
             "untoggled": sum(1 for m in meas if not m["toggled"])}
        if r["ngspice_delay_ns"]:
            r["sta_over_ngspice"] = round(r["sta_delay_ns"] / r["ngspice_delay_ns"], 4)
        res["crit"][c] = r
        secs[f"crit_{c}"] = time.monotonic() - t
    # ngspice: energy per addition over the random vectors, leakage at DC
    res["energy"], res["leakage_ngspice"] = {}, {}
    for c in plan.energy_corners:
        t = time.monotonic()
        cyc = max(bench.corner(c).cycle, _ceil_half_ns(1.5 * res["sta"][c]["delay_ns"]))
        res["energy"][c] = energy(dest, c, plan.vectors, cyc, net["diodes"], timeout)
        secs[f"energy_{c}"] = time.monotonic() - t
        t = time.monotonic()
        res["leakage_ngspice"][c] = leakage(dest, c, plan.leak_vectors, net["diodes"])
        secs[f"leakage_{c}"] = time.monotonic() - t
    t = time.monotonic()
    res["gate_sim"] = gate_sim(dest / "flat.v", dest / "gatesim")
    secs["gate_sim"] = time.monotonic() - t
    # kit DRC and LVS of the merged GDS
    gds = flow.results / "6_final.gds"
    try:
        d = kit_drc.run(gds, TOP, dest / "drc")
        res["drc"] = {"errors": d.errors, "by_rule": d.by_rule, "seconds": round(d.seconds, 1),
                      "gds": str(gds.relative_to(ROOT))}
        lv = kit_lvs.run(gds, dest / "lvs.cdl", TOP, dest / "lvs")
        res["lvs"] = {"match": lv.match, "seconds": round(lv.seconds, 1),
                      "summary": lv.summary.splitlines()[0]}
    except VerifyError as exc:
        raise KitAdderError(str(exc)) from None
    res["seconds"] = {k: round(v, 1) for k, v in secs.items()}
    res["measure_s"] = round(time.monotonic() - t0, 1)
    return res


# ---------------------------------------------------------------- main
def summary(report: dict) -> dict:
    """The headline figures of each variant, delays also in FO4 of the same corner."""
    out = {}
    for n in ("TIGHT", "RELAXED"):
        r = report.get(n)
        if not r:
            continue
        row = {"cells": r["cells"], "transistors": r["transistors"], "area_um2": r["area_um2"],
               "drc_errors": r["drc"]["errors"], "lvs_match": r["lvs"]["match"]}
        for c in ("tt", "ss"):
            fo4_ns = report["fo4"][c]["fo4_ps"] / 1000
            row[f"sta_{c}_ns"] = r["sta"][c]["delay_ns"]
            row[f"sta_{c}_fo4"] = round(r["sta"][c]["delay_ns"] / fo4_ns, 2)
            row[f"leakage_sta_{c}_nw"] = round(r["sta"][c]["leakage_nw"], 2)
            if c in r["crit"]:
                row[f"ngspice_{c}_ns"] = r["crit"][c]["ngspice_delay_ns"]
                row[f"ngspice_{c}_fo4"] = round(r["crit"][c]["ngspice_delay_ns"] / fo4_ns, 2)
            if c in r["energy"]:
                row[f"energy_{c}_fj"] = r["energy"][c]["energy_fj"]
                row[f"leakage_ngspice_{c}_nw"] = r["leakage_ngspice"][c]["leakage_nw"]
        out[n] = row
    return out


def _pool(jobs: list, workers: int):
    return pmap(lambda j: j(), jobs, max(1, workers))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shapt.compare.kitadder", description=__doc__.split("\n")[0])
    ap.add_argument("--ci", action="store_true",
                    help="reduced: TIGHT only at the swept period, 20 vectors, tt energy")
    ap.add_argument("--vectors", type=int, default=None, help="random vectors for energy (full 100, ci 20)")
    ap.add_argument("--out", type=Path, default=JSON_OUT)
    ap.add_argument("--cores", type=int, default=2)
    ap.add_argument("--no-sweep", action="store_true", help="full mode without the period sweep and survey")
    ap.add_argument("--reuse", action="store_true",
                    help="take finished flow runs with the same settings as they are (measure again only)")
    a = ap.parse_args(argv)
    try:
        return _main(a)
    except KitAdderError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2


def _main(a) -> int:
    if a.vectors is not None and a.vectors < 1:
        raise KitAdderError(f"--vectors must be at least 1 (got {a.vectors})")
    if a.cores < 1:
        raise KitAdderError(f"--cores must be at least 1 (got {a.cores})")
    plan = CI if a.ci else FULL
    if a.vectors:
        plan = Plan(a.vectors, plan.energy_corners, plan.crit_corners, plan.crit_paths, plan.leak_vectors)
    t_all = time.monotonic()
    OUT.mkdir(parents=True, exist_ok=True)
    cells = read_kit_cells()
    report: dict = {"mode": "ci" if a.ci else "full", "cores": a.cores,
                    "kit": str(kit()), "flow_home": str(FLOW_HOME),
                    "c_load_ff": C_LOAD * 1e15, "input_edge_ps": T_EDGE * 1e12,
                    "corners": {c: {"ngspice": f"{bench.corner(c).lib} {bench.corner(c).vdd:g} V "
                                               f"{bench.corner(c).temp:g} C",
                                    "liberty": kit_lib(c).name} for c in ("tt", "ss")}}
    base = OUT / "ci" if a.ci else OUT       # a --ci run never overwrites the full run's products
    try:
        report["fo4"] = fo4.table(("tt", "ss"))      # the project's one yardstick
    except bench.SimError as exc:
        raise KitAdderError(str(exc)) from None
    timeout = 3 * 3600
    variants: dict[str, Flow] = {}
    if a.ci or a.no_sweep:
        variants["TIGHT"] = run_flow("TIGHT", TIGHT_PERIOD, TIGHT_FLOW, a.cores, base=base, reuse=a.reuse)
        if not a.ci:
            variants["RELAXED"] = run_flow("RELAXED", RELAXED_PERIOD, RELAXED_FLOW, a.cores, reuse=a.reuse)
    else:
        # synthesis survey to the floorplan, then the TIGHT period sweep and RELAXED, in parallel
        workers = max(1, a.cores // 2)
        per_job = max(1, a.cores // workers)
        t0 = time.monotonic()
        jobs = [lambda n=n, s=s: run_flow(n, SURVEY_PERIOD, s, per_job, "floorplan", OUT / "survey", a.reuse)
                for n, s in SURVEY.items()]
        survey = _pool(jobs, workers)
        report["synth_survey"] = {
            "budget_ns": SURVEY_PERIOD, "seconds": round(time.monotonic() - t0, 1),
            "note": "critical delay after synthesis and the floorplan's repair_timing, no placement",
            "results": {f.name: {"floorplan_delay_ns": floorplan_delay(f), **synth_stats(f),
                                 "settings": SURVEY[f.name]} for f in survey}}
        t0 = time.monotonic()
        jobs = [lambda p=p: run_flow(f"T{p:g}", p, TIGHT_FLOW, per_job, None, OUT / "sweep", a.reuse)
                for p in TIGHT_SWEEP]
        jobs.append(lambda: run_flow("RELAXED", RELAXED_PERIOD, RELAXED_FLOW, per_job, reuse=a.reuse))
        flows = _pool(jobs, workers)
        sweep = {}
        for f in flows[:-1]:
            dest = OUT / "sweep_sta" / f.name
            export(f, dest)
            s = sta(dest, "tt", f.period, n_paths=1)
            n_logic = sum(1 for i in read_cells(dest) if i.master not in FILLERS)
            sweep[f.name] = {"period_ns": f.period, "sta_tt_ns": s["delay_ns"], "cells": n_logic,
                             "flow_s": round(f.seconds, 1), "flow": f}
        best = min(sweep.values(), key=lambda r: (round(r["sta_tt_ns"], 3), r["cells"]))
        report["tight_sweep"] = {"seconds": round(time.monotonic() - t0, 1), "chosen_period_ns": best["period_ns"],
                                 "results": {k: {kk: vv for kk, vv in v.items() if kk != "flow"}
                                             for k, v in sweep.items()}}
        variants["TIGHT"] = best["flow"]
        variants["RELAXED"] = flows[-1]
    report["plan"] = plan.__dict__
    a.out.parent.mkdir(parents=True, exist_ok=True)
    partial = a.out.with_suffix(".partial.json")
    for name, flow in variants.items():
        report[name] = measure(name, flow, plan, cells, timeout, base)
        partial.write_text(json.dumps(report, indent=1, default=str) + "\n")
        print(f"{name}: sta tt {report[name]['sta']['tt']['delay_ns']} ns, "
              f"ngspice tt {report[name]['crit']['tt']['ngspice_delay_ns']} ns, "
              f"{report[name]['cells']} cells, DRC {report[name]['drc']['errors']}, "
              f"LVS {'match' if report[name]['lvs']['match'] else 'MISMATCH'}", flush=True)
    report["summary"] = summary(report)
    report["seconds"] = round(time.monotonic() - t_all, 1)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(json.dumps(report, indent=1, default=str) + "\n")
    partial.unlink(missing_ok=True)
    print(f"wrote {a.out} ({report['seconds']:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
