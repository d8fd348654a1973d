"""SHAPT row cells against the kit's cells, from the two Liberty files (the specification §2.6):
reports/row_vs_kit.md.

    python3 -m shapt.views.kitcompare [OUT.md] [--shapt-lib DIR] [--kit-lib DIR]

Both sides are read from Liberty only (SHAPT: views/lib/shapt_row_<corner>.lib, the kit:
$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_<corner>.lib) at one table
point, POINT: input slew 0.04 ns (20-80 %, both libraries' threshold) and load 8 fF on every
output.  The two libraries share no table point (SHAPT: slews 0.01-0.64 ns, loads 1-64 fF; the
kit: slews 0.0186-2.5074 ns, loads 1-300 fF; only the 1 fF load is common, at no common slew),
so one side must be interpolated: POINT is on SHAPT's grid (its tables read as they are) and the
kit's tables are interpolated bilinearly between their neighbouring indices, as an STA tool
interpolates them.  A point outside a table is an error, never an extrapolation.

Figures:
  - a cell's delay: its worst arc, the largest cell_rise / cell_fall over every timing group of
    every output (every related pin, every `when`) at POINT (``worst_arc``);
  - XOR2_X1 / XOR2_X2 against sg13g2_xor2_1;
  - FA_X1 / FA_X2 against the best kit full-adder equivalent.  The kit has no full-adder cell;
    its equivalents are the compositions of FA_COMPOSITIONS: what Yosys + ABC maps a 1-bit full
    adder to with the kit's Liberty (`synth; abc -liberty`, the same six cells with and without
    a delay target; tests/test_kitcompare.py reruns Yosys and checks it) and three
    compositions of the kit's XOR / XNOR cells.  A composition's delay is its worst path from
    any input to S or CO (``composition_delay``: a small static timing over the kit's tables,
    every primary input at POINT's slew, every output loaded with POINT's load, each inner net
    with the input capacitance of the pins it drives, rise and fall kept apart, the later
    arrival and the larger slew at a net as an STA tool keeps them; an inner net's slew below
    the kit's smallest index, 0.0186 ns, as at ff, extrapolated linearly from the table's edge
    as OpenSTA does); its area is its cells' sum.  The best equivalent is the one with the least delay (on a tie, the least area); FA is
    judged against that one;
  - BUF_X1 / X2 / X4 / X8 against sg13g2_buf_1 / 2 / 4 / 8;
  - the drives (DRIVES, ``drive_row``): XOR2_X2 and FA_X2 against their X1 from SHAPT's Liberty
    alone, no slower at POINT and faster at LARGE_LOAD (32 fF), POINT's slew, every corner.
The goals (docs/goals.yaml row_xor2_delay, row_xor2_area, row_fa_delay, row_fa_area; read by
shapt/unmet.py) are delay ratio SHAPT / kit <= 1 and area ratio <= 1.2.
"""
from __future__ import annotations

import argparse
import bisect
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SHAPT_LIB = ROOT / "views" / "lib"
LIBNAME = "shapt_row"
KIT_NAMES = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C", "ff": "fast_1p32V_m40C"}
POINT = (0.04, 0.008)       # (input slew ns, load pF) at which everything is compared
CORNERS = ("tt", "ss", "ff")
DELAY_GOAL, AREA_GOAL = 1.0, 1.2     # SHAPT / kit: delay no slower, area at most 1.2x

