"""Post-layout checks of the sized domino-compound drives (LEV1_CD_X4, LEV3_CD_X4), the
same as tests/test_post.py's for every other cell (tests/post_checks.py): the all-vector
function check of the Magic-extracted frame at tt and ss, the keeper test at ff 125 C and
ss 125 C on the hand CDL and the extracted netlist, and its teeth (keepers removed: every
dynamic node falls).  The drives are split over two files (post_checks.DRIVES_CD here) so
that two pytest workers run them (``--dist loadfile``)."""
from __future__ import annotations

import pytest

import post_checks
from faults import keeper_removed

pytestmark = pytest.mark.tools("ngspice", "magic")
CLOCKED_DRIVES = [c for c in post_checks.CLOCKED if c in post_checks.DRIVES_CD]


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", post_checks.DRIVES_CD)
def test_post_layout_function(cell, corner):
    post_checks.function(cell, corner)


@pytest.mark.parametrize("cell", CLOCKED_DRIVES)
@pytest.mark.parametrize("netlist", ["hand", "pex"])
@pytest.mark.parametrize("corner", ["ff_hot", "ss"])
def test_keeper_holds(cell, netlist, corner):
    post_checks.keeper_holds(cell, netlist, corner)


@pytest.mark.parametrize("cell", CLOCKED_DRIVES)
@pytest.mark.parametrize("netlist", ["hand", "pex"])
def test_keeper_test_has_teeth(cell, netlist):
    post_checks.keeper_teeth(cell, netlist, keeper_removed)
