"""Planted layout faults that the named post-layout check must catch (tests/faults), each
built from source into out/faults/<fault>/<tag>/ (never committed), each checked damaged
(must FAIL) and clean (must PASS):
    a. net_swap: LEV2_DOM, P1 <-> G1 on the gates (spec edit): kit LVS (layout only);
       post-layout function check (layout and netlist both).
    b. keeper_drain_cut: DOM_OR2, keeper drain cut off the dynamic node onto its own
       dangling diffusion (spec edit): kit LVS (layout only); keeper test (both).
      a4, b4: the same faults in the sized drives LEV2_DOM_X4 (P1 <-> G1) and
       LEV3_DOM_X4 (the PP keeper's drain).
    c. net_swap: LEV3_CD, P2 <-> G2 (spec edit): kit LVS (layout only); post-layout
       function check (layout only, against the model; and both).
    d. stack_node_split: LEV2_DOM, GGP stack's inner node xGGP_3 split in two (spec
       edit): kit LVS (layout only); post-layout function check (both).
The clean frames' checks are tests/test_post.py and tests/test_post_drives_dom.py / _cd.py.
"""
from __future__ import annotations

from pathlib import Path

import pytest

import faults
from faults import keeper_drain_cut, net_swap, stack_node_split
from shapt import model
from shapt.sim import func, keeper, post

pytestmark = pytest.mark.tools("ngspice", "magic")


# ------------------------------------------------------------------ planted faults
FAULT_A, FAULT_A4, FAULT_C = net_swap.LEV2_DOM, net_swap.LEV2_DOM_X4, net_swap.LEV3_CD
FAULT_B, FAULT_B4 = keeper_drain_cut.DOM_OR2, keeper_drain_cut.LEV3_DOM_X4
FAULT_D = stack_node_split.LEV2_DOM


def _lvs(gds: Path, frame_cdl: Path, cell: str, run_dir: Path) -> bool:
    from shapt.verify import lvs
    return lvs.run(gds, frame_cdl, f"{cell}_frame", run_dir).match


