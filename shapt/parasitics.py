"""Parasitic report: every node of every cell split into wire C and gate + diffusion C.

    python3 -m shapt.parasitics [--out reports/parasitics.md] [--json out/parasitics/parasitics.json]
                                [--before tests/cases/parasitics/before.json] [--write-before] [-j J]

Per cell of ``cells.CELLS`` except TAP, from ``out/gds/CELL_frame.gds`` (``make gds``):

* wire C of a net: Magic's C-only netlist of the frame (``shapt.verify.magic.extract``, the
  flow's ``_pex.spice``, cthresh 0), every capacitor on the net, to ground and coupling alike
  (a capacitor between two nets counts on both).  The Magic nets are named as in the hand
  CDL by KLayout's netlist comparer (``shapt/verify/_kpex_xref.py`` under the kit's Python),
  which must match.  Magic leaves device capacitance (gate, junctions) to the models.
* gate + diffusion C of a net: ngspice, tt models, on the devices of the hand CDL
  ``shapt/cells/NAME.cdl`` alone (no wiring): every net held by a voltage source, the net's own
  source swept over ``GRID`` + 1 DC points from 0 to VDD with every other signal net at 0 V
  and again at VDD (rails at their levels); at each point a 1 MHz AC analysis gives the
  net's small-signal C = -Im(I) / (2 pi f); the mean over the sweep (trapezoids) is the charge
  swing Q / VDD, and the two neighbour levels are averaged.  The hand CDL has no AS/AD/PS/PD:
  the kit's sg13_lv_nmos/pmos then compute as = ad = w * z1, ps = pd = 2 (w + z1) (z1 = 0.34 um,
  ng = 1), which ``diffusion`` sets beside the layout's (Magic) areas.
* total = wire + gate/diffusion; the three largest couplings between two signal nets.

Dynamic nodes: the nets that ``shapt.cells.gates.domino`` makes the dynamic node ``x`` of,
recorded while each cell module's ``spec()`` runs (``dynamic_nodes``).  Tree leaves: the
cells ``shapt.tree`` places (``leaves``).

"Before" is ``tests/cases/parasitics/before.json`` (written once by ``--write-before``; its
README names the commit); the report sets the current figures beside it.  The JSON of this
run (``--json``) is what ``shapt.unmet`` reads.  Writes through temporary names.
"""
from __future__ import annotations

import argparse
import hashlib
import importlib
import inspect
import json
import math
import os
import subprocess
import sys
import threading
import time
from pathlib import Path


from . import cells, tile, tree
from .cells import gates
from .jobs import pmap
from .sim import bench
from .sim.bench import SimError
from .verify import VerifyError, kit_python, kpex, magic

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "out" / "parasitics"
JSON = OUT / "parasitics.json"
REPORT = ROOT / "reports" / "parasitics.md"
BEFORE = ROOT / "tests" / "cases" / "parasitics" / "before.json"
RAILS = ("VDD", "VSS")
CORNER = "tt"
GRID = 6                # the sweep 0..VDD in GRID steps (GRID + 1 DC points)
FREQ = 1e6              # Hz, the AC analysis (C = -Im(I) / (2 pi FREQ))
KIT_INV = "sg13g2_inv_1"
# the report's tolerance against the CI regeneration: a figure agrees when it is within
# REL_TOL of the committed one or within ABS_TOL_FF of it (whichever is larger)
REL_TOL = 0.02
ABS_TOL_FF = 0.05
# what decides the layout: the last commit touching these is the layout's commit
LAYOUT_SOURCES = ["shapt/stack.py", "shapt/tall.py", "shapt/prims.py", "shapt/template.py", "shapt/tile.py",
                  "shapt/rules.py", "shapt/build.py", "shapt/cells"]

