"""klayout-pex (kpex), the second extractor: its netlists pass the function
check, and its wrapper and the check catch damage.

- LEV1_CD and LEV2_DOM frames, built from the current source into
  out/kpex/test/CELL/, extracted by kpex (shapt.verify.kpex: 2.5D, CC; its kit
  LVS must match) -> the all-vector function check (shapt.sim.func) at tt and
  ss must pass; every output and dynamic node carries capacitance, within a
  factor of Magic's on the same net (the net names came through the LVS cross
  reference).
- Damaged kpex netlist (planted fault tests/faults/move_gate.py): one LEV2_DOM
  device's gate moved from G1 to P1 -> the function check at tt must fail.
- Damaged layout (tests/faults/shape_removed.py): the only poly contact of DOM_OR2's
  input B removed -> the wrapper must refuse the run (kpex's own LVS does not match; kpex itself
  exits 0 and writes a netlist all the same).

Fails, naming it, when kpex is not installed (``make setup-kpex``, part of ``make setup``).
About 2 min on 2 cores (kpex ~15-25 s a cell, single thread).
"""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import pytest

from faults import move_gate, shape_removed
from shapt import model
from shapt.sim import func
from shapt.sim import kpex_compare as kc
from shapt.verify import VerifyError, kpex, magic

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "out" / "kpex" / "test"
CELLS = ["LEV1_CD", "LEV2_DOM"]

pytestmark = pytest.mark.tools("ngspice", "magic")


@pytest.fixture(autouse=True, scope="module")
def _kpex_installed():
    """kpex missing is a failure naming it (`make setup` installs it)."""
    why = kpex.unavailable()
    if why:
        pytest.fail(why, pytrace=False)


def _frame(cell: str, dest: Path, damage=None) -> tuple[Path, Path]:
    """CELL_frame GDS and hand CDL from the current source into dest/."""
    from shapt import cells, tile
    from shapt.build import write_gds, write_text
    b = cells.get(cell)
    if damage:
        damage(b)
    top, _ = tile.frame(b, cells.get("TAP"))
    dest.mkdir(parents=True, exist_ok=True)
    gds, cdl = dest / f"{cell}_frame.gds", dest / f"{cell}_frame.cdl"
    write_gds(gds, top)
    write_text(cdl, tile.frame_cdl(cell))
    return gds, cdl


@lru_cache(maxsize=None)
def extracted(cell: str) -> dict:
    base = WORK / cell
    gds, cdl = _frame(cell, base / "src")
    k = kpex.extract(gds, cdl, f"{cell}_frame", base)
    return {"kpex": k, "gds": gds, "cdl": cdl,
            "func": kc.adapt(k["pex"], cell, base / "func" / f"{cell}.cdl")}


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", CELLS)
def test_kpex_netlist_passes_function_check(cell, corner):
    ex = extracted(cell)
    r = func.check(cell, corner, ex["func"], workdir=WORK / cell / f"func-{corner}")
    assert r.n_vectors == 1 << len(model.data_inputs(cell))
    assert r.ok, r.summary()


@pytest.mark.parametrize("cell", CELLS)
def test_kpex_caps_on_named_nets_against_magic(cell):
    ex = extracted(cell)
    top = f"{cell}_frame"
    m = magic.extract(ex["gds"], top, WORK / cell / "magic")
    names = kpex.magic_names(m["lvs"], ex["cdl"], top, WORK / cell / "magic")
    mc: dict[str, float] = {}
    for n, v in kpex.net_caps(m["pex"], top).items():
        mc[names[n]] = mc.get(names[n], 0.0) + v
    kcaps = kpex.net_caps(ex["kpex"]["pex"], top)
    outs, dyn = kc.key_nets(cell, ex["cdl"])
    assert dyn, "no dynamic node found in the hand CDL"
    for n in outs + dyn:
        assert kcaps.get(n, 0.0) > 0.1e-15, (n, kcaps.get(n))
        # the two extractors differ (kpex ~0.6x Magic here, reports/kpex.md);
        # a factor 3 either way means a net was named or summed wrongly
        assert 1 / 3 < kcaps[n] / mc[n] < 3, (n, kcaps[n], mc[n])


def test_function_check_catches_a_moved_gate_in_the_kpex_netlist():
    cell = "LEV2_DOM"
    ex = extracted(cell)
    bad = WORK / cell / "damaged" / f"{cell}.cdl"
    dev = move_gate.move_gate(ex["func"], bad, cell, "G1", "P1")
    assert dev
    r = func.check(cell, "tt", bad, workdir=WORK / cell / "damaged-tt")
    assert not r.ok, f"gate of {dev} moved G1 -> P1 not caught"


def test_kpex_wrapper_refuses_a_layout_that_fails_its_lvs():
    """The only poly contact of DOM_OR2's input B removed."""
    gds, cdl = _frame("DOM_OR2", WORK / "DOM_OR2_cut" / "src",
                      damage=lambda b: shape_removed.input_contact(b, "B"))
    run = WORK / "DOM_OR2_cut"
    with pytest.raises(VerifyError, match="LVS .* does not match"):
        kpex.extract(gds, cdl, "DOM_OR2_frame", run)
    assert not (run / "DOM_OR2_frame_kpex.spice").exists()
