"""The trees on the bit pitch (the specification §3.2; shapt/macro.py, shapt/tree.py clock_bands).

- every leaf of every macro on the pitch grid: LEV1 group g at core + g RADIX pitches, the
  upper leaves over the LEV1 groups they read (the pitch nearest their middle, pushed aside
  only by a neighbour), the operand ports of bit i at core + i pitch + the macro's offsets in
  the regenerated LEF (tests/test_macro.py holds it equal to the committed one);
- taps: the farthest point of any row from a tie within LU_a (T.tap_every), the check just
  at the limit passing and one grid step past raising, naming LU_a;
- carry trunks spaced: beside a carry's trunk no other trunk but an operand's (every macro;
  and Tracks.free on a trunk just Mn_b clear, one grid step closer, an operand's);
- the clock: each band's buffers = ceil(load / the load at 2 FO4) (just at the rating: one,
  one grid step of fF past: two), every band's leaves on its own spine net;
- no import circle: the LEF writer imports nothing of the tiler.

Needs `make gds` (out/macro/NAME.json, out/lef/NAME.lef).
"""
from __future__ import annotations

import ast
import json
import math
from pathlib import Path

import pytest
from conftest import require_product

from shapt import macro, tree
from shapt.pdk import PdkError
from shapt.rules import R, snap
from shapt.template import RADIX, T
from shapt.views import rowcheck

ROOT = Path(__file__).resolve().parents[1]
NAMES = [*tree.VARIANTS, *tree.NEXT]


def summary(name: str) -> dict:
    return json.loads(require_product(ROOT / "out" / "macro" / f"{name}.json", "make gds").read_text())


