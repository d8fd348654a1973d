"""The sizing table of the drives (the specification §2.4; shapt/sizing.py) and the sized
drives built from it.

- every sized drive's hand CDL is the one the sizing table and its generator give
  (the sizes written out), and its pull-downs and output gates have the table's widths;
- the table in docs/sizing.md is the generated one;
- the gate C of the table agrees with the measured one (reports/parasitics.md);
- X1 stays the minimum drive; an unknown cell or drive is an error naming it.
DRC, LVS (both tools), pre- and post-layout function and the keeper test of every
drive are tests/test_checks.py, test_func_prelayout.py and test_post_drives_dom.py / _cd.py.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from faults import device_width
from shapt import cells, sizing
from shapt.cells.gates import W_FB, W_STEP

W_KEEP_FB = W_FB          # a compound node's keeper feedback inverter stays minimum
from shapt.pdk import PdkError

ROOT = Path(__file__).resolve().parents[1]
SIZED = sizing.sized_cells()


def _devices(text: str) -> list[tuple[str, str, str, float]]:
    """(model, gate, sorted diffusions, width) of every device of a CDL, the finger lines of
    one device (M..._<i>f<j>) summed."""
    dev: dict[tuple, float] = {}
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0][0] in "Mm":
            w = float(re.search(r"w=([0-9.]+)u", ln).group(1))
            key = (re.sub(r"f\d+$", "", t[0]), t[5], t[2], " ".join(sorted((t[1], t[3]))))
            dev[key] = round(dev.get(key, 0.0) + w, 4)
    return sorted((*k[1:], w) for k, w in dev.items())


def test_there_are_sized_drives():
    assert set(SIZED) >= {"LEV1_DOM_X4", "LEV1_CD_X4", "LEV2_DOM_X4", "LEV3_DOM_X4", "LEV3_CD_X4"}


@pytest.mark.parametrize("cell", SIZED)
def test_hand_cdl_equals_the_sizing_table(cell):
    committed = (ROOT / "shapt" / "cells" / f"{cell}.cdl").read_text()
    assert _devices(committed) == _devices(sizing.sized_cdl(cell)), \
        f"{cell}.cdl differs from `python3 -m shapt.sizing --cdl {cell}`"


@pytest.mark.parametrize("cell", SIZED)
def test_widths_are_the_tables(cell):
    """Every pull-down device (an NMOS on a data input) and every output-gate device has
    the table's width, up to the fingers' rounding (k x W_STEP)."""
    out, nodes, _inv = sizing.leaf(cell)
    w_pd = {z.w_pd for z in nodes.values()}
    devs = _devices((ROOT / "shapt" / "cells" / f"{cell}.cdl").read_text())
    from shapt import model
    data = set(model.data_inputs(cell))
    pd = [w for m, g, _d, w in devs if m == "sg13_lv_nmos" and g in data]
    assert pd
    for w in pd:
        # a device in k fingers: k x W/k (rounded up); a finger of a series chain: W/k alone
        ok = [(x, k) for x in w_pd for k in [math.ceil(x / 0.74 - 1e-9)]
              if x - 1e-9 <= w <= x + k * W_STEP + 1e-9 or abs(w - math.ceil(x / k / W_STEP - 1e-6) * W_STEP) < 1e-9]
        assert ok, (cell, w, w_pd)
    out_p = [(g, w) for m, g, _d, w in devs if m == "sg13_lv_pmos" and g in nodes and w > W_KEEP_FB]
    assert out_p
    for g, w in out_p:      # the P of the gate each node drives: the output gates', or its inverter's
        wp = _inv.get(g, out).wp
        k = math.ceil(wp / 1.16 - 1e-9)     # in a series P stack, each finger's chain is its own
        assert (wp - 1e-9 <= w <= wp + k * W_STEP + 1e-9
                or abs(w - math.ceil(wp / k / W_STEP - 1e-6) * W_STEP) < 1e-9), (cell, g, w, wp)


@pytest.mark.parametrize("cell, gate", [("LEV2_DOM_X4", "P0"), ("LEV1_CD_X4", "a0")])
def test_widths_check_has_teeth(cell, gate):
    """A CDL with one pull-down (finger) at half width (the planted fault
    tests/faults/device_width.py, in memory) is not the table's: in a one-row drive and in
    the two-row LEV1_CD_X4 (the clean CDLs equal it: test_hand_cdl_equals_the_sizing_table)."""
    text = (ROOT / "shapt" / "cells" / f"{cell}.cdl").read_text()
    assert _devices(text) == _devices(sizing.sized_cdl(cell))
    bad = device_width.scale_first(text, 0.5, gate=gate, model="sg13_lv_nmos")
    assert bad != text
    assert _devices(bad) != _devices(sizing.sized_cdl(cell))


def test_doc_table_is_generated():
    doc = (ROOT / "docs" / "sizing.md").read_text()
    part = doc.split("<!-- sizing-table -->\n")[1].split("<!-- /sizing-table -->")[0]
    assert part == sizing.table()


def test_gate_c_agrees_with_the_measured_one():
    """S.cg_ff_um against INV_X1's input C in reports/parasitics.md, within 5 %."""
    rep = (ROOT / "reports" / "parasitics.md").read_text()
    c = float(re.search(r"INV_X1: .*gate C of A ([0-9.]+) fF", rep).group(1))
    from shapt.cells.inv import WN, WP
    assert abs(c / (WN + WP) / sizing.S.cg_ff_um - 1) <= 0.05


def test_effort_rule():
    """Each output gate input is load / h; each pull-down device C_node / (h cg)."""
    out = sizing.out_gate(30.0)
    assert (out.wn + out.wp) * sizing.S.cg_ff_um == pytest.approx(10.0, rel=1e-3)
    assert out.wp / out.wn == pytest.approx(sizing.S.skew, rel=1e-2)
    z = sizing.node(10.0, 0.15)
    assert z.w_pd * sizing.S.h * sizing.S.cg_ff_um == pytest.approx(15.0, rel=1e-2)
    assert z.w_foot == pytest.approx(sizing.S.foot_ratio * z.w_pd, abs=0.01)
    assert z.w_keep == 0.15                     # 3.45 um / 30 < the minimum keeper
    big = sizing.node(30.0, 0.15)               # LEV3_CD_X4's nG10: 8.05 um pull-downs
    assert big.w_keep >= big.w_pd * sizing.S.keeper_ratio - 1e-9 and big.w_keep < big.w_pd / 25


def test_rated_loads():
    assert sizing.rated_load_ff("LEV2_DOM_X4") == sizing.RATED_FF[4]
    # X1: its output gates' input C times h
    assert sizing.rated_load_ff("LEV2_DOM") == pytest.approx(sizing.S.h * sizing.S.cg_ff_um * 0.70, abs=0.01)


@pytest.mark.parametrize("bad", ["nokit_leaf", "INV_X1", "LEV2_DOM_X3"])
def test_unknown_cell_or_drive_is_named(bad):
    with pytest.raises(PdkError, match=bad):
        sizing.rated_load_ff(bad)


def test_x1_is_not_a_sized_drive():
    with pytest.raises(PdkError, match="LEV2_DOM"):
        sizing.leaf("LEV2_DOM")
