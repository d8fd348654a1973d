"""Checks of the row-cell views that the tests (tests/test_rowcells.py) and the
report use.

- ``lef_pins_on_layout(lef_text)``: every PORT rectangle of every signal pin of
  every macro lies on metal of the same layer in the generated cell that is
  joined to that pin's label shape; returns the list of problems.
- ``obs_near_ports(lef_text)``: every metal OBS rectangle of every macro keeps the
  layer's minimum spacing (M1_b, Mn_b) from every PORT rectangle of the same layer (an
  obstruction box never covers or crowds a pin or rail); returns the list of problems.
- ``diff_ignoring_date(a, b)``: differing lines of two texts, a ``date`` line
  (Liberty ``date : ...``, LEF ``# date``) excepted.
- ``liberty_table(text, cell, out, related, table)``: a 7x7 table of a Liberty text.
- ``spot_delay(cell, corner, related, out, k, j, edge)``: an independent ngspice
  deck (one copy of the extracted cell, ``.meas``, maximum step about 1 ps:
  ``SPOT_STEPS_PER_EDGE``) at table point (k, j).
- ``kit_xor(cells)``: KLayout XOR of Activ, GatPoly, Metal1 between each of our
  cells and every kit sg13g2_stdcell cell of the same width (run in the kit's
  Python, which has klayout.db); {our cell: [kit cells compared, equal ones]}.
"""
from __future__ import annotations

import json
import re
import subprocess
from pathlib import Path

from ..rules import L
from . import lef as lefmod

ROOT = Path(__file__).resolve().parents[2]
# spot check time step: the fastest table edge (10 ps 20-80 %, 16.7 ps 0-100 %) over
# SPOT_STEPS_PER_EDGE, about 1 ps at every table point: the reference for the
# Liberty tables, finer than their own step control and than bench.STEPS_PER_EDGE
SPOT_STEPS_PER_EDGE = 17


# ------------------------------------------------------------------ LEF
def parse_lef(text: str) -> dict:
    """{macro: {"size": (w, h), "class": str, "site": str, "symmetry": str,
    "pins": {pin: {layer: [rects]}}, "obs": {layer: [rects]}}}"""
    out = {}
    cur = pin = None
    layer = None
    in_obs = False
    for raw in text.splitlines():
        t = raw.split()
        if not t or t[0].startswith("#"):
            continue
        if t[0] == "MACRO" and len(t) == 2:     # not PROPERTYDEFINITIONS' "MACRO name TYPE ;"
            cur = out.setdefault(t[1], {"pins": {}, "obs": {}})
        elif cur is None:
            continue
        elif t[0] == "END" and len(t) > 1 and t[1] in out:
            cur = None
        elif t[0] == "SIZE":
            cur["size"] = (float(t[1]), float(t[3]))
        elif t[0] == "CLASS":
            cur["class"] = " ".join(x for x in t[1:] if x != ";")
        elif t[0] == "SITE":
            cur["site"] = t[1]
        elif t[0] == "SYMMETRY":
            cur["symmetry"] = " ".join(x for x in t[1:] if x != ";")
        elif t[0] == "PIN":
            pin = cur["pins"].setdefault(t[1], {})
            in_obs = False
        elif t[0] == "OBS":
            in_obs, pin = True, None
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT":
            r = tuple(float(x) for x in t[1:5])
            (cur["obs"] if in_obs else pin).setdefault(layer, []).append(r)
        elif t[0] == "END" and in_obs:
            in_obs = False
    return out


def layers_of(text: str) -> dict[str, dict]:
    """{macro: {"pins": {pin: [layers of its PORT]}, "obs": [layers of its OBS]}} of a LEF
    (parse_lef).  Raises on a MACRO without END or a PIN without a PORT layer."""
    parsed = parse_lef(text)
    ends = set(re.findall(r"^END (\S+)\s*$", text, re.M))
    if any(name not in ends for name in parsed):
        raise ValueError("LEF: a MACRO without its END")
    out = {}
    for name, m in parsed.items():
        for pin, shapes in m["pins"].items():
            if not shapes:
                raise ValueError(f"LEF {name}: pin {pin} has no PORT layer")
        out[name] = {"pins": {pin: sorted(shapes) for pin, shapes in m["pins"].items()},
                     "obs": sorted(m["obs"])}
    return out


