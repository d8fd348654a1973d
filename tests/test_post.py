"""Post-layout checks: function check of the Magic-extracted frames, keeper test,
and planted faults that the named check must catch.

- Every cell of shapt.model.CELL_MODEL: the frame is built from the current
  source (out/sim/post/CELL/gds/), extracted with Magic (C-only 'pex'
  netlist), and the all-vector precharge/evaluate check of shapt.sim.func runs
  on it at tt and ss (shapt.sim.post).
- Every clocked cell: keeper test (shapt.sim.keeper; mos_ff, 1.32 V, 125 C, and
  mos_ss, 1.08 V, 125 C; 200 ns evaluate, glitches + 50 ns DC noise) on the hand
  CDL and on the extracted netlist; and the same test on a copy with the keepers removed
  (the planted fault tests/faults/keeper_removed.py) must fail on every dynamic node
  (the test's teeth).
- Planted faults (tests/faults), each built from source into out/faults/<fault>/<tag>/
  (never committed), each checked damaged (must FAIL) and clean (must PASS):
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
    port_damage: DOM_OR2_frame's extracted netlist without its port B: the adapter
       refuses it.
"""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import pytest

import faults
from faults import keeper_drain_cut, keeper_removed, net_swap, port_damage, stack_node_split
from shapt import model
from shapt.model import CELL_MODEL
from shapt.sim import func, keeper, post
from shapt.sim.bench import SimError

ROOT = Path(__file__).resolve().parents[1]
CLOCKED = sorted(c for c in CELL_MODEL if model.is_clocked(c))

pytestmark = pytest.mark.tools("ngspice", "magic")


# ------------------------------------------------------------------ clean frames
@lru_cache(maxsize=None)
def extracted(cell: str) -> dict:
    """Frame built from source, extracted once per session."""
    base = post.POST_DIR / cell
    gds = post.build_frame(cell, base / "gds")
    return post.extracted_netlists(cell, gds, base)


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", sorted(CELL_MODEL))
def test_post_layout_function(cell, corner):
    r = post.check_post(cell, corner, "pex", extracted=extracted(cell))
    data = model.data_inputs(cell)
    assert r.n_vectors == 1 << len(data)
    assert r.ok, r.summary()


@pytest.mark.parametrize("cell", CLOCKED)
@pytest.mark.parametrize("netlist", ["hand", "pex"])
@pytest.mark.parametrize("corner", ["ff_hot", "ss"])
def test_keeper_holds(cell, netlist, corner):
    """At ff 125 C (the most leakage) and at ss 125 C, 1.08 V (the weakest keeper)."""
    path = None if netlist == "hand" else extracted(cell)["pex"]
    r = keeper.check_keeper(cell, path, corner=keeper.FF_HOT if corner == "ff_hot" else corner,
                            workdir=keeper.OUT / cell / f"{netlist}-{corner}")
    assert r.nodes, f"{cell}: no dynamic node found"
    assert all(n.keeper for n in r.nodes), f"{cell}: dynamic node without keeper: {r.summary()}"
    assert r.ok, r.summary()


@pytest.mark.parametrize("cell", CLOCKED)
@pytest.mark.parametrize("netlist", ["hand", "pex"])
def test_keeper_test_has_teeth(cell, netlist):
    """Keepers removed from a copy of the netlist: every dynamic node must fall below 0.8 VDD."""
    src = keeper.default_netlist(cell) if netlist == "hand" else extracted(cell)["pex"]
    bad, gone = keeper_removed.write_without_keepers(
        src, faults.OUT / keeper_removed.NAME / cell / netlist / f"{cell}.cdl", cell)
    assert gone
    r = keeper.check_keeper(cell, bad, workdir=keeper.OUT / cell / f"{netlist}-teeth")
    assert not r.ok
    low = [n for n in r.nodes if n.vmin < 0.8 * r.vdd]
    assert len(low) == len(r.nodes), r.summary()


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


def test_adapter_rejects_a_missing_pin(tmp_path):
    """The extracted netlist must carry every model pin: a dropped port is an error."""
    ex = extracted("DOM_OR2")
    raw = Path(ex["lvs"]).with_name("DOM_OR2_frame_pex.spice")
    text = raw.read_text()
    bad = faults.write(tmp_path / "bad.spice", port_damage.port_dropped(text, "DOM_OR2_frame", "B"),
                       port_damage.NAME, "DOM_OR2_frame extracted netlist, port B dropped from its .subckt line")
    assert bad.read_text() != text
    with pytest.raises(SimError):
        post.adapt(bad, "DOM_OR2", tmp_path / "DOM_OR2.cdl")