# the kit's full-adder equivalents: (name, [(kit cell, {pin: net})]); inputs A B CI, outputs S CO
FA_COMPOSITIONS = {
    # Yosys + ABC (`synth -top fa; abc -liberty <kit typ lib>`, also with -D 1 and -D 100)
    "abc": [("sg13g2_inv_1", {"A": "CI", "Y": "nci"}),
            ("sg13g2_nor2_1", {"A": "A", "B": "B", "Y": "nor_ab"}),
            ("sg13g2_a21oi_1", {"A1": "A", "A2": "B", "B1": "CI", "Y": "aoi"}),
            ("sg13g2_nor2_1", {"A": "nor_ab", "B": "aoi", "Y": "CO"}),
            ("sg13g2_nand3_1", {"A": "A", "B": "B", "C": "CI", "Y": "nand3"}),
            ("sg13g2_a22oi_1", {"A1": "nci", "A2": "nor_ab", "B1": "CO", "B2": "nand3", "Y": "S"})],
    # S = (A xor B) xor CI; CO = nand(nand(A, B), oai21(A, B, CI))
    "xor2_nand": [("sg13g2_xor2_1", {"A": "A", "B": "B", "X": "p"}),
                  ("sg13g2_xor2_1", {"A": "p", "B": "CI", "X": "S"}),
                  ("sg13g2_nand2_1", {"A": "A", "B": "B", "Y": "nab"}),
                  ("sg13g2_o21ai_1", {"A1": "A", "A2": "B", "B1": "CI", "Y": "noc"}),
                  ("sg13g2_nand2_1", {"A": "nab", "B": "noc", "Y": "CO"})],
    # S = (A xor B) xor CI; CO = (A xor B) ? CI : A
    "xor2_mux": [("sg13g2_xor2_1", {"A": "A", "B": "B", "X": "p"}),
                 ("sg13g2_xor2_1", {"A": "p", "B": "CI", "X": "S"}),
                 ("sg13g2_mux2_1", {"S": "p", "A0": "A", "A1": "CI", "X": "CO"})],
    # S = (A xnor B) xnor CI; CO = (A xnor B) ? A : CI
    "xnor2_mux": [("sg13g2_xnor2_1", {"A": "A", "B": "B", "Y": "e"}),
                  ("sg13g2_xnor2_1", {"A": "e", "B": "CI", "Y": "S"}),
                  ("sg13g2_mux2_1", {"S": "e", "A0": "CI", "A1": "A", "X": "CO"})],
}
FA_INPUTS, FA_OUTPUTS = ("A", "B", "CI"), ("S", "CO")
PAIRS = [("XOR2_X1", "sg13g2_xor2_1"), ("XOR2_X2", "sg13g2_xor2_1"),
         ("BUF_X1", "sg13g2_buf_1"), ("BUF_X2", "sg13g2_buf_2"), ("BUF_X4", "sg13g2_buf_4"),
         ("BUF_X8", "sg13g2_buf_8")]
FA_CELLS = ("FA_X1", "FA_X2")
# a higher drive no slower than its X1 at POINT's load and faster at LARGE_LOAD (a SHAPT table
# load, 4x POINT's), both at POINT's slew: the report's "Drives" section (not a goal of §2.8)
DRIVES = (("XOR2_X1", "XOR2_X2"), ("FA_X1", "FA_X2"))
LARGE_LOAD = 0.032          # pF


class LibertyError(RuntimeError):
    """A Liberty file that is missing, cannot be parsed, or lacks what is asked (one line)."""


# ------------------------------------------------------------------ Liberty
@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def sub(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]


_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