# Nets redrawn after the before layout (9e10305): they have no before figures (the report
# prints "-", the ratio leaves them out; any other node without a before stops the ratio).
# Since commit e5b58c0: LEV3_CD's c12 is one OAI21 over the new one-transistor dynamic nodes nG2 and nP2;
# the INV -> AOI21 -> INV chain (n12; its series nodes s12, m12) is gone, and m12 / s12 now
# name the OAI21's series nodes (as m16 / s16 do c16's), other nodes than the before's.
# Since commit d525ebf: FA_X1 / FA_X2's carry stage is in fingers, each finger's A-B series node
# its own (xn1, xn2, ... / xp1, ...: no node is the before's xn / xp).
# Since the XOR2 redraw (a transmission-gate multiplexer, shapt/cells/xor2.py): XOR2_X1 / XOR2_X2's
# NOR2 + AOI21 nodes nx, np, m, sn (sn1, sn2) are gone; its nA, bA, nB (nA_1, ... in X2) are new.
REDRAWN = {"LEV3_CD": ("nG2", "nP2", "n12", "m12", "s12"),
           "FA_X1": ("xn", "xp"), "FA_X2": ("xn", "xp"),
           "XOR2_X1": ("nx", "np", "m", "sn"), "XOR2_X2": ("nx", "np", "m", "sn1", "sn2")}
# Cells drawn after the before layout (the sized drives of the specification §2.4, CLKBUF_X4, the data
# buffers of §2.6): no before.
NEW_CELLS = ("LEV1_DOM_X4", "LEV1_CD_X4", "LEV2_DOM_X4", "LEV3_DOM_X4", "LEV3_CD_X4", "CLKBUF_X4",
             "BUF_X1", "BUF_X2", "BUF_X4", "BUF_X8")


_PATCH = threading.Lock()       # dynamic_nodes patches module attributes: one cell at a time


class ParasiticsError(RuntimeError):
    """A missing frame, failed extraction, unmatched net or failed simulation (one line)."""


# ------------------------------------------------------------------ which nets
def report_cells() -> list[str]:
    return [c for c in cells.CELLS if c != "TAP"]


def leaves() -> list[str]:
    """The cells the tree descriptions place (every variant, this release and the next)."""
    return sorted({c for _n, leaf in {**tree.VARIANTS, **tree.NEXT}.values() for c in leaf.values()})


def dynamic_nodes(cell: str) -> list[str]:
    """The nets ``gates.domino`` (``gates.domino_x`` in a sized drive) makes the dynamic node x
    of while cell's ``spec()`` runs (``spec(drive)`` for a drive LEAF_X4; [] for a cell module
    whose ``spec`` needs arguments, which no leaf's does)."""
    mod = inspect.getmodule(cells.CELLS[cells.base(cell)])
    spec = getattr(mod, "spec", None)
    if mod is cells or spec is None or any(p.default is inspect.Parameter.empty
                                           for p in inspect.signature(spec).parameters.values()):
        return []
    args = (cells.drive(cell),) if cells.base(cell) != cell else ()
    seen: list[str] = []
    with _PATCH:
        patched = []
        for name in ("domino", "domino_x"):
            orig = getattr(gates, name)

            def spy(x, *a, _orig=orig, **k):
                seen.append(x)
                return _orig(x, *a, **k)
            users = [m for m in (importlib.import_module(n) for n in list(sys.modules)
                                 if n.startswith("shapt.cells"))
                     if getattr(m, name, None) is orig]
            for m in users:
                setattr(m, name, spy)
                patched.append((m, name, orig))
        try:
            spec(*args)
        finally:
            for m, name, orig in patched:
                setattr(m, name, orig)
    return sorted(set(seen))


def hand_pins(cell: str) -> list[str]:
    return tile.subckt_pins(tile.cdl_text(cell), cell)


def kind(net: str, pins: list[str]) -> str:
    return "rail" if net in RAILS else ("pin" if net in pins else "inner")


