"""Row cells (the specification §2.6): XOR2_X1/X2, CSEL4, FA_X1/X2, the data buffers BUF_X1/X2/X4/X8
beside INV_X*, CLKBUF, TAP.

- models against integer arithmetic;
- LEF (views/lef/shapt_row.lef) and Liberty (views/lib/shapt_row_*.lib) equal
  their regeneration from source, a date line excepted;
- LEF structure, and every LEF pin shape lies on the pin's metal in the layout
  (a pin moved off its shape is caught);
- one Liberty arc per cell re-simulated by an independent one-copy ngspice deck
  lands within 10 % of its table (a halved delay is caught);
- OpenSTA reads every Liberty file and reports a path through each cell;
- no cell equals a kit sg13g2_stdcell cell of its width (KLayout XOR of Activ,
  GatPoly, Metal1);
- shapt_row.v compiles clean (its per-vector check is tests/test_verilog.py);
- the data buffers are buffers (Y = A), not clock cells: no clock net, no signal shape at the
  cell's left or right edge (a shape moved onto the edge is caught), named apart from CLKBUF.
The damaged copies are planted faults of tests/faults (lef_pin, liberty_value, move_gate,
device_width, net_swap, shape_moved).
DRC/LVS of the frames and the array are tests/test_checks.py (every CELLS entry);
pre- and post-layout function checks are test_func_prelayout.py / test_post.py.
"""
from __future__ import annotations

import os
import re
import subprocess
from functools import lru_cache
from pathlib import Path

import pytest
from conftest import require_product

import faults
from faults import device_width, lef_pin, liberty_value, move_gate, net_swap, shape_moved
from shapt import cells, model
from shapt.template import T
from shapt.views import lef as lefmod
from shapt.views import liberty as lib
from shapt.views import rowcheck

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "views" / "lef" / "shapt_row.lef"
SIM_CELLS = [c for c in cells.ROW_CELLS if c != "TAP"]
NEW_CELLS = ["XOR2_X1", "XOR2_X2", "CSEL4", "FA_X1", "FA_X2"]
BUF_CELLS = ["BUF_X1", "BUF_X2", "BUF_X4", "BUF_X8"]


# ------------------------------------------------------------------ models
def test_models_against_arithmetic():
    for a in (0, 1):
        for b in (0, 1):
            assert model.evaluate("XOR2_X1", {"A": a, "B": b}) == {"Y": (a + b) % 2}
            for c in (0, 1):
                t = a + b + c
                assert model.evaluate("FA_X2", {"A": a, "B": b, "CI": c}) == {"S": t & 1, "CO": t >> 1}
    for a in range(16):
        for b in range(16):
            for cin in (0, 1):
                p, g = a ^ b, a & b
                v = {f"p{i}": (p >> i) & 1 for i in range(4)}
                v.update({f"g{i}": (g >> i) & 1 for i in range(3)})
                v["cin"] = cin
                s = (a + b + cin) & 15
                assert model.evaluate("CSEL4", v) == {f"s{i}": (s >> i) & 1 for i in range(4)}, (a, b, cin)


def test_liberty_functions_match_model():
    """The Liberty function strings evaluate to the model on every vector."""
    def ev(expr, v):
        py = expr.replace("!", " not ").replace("*", " and ").replace("+", " or ").replace("^", " != ")
        for k in sorted(v, key=len, reverse=True):
            py = re.sub(rf"\b{k}\b", str(bool(v[k])), py)
        return int(bool(eval(py)))
    for cell, fs in lib.FUNCTIONS.items():
        _fn, ins, outs = model.CELL_MODEL[cell]
        for k in range(1 << len(ins)):
            v = {p: (k >> i) & 1 for i, p in enumerate(ins)}
            exp = model.evaluate(cell, v)
            # '^' chains: evaluate left to right as xor
            for o in outs:
                e = fs[o]
                if e.count("^") > 1:
                    got = 0
                    for term in e.strip("()").split("^"):
                        got ^= ev(term, v)
                else:
                    got = ev(e, v)
                assert got == exp[o], (cell, o, v)