def parse(text: str, name: str = "liberty") -> Group:
    """The top group of a Liberty text.  Raises LibertyError on anything it cannot read."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    toks = _TOKEN.findall(text)
    pos = 0

    def expect(t):
        nonlocal pos
        if pos >= len(toks) or toks[pos] != t:
            got = toks[pos] if pos < len(toks) else "end of file"
            raise LibertyError(f"{name}: expected '{t}', found '{got}' (token {pos})")
        pos += 1

    def value_list():
        nonlocal pos
        vals = []
        expect("(")
        while pos < len(toks) and toks[pos] != ")":
            if toks[pos] != ",":
                vals.append(toks[pos].strip('"'))
            pos += 1
        expect(")")
        return vals

    def body(g: Group):
        nonlocal pos
        while True:
            if pos >= len(toks):
                raise LibertyError(f"{name}: group {g.kind} not closed")
            t = toks[pos]
            if t == "}":
                pos += 1
                return
            if t == ";":
                pos += 1
                continue
            pos += 1
            if pos < len(toks) and toks[pos] == ":":
                pos += 1
                parts = []
                while pos < len(toks) and toks[pos] not in (";", "}"):
                    parts.append(toks[pos].strip('"'))
                    pos += 1
                if pos < len(toks) and toks[pos] == ";":
                    pos += 1
                g.attrs[t] = " ".join(parts)
            elif pos < len(toks) and toks[pos] == "(":
                args = value_list()
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    child = Group(t, args)
                    body(child)
                    g.groups.append(child)
                else:                       # a complex attribute: name (values) ;
                    g.attrs[t] = args
            else:
                raise LibertyError(f"{name}: cannot read '{t}' in group {g.kind}")

    if not toks or toks[0] != "library":
        raise LibertyError(f"{name}: not a Liberty library")
    pos = 1
    args = value_list()
    expect("{")
    top = Group("library", args)
    body(top)
    if not top.sub("cell"):
        raise LibertyError(f"{name}: no cells")
    return top


def _floats(vals: list, what: str) -> list[float]:
    out = []
    for v in vals:
        for x in v.split(","):
            if x.strip():
                try:
                    out.append(float(x))
                except ValueError:
                    raise LibertyError(f"{what}: '{x.strip()}' is not a number") from None
    return out


@dataclass
class Table:
    slews: list
    loads: list
    values: list            # [slew index][load index]

    def at(self, slew: float, load: float, what: str = "table", extrapolate: bool = False) -> float:
        """Bilinear interpolation at (slew, load); exact on a grid point; outside the grid an
        error, or with ``extrapolate`` the edge cells' planes carried on (as OpenSTA does)."""
        def bracket(axis, x, name):
            if len(axis) == 1:
                if abs(x - axis[0]) > 1e-12:
                    raise LibertyError(f"{what}: {name} {x:g} off its one index {axis[0]:g}")
                return 0, 0, 0.0
            if not extrapolate and (x < axis[0] - 1e-12 or x > axis[-1] + 1e-12):
                raise LibertyError(f"{what}: {name} {x:g} outside the table ({axis[0]:g} .. {axis[-1]:g})")
            i = min(max(bisect.bisect_right(axis, x) - 1, 0), len(axis) - 2)
            return i, i + 1, (x - axis[i]) / (axis[i + 1] - axis[i])
        i0, i1, u = bracket(self.slews, slew, "slew")
        j0, j1, v = bracket(self.loads, load, "load")
        t = self.values
        return ((1 - u) * (1 - v) * t[i0][j0] + u * (1 - v) * t[i1][j0]
                + (1 - u) * v * t[i0][j1] + u * v * t[i1][j1])


@dataclass
class Arc:
    related: str
    out: str
    sense: str
    when: str
    tables: dict            # cell_rise / cell_fall / rise_transition / fall_transition -> Table


@dataclass
class Cell:
    name: str
    area: float
    inputs: dict            # pin -> capacitance (pF)
    outputs: list
    arcs: list