def layers_table(text: str) -> str:
    """Markdown: per cell, its signal pins' PORT layers and its OBS layers (VDD / VSS are
    Metal1 rails, SHAPE ABUTMENT, in every cell)."""
    rows = ["| cell | signal pins: PORT layers | OBS layers |", "|---|---|---|"]
    for name, m in layers_of(text).items():
        sig = ", ".join(f"{p} {'+'.join(ls)}" for p, ls in m["pins"].items() if p not in lefmod.POWER) or "-"
        rows.append(f"| {name} | {sig} | {'+'.join(m['obs']) or '-'} |")
    return "\n".join(rows) + "\n"


def _inside(r, s, eps=1e-6):
    return r[0] >= s[0] - eps and r[1] >= s[1] - eps and r[2] <= s[2] + eps and r[3] <= s[3] + eps


def lef_pins_on_layout(lef_text: str, names=None) -> list[str]:
    from .. import cells
    macros = parse_lef(lef_text)
    problems = []
    for name in names or cells.ROW_CELLS:
        if name not in macros:
            problems.append(f"{name}: no MACRO")
            continue
        b = cells.get(name)
        rects = lefmod._rects(b.cell)
        comp = lefmod.components(rects)
        # the component of each pin label (Metal1 pin shape)
        labels = {}
        lay, dt = L.Metal1_pin
        for p in b.cell.polygons:
            if (p.layer, p.datatype) == (lay, dt):
                (x0, y0), (x1, y1) = p.bounding_box()
                for i, (l2, r2) in enumerate(rects):
                    if l2 == "Metal1" and _inside((x0, y0, x1, y1), r2):
                        for lab in b.cell.labels:
                            if (lab.layer, lab.texttype) == L.Metal1_text and \
                                    x0 - 1e-6 <= lab.origin[0] <= x1 + 1e-6 and y0 - 1e-6 <= lab.origin[1] <= y1 + 1e-6:
                                labels.setdefault(lab.text, set()).add(comp[i])
                        break
        for pin, layers in macros[name]["pins"].items():
            want = labels.get(pin)
            if not want:
                problems.append(f"{name}.{pin}: no pin label in the layout")
                continue
            for layer, rs in layers.items():
                for r in rs:
                    ok = any(l2 == layer and comp[i] in want and _inside(r, r2)
                             for i, (l2, r2) in enumerate(rects))
                    if not ok:
                        problems.append(f"{name}.{pin}: {layer} RECT {r} is not on the pin's metal")
    return problems


# the minimum spacing an obstruction keeps from a PORT, by layer (rule names)
OBS_PORT_SPACING = {"Metal1": "M1_b", "Metal2": "Mn_b", "Metal3": "Mn_b", "Metal4": "Mn_b",
                    "Metal5": "Mn_b"}


def obs_near_ports(lef_text: str) -> list[str]:
    from ..rules import R
    problems = []
    for name, mac in parse_lef(lef_text).items():
        for layer, obs in mac["obs"].items():
            if layer not in OBS_PORT_SPACING:
                continue
            space = getattr(R, OBS_PORT_SPACING[layer])
            for pin, layers in mac["pins"].items():
                for p in layers.get(layer, []):
                    for o in obs:
                        if lefmod._gap(o, p) < space - 1e-6:
                            problems.append(f"{name}: {layer} OBS {o} within {space} of {pin} {p}")
    return problems


def diff_ignoring_date(a: str, b: str) -> list[str]:
    date = re.compile(r"^\s*(date\s*:|#\s*date\b)", re.I)
    la = [l for l in a.splitlines() if not date.match(l)]
    lb = [l for l in b.splitlines() if not date.match(l)]
    if la == lb:
        return []
    import difflib
    return list(difflib.unified_diff(la, lb, "committed", "regenerated", lineterm="", n=0))[:40]