@pytest.mark.parametrize("name", NAMES)
def test_lev1_groups_on_the_pitch(name):
    s = summary(name)
    lev1 = [lf for lf in s["leaves"] if lf["inst"].startswith("L1_")]
    assert [lf["pitch"] for lf in lev1] == [RADIX * g for g in range(tree.describe(name).width // RADIX)]
    assert {lf["row"] for lf in lev1} == {0}


@pytest.mark.parametrize("name", NAMES)
def test_upper_leaves_over_the_groups_they_read(name):
    """Each upper leaf on whole pitches, within its own width of the middle of the groups it
    reads (the legalizer moves a leaf only as far as a neighbour pushes it), none
    overlapping."""
    s = summary(name)
    t = tree.describe(name)
    w = {lf["inst"]: lf for lf in s["leaves"]}
    lev1 = {lf["inst"]: lf["x_um"] for lf in s["leaves"] if lf["inst"].startswith("L1_")}
    want = macro.upper_targets(t, lev1, RADIX * T.bit_pitch)
    from shapt import cells
    widths = {c: cells.get(c).width for c in sorted({w[inst]["cell"] for inst in want})}   # each cell built once
    spans = []
    for inst, mid in want.items():
        lf = w[inst]
        width = widths[lf["cell"]]
        assert lf["pitch"] == pytest.approx(round(lf["pitch"]))
        assert abs(lf["x_um"] + width / 2 - mid) <= width + 1e-6, (inst, lf["x_um"], mid)
        spans.append((lf["x_um"], lf["x_um"] + width))
    spans.sort()
    assert all(a[1] <= b[0] + 1e-6 for a, b in zip(spans, spans[1:]))


def lef_ports(text: str, name: str) -> dict[str, tuple]:
    """{pin: its first Metal4 RECT} of the macro's LEF (shapt.views.rowcheck.parse_lef)."""
    pins = rowcheck.parse_lef(text)[name]["pins"]
    return {p: layers["Metal4"][0] for p, layers in pins.items() if "Metal4" in layers}


@pytest.mark.parametrize("name", NAMES)
def test_operand_ports_at_bit_times_pitch(name):
    s = summary(name)
    ports = lef_ports(require_product(ROOT / "out" / "lef" / f"{name}.lef", "make gds").read_text(), name)
    core0 = s["core_um"][0]
    for i in range(tree.describe(name).width):
        for op, off in zip("ab", s["operand_offsets_um"]):
            x0, y0, x1, _y1 = ports[f"{op}{i}"]
            assert (x0 + x1) / 2 == pytest.approx(core0 + i * T.bit_pitch + off, abs=1e-3), f"{op}{i}"
            assert y0 == 0.0


# ------------------------------------------------------------------ taps
@pytest.mark.parametrize("name", NAMES)
def test_every_row_within_lu_a_of_a_tie(name):
    d = summary(name)["tie_reach"]["um"]
    assert 0 < d <= T.tap_every


def _row(gap: float):
    """A row of two TAPs gap apart (and nothing else): its farthest point from a tie is gap / 2."""
    tap = macro.Place("TAP_a", "TAP", 0.0, 0, 1, T.tap_w)
    far = macro.Place("TAP_b", "TAP", snap(T.tap_w + gap), 0, 1, T.tap_w)
    builts = {"TAP": type("B", (), {"tap_xs": [], "width": T.tap_w})()}
    return [tap, far], builts, snap(2 * T.tap_w + gap)


@pytest.mark.parametrize("steps, ok", [(0, True), (1, False)])
def test_tie_reach_just_past_lu_a(steps, ok):
    """Two ties 2 LU_a apart: the middle is LU_a from each (passes); one grid step each way
    wider apart (2 grid steps in all): it is past LU_a (raises naming LU_a)."""
    placed, builts, width = _row(2 * T.tap_every + 2 * steps * R.grid)
    reach = macro.tie_reach(placed, builts, width, 1)
    assert reach[0] == pytest.approx(T.tap_every + steps * R.grid)
    if ok:
        macro.check_ties("row", reach)
    else:
        with pytest.raises(PdkError, match="LU_a"):
            macro.check_ties("row", reach)


def test_tie_reach_counts_a_row_end():
    """A row whose last tie is LU_a + a grid step before its end is past LU_a at the end."""
    placed, builts, _w = _row(1.0)
    width = snap(placed[-1].x + T.tap_w + T.tap_every + R.grid)
    assert macro.tie_reach(placed, builts, width, 1)[0] == pytest.approx(T.tap_every + R.grid)


# ------------------------------------------------------------------ carry trunks spaced
@pytest.mark.parametrize("name", NAMES)
def test_no_trunk_beside_a_carry_but_operands(name):
    s = summary(name)
    t = tree.describe(name)
    carries = set(t.outputs)
    operands = {f"{op}{i}" for op in "ab" for i in range(t.width)}
    pitch = R.Mn_a + R.Mn_b
    tr = s["trunks"]
    for c in carries & set(tr):
        x0, y0, x1, y1 = tr[c]
        yc = (y0 + y1) / 2
        for n, (a0, b0, a1, b1) in tr.items():
            if n == c or n in operands:
                continue
            beside = abs((b0 + b1) / 2 - yc) <= pitch + 1e-6
            overlap = not (a0 - x1 >= R.Mn_b - 1e-6 or x0 - a1 >= R.Mn_b - 1e-6)
            assert not (beside and overlap), f"{n} beside carry {c}"


@pytest.mark.parametrize("gap_steps, kind, ok", [(0, "net", True), (-1, "net", False), (-1, "operand", True)])
def test_tracks_keep_a_carry_spaced(gap_steps, kind, ok):
    """A carry's trunk on track y over x 0..10: another net's trunk on the next track that ends
    Mn_b before it is allowed, one grid step closer is not, an operand's is."""
    tk = macro.Tracks(10 * T.H, [])
    y = tk.ys[5]
    tk.take(20.0, 30.0, y, "carry", "c16")
    end = snap(20.0 - R.Mn_b - gap_steps * R.grid)
    assert tk.free(10.0, end, tk.ys[6], kind) == ok


# ------------------------------------------------------------------ the clock
@pytest.mark.parametrize("name", NAMES)
def test_each_band_on_its_own_spine(name):
    t = tree.describe(name)
    pins = {i: p for i, _c, p in t.insts}
    for b, names in enumerate(t.bands):
        assert {pins[i].get("CK", pins[i].get("clk")) for i in names} == {f"ck{b}"}
        assert all(pins[i]["A"] == "clk" for i in names if "CK" in pins[i])


@pytest.mark.parametrize("over, n", [(0.0, 1), (0.01, 2)])
def test_buffers_for_the_load(over, n):
    rated = tree.clock_rating()[1]
    assert tree.buffers_for(rated + over) == n


@pytest.mark.parametrize("name", NAMES)
def test_band_buffers_follow_the_rule(name):
    t = tree.describe(name)
    cell = {i: c for i, c, _p in t.insts}
    for names in t.bands:
        leaves = [cell[i] for i in names if not i.startswith("CB")]
        bufs = [i for i in names if i.startswith("CB")]
        assert len(bufs) == math.ceil(tree.band_load_ff(leaves, tree.core_um(t)) / tree.clock_rating()[1])


# ------------------------------------------------------------------ no import circle
def imports(path: Path) -> set[str]:
    out = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            out.add(node.module or "")
            out |= {a.name for a in node.names}
        elif isinstance(node, ast.Import):
            out |= {a.name for a in node.names}
    return out


def test_lef_writer_does_not_import_the_tiler():
    got = imports(ROOT / "shapt" / "views" / "lef_block.py")
    assert not {m for m in got if "macro" in m or m in ("tree", "tall", "stack")}, got