def _table(g: Group, templates: dict, what: str) -> Table:
    tmpl = templates.get(g.args[0] if g.args else "", {})
    i1 = g.attrs.get("index_1", tmpl.get("index_1"))
    i2 = g.attrs.get("index_2", tmpl.get("index_2"))
    if "values" not in g.attrs or i1 is None:
        raise LibertyError(f"{what}: no values or index")
    slews = _floats(i1, what)
    loads = _floats(i2, what) if i2 is not None else [0.0]
    var1 = tmpl.get("variable_1", "input_net_transition")
    vals = _floats(g.attrs["values"], what)
    if "capacitance" in var1:       # a table indexed load first
        slews, loads = loads, slews
        rows = [vals[k * len(slews):(k + 1) * len(slews)] for k in range(len(loads))]
        vals2 = [[rows[j][i] for j in range(len(loads))] for i in range(len(slews))]
    else:
        vals2 = [vals[k * len(loads):(k + 1) * len(loads)] for k in range(len(slews))]
    if len(vals) != len(slews) * len(loads) or any(s >= t for s, t in zip(slews, slews[1:])) \
            or any(s >= t for s, t in zip(loads, loads[1:])):
        raise LibertyError(f"{what}: {len(vals)} values for a {len(slews)} x {len(loads)} table "
                           "or indices not increasing")
    return Table(slews, loads, vals2)


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def cells_of(top: Group, name: str = "liberty") -> dict[str, Cell]:
    templates = {}
    for t in top.sub("lu_table_template"):
        d = {k: v for k, v in t.attrs.items() if k in ("index_1", "index_2")}
        d["variable_1"] = t.attrs.get("variable_1", "")
        templates[t.args[0] if t.args else ""] = d
    out = {}
    for c in top.sub("cell"):
        cname = c.args[0] if c.args else "?"
        what = f"{name}: cell {cname}"
        try:
            area = float(c.attrs.get("area", "nan"))
        except ValueError:
            raise LibertyError(f"{what}: area '{c.attrs.get('area')}' is not a number") from None
        ins, outs, arcs = {}, [], []
        for p in c.sub("pin"):
            pin = p.args[0] if p.args else "?"
            d = p.attrs.get("direction", "")
            if d == "input":
                try:
                    ins[pin] = float(p.attrs.get("capacitance", "nan"))
                except ValueError:
                    raise LibertyError(f"{what}: pin {pin} capacitance is not a number") from None
            elif d == "output":
                outs.append(pin)
                for t in p.sub("timing"):
                    tabs = {}
                    for tg in t.groups:
                        if tg.kind in DELAY_TABLES:
                            tabs[tg.kind] = _table(tg, templates, f"{what} {t.attrs.get('related_pin')}->{pin} {tg.kind}")
                    arcs.append(Arc(t.attrs.get("related_pin", ""), pin, t.attrs.get("timing_sense", "non_unate"),
                                    t.attrs.get("when", ""), tabs))
        out[cname] = Cell(cname, area, ins, outs, arcs)
    return out


