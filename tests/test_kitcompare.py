"""The row cells against the kit's (shapt/views/kitcompare.py, the specification §2.8):

- the Liberty reader: both libraries read; a missing, truncated or garbled file, a table of
  the wrong size, a point outside a table, each fail with one line;
- a table read exactly on its grid, bilinearly between (the kit's side), never extrapolated
  at the judged point (a composition's inner net is, linearly, as OpenSTA does);
- the worst arc is the largest over every arc in both orders of unequal arcs (and the
  fastest the least): swapping max and min fails;
- a composition's worst path: delays add along a chain, the later of two arrivals wins in
  either order, a negative-unate arc turns the edge;
- every kit full-adder equivalent is a full adder (the kit's own function strings on all
  eight vectors), ABC's is what Yosys + ABC map a full adder to with the kit's Liberty, and
  the best is the fastest;
- a higher drive holds against its X1 when it is no slower at the first load (equal: holds, a
  step slower: not) and faster at the larger (equal: not, a step faster: holds);
- reports/row_vs_kit.md equals its regeneration (tests/test_regen.py: EXACT).
The unmet list's reader on the goals' edges, both sides, and on missing or garbled files:
tests/test_unmet.py."""
from __future__ import annotations

import itertools
import re
import shutil
import subprocess

import pytest

from shapt import model
from shapt.views import kitcompare as K

TMPL = """library (t) {
  lu_table_template (d) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); }
%s
}
"""


def cell_text(name, arcs, area=1.0, ins=("A",), out="Y"):
    """A cell whose output's arcs are (related pin, sense, rise delays, fall delays), each delay
    list the 2 x 2 values row by row."""
    L = [f"  cell ({name}) {{", f"    area : {area};"]
    L += [f"    pin ({p}) {{ direction : input; capacitance : 0.002; }}" for p in ins]
    L.append(f"    pin ({out}) {{ direction : output;")
    for rel, sense, r, f in arcs:
        v = lambda x: '"%g, %g", "%g, %g"' % tuple(x)
        L += ["      timing () {", f'        related_pin : "{rel}"; timing_sense : {sense};',
              f"        cell_rise (d) {{ values ({v(r)}); }}", f"        cell_fall (d) {{ values ({v(f)}); }}",
              f"        rise_transition (d) {{ values ({v([0.02] * 4)}); }}",
              f"        fall_transition (d) {{ values ({v([0.02] * 4)}); }}", "      }"]
    L += ["    }", "  }"]
    return "\n".join(L)


def lib_of(*cells):
    return K.cells_of(K.parse(TMPL % "\n".join(cells)))


# ------------------------------------------------------------------ reading
@pytest.mark.parametrize("corner", K.CORNERS)
def test_both_libraries_read(corner):
    shapt, kit = K.read_lib(K.shapt_lib_path(corner)), K.read_lib(K.kit_lib_path(corner))
    for c in ("XOR2_X1", "XOR2_X2", "FA_X1", "FA_X2", "BUF_X1", "BUF_X2", "BUF_X4", "BUF_X8"):
        assert K.cell(shapt, c).area > 0 and K.worst_arc(shapt[c])[0] > 0
    assert len(kit) > 50 and abs(kit["sg13g2_xor2_1"].area - 14.5152) < 1e-9
    assert K.kit_lib_path(corner).name.removeprefix("sg13g2_stdcell_") == \
        K.shapt_lib_path(corner).name.removeprefix("shapt_row_")


@pytest.mark.parametrize("text,named", [
    ("", "not a Liberty library"),
    ("cell (x) { }", "not a Liberty library"),
    (TMPL % "", "no cells"),
    ((TMPL % cell_text("C", [("A", "positive_unate", [1, 2, 3, 4], [1, 2, 3, 4])]))[:-40], "found 'end of file'"),
    ((TMPL % cell_text("C", [("A", "positive_unate", [1, 2, 3, 4], [1, 2, 3, 4])])).replace("0.01, 0.1", "0.01, 0.1x"),
     "'0.1x' is not a number"),
    (TMPL % cell_text("C", [("A", "positive_unate", [1, 2, 3, 4], [1, 2, 3, 4])]).replace('"1, 2", "3, 4"', '"1, 2", "3"', 1),
     "3 values for a 2 x 2 table"),
    (TMPL % cell_text("C", [("A", "positive_unate", [1, 2, 3, 4], [1, 2, 3, 4])]).replace("area : 1.0", "area : big"),
     "area 'big' is not a number"),
])
def test_garbled_liberty_fails_with_one_line(text, named):
    with pytest.raises(K.LibertyError, match=re.escape(named)) as e:
        K.cells_of(K.parse(text))
    assert "\n" not in str(e.value)


