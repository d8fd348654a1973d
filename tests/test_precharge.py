"""The precharge of the sized drives (shapt.sizing.PRE_FACTOR): each drive brings its slowest
output low by ``RESTORE`` of the timing bench's precharge at ss, and a drive with a factor k > 1
at (k - 1) / k of its precharge width (the next smaller factor) does not, so k is the smallest.

Extracted frames (out/gds, `make gds`), clk through CLKBUF_X4 at its rated load (the timing
bench, shapt.sim.timing.run_domino), two cycles: cycle 0 all inputs at 1 (its evaluate
discharges every node), then ``SECOND``: a footed leaf's operands change in the middle of
cycle 1's precharge (the bench's timing), so its pull-down network is charged with the node
until then (a3..a0 = 1, b1 = 1 was LEV1_DOM_X4's failing vector at factor 1 and LEV1_CD_X4's
slowest at 2); a footless leaf's inputs fall with the clock.
The narrower precharge is a planted fault (tests/faults/device_width.py) on a copy of the
extracted netlist.
"""
from pathlib import Path

import pytest

from faults import device_width
from shapt import cells, model, sizing
from shapt.sim import bench, timing

ROOT = Path(__file__).resolve().parents[1]
SCRATCH = ROOT / "out" / "timing" / "test_precharge"
RESTORE = 0.85      # of T_PRE (the bench samples at 0.95: a 10 % margin), docs/sizing.md
CORNER = "ss"
SECOND = {"a0": 1, "a1": 1, "a2": 1, "a3": 1, "b1": 1}    # a footed leaf's cycle-1 operands

pytestmark = pytest.mark.tools("ngspice", "magic")


def restore_time(cell: str, netlist: Path, tag: str) -> float:
    """Time from cycle 1's start (the ideal clock's fall) to the slowest output's 50 % fall."""
    ones = {p: 1 for p in model.data_inputs(cells.base(cell))}
    second = ones if timing.is_footless(cell) else {**{p: 0 for p in ones}, **SECOND}
    r = timing.run_domino(cell, CORNER, 0.8e-15, [ones, second], netlist=netlist, check=False,
                          workdir=SCRATCH / f"{cell}-{tag}")
    names, data = bench.read_wrdata(r.workdir / "dom.dat")
    t, cols = data[0], dict(zip(names, data))
    half = bench.corner(CORNER).vdd / 2
    t0 = timing.PERIOD
    worst = 0.0
    for o in model.CELL_MODEL[cells.base(cell)][2]:
        v = cols[f"v(n_{o.lower()})"]
        assert bench.sample(t, v, t0) > half, f"{cell} {o}: not high after the all-ones evaluate"
        x = timing.crossings(t, v, half, False, t0, t0 + timing.T_PRE)
        worst = max(worst, (x[0] - t0) if x else float("inf"))
    return worst


def precharge_scaled(cell: str, factor: float) -> Path:
    dst = SCRATCH / f"{cell}-pre{factor:.3f}.spice"
    n = device_width.scale_devices(timing.pex_netlist(cell), dst, device_width.is_precharge, factor,
                                   f"{cell}_frame extracted, precharge PMOS width")
    assert n > 0, f"{cell}: no precharge PMOS found"
    return dst


@pytest.mark.parametrize("cell", ["LEV1_DOM_X4", "LEV1_CD_X4", "LEV3_CD_X4"])
def test_sized_precharge_restores_in_time(cell):
    t = restore_time(cell, timing.pex_netlist(cell), "as-drawn")
    assert t <= RESTORE * timing.T_PRE, f"{cell}: slowest output low {t * 1e12:.0f} ps into precharge"


@pytest.mark.parametrize("cell", [c for c in ("LEV1_DOM_X4", "LEV1_CD_X4")])
def test_next_smaller_factor_is_too_slow(cell):
    k = sizing.PRE_FACTOR[cells.base(cell)]
    assert k > 1
    t = restore_time(cell, precharge_scaled(cell, (k - 1) / k), f"k{k - 1}")
    assert t > RESTORE * timing.T_PRE, f"{cell}: factor {k - 1} already restores in {t * 1e12:.0f} ps"


def test_factor_one_elsewhere():
    assert set(sizing.PRE_FACTOR) <= set(cells.LEAVES)
    assert all(isinstance(k, int) and k >= 1 for k in sizing.PRE_FACTOR.values())