# ------------------------------------------------------------------ Liberty
def _block(text: str, start: int) -> tuple[int, int]:
    """(start, end) of the brace block whose '{' is at or after start."""
    i = text.index("{", start)
    depth = 0
    for k in range(i, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return i, k + 1
    raise ValueError("unbalanced braces")


def liberty_table(text: str, cell: str, out: str, related: str, table: str) -> list[list[float]]:
    m = re.search(rf"\bcell \({re.escape(cell)}\)", text)
    if not m:
        raise KeyError(cell)
    c0, c1 = _block(text, m.end())
    cell_t = text[c0:c1]
    m = re.search(rf"\bpin \({re.escape(out)}\)", cell_t)
    p0, p1 = _block(cell_t, m.end())
    pin_t = cell_t[p0:p1]
    for tm in re.finditer(r"\btiming \(\)", pin_t):
        t0, t1 = _block(pin_t, tm.end())
        tt = pin_t[t0:t1]
        if f'related_pin : "{related}"' not in tt:
            continue
        mm = re.search(rf"\b{table} \(\w+\)", tt)
        b0, b1 = _block(tt, mm.end())
        vals = re.search(r"values \((.*?)\);", tt[b0:b1], re.S).group(1)
        rows = re.findall(r'"([^"]*)"', vals)
        return [[float(x) for x in r.split(",")] for r in rows]
    raise KeyError(f"{cell} {related}->{out}")


def liberty_arcs(text: str, cell: str, related: str) -> dict:
    """The parts of a cell's Liberty block that an edge on input ``related``
    determines: {"leakage": line, "pin": input pin block, (out, kind, k): every
    timing () / internal_power () block of output pin ``out`` with that related_pin}."""
    m = re.search(rf"\bcell \({re.escape(cell)}\)", text)
    if not m:
        raise KeyError(cell)
    c0, c1 = _block(text, m.end())
    cell_t = text[c0:c1]
    out = {"leakage": re.search(r"^\s*cell_leakage_power : .*$", cell_t, re.M).group(0)}
    for pm in re.finditer(r"\bpin \((\w+)\)", cell_t):
        p0, p1 = _block(cell_t, pm.end())
        pin_t = cell_t[p0:p1]
        if pm.group(1) == related:
            out["pin"] = pin_t
        k = 0
        for tm in re.finditer(r"\b(timing|internal_power) \(\)", pin_t):
            t0, t1 = _block(pin_t, tm.end())
            if f'related_pin : "{related}"' in pin_t[t0:t1]:
                out[(pm.group(1), tm.group(1), k)] = pin_t[t0:t1]
                k += 1
    return out


def spot_delay(cell: str, corner: str, related: str, out: str, k: int, j: int,
               out_rising: bool, workdir: Path | None = None, netlist: Path | None = None) -> float:
    """Delay (ns) at table point (slew k, load j): one copy of the extracted cell (or of
    ``netlist``, a .subckt CELL), the group's side vector, a single input edge, measured
    by ngspice .meas."""
    from .. import model
    from ..sim import bench
    from . import liberty as lib
    cor = lib.CORNERS[corner]
    g = next(g for g in lib.groups(cell) if g.pin == related and any(o == out for o, _ in g.arcs))
    sense = dict(g.arcs)[out]
    in_rising = out_rising if sense == "positive_unate" else not out_rising
    sub, pins = bench.load_cdl(Path(netlist) if netlist is not None else lib.extracted(cell), cell)
    _fn, ins, outs = model.CELL_MODEL[cell]
    vdd = cor.vdd
    r = lib._ramp(lib.SLEWS[k])
    v0, v1 = (0, vdd) if in_rising else (vdd, 0)
    t1 = 0.2
    nodes = []
    for p in pins:
        P = p.upper()
        nodes.append({"VDD": "vdd", "VSS": "0"}.get(P) or ("in" if p == related else
                     (f"s_{p}" if p in g.side else f"o_{p}")))
    L_ = [f"* spot check {cell} {related}->{out} {corner} k={k} j={j}",
          f".lib cornerMOSlv.lib {cor.lib}", f".temp {cor.temp:g}", sub.rstrip(),
          f"Vdd vdd 0 DC {vdd:g}",
          f"Vin in 0 PWL(0 {v0:g} {t1:g}n {v0:g} {t1 + r:g}n {v1:g})"]
    for p, v in g.side.items():
        L_.append(f"V_{p} s_{p} 0 DC {v * vdd:g}")
    L_.append(f"X1 {' '.join(nodes)} {cell}")
    for o in outs:
        L_.append(f"C_{o} o_{o} 0 {lib.LOADS[j]:g}p")
    stop = t1 + r + cor.settle + 2
    L_ += ["." + bench.tran(lib._ramp(lib.SLEWS[0]) * 1e-9, stop * 1e-9, SPOT_STEPS_PER_EDGE),
           f".meas tran tin WHEN v(in)={vdd / 2:g} {'RISE' if in_rising else 'FALL'}=1",
           f".meas tran tout WHEN v(o_{out})={vdd / 2:g} {'RISE' if out_rising else 'FALL'}=1",
           ".meas tran dly PARAM='tout-tin'",
           ".end", ""]
    wd = workdir or (ROOT / "out" / "row" / "spot" / f"{cell}-{corner}-{related}-{out}-{k}-{j}")
    log = bench.run_ngspice("\n".join(L_), wd, "spot.sp")
    m = re.search(r"^dly\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not m:
        raise bench.SimError(f"spot check: no delay measured ({wd})")
    return float(m.group(1)) * 1e9


# ------------------------------------------------------------------ kit XOR
_XOR = r'''
import json, sys
import klayout.db as db
ours_gds, kit_gds, names = sys.argv[1], sys.argv[2], sys.argv[3].split(",")
layers = [(1, 0), (5, 0), (8, 0)]        # Activ, GatPoly, Metal1
lo = db.Layout(); lo.read(ours_gds)
lk = db.Layout(); lk.read(kit_gds)
def width(layout, cell):
    bb = cell.dbbox_per_layer(layout.layer(189, 4)) if layout.find_layer(189, 4) is not None else cell.dbbox()
    return round(bb.width(), 3)
def region(layout, cell, ld):
    li = layout.find_layer(*ld)
    if li is None:
        return db.Region()
    r = db.Region(cell.begin_shapes_rec(li))
    r.merge()
    return r.transformed(db.ICplxTrans(layout.dbu / 0.001))  # to 1 nm integer units
kit = {}
for c in lk.each_cell():
    if c.name.startswith("sg13g2_"):
        kit.setdefault(width(lk, c), []).append(c)
res = {}
for n in names:
    c = lo.cell(n)
    w = width(lo, c)
    comp, equal = [], []
    for k in kit.get(w, []):
        comp.append(k.name)
        same = all((region(lo, c, ld) ^ region(lk, k, ld)).is_empty() for ld in layers)
        if same:
            equal.append(k.name)
    res[n] = {"width": w, "compared": comp, "equal": equal}
# teeth: a kit cell XORed with itself is empty
any_kit = next(iter(sorted(kit.items())))[1][0]
res["_self"] = all((region(lk, any_kit, ld) ^ region(lk, any_kit, ld)).is_empty() for ld in layers)
print(json.dumps(res))
'''


def kit_xor(ours_gds: Path, names: list[str], kit_gds: Path | None = None) -> dict:
    from ..verify import kit_dir, kit_python, tool_env
    kit_gds = kit_gds or kit_dir() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    script = ROOT / "out" / "row" / "kit_xor.py"
    script.parent.mkdir(parents=True, exist_ok=True)
    script.write_text(_XOR)
    p = subprocess.run([kit_python(), str(script), str(ours_gds), str(kit_gds), ",".join(names)],
                       capture_output=True, text=True, env=tool_env(), timeout=600)
    if p.returncode != 0:
        raise RuntimeError(f"kit XOR failed: {p.stderr.strip()[-500:]}")
    return json.loads(p.stdout.strip().splitlines()[-1])