def test_missing_file_and_cell(tmp_path):
    with pytest.raises(K.LibertyError, match="missing"):
        K.read_lib(tmp_path / "none.lib")
    lib = lib_of(cell_text("C", [("A", "positive_unate", [1, 2, 3, 4], [1, 2, 3, 4])]))
    with pytest.raises(K.LibertyError, match="no cell D"):
        K.cell(lib, "D")


def test_main_fails_on_a_missing_library(tmp_path, capsys):
    assert K.main([str(tmp_path / "r.md"), "--shapt-lib", str(tmp_path)]) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "missing" in err and not (tmp_path / "r.md").exists()


# ------------------------------------------------------------------ tables
def test_table_exact_on_grid_bilinear_between_never_outside():
    t = K.Table([0.01, 0.1], [0.001, 0.01], [[1.0, 2.0], [3.0, 5.0]])
    assert t.at(0.01, 0.001) == 1.0 and t.at(0.1, 0.01) == 5.0 and t.at(0.1, 0.001) == 3.0
    assert t.at(0.055, 0.0055) == pytest.approx((1 + 2 + 3 + 5) / 4)
    assert t.at(0.01, 0.0055) == pytest.approx(1.5)
    for s, c in ((0.009, 0.005), (0.11, 0.005), (0.05, 0.0009), (0.05, 0.011)):
        with pytest.raises(K.LibertyError, match="outside the table"):
            t.at(s, c)
    # a composition's inner net (extrapolate=True): the edge plane carried on, as OpenSTA does
    assert t.at(0.001, 0.001, extrapolate=True) == pytest.approx(1.0 - 2.0 * 0.009 / 0.09)


def test_shapt_point_is_on_its_grid():
    """POINT is a table point of SHAPT's Liberty (its tables read, not interpolated)."""
    from shapt.views import liberty as lib
    assert K.POINT[0] in lib.SLEWS and K.POINT[1] in lib.LOADS
    shapt = K.read_lib(K.shapt_lib_path("tt"))
    t = shapt["XOR2_X1"].arcs[0].tables["cell_rise"]
    assert t.at(*K.POINT) == t.values[lib.SLEWS.index(K.POINT[0])][lib.LOADS.index(K.POINT[1])]


# ------------------------------------------------------------------ worst arc
@pytest.mark.parametrize("order", [0, 1])
def test_worst_arc_is_the_largest_in_either_order(order):
    """Two arcs of unequal delay at the point (A: rise 0.3, B: fall 0.5 at the far corner;
    constant tables), in both orders: the worst is B's fall, the fastest A's fall; a pick that
    swapped max and min would name the other."""
    a = ("A", "positive_unate", [0.3] * 4, [0.1] * 4)
    b = ("B", "negative_unate", [0.2] * 4, [0.5] * 4)
    arcs = [a, b] if order == 0 else [b, a]
    c = lib_of(cell_text("C", arcs, ins=("A", "B")))["C"]
    d, which = K.worst_arc(c, 0.05, 0.005)
    assert d == pytest.approx(0.5) and which == "B->Y cell_fall"
    d, which = K.fastest_arc(c, 0.05, 0.005)
    assert d == pytest.approx(0.1) and which == "A->Y cell_fall"