def test_row_cells_registered():
    for n in cells.ROW_CELLS:
        assert n in cells.CELLS
        assert cells.cdl_path(n).is_file()
    for n in NEW_CELLS + BUF_CELLS:
        assert n in model.ROW_MODEL
    assert set(BUF_CELLS) <= set(cells.ROW_CELLS)


# ------------------------------------------------------------------ data buffers
def test_buffers_are_buffers():
    """Y = A on both inputs, in the model and the Liberty function; the two stages' fingers
    as buf.py states them, on one row of the INV_X1 pair; the CDL holds the same devices."""
    from shapt.cells import buf
    from shapt.cells.inv import WN, WP
    for n in BUF_CELLS:
        for a in (0, 1):
            assert model.evaluate(n, {"A": a}) == {"Y": a}, n
        assert lib.FUNCTIONS[n] == {"Y": "(A)"}
        k1, k2 = buf.stages(int(n.removeprefix("BUF_X")))
        assert k2 == int(n.removeprefix("BUF_X")) and k1 == -(-k2 // buf.STAGE_RATIO)
        devs = [ln.split() for ln in cells.cdl_path(n).read_text().splitlines() if ln[:1] == "M"]
        for gate, out, k in (("A", "nA", k1), ("nA", "Y", k2)):
            for model_, w in (("sg13_lv_nmos", WN), ("sg13_lv_pmos", WP)):
                got = [d for d in devs if d[2] == gate and d[5] == model_]
                assert len(got) == k and all(d[1] == out and f"w={w:.2f}u" in d for d in got), (n, gate, model_)
        assert len(devs) == 2 * (k1 + k2), n
        b = cells.get(n)
        assert len(b.devices) == 2 * (k1 + k2), n
    with pytest.raises(ValueError):
        buf.stages(3)


def edge_shapes(b) -> list:
    """Signal shapes of a built cell (Activ, GatPoly, Cont, Metal1-3, Via1-2; the rails and
    the wells excepted) that reach its left or right edge."""
    from shapt.rules import L
    sig = {L.Activ, L.GatPoly, L.Cont, L.Metal1, L.Via1, L.Metal2, L.Via2, L.Metal3}
    h = T.rail_w / 2
    out = []
    for p in b.cell.polygons:
        if (p.layer, p.datatype) not in sig:
            continue
        (x0, y0), (x1, y1) = p.bounding_box()
        if (p.layer, p.datatype) == L.Metal1 and any(abs(y0 - (k * T.H - h)) < 1e-6 and abs(y1 - (k * T.H + h)) < 1e-6
                                                      for k in range(b.rows + 1)):
            continue        # a rail
        if x0 <= 1e-6 or x1 >= b.width - 1e-6:
            out.append(((p.layer, p.datatype), round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return out


@pytest.mark.parametrize("cell", BUF_CELLS)
def test_buffer_has_no_clock_and_no_shape_at_its_edge(cell):
    """A data buffer is no clock cell: no Spec.clock (CLKBUF's clock spine is a full-width
    Metal2 bar), and no signal shape reaches its left or right edge, so two abutting cells never
    join two nets (the specification §2.1)."""
    b = cells.get(cell)
    assert b.clock is None and "CLK" not in cell
    assert edge_shapes(b) == [], cell


def test_edge_shape_is_caught():
    """A BUF_X1 Metal1 shape moved onto its left edge (the planted fault
    tests/faults/shape_moved.py) is caught; the clean cell passes."""
    b = cells.get("BUF_X1")
    assert edge_shapes(b) == []
    (x0, _y0), _ = shape_moved.metal1_to_left_edge(b)     # the planted fault tests/faults/shape_moved.py
    assert x0 > 0
    assert edge_shapes(b), "a Metal1 shape on the left edge passed"


# ------------------------------------------------------------------ LEF
@lru_cache(maxsize=None)
def lef_regenerated() -> str:
    return lefmod.lef_text()


def test_lef_committed_equals_regenerated():
    d = rowcheck.diff_ignoring_date(LEF.read_text(), lef_regenerated())
    assert not d, "views/lef/shapt_row.lef differs from `make rowviews`:\n" + "\n".join(d)


NOTES = ROOT / "blocks" / "rowblock" / "NOTES.md"


def _notes_table(text: str) -> str:
    m = re.search(r"<!-- lef-layers: begin -->\n(.*?)<!-- lef-layers: end -->", text, re.S)
    assert m, "blocks/rowblock/NOTES.md: no lef-layers table"
    return m.group(1)


def test_rowblock_notes_say_what_the_lef_has():
    """blocks/rowblock/NOTES.md's table of PORT and OBS layers is the committed LEF's."""
    assert _notes_table(NOTES.read_text()) == rowcheck.layers_table(LEF.read_text())


def test_rowblock_notes_table_catches_a_changed_layer():
    text = NOTES.read_text()
    bad = text.replace("| INV_X1 | A Metal1, Y Metal1 |", "| INV_X1 | A Metal1+Metal3, Y Metal1 |", 1)
    assert bad != text
    assert _notes_table(bad) != rowcheck.layers_table(LEF.read_text())
    with pytest.raises(ValueError, match="no PORT layer"):
        rowcheck.layers_of("MACRO X\n  PIN A\n    PORT\n    END\n  END A\nEND X\n")
    with pytest.raises(ValueError, match="without its END"):
        rowcheck.layers_of("VERSION 5.8 ;\nMACRO X\n  PIN A\n")


def test_lef_structure():
    m = rowcheck.parse_lef(LEF.read_text())
    assert set(m) == set(cells.ROW_CELLS)
    for n, mac in m.items():
        assert mac["class"] == ("CORE WELLTAP" if n == "TAP" else "CORE"), n
        assert mac["site"] == "CoreSite" and mac["symmetry"] == "X Y", n
        assert set(mac["pins"]) >= {"VDD", "VSS"}
        if n == "TAP":
            continue
        _fn, ins, outs = model.CELL_MODEL[n]
        assert set(mac["pins"]) == set(ins + outs + ["VDD", "VSS"]), n
        b = cells.get(n)
        for p in ins + outs:
            # signal pins are on Metal1, as the kit's, with the Metal3 landing on the track
            # that joins their columns (shapt/views/lef.py SIGNAL_PIN_LAYERS); the track and
            # the vias are obstructions (CLKBUF, landed as a leaf: its whole pin metal)
            layers = set(lefmod.LANDED_PIN_LAYERS if b.land_pins else lefmod.SIGNAL_PIN_LAYERS)
            assert "Metal1" in mac["pins"][p] and set(mac["pins"][p]) <= layers, (n, p)
            assert ("Metal3" in mac["pins"][p]) == (p in b.m3_pins), (n, p, "landing")
            if not b.land_pins:     # a row cell's Metal3 port is one landing, never a track
                from shapt.rules import R
                m3 = mac["pins"][p].get("Metal3", [])
                if m3:      # the landing and its Via2's pad
                    x0, y0 = min(r[0] for r in m3), min(r[1] for r in m3)
                    x1, y1 = max(r[2] for r in m3), max(r[3] for r in m3)
                    assert (x1 - x0) * (y1 - y0) < 2 * R.Mn_d, (n, p, m3)
        # a cell with inner nets obstructs their Metal1; an inverter has none (as the kit's)
        inner = ({d.gate for d in b.devices} | set(b.tracks)) - set(b.pins) - {"VDD", "VSS"}
        assert bool(mac["obs"].get("Metal1")) == bool(inner), (n, sorted(inner))
        if n in NEW_CELLS + BUF_CELLS or n == "CLKBUF":      # cells with inner nets carry Metal2 obstructions
            assert mac["obs"].get("Metal2"), n


def pins_without_via1_room(text: str) -> list[str]:
    """Signal pins with no Metal1 PORT rectangle that a router's Via1 lands on: at least
    M1_a wide and, the other way, the Via1's Metal1 pad long (V1_a + 2 V1_c1; the kit's
    Via1_YY pad is 0.21 x 0.29, its sides come with the via)."""
    from shapt.rules import R
    long_ = R.V1_a + 2 * R.V1_c1
    bad = []
    for n, mac in rowcheck.parse_lef(text).items():
        for p, layers in mac["pins"].items():
            if p in ("VDD", "VSS"):
                continue
            if not any(min(r[2] - r[0], r[3] - r[1]) >= R.M1_a - 1e-6
                       and max(r[2] - r[0], r[3] - r[1]) >= long_ - 1e-6
                       for r in layers.get("Metal1", [])):
                bad.append(f"{n}.{p}")
    return bad


def test_lef_signal_pins_hold_a_via1():
    assert pins_without_via1_room(LEF.read_text()) == []


@pytest.mark.parametrize("short,caught", [(0.005, True), (0.0, False)])
def test_lef_short_pin_is_caught(short, caught):
    """Every Metal1 rectangle of FA_X1.CI cut to the Via1 pad's length (just inside) or one
    grid step shorter (just past)."""
    from shapt.rules import R
    long_ = R.V1_a + 2 * R.V1_c1 - short
    bad = lef_pin.pin_cut(LEF.read_text(), "FA_X1", "CI", long_)
    assert (pins_without_via1_room(bad) == ["FA_X1.CI"]) == caught


def test_lef_pins_on_layout():
    assert rowcheck.lef_pins_on_layout(LEF.read_text()) == []


def test_lef_obs_keep_clear_of_ports():
    """No obstruction rectangle (drawn or boxed, shapt/views/lef.py obs_boxes) covers or
    crowds a pin's or rail's PORT."""
    assert rowcheck.obs_near_ports(LEF.read_text()) == []


@pytest.mark.parametrize("closer,caught", [(0.005, True), (0.0, False)])
def test_lef_obs_near_port_is_caught(closer, caught):
    """An OBS Metal1 rectangle added to XOR2_X1 M1_b to the right of its pin A's first
    rectangle (just inside) or one grid step nearer (just past)."""
    from shapt.rules import R
    text = LEF.read_text()
    a = rowcheck.parse_lef(text)["XOR2_X1"]["pins"]["A"]["Metal1"][0]
    x0 = a[2] + R.M1_b - closer
    rect = f"      RECT {x0:.4f} {a[1]:.4f} {x0 + R.M1_a:.4f} {a[3]:.4f} ;"
    start = text.index("MACRO XOR2_X1")
    at = text.index("    LAYER Metal1 ;", text.index("  OBS", start)) + len("    LAYER Metal1 ;\n")
    bad = text[:at] + rect + "\n" + text[at:]
    assert bool(rowcheck.obs_near_ports(bad)) == caught


@pytest.mark.parametrize("gap,boxed", [(0.0, True), (0.005, False)])
def test_obs_box_only_where_it_keeps_clear(gap, boxed):
    """An L-shaped obstruction piece whose bounding box would reach OBS_SPACING from a port
    (just inside: boxed) or one grid step nearer, nearer than the drawn piece (just past:
    kept as drawn)."""
    from shapt.rules import R
    space = max(getattr(R, n) for n in lefmod.OBS_SPACING["Metal1"])
    w = R.M1_a
    piece = [(0.0, 0.0, 1.0, w), (0.0, 0.0, w, 1.0)]        # an L: its box's corner is empty
    port = (1.0 + space - gap, 0.5, 2.0, 1.0)               # beside the empty corner
    got = lefmod.obs_boxes("Metal1", piece, [port])
    assert (got == [(0.0, 0.0, 1.0, 1.0)]) == boxed
    if not boxed:
        assert sorted(got) == sorted(piece)


def test_lef_pin_moved_off_its_shape_is_caught():
    text = LEF.read_text()
    bad = lef_pin.first_rect_moved(text, "XOR2_X1", "A", 1.0)
    probs = rowcheck.lef_pins_on_layout(bad, ["XOR2_X1"])
    assert probs and all("XOR2_X1.A" in p for p in probs), probs
    assert rowcheck.diff_ignoring_date(text, bad)


# ------------------------------------------------------------------ Liberty
# CI's regeneration of the three files (`make liberty-ci`, shapt.views.liberty.characterize_ci:
# every edge group at tt but CSEL4's other inputs, each cell's first input at ss and ff);
# SHAPT_FULL_CHAR=1 regenerates them all here and diffs the three files whole.
FULL = os.environ.get("SHAPT_FULL_CHAR") == "1"
CI_ONLY = None if FULL else lib.CI_ONLY


def ci_only(corner: str) -> dict | None:
    """The edge groups CI regenerates at corner (None: every one)."""
    return lib.ci_only(corner, FULL)


@lru_cache(maxsize=None)
def liberty_regenerated() -> dict:
    """{file name: text} of CI's regeneration: `make liberty-ci`'s product (read, not run
    again); with SHAPT_FULL_CHAR=1 every edge group, run here."""
    if FULL:
        jobs = int(os.environ.get("SHAPT_JOBS", 1))     # pytest runs J workers: one job each
        paths = lib.characterize_ci(jobs, full=True)
        return {p.name: p.read_text() for p in paths}
    out = {}
    for corners in lib.ci_sets():
        for ck in corners:
            p = require_product(lib.lib_path(ck, lib.CI_OUT / corners[0]), "make liberty-ci")
            out[p.name] = p.read_text()
    return out


def _cell_blocks(text: str) -> tuple[str, dict]:
    """(library header, {cell: its block text}) of a Liberty text."""
    heads = list(re.finditer(r"^  cell \((\w+)\) \{", text, re.M))
    blocks = {}
    for m in heads:
        _a, b = rowcheck._block(text, m.start())
        blocks[m.group(1)] = text[m.start():b]
    return text[:heads[0].start()] if heads else text, blocks


def liberty_regen_diff(committed: str, regen: str, only=CI_ONLY) -> list[str]:
    """Differences between a committed Liberty text and its (possibly partial) regeneration."""
    if not only:
        return rowcheck.diff_ignoring_date(committed, regen)
    h0, c0 = _cell_blocks(committed)
    h1, c1 = _cell_blocks(regen)
    out = rowcheck.diff_ignoring_date(h0, h1)
    if set(c0) != set(cells.ROW_CELLS) or set(c1) != set(cells.ROW_CELLS):
        out.append(f"cells: committed {sorted(c0)}, regenerated {sorted(c1)}")
    for n in cells.ROW_CELLS:
        if n in c0 and n in c1 and n not in only:
            out += rowcheck.diff_ignoring_date(c0[n], c1[n])
    for n, pins in only.items():
        for pin in pins:
            a, b = rowcheck.liberty_arcs(committed, n, pin), rowcheck.liberty_arcs(regen, n, pin)
            if len(a) < 4 or a != b:
                out.append(f"{n}: the blocks of input {pin} differ ({sorted(map(str, set(a) ^ set(b)))})")
    return out


def test_liberty_merge_takes_the_named_cells_and_keeps_the_rest():
    """liberty.merge (`python3 -m shapt.views.liberty --cells ...`): the named cells' blocks
    from the new text, every other cell's kept, the row-cell order; a header that differs or a
    cell in neither text stops it."""
    text = lib.lib_path("tt").read_text()
    h, blocks, tail = lib.cell_blocks(text)
    assert h + "".join(blocks.values()) + tail == text and list(blocks) == cells.ROW_CELLS
    new = text.replace(blocks["BUF_X2"], blocks["BUF_X2"].replace("area : ", "area : 9", 1))
    merged = lib.merge(text, new, {"BUF_X2"})
    assert merged == new and lib.merge(text, new, {"BUF_X1"}) == text
    shuffled = h + "".join(blocks[c] for c in reversed(cells.ROW_CELLS)) + tail
    assert lib.merge(shuffled, text, {"XOR2_X1"}) == text           # the row-cell order
    with pytest.raises(lib.CharError, match="headers differ"):
        lib.merge(text, text.replace("nom_voltage", "nom_voltage ", 1), {"BUF_X1"})
    without = text.replace(blocks["FA_X1"], "")
    with pytest.raises(lib.CharError, match="cell FA_X1: no block to merge"):
        lib.merge(without, text, {"BUF_X1"})


def test_liberty_merge_needs_the_library_and_row_cells(tmp_path, capsys):
    """--cells into a folder without the library stops before any run, one line; a name that
    is no characterized row cell too; nothing is written."""
    with pytest.raises(lib.CharError, match="missing: characterize the whole library first"):
        lib.characterize_merge(["BUF_X1"], out=tmp_path)
    assert lib.main(["--cells", "BUF_X1,NOSUCH,TAP", "--out", str(tmp_path)]) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "NOSUCH TAP" in err
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_liberty_committed_equals_regenerated(corner):
    p = lib.lib_path(corner)
    assert p.is_file(), f"{p} missing: run `make rowviews`"
    d = liberty_regen_diff(p.read_text(), liberty_regenerated()[p.name], ci_only(corner))
    assert not d, f"{p.name} differs from its regeneration:\n" + "\n".join(d)


def test_liberty_regen_diff_catches_a_csel4_change():
    """The partial comparison still sees a changed CSEL4 number on the regenerated input."""
    text = lib.lib_path("tt").read_text()
    only = {"CSEL4": ["p3"]}
    bad = liberty_value.first_timing_number_doubled(text, "CSEL4", "p3")
    assert bad != text
    assert liberty_regen_diff(text, text, only) == []
    assert liberty_regen_diff(text, bad, only)


def test_liberty_ci_subset_at_ss_catches_a_first_input_change():
    """At ss and ff CI compares each cell's first input: a changed XOR2_X1 A number is seen."""
    only = {"XOR2_X1": ["A"], "INV_X1": ["A"]}
    text = lib.lib_path("ss").read_text()
    bad = liberty_value.first_timing_number_doubled(text, "XOR2_X1", "A")
    assert bad != text
    assert liberty_regen_diff(text, text, only) == []
    assert liberty_regen_diff(text, bad, only)
    assert ci_only("ss")["XOR2_X1"] == ["A"] and ci_only("tt") == CI_ONLY


def test_liberty_diff_catches_swapped_pins():
    """FA_X1's inputs A and CI exchanged in its block (the planted fault
    tests/faults/net_swap.py): the comparison CI runs at tt sees it, the clean text passes."""
    text = lib.lib_path("tt").read_text()
    bad = net_swap.swap_in_liberty_cell(text, "FA_X1", "A", "CI")
    assert bad != text
    assert liberty_regen_diff(text, text, ci_only("tt")) == []
    assert liberty_regen_diff(text, bad, ci_only("tt"))


def test_liberty_diff_catches_a_changed_value():
    text = lib.lib_path("tt").read_text()
    bad = liberty_value.first_capacitance_scaled(text, 1.01)
    assert bad != text and rowcheck.diff_ignoring_date(text, bad)
    dated = text.replace("library (", "  date : \"today\";\nlibrary (", 1)
    assert not rowcheck.diff_ignoring_date(text, dated)


def test_liberty_file_names_follow_the_kit():
    kit = {p.name.removeprefix("sg13g2_stdcell_")
           for p in (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) /
                     "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib").glob("*.lib")}
    for ck in ("tt", "ss", "ff"):
        assert lib.lib_path(ck).name.removeprefix("shapt_row_") in kit


def _spot(cell, text, corner="tt", k=3, j=3, scale=1.0):
    g = lib.groups(cell)[0]
    out, _sense = g.arcs[0]
    table = rowcheck.liberty_table(text, cell, out, g.pin, "cell_rise")
    want = table[k][j] * scale
    got = rowcheck.spot_delay(cell, corner, g.pin, out, k, j, out_rising=True)
    return got, want


@pytest.mark.parametrize("cell", SIM_CELLS)
def test_liberty_arc_resimulated_within_10_percent(cell):
    text = lib.lib_path("tt").read_text()
    got, want = _spot(cell, text)
    assert abs(got - want) <= 0.10 * want, f"{cell}: table {want:.4f} ns, re-simulated {got:.4f} ns"


def test_liberty_delay_halved_is_caught():
    text = lib.lib_path("tt").read_text()
    cell = "XOR2_X1"
    g = lib.groups(cell)[0]
    out = g.arcs[0][0]
    table = rowcheck.liberty_table(text, cell, out, g.pin, "cell_rise")
    halved = liberty_value.table_scaled(text, table, 0.5)
    assert halved != text
    got, want = _spot(cell, halved)
    assert abs(got - want) > 0.10 * want, "a halved delay passed the re-simulation check"
    assert rowcheck.diff_ignoring_date(text, halved)


def test_liberty_arc_on_a_narrower_cell_is_caught(tmp_path):
    """The same re-simulation on a copy of XOR2_X1's extracted netlist with the devices that
    drive its output at half width (the planted fault tests/faults/device_width.py: the
    transmission gates on Y and the inverters that drive Y through them): the committed table
    no longer describes the cell (the clean cell passes:
    test_liberty_arc_resimulated_within_10_percent)."""
    text = lib.lib_path("tt").read_text()
    cell = "XOR2_X1"
    g = lib.groups(cell)[0]
    out = g.arcs[0][0]
    net = tmp_path / f"{cell}.cdl"
    ex = lib.extracted(cell)
    n = device_width.scale_devices(ex, net, device_width.drives(out, ex.read_text()), 0.5,
                                   f"{cell} extracted, the devices driving {out}")
    assert n > 0
    want = rowcheck.liberty_table(text, cell, out, g.pin, "cell_rise")[3][3]
    got = rowcheck.spot_delay(cell, "tt", g.pin, out, 3, 3, out_rising=True, workdir=tmp_path / "spot", netlist=net)
    assert abs(got - want) > 0.10 * want, f"{cell} at half drive: table {want:.4f} ns, re-simulated {got:.4f} ns"


# ------------------------------------------------------------------ OpenSTA
def _sta_netlist() -> str:
    """Every row cell in one chain: in -> each cell -> next, side inputs tied to ports."""
    lines = ["module sta_row (input wire a, input wire z0, input wire z1, output wire y);"]
    prev = "a"
    k = 0
    for c in SIM_CELLS:
        _fn, ins, outs = model.CELL_MODEL[c]
        conns = [f".{ins[0]}({prev})"] + [f".{p}(z{i % 2})" for i, p in enumerate(ins[1:])]
        nxt = f"n{k}"
        conns += [f".{outs[0]}({nxt})"] + [f".{o}()" for o in outs[1:]]
        lines.append(f"  wire {nxt};")
        lines.append(f"  {c} u_{c} ({', '.join(conns)});")
        prev, k = nxt, k + 1
    lines += [f"  assign y = {prev};", "endmodule", ""]
    return "\n".join(lines)


@pytest.mark.tools("sta")
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_opensta_reads_liberty_and_reports_each_cell(corner, tmp_path):
    v = tmp_path / "sta_row.v"
    v.write_text(_sta_netlist())
    tcl = tmp_path / "sta.tcl"
    tcl.write_text("\n".join([
        f"read_liberty {lib.lib_path(corner)}",
        f"read_verilog {v}", "link_design sta_row",
        "create_clock -name vclk -period 10",
        "set_input_delay 0 -clock vclk [all_inputs]",
        "set_output_delay 0 -clock vclk [all_outputs]",
        "report_checks -path_delay max -fields {input_pin} -digits 4",
        "exit", ""]))
    r = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out[-2000:]
    assert not re.search(r"^(Error|Warning)", out, re.M), out[-2000:]
    for c in SIM_CELLS:
        assert re.search(rf"u_{c}/\S+ \({c}\)", out), f"no path through {c}:\n{out[-3000:]}"


# ------------------------------------------------------------------ kit XOR
def test_no_cell_equals_a_kit_cell(tmp_path):
    import gdstk
    gl = gdstk.Library("ours", unit=1e-6, precision=1e-9)
    for n in cells.ROW_CELLS:
        gl.add(cells.get(n).cell)
    gds = tmp_path / "ours.gds"
    gl.write_gds(gds)
    r = rowcheck.kit_xor(gds, cells.ROW_CELLS)
    assert r.pop("_self") is True          # the XOR finds a cell equal to itself
    assert sum(len(v["compared"]) for v in r.values()) > 0
    for n, v in r.items():
        assert not v["equal"], f"{n} equals kit cell(s) {v['equal']}"


# ------------------------------------------------------------------ Verilog
@pytest.mark.tools("iverilog")
def test_row_verilog_compiles_clean():
    from shapt.views.verilog_check import ROW_VERILOG
    r = subprocess.run(["iverilog", "-Wall", "-o", "/dev/null", str(ROW_VERILOG)],
                       capture_output=True, text=True)
    assert r.returncode == 0 and not (r.stdout + r.stderr).strip(), r.stdout + r.stderr


# ------------------------------------------------------------------ OpenROAD block
RB_RESULT = ROOT / "out" / "rowblock" / "result.json"
RB_RESULTS = ROOT / "out" / "rowblock" / "results" / "ihp-sg13g2" / "rowblock" / "base"


def _rowblock_result() -> dict:
    import json
    require_product(RB_RESULT, "make rowblock")
    if "drc_errors" not in json.loads(RB_RESULT.read_text()):
        pytest.fail(f"{RB_RESULT} has no DRC result: run `make rowblock` again", pytrace=False)
    return json.loads(RB_RESULT.read_text())


def test_rowblock_drc_lvs():
    """`make rowblock` (ORFS, then the kit's DRC and LVS of the merged GDS) leaves
    out/rowblock/result.json: DRC 0, LVS match, every row cell placed, and the run
    is not older than the LEF it placed."""
    r = _rowblock_result()
    assert r["drc_errors"] == 0, r["drc_by_rule"]
    assert r["lvs_match"], r.get("lvs_summary", "")
    for n in cells.ROW_CELLS:
        assert r["instances"].get(n, 0) > 0, f"{n} not in the routed block"
    assert RB_RESULT.stat().st_mtime >= LEF.stat().st_mtime, "rowblock is older than views/lef/shapt_row.lef"


def test_rowblock_lvs_reference_expands_row_cells():
    from shapt import rowblock
    top = "\n".join([".SUBCKT top a b c s co VDD VSS",
                      "Xu\\[0\\].f a b c s co VDD VSS FA_X1",
                      "Xk a s VDD VSS sg13g2_inv_1", ".ENDS", ""])
    ref = rowblock.lvs_reference(top)
    pins, devs = rowblock.row_subckts()["FA_X1"]
    lines = ref.splitlines()
    assert sum(1 for ln in lines if ln.endswith("sg13g2_inv_1")) == 1
    mine = [ln.split() for ln in lines if ln[0] in "Mm"]
    hand = [ln for ln in cells.cdl_path("FA_X1").read_text().splitlines() if ln[:1] == "M"]
    assert len(mine) == len(devs) == len(hand) == 38      # FA_X1's hand CDL: every device expanded
    nets = {n for d in mine for n in d[1:5]}
    assert {"a", "b", "c", "s", "co", "VDD", "VSS"} <= nets
    assert all(n in {"a", "b", "c", "s", "co", "VDD", "VSS"} or n.startswith("u_0__f/") for n in nets)
    with pytest.raises(ValueError):
        rowblock.lvs_reference("Xbad a b FA_X1\n")


def test_rowblock_lvs_catches_a_swapped_pair(tmp_path):
    """The kit LVS of the routed block against its reference with one gate of one
    full adder moved from its A input to its CI input (the planted fault
    tests/faults/move_gate.py) must not match."""
    from shapt import rowblock
    from shapt.verify import lvs
    _rowblock_result()
    ref = rowblock.lvs_reference((RB_RESULTS / "6_final.cdl").read_text()) + "\n" + rowblock.kit_cdl().read_text()
    bad = faults.write(tmp_path / "bad.cdl", move_gate.rowblock_a_to_ci(ref), move_gate.NAME,
                       "row block LVS reference, the first full adder's MNC1 gate A -> its CI net")
    v = lvs.run(RB_RESULTS / "6_final.gds", bad, "rowblock", tmp_path / "lvs")
    assert not v.match


def test_csel4_keeps_cin_apart_from_cinb():
    """CSEL4's Spec.apart: cin and its complement cinb run the cell's length and switch
    opposite ways; their tracks stay at least Router.NEAR pitches apart (with them one
    pitch apart the cin-cinb coupling was 12.4 fF and the adder missed its ss cycle)."""
    from shapt.stack import Router
    b = cells.get("CSEL4")
    (_, ya), (_, yb) = b.tracks["cin"], b.tracks["cinb"]
    assert abs(ya - yb) >= Router.NEAR * T.trk_pitch - 1e-9, (b.tracks["cin"], b.tracks["cinb"])


def test_apart_names_an_unknown_net():
    import dataclasses
    from shapt.cells import xor2
    from shapt.pdk import PdkError
    from shapt.stack import build
    with pytest.raises(PdkError, match="net nosuch of Spec.apart"):
        build(dataclasses.replace(xor2.spec(1), apart=(("A", "nosuch"),)))