# ------------------------------------------------------------------ wire C (Magic)
def xref(lvs_netlist: Path, schematic: Path, top: str, work: Path) -> dict[str, str]:
    """{Magic net: hand-CDL net} from KLayout's netlist comparer (kit Python); must match."""
    out = work / "xref.json"
    out.unlink(missing_ok=True)
    try:
        p = subprocess.run([kit_python(), str(kpex.XREF), "compare", str(lvs_netlist), str(schematic), str(out)],
                           capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise ParasiticsError(f"{top}: net cross reference did not run: {e}") from None
    if p.returncode != 0 or not out.is_file():
        msg = (p.stderr.strip().splitlines() or [f"exit {p.returncode}"])[-1]
        raise ParasiticsError(f"{top}: net cross reference failed: {msg}")
    x = json.loads(out.read_text())
    if not x["match"]:
        raise ParasiticsError(f"{top}: Magic netlist and hand CDL do not match net for net "
                              f"(unmatched: {' '.join(x['unmatched'][:6]) or '-'})")
    spell = kpex.hand_nets(schematic, top)
    back = {}
    for ln in kpex.logical_lines(lvs_netlist.read_text()):
        tok = ln.split()
        if tok and tok[0][0] in "XxMmCc.":
            for n in tok[1:]:
                back.setdefault(n.upper(), n)
    return {back.get(k, k): spell.get(v, v) for k, v in x["nets"].items()}


def pairs_by_name(pex: Path, top: str, names: dict[str, str] | None) -> dict[tuple[str, str], float]:
    """{(net a, net b) sorted: C [F]} of the C netlist, nets renamed by ``names``."""
    out: dict[tuple[str, str], float] = {}
    for (a, b), v in kpex.pair_caps(pex, top).items():
        if names is not None:
            missing = [n for n in (a, b) if n not in names]
            if missing:
                raise ParasiticsError(f"{top}: Magic net {missing[0]} is not in the cross reference")
            a, b = names[a], names[b]
        if a != b:
            key = tuple(sorted((a, b)))
            out[key] = out.get(key, 0.0) + v
    return out


def wire_split(pairs: dict[tuple[str, str], float]) -> dict[str, tuple[float, float]]:
    """{net: (wire C, the part of it to VDD/VSS)} [F]."""
    out: dict[str, list[float]] = {}
    for (a, b), v in pairs.items():
        for n, other in ((a, b), (b, a)):
            w = out.setdefault(n, [0.0, 0.0])
            w[0] += v
            if other in RAILS:
                w[1] += v
    return {n: (w, r) for n, (w, r) in out.items()}


def top_couplings(pairs: dict[tuple[str, str], float], n: int = 3) -> list[tuple[str, str, float]]:
    """The n largest capacitances between two signal nets (neither a rail)."""
    sig = [(a, b, v) for (a, b), v in pairs.items() if a not in RAILS and b not in RAILS]
    return sorted(sig, key=lambda t: (-t[2], t[0], t[1]))[:n]


def diffusion_um2(netlist: Path, top: str, layout: bool) -> float:
    """Sum of AS + AD [um2] of the devices: as written (layout=True, Magic) or as the kit
    models compute them when the netlist gives none (hand CDL, ng = 1: w * z1 each)."""
    z1 = 0.34
    tot = 0.0
    for ln in kpex.logical_lines(netlist.read_text()):
        tok = ln.split()
        if len(tok) < 6 or tok[0][0] not in "XxMm" or tok[5] not in bench.KIT_DEVICES:
            continue
        par = {k.lower(): kpex.spice_number(v) for k, v in (t.split("=", 1) for t in tok[6:] if "=" in t)}
        if layout:
            tot += (par.get("as", 0.0) + par.get("ad", 0.0)) * 1e12
        else:
            if par.get("ng", 1) != 1 or par.get("as", 0.0) or par.get("ad", 0.0):
                raise ParasiticsError(f"{netlist.name}: {tok[0]} has ng != 1 or AS/AD (the model default is for ng = 1)")
            tot += 2 * par["w"] * 1e6 * z1 * par.get("m", 1)
    return tot


# ------------------------------------------------------------------ device C (ngspice)
def cap_deck(title: str, lines: list[str], vdd: float) -> tuple[str, list[str]]:
    """A deck of the element lines at top level (nets as nodes), one voltage source on every
    net, and a .control part that prints ``RES <net index> <neighbour level> <V> <C>``."""
    nets: list[str] = []
    for line in lines:
        tok = line.split()
        ends = 5 if tok[0][0] in "XxMm" else 3
        for n in tok[1:ends]:
            if n not in nets:
                nets.append(n)
    if len({n.upper() for n in nets}) != len(nets):
        raise ParasiticsError(f"{title}: two nets differ only in case (ngspice would merge them)")
    sig = [i for i, n in enumerate(nets) if n not in RAILS]
    lv = {"VDD": vdd, "VSS": 0.0}
    cor = bench.corner(CORNER)
    L = [f"* node capacitance of {title} (shapt.parasitics)", f".lib cornerMOSlv.lib {cor.lib}",
         f".temp {cor.temp}", *lines]
    L += [f"V{i} {n} 0 DC {lv.get(n, 0.0)} AC 0" for i, n in enumerate(nets)]
    L.append(".control")
    pts = [vdd * k / GRID for k in range(GRID + 1)]
    for st in (0.0, vdd):
        L += [f"alter V{i} dc = {st}" for i in sig]
        for i in range(len(nets)):
            rest = st if i in sig else lv[nets[i]]
            L.append(f"alter V{i} acmag = 1")
            for v in (pts if i in sig else [rest]):
                L += [f"alter V{i} dc = {v}", f"ac lin 1 {FREQ:g} {FREQ:g}",
                      f"let c = -imag(i(v{i})) / (2 * pi * {FREQ:g})", f"echo RES {i} {st} {v} $&c",
                      "destroy all"]
            L += [f"alter V{i} dc = {rest}", f"alter V{i} acmag = 0"]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n", nets


def node_caps(title: str, lines: list[str], work: Path) -> dict[str, float]:
    """{net: C [F]} of the element lines (kit devices, capacitors) by the sweep of the module
    docstring: rails at their own level, signal nets swept 0..VDD, two neighbour levels."""
    vdd = bench.corner(CORNER).vdd
    deck, nets = cap_deck(title, lines, vdd)
    try:
        log = bench.run_ngspice(deck, work, "caps.sp", timeout=600)
    except SimError as e:
        raise ParasiticsError(str(e)) from None
    got: dict[tuple[int, float], list[tuple[float, float]]] = {}
    for ln in log.splitlines():
        t = ln.split()
        if len(t) == 5 and t[0] == "RES":
            got.setdefault((int(t[1]), float(t[2])), []).append((float(t[3]), float(t[4])))
    out = {}
    for i, n in enumerate(nets):
        per = []
        for st in (0.0, vdd):
            pts = sorted(got.get((i, st), []))
            want = 1 if n in RAILS else GRID + 1
            if len(pts) != want or not all(math.isfinite(c) for _v, c in pts):
                raise ParasiticsError(f"{title}: ngspice gave {len(pts)} of {want} points for {n} (log {work})")
            per.append(pts[0][1] if want == 1 else trapezoid_mean(pts))
        out[n] = sum(per) / len(per)
    return out


def device_caps(cell: str, work: Path) -> dict[str, float]:
    """{net: gate + diffusion C [F]} of the hand CDL's devices (no wiring)."""
    try:
        sub = bench.parse_cdl(cells.cdl_path(cell))[cell.upper()]
    except (SimError, KeyError) as e:
        raise ParasiticsError(f"{cell}: hand CDL: {e}") from None
    other = [ln.split()[0] for ln in sub.lines if len(ln.split()) < 6 or ln.split()[5] not in bench.KIT_DEVICES]
    if other:
        raise ParasiticsError(f"{cell}: hand CDL line {other[0]} is not a kit MOS device (a flat CDL is expected)")
    # a sized drive's identical parallel fingers as one device of m = their count: the same
    # C on every net (LEV1_DOM_X4: 10.3 -> 4.1 s of ngspice, every net's C the same to the bit)
    return node_caps(cell, bench.merge_parallel("\n".join(sub.lines)).splitlines(), work)


def subckt_lines(netlist: Path, top: str) -> list[str]:
    """The element lines of .subckt top (devices and capacitors), continuations joined."""
    lines = kpex.logical_lines(netlist.read_text())
    start = next((i for i, ln in enumerate(lines) if ln.split()[:2] == [".subckt", top]), None)
    if start is None:
        raise ParasiticsError(f"{netlist}: no .subckt {top}")
    body = []
    for ln in lines[start + 1:]:
        tok = ln.split()
        if tok and tok[0].lower() == ".ends":
            return body
        if tok and tok[0][0] in "XxCc":
            body.append(ln)
    raise ParasiticsError(f"{netlist}: .subckt {top} has no .ends")


def trapezoid_mean(pts: list[tuple[float, float]]) -> float:
    """Mean of c(v) over the sweep (trapezoids): the charge swing divided by the voltage swing."""
    q = sum((v1 - v0) * (c0 + c1) / 2 for (v0, c0), (v1, c1) in zip(pts, pts[1:]))
    return q / (pts[-1][0] - pts[0][0])


# ------------------------------------------------------------------ one cell
def _ff(x: float) -> float:
    return round(x * 1e15, 4)


def _sha(p: Path) -> str:
    return hashlib.sha1(p.read_bytes()).hexdigest()[:12]


def extract_frame(cell: str, gds_dir: Path, work: Path) -> tuple[Path, Path, dict]:
    """(GDS, frame schematic, Magic's netlists) of CELL_frame, extracted in work/magic."""
    gds, top = gds_dir / f"{cell}_frame.gds", f"{cell}_frame"
    if not gds.is_file():
        raise ParasiticsError(f"{gds} missing: run `make gds` first")
    work.mkdir(parents=True, exist_ok=True)
    sch = work / f"{top}.cdl"
    sch.write_text(tile.frame_cdl(cell))
    try:
        return gds, sch, magic.extract(gds, top, work / "magic")
    except VerifyError as e:
        raise ParasiticsError(str(e)) from None


def measure_cell(cell: str, gds_dir: Path, out: Path = OUT) -> dict:
    """The cell's record: nets (wire, to rails, device, total [fF], kind, dynamic), couplings."""
    top, work = f"{cell}_frame", out / cell
    gds, sch, ex = extract_frame(cell, gds_dir, work)
    pairs = pairs_by_name(ex["pex"], top, xref(ex["lvs"], sch, top, work))
    wires = wire_split(pairs)
    dev = device_caps(cell, work / "devc")
    pins, dyn = hand_pins(cell), set(dynamic_nodes(cell))
    missing = dyn - set(dev)
    if missing:
        raise ParasiticsError(f"{cell}: dynamic node {sorted(missing)[0]} is not a net of its hand CDL")
    nets = {}
    for n in sorted(set(dev) | set(wires), key=lambda n: (kind(n, pins) != "pin", kind(n, pins) == "rail", n)):
        w, r = wires.get(n, (0.0, 0.0))
        d = dev.get(n, 0.0)
        nets[n] = {"kind": kind(n, pins), "dynamic": n in dyn, "wire": _ff(w), "rails": _ff(r),
                   "device": _ff(d), "total": _ff(w + d)}
    return {"nets": nets,
            "couplings": [[a, b, _ff(v)] for a, b, v in top_couplings(pairs)],
            "diffusion_um2": {"layout": round(diffusion_um2(ex["pex"], top, True), 4),
                              "model": round(diffusion_um2(cells.cdl_path(cell), cell, False), 4)},
            "gds_sha1": _sha(gds)}


def kit_inverter(out: Path = OUT) -> dict:
    """sg13g2_inv_1 cut from the kit GDS and extracted the same way (every net is a pin)."""
    from .sim import fo4
    work = out / KIT_INV
    try:
        gds = fo4.cell_gds(work)
        ex = magic.extract(gds, KIT_INV, work / "magic")
    except (SimError, VerifyError) as e:
        raise ParasiticsError(str(e)) from None
    pairs = pairs_by_name(ex["pex"], KIT_INV, None)
    wires = wire_split(pairs)
    return {"nets": {n: {"wire": _ff(w), "rails": _ff(r)} for n, (w, r) in sorted(wires.items())},
            "couplings": [[a, b, _ff(v)] for a, b, v in top_couplings(pairs)]}


def whole_check(cell: str, gds_dir: Path, out: Path = OUT) -> dict:
    """{net: C [fF]} by the same sweep on Magic's whole netlist of the frame (its devices with
    the layout's AS/AD and every capacitor): a check of the split, where a net touches no
    diffusion (a gate-only input) it must equal wire + gate."""
    top, work = f"{cell}_frame", out / "check" / cell
    _gds, sch, ex = extract_frame(cell, gds_dir, work)
    names = xref(ex["lvs"], sch, top, work)
    caps = node_caps(top, subckt_lines(ex["pex"], top), work / "caps")
    return {names.get(n, n): _ff(c) for n, c in sorted(caps.items())}


# ------------------------------------------------------------------ the whole run
def layout_commit() -> str:
    """The last commit that changed a layout source, '+dirty' when one differs from it."""
    def git(*a):
        return subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    rev = git("log", "-1", "--format=%h", "--", *LAYOUT_SOURCES) or "unknown"
    return rev + ("+dirty" if git("status", "--porcelain", "--", *LAYOUT_SOURCES) else "")


CHECK_CELL = "INV_X1"


def _job(args):
    what, gds_dir, out = args
    if what == KIT_INV:
        return kit_inverter(out)
    if what == "check":
        return whole_check(CHECK_CELL, gds_dir, out)
    return measure_cell(what, gds_dir, out)


def run(cell_names: list[str], gds_dir: Path, j: int, out: Path = OUT) -> dict:
    todo = [*cell_names, KIT_INV, "check"]
    res = pmap(_job, [(c, gds_dir, out) for c in todo], j)
    return {"layout_commit": layout_commit(), "corner": CORNER, "leaves": leaves(),
            "cells": dict(zip(cell_names, res[:-2])), "kit": {KIT_INV: res[-2]},
            "check": {"cell": CHECK_CELL, "whole": res[-1]}}


def write_json(path: Path, data: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    tmp.replace(path)


def read_json(path: Path, what: str) -> dict:
    if not path.is_file():
        raise ParasiticsError(f"{what} {path} not found")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise ParasiticsError(f"{what} {path}: not JSON ({e.msg})") from None


def before_nets(before: dict, cell: str) -> dict:
    """The before file's nodes of cell that name the same node now (REDRAWN left out)."""
    nets = before.get("cells", {}).get(cell, {}).get("nets", {})
    return {n: r for n, r in nets.items() if n not in REDRAWN.get(cell, ())}


def leaf_dynamic(now: dict, before: dict, strict: bool = True) -> list[tuple[str, str, float | None, float]]:
    """(cell, node, wire before or None, wire now) [fF] of every dynamic node of every leaf
    (strict: every leaf must be measured; else the measured ones)."""
    out = []
    if not now.get("leaves"):
        raise ParasiticsError("no list of tree leaves")
    for c in now["leaves"]:
        nets = now.get("cells", {}).get(c, {}).get("nets")
        if nets is None:
            if not strict:
                continue
            raise ParasiticsError(f"leaf {c} not measured")
        b = before_nets(before, c)
        for n, r in nets.items():
            if r["dynamic"]:
                out.append((c, n, b[n]["wire"] if n in b else None, r["wire"]))
    return out


def worst_ratio(now: dict, before: dict) -> tuple[float, str]:
    """The largest wire C now / before over the leaves' dynamic nodes, and which node
    (nodes redrawn since the before layout, REDRAWN, have no before and are left out)."""
    rows = leaf_dynamic(now, before)
    if not rows:
        raise ParasiticsError("no dynamic node in any leaf")
    for c, n, b, _w in rows:
        if not b and n not in REDRAWN.get(c, ()):
            raise ParasiticsError(f"{c} {n}: no wire C before")
    rows = [r for r in rows if r[2]]
    c, n, b, w = max(rows, key=lambda r: r[3] / r[2])
    return w / b, f"{c} {n}: {w:.2f} fF / {b:.2f} fF"


# ------------------------------------------------------------------ report
def _f(x) -> str:
    return "-" if x is None else f"{x:.2f}"


def _ratio(a, b) -> str:
    return f"{a / b:.3f}" if a is not None and b else "-"


def _pairs(cs) -> str:
    return ", ".join(f"{a}-{b} {v:.2f}" for a, b, v in cs) or "-"


def markdown(now: dict, before: dict, seconds: float, jobs: int, command: str) -> str:
    kit = now["kit"][KIT_INV]
    inv = now["cells"].get("INV_X1")
    try:
        w, where = worst_ratio(now, before)
        worst = f"**{w:.3f}** ({where})"
        new_nodes = [f"{c} {n}" for c, n, b, _w in leaf_dynamic(now, before, strict=False) if b is None]
        if new_nodes:
            worst += f"; drawn after the before layout, no ratio: {', '.join(new_nodes)}"
    except ParasiticsError as e:
        worst = f"not measured: {e}"
    L = ["# Parasitics per node: wire against gate + diffusion",
         "",
         f"Written by `{command}` (shapt/parasitics.py; method in its docstring) in {seconds:.0f} s with "
         f"{jobs} parallel jobs. Layout: git {now['layout_commit']}; before: "
         f"`{BEFORE.relative_to(ROOT)}` (git {before.get('layout_commit', '?')}). Corner {CORNER} "
         f"({bench.corner(CORNER).vdd} V, {bench.corner(CORNER).temp:g} C). All C in fF.",
         "",
         "- **wire**: Magic's C-only netlist of `out/gds/CELL_frame.gds` (the flow's `_pex.spice`, "
         "cthresh 0): every capacitor on the net, to ground and every coupling (a coupling counts on "
         "both of its nets); *to rails* is the part of it to VDD and VSS. Magic leaves gate and "
         "junction capacitance to the models. Nets named as in the hand CDL through KLayout's "
         "netlist comparer (a mismatch stops the run).",
         f"- **gate + diffusion**: ngspice, {CORNER} models, the hand CDL's devices alone, every net "
         f"held by a source: the net swept 0 to VDD ({GRID + 1} points), every other signal net at 0 V "
         f"and again at VDD; C = -Im(I)/(2 pi f) of a {FREQ / 1e6:g} MHz AC analysis at each point, "
         "averaged over the sweep (= charge swing / VDD) and over the two neighbour levels (a rail: at "
         "its own level). The hand "
         "CDL gives no AS/AD/PS/PD, so the kit models compute the diffusion: as = ad = w x 0.34 um, "
         "ps = pd = 2 (w + 0.34 um) (ng = 1; `sg13g2_moslv_mod.lib`, z1). The layout's own "
         "diffusion (Magic's AS + AD, used by the extracted simulations) is set beside it per cell.",
         "- **total** = wire + gate/diffusion. **dyn**: a dynamic node (the x of "
         "`shapt.cells.gates.domino`, recorded from each cell's `spec()`); tree leaves: "
         + ", ".join(now["leaves"]) + ".",
         f"- **Tolerance**: `make parasitics-ci` (CI) writes `out/regen/reports/parasitics.md`; every "
         f"fF figure in it must lie within {REL_TOL:.0%} or {ABS_TOL_FF} fF (the larger) of this "
         "report's (tests/test_parasitics.py).",
         "",
         "## Sanity: INV_X1 against the kit inverter (same Magic flow)",
         ""]
    if inv:
        ay = next((v for a, b, v in inv["couplings"] if {a, b} == {"A", "Y"}), 0.0)
        kay = next((v for a, b, v in kit["couplings"] if {a, b} == {"A", "Y"}), 0.0)
        L += [f"- INV_X1: A-Y {ay:.2f} fF, A to the rails {inv['nets']['A']['rails']:.2f} fF, "
              f"Y to the rails {inv['nets']['Y']['rails']:.2f} fF; gate C of A {inv['nets']['A']['device']:.2f} fF.",
              f"- kit {KIT_INV}: A-Y {kay:.2f} fF, A to the rails {kit['nets']['A']['rails']:.2f} fF, "
              f"Y to the rails {kit['nets']['Y']['rails']:.2f} fF."]
    chk = now.get("check")
    if chk and chk["cell"] in now["cells"]:
        cn, d = now["cells"][chk["cell"]]["nets"], now["cells"][chk["cell"]]["diffusion_um2"]
        L.append(f"- Check of the split: the same sweep on Magic's whole netlist of {chk['cell']} (its "
                 "devices with the layout's AS/AD, every capacitor) gives "
                 + ", ".join(f"{n} {chk['whole'][n]:.2f} fF (wire + gate/diffusion {cn[n]['total']:.2f})"
                             for n in cn if cn[n]["kind"] == "pin" and n in chk["whole"])
                 + f"; an input touches no diffusion and agrees, an output differs by the layout's "
                 f"diffusion ({d['layout']:.2f} um2 AS + AD against the model default's {d['model']:.2f}).")
    L.append("")
    L += ["## Dynamic nodes of the tree leaves: wire C before / now",
          "",
          f"Worst now / before: {worst}; the goal (docs/goals.yaml, "
          "`leaf_dyn_wire`) is at most 0.5.",
          "",
          "| cell | node | wire before | wire now | ratio | gate+diff | total now |", "|---|---|---|---|---|---|---|"]
    rows = leaf_dynamic(now, before, strict=False)
    for c, n, b, w in rows:
        r = now["cells"][c]["nets"][n]
        L.append(f"| {c} | {n} | {_f(b)} | {_f(w)} | {_ratio(w, b)} | {r['device']:.2f} | {r['total']:.2f} |")
    L += ["", "Mean over each leaf's dynamic nodes, now:", "",
          "| cell | dynamic nodes | mean wire | mean gate+diff | mean total | wire share |", "|---|---|---|---|---|---|"]
    for c in dict.fromkeys(r[0] for r in rows):
        rs = [now["cells"][c]["nets"][n] for c2, n, _b, _w in rows if c2 == c]
        m = {k: sum(r[k] for r in rs) / len(rs) for k in ("wire", "device", "total")}
        L.append(f"| {c} | {len(rs)} | {m['wire']:.2f} | {m['device']:.2f} | {m['total']:.2f} | "
                 f"{m['wire'] / m['total']:.0%} |")
    L += ["", "## Every node of every cell", "",
          "Per cell: the diffusion AS + AD of the layout (Magic) and of the model's default for the hand "
          "CDL, and the three largest couplings between two signal nets, now and before.", ""]
    for c, rec in now["cells"].items():
        b = before.get("cells", {}).get(c, {})
        bn = before_nets(before, c)
        d = rec["diffusion_um2"]
        L += [f"### {c}", "",
              f"Diffusion AS + AD: layout {d['layout']:.3f} um2, model default {d['model']:.3f} um2. "
              f"Largest couplings now: {_pairs(rec['couplings'])}; before: {_pairs(b.get('couplings', []))}.",
              "",
              "| net | kind | wire before | wire now | to rails now | gate+diff | total before | total now |",
              "|---|---|---|---|---|---|---|---|"]
        for n, r in rec["nets"].items():
            k = r["kind"] + (", dyn" if r["dynamic"] else "")
            br = bn.get(n)
            L.append(f"| {n} | {k} | {_f(br and br['wire'])} | {r['wire']:.2f} | {r['rails']:.2f} | "
                     f"{r['device']:.2f} | {_f(br and br['total'])} | {r['total']:.2f} |")
        L.append("")
    return "\n".join(L)


# ------------------------------------------------------------------ comparison (CI)
FF_COLUMNS = ("wire before", "wire now", "to rails now", "gate+diff", "total before", "total now")


def figures(md: str) -> dict[tuple[str, str, str], float]:
    """{(cell, net, column): fF} of every node table of a parasitic report."""
    out = {}
    for head, row in bench.table_rows(md):
        if "net" in row and "kind" in row:
            for col in FF_COLUMNS:
                if row.get(col, "-") != "-":
                    out[(head, row["net"], col)] = float(row[col])
    return out


def agrees(a: float, b: float) -> bool:
    return abs(a - b) <= max(REL_TOL * abs(b), ABS_TOL_FF)


def disagreements(ci_md: str, committed_md: str) -> list[str]:
    """Where the CI regeneration and the committed report differ past the tolerance."""
    ci, ref = figures(ci_md), figures(committed_md)
    bad = [] if ci else ["no node rows in the regenerated report"]
    bad += [f"{k}: only in the {w} report" for w, x, y in (("regenerated", ci, ref), ("committed", ref, ci))
            for k in x if k not in y]
    bad += [f"{k}: {ci[k]:.2f} fF regenerated, {ref[k]:.2f} fF committed" for k in ci
            if k in ref and not agrees(ci[k], ref[k])]
    return bad


def write_text(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shapt.parasitics", description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="default: every cell but TAP")
    ap.add_argument("--out", type=Path, default=REPORT)
    ap.add_argument("--json", type=Path, default=JSON)
    ap.add_argument("--before", type=Path, default=BEFORE)
    ap.add_argument("--write-before", action="store_true", help="write --before from this run (no report)")
    ap.add_argument("--gds-dir", type=Path, default=ROOT / "out" / "gds")
    ap.add_argument("-j", type=int, default=int(os.environ.get("J", "2")))
    a = ap.parse_args(argv)
    names = a.cells or report_cells()
    bad = [c for c in names if c not in cells.CELLS or c == "TAP"]
    if bad:
        print(f"error: unknown cell {bad[0]} (known: {', '.join(report_cells())})", file=sys.stderr)
        return 2
    t0 = time.monotonic()
    try:
        before = {} if a.write_before else read_json(a.before, "before file")
        now = run(names, a.gds_dir, a.j)
        write_json(a.json, now)
        if a.write_before:
            write_json(a.before, now)
            print(f"wrote {a.before} and {a.json} ({time.monotonic() - t0:.0f} s)")
            return 0
        cmd = "python3 -m shapt.parasitics" + (f" --out {a.out}" if a.out != REPORT else "")
        text = markdown(now, before, time.monotonic() - t0, a.j, cmd)
    except ParasiticsError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    write_text(a.out, text)
    try:
        w, where = worst_ratio(now, before)
        worst = f"worst {w:.3f} ({where})"
    except ParasiticsError as e:
        worst = f"not measured ({e})"
    print(f"wrote {a.out} and {a.json} ({time.monotonic() - t0:.0f} s); leaf dynamic wire C now/before: {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