# ------------------------------------------------------------------ compositions
def test_composition_chain_adds_and_turns_edges():
    """inv (rise 0.10, fall 0.05) into inv: rise at the output = fall of the first + rise of
    the second (negative unate), 0.05 + 0.10 = 0.15; fall = 0.10 + 0.05."""
    inv = cell_text("INV", [("A", "negative_unate", [0.10] * 4, [0.05] * 4)])
    lib = lib_of(inv)
    comp = [("INV", {"A": "a", "Y": "n"}), ("INV", {"A": "n", "Y": "y"})]
    d, which = K.composition_delay(lib, comp, 0.05, 0.005, inputs=("a",), outputs=("y",))
    assert d == pytest.approx(0.15)
    assert K.composition_area(lib, comp) == 2.0


@pytest.mark.parametrize("order", [0, 1])
def test_composition_takes_the_later_arrival(order):
    """A two-input cell fed by a slow chain (two buffers, 0.2 each) and directly: the output's
    arrival is the slow input's (0.4 + 0.1), whichever order its arcs and pins come in."""
    buf = cell_text("B", [("A", "positive_unate", [0.2] * 4, [0.2] * 4)])
    arcs = [("A", "positive_unate", [0.1] * 4, [0.1] * 4), ("B", "positive_unate", [0.1] * 4, [0.1] * 4)]
    g = cell_text("G", arcs if order == 0 else arcs[::-1], ins=("A", "B"))
    lib = lib_of(buf, g)
    slow, fast = ("p2", "x") if order == 0 else ("x", "p2")
    comp = [("B", {"A": "x", "Y": "p1"}), ("B", {"A": "p1", "Y": "p2"}), ("G", {"A": slow, "B": fast, "Y": "y"})]
    d, _ = K.composition_delay(lib, comp, 0.05, 0.005, inputs=("x",), outputs=("y",))
    assert d == pytest.approx(0.5)


def test_composition_errors():
    inv = cell_text("INV", [("A", "negative_unate", [0.1] * 4, [0.1] * 4)])
    lib = lib_of(inv)
    with pytest.raises(K.LibertyError, match="no pin Z"):
        K.composition_delay(lib, [("INV", {"Z": "a", "Y": "y"})], 0.05, 0.005, ("a",), ("y",))
    with pytest.raises(K.LibertyError, match="loop or an undriven net"):
        K.composition_delay(lib, [("INV", {"A": "q", "Y": "y"})], 0.05, 0.005, ("a",), ("y",))
    with pytest.raises(K.LibertyError, match="driven twice"):
        K.composition_delay(lib, [("INV", {"A": "a", "Y": "y"}), ("INV", {"A": "a", "Y": "y"})],
                            0.05, 0.005, ("a",), ("y",))


def _function(expr: str, v: dict) -> int:
    """A kit function string on the values v: ! (highest), * or &, ^, + or | (lowest), parentheses."""
    toks = re.findall(r"\w+|[!*&^+|()]", expr)
    pos = 0

    def atom():
        nonlocal pos
        t = toks[pos]
        pos += 1
        if t == "!":
            return 1 - atom()
        if t == "(":
            x = alt()
            assert toks[pos] == ")", expr
            pos += 1
            return x
        return v[t]

    def level(sub, ops, f):
        def run():
            nonlocal pos
            x = sub()
            while pos < len(toks) and toks[pos] in ops:
                pos += 1
                x = f(x, sub())
            return x
        return run

    conj = level(atom, "*&", lambda a, b: a & b)
    xor = level(conj, "^", lambda a, b: a ^ b)
    alt = level(xor, "+|", lambda a, b: a | b)
    x = alt()
    assert pos == len(toks), expr
    return x


def test_function_reader_on_its_own():
    assert _function("!((A1*A2)+(B1*B2))", {"A1": 1, "A2": 1, "B1": 0, "B2": 0}) == 0
    assert _function("(!S*A0)+(S*A1)", {"S": 0, "A0": 1, "A1": 0}) == 1
    assert _function("!(A^B)", {"A": 1, "B": 0}) == 0


