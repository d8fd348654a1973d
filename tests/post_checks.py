"""The post-layout checks' shared parts: each cell's frame built from source and extracted
with Magic once per pytest worker (out/sim/post/CELL/), and the three checks every cell gets.
The checks are split over test files by cell (tests/test_post.py: the leaves, gates and row
cells; tests/test_post_drives_dom.py and _cd.py: the sized drives, shapt.sizing.sized_cells) so that pytest's
workers (``--dist loadfile``: a file a worker) share them; no two files extract one cell."""
from __future__ import annotations

from functools import lru_cache

import faults
from shapt import cells, model, sizing
from shapt.model import CELL_MODEL
from shapt.sim import keeper, post

CLOCKED = sorted(c for c in CELL_MODEL if model.is_clocked(c))
DRIVES = sorted(sizing.sized_cells())
# the drives over two files (test_post_drives_dom.py, test_post_drives_cd.py): the domino and the
# domino-compound leaves' (a drive of a *_CD leaf, shapt.cells.base)
DRIVES_CD = [c for c in DRIVES if cells.base(c).endswith("_CD")]
DRIVES_DOM = [c for c in DRIVES if c not in DRIVES_CD]
# the cells of tests/test_post.py (every cell of the model but the sized drives)
OTHERS = sorted(c for c in CELL_MODEL if c not in DRIVES)


@lru_cache(maxsize=None)
def extracted(cell: str) -> dict:
    """Frame built from source, extracted once per session."""
    base = post.POST_DIR / cell
    gds = post.build_frame(cell, base / "gds")
    return post.extracted_netlists(cell, gds, base)


def function(cell: str, corner: str):
    """The all-vector precharge / evaluate check of the extracted frame."""
    r = post.check_post(cell, corner, "pex", extracted=extracted(cell))
    data = model.data_inputs(cell)
    assert r.n_vectors == 1 << len(data)
    assert r.ok, r.summary()


def keeper_holds(cell: str, netlist: str, corner: str):
    """At ff 125 C (the most leakage) and at ss 125 C, 1.08 V (the weakest keeper)."""
    path = None if netlist == "hand" else extracted(cell)["pex"]
    r = keeper.check_keeper(cell, path, corner=keeper.FF_HOT if corner == "ff_hot" else corner,
                            workdir=keeper.OUT / cell / f"{netlist}-{corner}")
    assert r.nodes, f"{cell}: no dynamic node found"
    assert all(n.keeper for n in r.nodes), f"{cell}: dynamic node without keeper: {r.summary()}"
    assert r.ok, r.summary()


def keeper_teeth(cell: str, netlist: str, keeper_removed):
    """Keepers removed from a copy of the netlist (the planted fault keeper_removed, the
    tests/faults module the calling test file imports): every dynamic node must fall below
    0.8 VDD."""
    src = keeper.default_netlist(cell) if netlist == "hand" else extracted(cell)["pex"]
    bad, gone = keeper_removed.write_without_keepers(
        src, faults.OUT / keeper_removed.NAME / cell / netlist / f"{cell}.cdl", cell)
    assert gone
    r = keeper.check_keeper(cell, bad, workdir=keeper.OUT / cell / f"{netlist}-teeth")
    assert not r.ok
    low = [n for n in r.nodes if n.vmin < 0.8 * r.vdd]
    assert len(low) == len(r.nodes), r.summary()