def read_lib(path: Path) -> dict[str, Cell]:
    """{cell: Cell} of a Liberty file.  Missing or garbled: LibertyError (one line)."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} missing")
    return cells_of(parse(path.read_text(errors="replace"), path.name), path.name)


def cell(lib: dict, name: str, where: str = "") -> Cell:
    if name not in lib:
        raise LibertyError(f"no cell {name} in {where or 'the Liberty file'}")
    c = lib[name]
    if not (c.area > 0) or not c.arcs:
        raise LibertyError(f"cell {name} in {where or 'the Liberty file'}: no area or no timing arcs")
    return c


# ------------------------------------------------------------------ figures
def arc_delays(c: Cell, slew: float, load: float) -> list[tuple[float, str]]:
    """(delay ns, 'A->Y cell_rise [when]') of every delay table of every arc at (slew, load)."""
    out = []
    for a in c.arcs:
        for k in ("cell_rise", "cell_fall"):
            if k not in a.tables:
                continue
            d = a.tables[k].at(slew, load, f"{c.name} {a.related}->{a.out} {k}")
            out.append((d, f"{a.related}->{a.out} {k}" + (f" when {a.when}" if a.when else "")))
    if not out:
        raise LibertyError(f"cell {c.name}: no cell_rise / cell_fall table")
    return out


def worst_arc(c: Cell, slew: float = POINT[0], load: float = POINT[1]) -> tuple[float, str]:
    """The slowest arc of a cell at (slew, load): (delay ns, which)."""
    return max(arc_delays(c, slew, load), key=lambda t: t[0])


def fastest_arc(c: Cell, slew: float = POINT[0], load: float = POINT[1]) -> tuple[float, str]:
    return min(arc_delays(c, slew, load), key=lambda t: t[0])


def composition_delay(lib: dict, comp: list, slew: float = POINT[0], load: float = POINT[1],
                      inputs=FA_INPUTS, outputs=FA_OUTPUTS) -> tuple[float, str]:
    """The worst path (ns) from any input to any output of a composition of kit cells, and
    which output edge ends it.  Each net: (arrival, slew) per edge, the latest arrival and the
    largest slew over the arcs into it; each net's load: the input capacitance of every pin on
    it, plus ``load`` on an output."""
    cells = [(cell(lib, name), pins) for name, pins in comp]
    net_load = {o: load for o in outputs}
    drivers = {}
    for c, pins in cells:
        for p, n in pins.items():
            if p in c.inputs:
                net_load[n] = net_load.get(n, 0.0) + c.inputs[p]
            elif p in c.outputs:
                if n in drivers or n in inputs:
                    raise LibertyError(f"composition: net {n} driven twice")
                drivers[n] = (c, pins)
            else:
                raise LibertyError(f"composition: {c.name} has no pin {p}")
    state = {n: {"rise": (0.0, slew), "fall": (0.0, slew)} for n in inputs}
    pending = list(cells)
    while pending:
        ready = [(c, pins) for c, pins in pending
                 if all(n in state for p, n in pins.items() if p in c.inputs)]
        if not ready:
            raise LibertyError("composition: a loop or an undriven net")
        for c, pins in ready:
            pending.remove((c, pins))
            for o in c.outputs:
                net = pins.get(o)
                if net is None:
                    continue
                res = {}
                for a in c.arcs:
                    if a.out != o or a.related not in pins:
                        continue
                    src = state[pins[a.related]]
                    for edge, (tab, ttab) in (("rise", ("cell_rise", "rise_transition")),
                                              ("fall", ("cell_fall", "fall_transition"))):
                        if tab not in a.tables:
                            continue
                        ins = {"positive_unate": [edge], "negative_unate": ["fall" if edge == "rise" else "rise"]
                               }.get(a.sense, ["rise", "fall"])
                        for ie in ins:
                            t_in, s_in = src[ie]
                            d = a.tables[tab].at(s_in, net_load[net], f"{c.name} {a.related}->{o} {tab}", True)
                            s = a.tables[ttab].at(s_in, net_load[net], f"{c.name} {ttab}", True) \
                                if ttab in a.tables else s_in
                            t0, s0 = res.get(edge, (-1.0, 0.0))
                            res[edge] = (max(t0, t_in + d), max(s0, s))
                if set(res) != {"rise", "fall"}:
                    raise LibertyError(f"composition: {c.name} output {o} lacks a rise or fall arc")
                state[net] = res
    missing = [o for o in outputs if o not in state]
    if missing:
        raise LibertyError(f"composition: outputs {missing} not driven")
    return max(((state[o][e][0], f"{o} {e}") for o in outputs for e in ("rise", "fall")), key=lambda t: t[0])


def composition_area(lib: dict, comp: list) -> float:
    return sum(cell(lib, name).area for name, _pins in comp)


def best_fa(kit: dict, slew: float = POINT[0], load: float = POINT[1]) -> tuple[str, float, float, str]:
    """(name, delay ns, area um2, which edge) of the fastest kit full-adder equivalent (a tie: the smaller)."""
    rows = []
    for name, comp in FA_COMPOSITIONS.items():
        d, which = composition_delay(kit, comp, slew, load)
        rows.append((name, d, composition_area(kit, comp), which))
    return min(rows, key=lambda r: (r[1], r[2]))


def shapt_lib_path(corner: str, folder: Path = SHAPT_LIB) -> Path:
    return Path(folder) / f"{LIBNAME}_{KIT_NAMES[corner]}.lib"


def kit_lib_path(corner: str, folder: Path | None = None) -> Path:
    if folder is None:
        folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    return Path(folder) / f"sg13g2_stdcell_{KIT_NAMES[corner]}.lib"


def figures(shapt: dict, kit: dict, slew: float = POINT[0], load: float = POINT[1]) -> dict:
    """The four judged figures at (slew, load): {xor2_delay, xor2_area, fa_delay, fa_area}
    (SHAPT / kit ratios; XOR2_X1 against sg13g2_xor2_1, FA_X1 against the best equivalent),
    with the numbers they come from."""
    x, k = cell(shapt, "XOR2_X1", "SHAPT's Liberty"), cell(kit, "sg13g2_xor2_1", "the kit's Liberty")
    (dx, wx), (dk, wk) = worst_arc(x, slew, load), worst_arc(k, slew, load)
    f = cell(shapt, "FA_X1", "SHAPT's Liberty")
    df, wf = worst_arc(f, slew, load)
    name, dfk, afk, wfk = best_fa(kit, slew, load)
    return {"xor2_delay": (dx / dk, f"XOR2_X1 {dx * 1e3:.1f} ps ({wx}) / sg13g2_xor2_1 {dk * 1e3:.1f} ps ({wk})"),
            "xor2_area": (x.area / k.area, f"{x.area:.4g} / {k.area:.4g} um2"),
            "fa_delay": (df / dfk, f"FA_X1 {df * 1e3:.1f} ps ({wf}) / kit '{name}' {dfk * 1e3:.1f} ps ({wfk})"),
            "fa_area": (f.area / afk, f"FA_X1 {f.area:.4g} / kit '{name}' {afk:.4g} um2")}


def drive_row(shapt: dict, x1: str, xn: str, slew: float = POINT[0], loads=(POINT[1], LARGE_LOAD)):
    """(worst arcs of x1 and xn at each load (ns), holds): xn no slower than x1 at loads[0] and
    faster at loads[1:]."""
    a, b = cell(shapt, x1, "SHAPT's Liberty"), cell(shapt, xn, "SHAPT's Liberty")
    d1 = [worst_arc(a, slew, c)[0] for c in loads]
    dn = [worst_arc(b, slew, c)[0] for c in loads]
    holds = dn[0] <= d1[0] and all(y < x for x, y in zip(d1[1:], dn[1:]))
    return d1, dn, holds


# ------------------------------------------------------------------ report
def report(shapt_dir: Path = SHAPT_LIB, kit_dir: Path | None = None) -> str:
    slew, load = POINT
    libs = {ck: (read_lib(shapt_lib_path(ck, shapt_dir)), read_lib(kit_lib_path(ck, kit_dir))) for ck in CORNERS}
    L = ["# SHAPT row cells against the kit's", "",
         "Written by `make rowvskit` (`shapt/views/kitcompare.py`; `make publish` copies it here) "
         "from SHAPT's committed Liberty files (`views/lib/`) and the kit's "
         "(`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/`), nothing simulated here; "
         "`tests/test_regen.py` holds it equal to its regeneration.", "",
         f"Table point: input slew {slew:g} ns (20-80 %), load {load * 1e3:g} fF on every output. "
         "It is a point of SHAPT's tables (read as they are); the two libraries share no table point, so the "
         "kit's tables are interpolated bilinearly between their neighbouring indices (slews 0.0186 / 0.0966 ns, "
         "loads 1 / 23.4 fF), as an STA tool interpolates them. Delay: the worst arc (largest cell_rise / "
         "cell_fall over every timing group); a kit composition's: its worst input-to-output path, each inner "
         "net loaded with the pins it drives (interpolated likewise). Area: the Liberty `area` (a composition: "
         "its cells' sum).", "",
         f"Goals (the specification §2.8, docs/goals.yaml): delay SHAPT / kit <= {DELAY_GOAL:g}, "
         f"area SHAPT / kit <= {AREA_GOAL:g}, for XOR2_X1 against sg13g2_xor2_1 and FA_X1 against the best kit "
         "full-adder equivalent (the fastest composition below; a tie, the smaller). SHAPT's Liberty "
         "tabulates one side vector per non-unate arc, the kit's each `when` and a default arc: the kit's "
         "worst is over all of them (unmet `liberty_signoff`).", ""]
    L += ["## Delay and area", "",
          "| SHAPT cell | kit equivalent | corner | SHAPT worst arc (ps) | kit worst (ps) | delay ratio | "
          "SHAPT area (um2) | kit area (um2) | area ratio |", "|---|---|---|---|---|---|---|---|---|"]
    for ck in CORNERS:
        shapt, kit = libs[ck]
        for ours, theirs in PAIRS:
            a, b = cell(shapt, ours, "SHAPT's Liberty"), cell(kit, theirs, "the kit's Liberty")
            (da, wa), (db, wb) = worst_arc(a, slew, load), worst_arc(b, slew, load)
            L.append(f"| {ours} | {theirs} | {ck} | {da * 1e3:.1f} ({wa}) | {db * 1e3:.1f} ({wb}) | "
                     f"{da / db:.2f} | {a.area:.2f} | {b.area:.2f} | {a.area / b.area:.2f} |")
        name, dk, ak, wk = best_fa(kit, slew, load)
        for ours in FA_CELLS:
            a = cell(shapt, ours, "SHAPT's Liberty")
            da, wa = worst_arc(a, slew, load)
            L.append(f"| {ours} | best: {name} | {ck} | {da * 1e3:.1f} ({wa}) | {dk * 1e3:.1f} ({wk}) | "
                     f"{da / dk:.2f} | {a.area:.2f} | {ak:.2f} | {a.area / ak:.2f} |")
    L += ["", "## The kit's full-adder equivalents", "",
          "| composition | cells | tt worst path (ps) | ss (ps) | ff (ps) | area (um2) |", "|---|---|---|---|---|---|"]
    for name, comp in FA_COMPOSITIONS.items():
        ds = [composition_delay(libs[ck][1], comp, slew, load) for ck in CORNERS]
        cs = ", ".join(f"{c.removeprefix('sg13g2_')}({' '.join(f'{p}={n}' for p, n in pins.items())})"
                       for c, pins in comp)
        L.append(f"| {name} | {cs} | " + " | ".join(f"{d * 1e3:.1f} ({w})" for d, w in ds)
                 + f" | {composition_area(libs['tt'][1], comp):.2f} |")
    L += ["", "`abc`: what Yosys + ABC map a 1-bit full adder to with the kit's typical Liberty "
          "(`synth -top fa; abc -liberty ...`; the same with `-D 1` and `-D 100`); the others: S from two "
          "XOR / XNOR cells, CO from NAND2 + OAI21 + NAND2 or a MUX2 on the propagate.", ""]
    L += ["## Drives", "",
          f"Each higher drive against its X1 from SHAPT's Liberty at input slew {slew:g} ns: no slower at "
          f"{load * 1e3:g} fF and faster at {LARGE_LOAD * 1e3:g} fF (worst arcs; not a goal of §2.8).", "",
          f"| cells | corner | X1 at {load * 1e3:g} fF (ps) | higher drive at {load * 1e3:g} fF (ps) | "
          f"X1 at {LARGE_LOAD * 1e3:g} fF (ps) | higher drive at {LARGE_LOAD * 1e3:g} fF (ps) | holds |",
          "|---|---|---|---|---|---|---|"]
    for ck in CORNERS:
        for x1, xn in DRIVES:
            d1, dn, holds = drive_row(libs[ck][0], x1, xn, slew)
            L.append(f"| {x1} / {xn} | {ck} | {d1[0] * 1e3:.1f} | {dn[0] * 1e3:.1f} | {d1[1] * 1e3:.1f} | "
                     f"{dn[1] * 1e3:.1f} | {'yes' if holds else 'NO'} |")
    L.append("")
    fig = figures(*libs["tt"], slew, load)
    L += ["## Judged (tt)", "", "| figure | SHAPT / kit | goal | met | from |", "|---|---|---|---|---|"]
    for k, goal in (("xor2_delay", DELAY_GOAL), ("xor2_area", AREA_GOAL), ("fa_delay", DELAY_GOAL),
                    ("fa_area", AREA_GOAL)):
        v, how = fig[k]
        L.append(f"| {k} | {v:.3f} | <= {goal:g} | {'yes' if v <= goal else 'NO'} | {how} |")
    L.append("")
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shapt.views.kitcompare")
    ap.add_argument("out", nargs="?", default="out/regen/reports/row_vs_kit.md")
    ap.add_argument("--shapt-lib", default=str(SHAPT_LIB))
    ap.add_argument("--kit-lib", default=None)
    a = ap.parse_args(argv)
    dest = Path(a.out)
    try:
        text = report(Path(a.shapt_lib), Path(a.kit_lib) if a.kit_lib else None)
    except LibertyError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    dest.parent.mkdir(parents=True, exist_ok=True)
    tmp = dest.with_name(dest.name + ".tmp")       # never a half-written report
    tmp.write_text(text)
    tmp.replace(dest)
    print(f"wrote {dest}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