@pytest.mark.parametrize("name", sorted(K.FA_COMPOSITIONS))
def test_every_equivalent_is_a_full_adder(name):
    path = K.kit_lib_path("tt")
    top = K.parse(path.read_text(), path.name)
    funcs = {}
    for c in top.sub("cell"):
        for p in c.sub("pin"):
            if "function" in p.attrs:
                funcs[(c.args[0], p.args[0])] = p.attrs["function"]
    for a, b, ci in itertools.product((0, 1), repeat=3):
        nets = {"A": a, "B": b, "CI": ci}
        pending = list(K.FA_COMPOSITIONS[name])
        while pending:
            for cname, pins in list(pending):
                ins = {p: n for p, n in pins.items() if (cname, p) not in funcs}
                if all(n in nets for n in ins.values()):
                    for p, n in pins.items():
                        if (cname, p) in funcs:
                            nets[n] = _function(funcs[(cname, p)], {q: nets[m] for q, m in ins.items()})
                    pending.remove((cname, pins))
        assert {"S": nets["S"], "CO": nets["CO"]} == model.full_add(a, b, ci), (name, a, b, ci)


@pytest.mark.tools("yosys")
def test_abc_composition_is_what_yosys_maps_a_full_adder_to(tmp_path):
    if shutil.which("yosys") is None:
        pytest.fail("yosys not on PATH")
    (tmp_path / "fa.v").write_text("module fa(input a, input b, input ci, output s, output co);\n"
                                   "  assign s = a ^ b ^ ci;\n  assign co = (a & b) | (ci & (a | b));\nendmodule\n")
    lib = K.kit_lib_path("tt")
    for d in ("", "-D 100 "):
        r = subprocess.run(["yosys", "-q", "-p", f"read_verilog fa.v; synth -top fa; abc {d}-liberty {lib}; "
                            "opt_clean; write_verilog -noattr fa_map.v"], cwd=tmp_path, capture_output=True,
                           text=True, timeout=300)
        assert r.returncode == 0, r.stderr[-1000:]
        got = sorted(re.findall(r"^\s*(sg13g2_\w+)\s", (tmp_path / "fa_map.v").read_text(), re.M))
        assert got == sorted(c for c, _ in K.FA_COMPOSITIONS["abc"]), (d, got)


def test_best_equivalent_is_the_fastest():
    kit = K.read_lib(K.kit_lib_path("tt"))
    name, d, area, _ = K.best_fa(kit)
    for n, comp in K.FA_COMPOSITIONS.items():
        dn, _ = K.composition_delay(kit, comp)
        assert dn >= d and (dn > d or K.composition_area(kit, comp) >= area), n
    assert area == pytest.approx(K.composition_area(kit, K.FA_COMPOSITIONS[name]))


def test_figures_are_ratios_of_the_report():
    shapt, kit = K.read_lib(K.shapt_lib_path("tt")), K.read_lib(K.kit_lib_path("tt"))
    f = K.figures(shapt, kit)
    assert f["xor2_area"][0] == pytest.approx(shapt["XOR2_X1"].area / kit["sg13g2_xor2_1"].area)
    assert f["xor2_delay"][0] == pytest.approx(K.worst_arc(shapt["XOR2_X1"])[0] / K.worst_arc(kit["sg13g2_xor2_1"])[0])
    text = K.report()
    for k, (v, _how) in f.items():
        assert f"| {k} | {v:.3f} |" in text


@pytest.mark.parametrize("small,large,holds", [(0.0, -1e-4, True), (1e-4, -1e-4, False),
                                               (0.0, 0.0, False), (-1e-4, -1e-4, True)])
def test_drive_row_edges(small, large, holds):
    """X2's worst arc at the first load (0.001 pF) equal to X1's or a step slower, at the larger
    (0.01 pF) equal or a step faster: no slower first, strictly faster second."""
    x1 = cell_text("X1", [("A", "negative_unate", [0.05, 0.2, 0.06, 0.21], [0.04, 0.15, 0.05, 0.16])])
    x2 = cell_text("X2", [("A", "negative_unate", [0.05 + small, 0.2 + large, 0.06, 0.21],
                           [0.04, 0.15, 0.05, 0.16])])
    d1, d2, ok = K.drive_row(lib_of(x1, x2), "X1", "X2", 0.01, (0.001, 0.01))
    assert ok == holds and d1 == pytest.approx([0.05, 0.2]) and d2 == pytest.approx([0.05 + small, 0.2 + large])