def _distinguishing(cell: str, a: str, b: str, n: int = 6) -> list[int]:
    """Vector indices where exchanging inputs a and b changes the model's outputs."""
    data = model.data_inputs(cell)
    out = []
    for k in range(1 << len(data)):
        v = {p: (k >> i) & 1 for i, p in enumerate(data)}
        w = dict(v, **{a: v[b], b: v[a]})
        if model.evaluate(cell, v) != model.evaluate(cell, w):
            out.append(k)
    assert out, f"{cell}: {a} and {b} are interchangeable in the model"
    step = max(1, len(out) // n)
    return out[::step][:n]


def _post(cell: str, paths: dict, tag: str, corner="tt", vectors=None):
    ex = _extract(cell, paths, paths["dir"] / f"post-{tag}")
    return post.check_post(cell, corner, "pex", extracted=ex, vectors=vectors,
                           workdir=paths["dir"] / f"post-{tag}")


def _extract(cell: str, paths: dict, where: Path) -> dict:
    """Magic's netlists of the frame in paths; of a damaged frame, marked as its fault's."""
    ex = post.extracted_netlists(cell, paths["gds"], where)
    if "fault" in paths:
        faults.mark_outputs(where, paths["fault"], f"{cell}_frame extracted from the damaged layout, {paths['what']}")
    return ex


def _ex(paths: dict, cell: str) -> dict:
    return _extract(cell, paths, paths["dir"] / "post")


# ------------------------------------------------------------------ a. LEV2_DOM P1 <-> G1
@pytest.mark.parametrize("f", [FAULT_A, FAULT_A4], ids=lambda f: f.cell)
def test_fault_a_swap_caught_by_lvs(f):
    c, d = f.clean(), f.damaged()
    assert _lvs(c["gds"], c["frame_cdl"], f.cell, c["dir"] / "lvs")
    # layout damaged, schematic clean
    assert not _lvs(d["gds"], c["frame_cdl"], f.cell, d["dir"] / "lvs-layout-only")
    # both damaged: consistent, LVS cannot see it (the function check must)
    assert _lvs(d["gds"], d["frame_cdl"], f.cell, d["dir"] / "lvs-both")


@pytest.mark.parametrize("f", [FAULT_A, FAULT_A4], ids=lambda f: f.cell)
def test_fault_a_swap_caught_by_function_check(f):
    vec = _distinguishing(f.cell, "P1", "G1")
    c, d = f.clean(), f.damaged()
    rc = post.check_post(f.cell, "tt", "pex", extracted=_ex(c, f.cell), vectors=vec,
                         workdir=c["dir"] / "post-tt")
    assert rc.ok, rc.summary()
    rd = post.check_post(f.cell, "tt", "pex", extracted=_ex(d, f.cell), vectors=vec,
                         workdir=d["dir"] / "post-tt")
    assert not rd.ok, rd.summary()
    # the edited hand netlist fails the pre-layout check too
    assert not func.check(f.cell, "tt", d["cdl"], vectors=vec, workdir=d["dir"] / "pre-tt").ok


# ------------------------------------------------------------------ b. DOM_OR2 keeper drain cut
@pytest.mark.parametrize("f", [FAULT_B, FAULT_B4], ids=lambda f: f.cell)
def test_fault_b_keeper_cut_caught_by_lvs(f):
    c, d = f.clean(), f.damaged()
    assert _lvs(c["gds"], c["frame_cdl"], f.cell, c["dir"] / "lvs")
    assert not _lvs(d["gds"], c["frame_cdl"], f.cell, d["dir"] / "lvs-layout-only")
    assert _lvs(d["gds"], d["frame_cdl"], f.cell, d["dir"] / "lvs-both")


@pytest.mark.parametrize("f", [FAULT_B, FAULT_B4], ids=lambda f: f.cell)
def test_fault_b_keeper_cut_caught_by_keeper_test(f):
    c, d = f.clean(), f.damaged()
    # the cut does not change the logic: the function check passes on it
    assert post.check_post(f.cell, "tt", "pex", extracted=_ex(d, f.cell),
                           workdir=d["dir"] / "post-tt").ok
    for tag, paths in (("clean", c), ("damaged", d)):
        ex = _ex(paths, f.cell)
        rk = keeper.check_keeper(f.cell, ex["pex"], workdir=paths["dir"] / "keeper-pex")
        rh = keeper.check_keeper(f.cell, paths["cdl"], workdir=paths["dir"] / "keeper-hand")
        if tag == "clean":
            assert rk.ok and rh.ok, rk.summary() + "\n" + rh.summary()
        else:
            assert not rk.ok, rk.summary()
            assert not rh.ok, rh.summary()
            # the node that lost its keeper is the one that fails
            assert any(n.keeper is None and n.vmin < 0.8 * rk.vdd for n in rk.nodes), rk.summary()


# ------------------------------------------------------------------ c. LEV3_CD P2 <-> G2
def test_fault_c_swap_caught_by_lvs_and_function_check():
    f = FAULT_C
    vec = _distinguishing(f.cell, "P2", "G2")
    c, d = f.clean(), f.damaged()
    assert _lvs(c["gds"], c["frame_cdl"], f.cell, c["dir"] / "lvs")
    assert not _lvs(d["gds"], c["frame_cdl"], f.cell, d["dir"] / "lvs-layout-only")
    assert _lvs(d["gds"], d["frame_cdl"], f.cell, d["dir"] / "lvs-both")
    rc = post.check_post(f.cell, "tt", "pex", extracted=_ex(c, f.cell), vectors=vec,
                         workdir=c["dir"] / "post-tt")
    assert rc.ok, rc.summary()
    # the layout alone (checked against the model) and the edited netlist both fail
    rd = post.check_post(f.cell, "tt", "pex", extracted=_ex(d, f.cell), vectors=vec,
                         workdir=d["dir"] / "post-tt")
    assert not rd.ok, rd.summary()
    assert not func.check(f.cell, "tt", d["cdl"], vectors=vec, workdir=d["dir"] / "pre-tt").ok


# ------------------------------------------------------------------ d. LEV2_DOM stack node split
def test_fault_d_inner_node_cut_caught_by_lvs():
    f = FAULT_D
    c, d = f.clean(), f.damaged()
    assert _lvs(c["gds"], c["frame_cdl"], f.cell, c["dir"] / "lvs")
    assert not _lvs(d["gds"], c["frame_cdl"], f.cell, d["dir"] / "lvs-layout-only")


def test_fault_d_inner_node_cut_caught_by_function_check():
    f = FAULT_D
    data = model.data_inputs(f.cell)
    all_p = sum(1 << data.index(p) for p in ("P0", "P1", "P2", "P3"))
    vec = [0, all_p, all_p | (1 << data.index("G0")), 255]
    c, d = f.clean(), f.damaged()
    rc = post.check_post(f.cell, "tt", "pex", extracted=_ex(c, f.cell), vectors=vec,
                         workdir=c["dir"] / "post-tt")
    assert rc.ok, rc.summary()
    rd = post.check_post(f.cell, "tt", "pex", extracted=_ex(d, f.cell), vectors=vec,
                         workdir=d["dir"] / "post-tt")
    assert not rd.ok, rd.summary()
    assert {m.output for m in rd.mismatches} == {"GGP"}, rd.summary()
