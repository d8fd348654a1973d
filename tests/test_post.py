"""Post-layout checks of every cell but the sized drives (tests/test_post_drives_dom.py / _cd.py has
those; tests/post_checks.py the checks and the split): function check of the Magic-extracted
frames and keeper test.

- Every cell of shapt.model.CELL_MODEL: the frame is built from the current
  source (out/sim/post/CELL/gds/), extracted with Magic (C-only 'pex'
  netlist), and the all-vector precharge/evaluate check of shapt.sim.func runs
  on it at tt and ss (shapt.sim.post).
- Every clocked cell: keeper test (shapt.sim.keeper; mos_ff, 1.32 V, 125 C, and
  mos_ss, 1.08 V, 125 C; 200 ns evaluate, glitches + 50 ns DC noise) on the hand
  CDL and on the extracted netlist; and the same test on a copy with the keepers removed
  (the planted fault tests/faults/keeper_removed.py) must fail on every dynamic node
  (the test's teeth).
- port_damage: DOM_OR2_frame's extracted netlist without its port B: the adapter
  refuses it.
The planted layout faults are tests/test_post_faults.py.
"""
from __future__ import annotations

from pathlib import Path

import pytest

import faults
import post_checks
from faults import keeper_removed, port_damage
from shapt.sim import post
from shapt.sim.bench import SimError

pytestmark = pytest.mark.tools("ngspice", "magic")
OTHERS_CLOCKED = [c for c in post_checks.CLOCKED if c in post_checks.OTHERS]


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", post_checks.OTHERS)
def test_post_layout_function(cell, corner):
    post_checks.function(cell, corner)


@pytest.mark.parametrize("cell", OTHERS_CLOCKED)
@pytest.mark.parametrize("netlist", ["hand", "pex"])
@pytest.mark.parametrize("corner", ["ff_hot", "ss"])
def test_keeper_holds(cell, netlist, corner):
    post_checks.keeper_holds(cell, netlist, corner)


@pytest.mark.parametrize("cell", OTHERS_CLOCKED)
@pytest.mark.parametrize("netlist", ["hand", "pex"])
def test_keeper_test_has_teeth(cell, netlist):
    post_checks.keeper_teeth(cell, netlist, keeper_removed)


def test_adapter_rejects_a_missing_pin(tmp_path):
    """The extracted netlist must carry every model pin: a dropped port is an error."""
    ex = post_checks.extracted("DOM_OR2")
    raw = Path(ex["lvs"]).with_name("DOM_OR2_frame_pex.spice")
    text = raw.read_text()
    bad = faults.write(tmp_path / "bad.spice", port_damage.port_dropped(text, "DOM_OR2_frame", "B"),
                       port_damage.NAME, "DOM_OR2_frame extracted netlist, port B dropped from its .subckt line")
    assert bad.read_text() != text
    with pytest.raises(SimError):
        post.adapt(bad, "DOM_OR2", tmp_path / "DOM_OR2.cdl")
