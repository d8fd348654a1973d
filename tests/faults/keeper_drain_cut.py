"""Deliberate test bug: keeper_drain_cut.

A keeper's drain cut off its dynamic node onto a diffusion island of its own (dangling),
in the cell's layout (an edited Spec) and in its hand CDL alike: the logic is unchanged,
the node has no keeper.

- one-row frame: DOM_OR2's keeper MP1 (node X -> Xk) and LEV3_DOM_X4's PP keeper MPPP_1
  (node xPP -> xPPk): the kit LVS of the damaged layout against the clean netlist does not
  match; the post-layout function check passes on it (the logic is right); the keeper test
  fails on the damaged extracted and hand netlists, on the node without a keeper
  (tests/test_post_faults.py).
"""
from __future__ import annotations

from . import FRAME1, CellFault

NAME = "keeper_drain_cut"
KINDS = {
    FRAME1: ["tests/test_post_faults.py::test_fault_b_keeper_cut_caught_by_lvs",
             "tests/test_post_faults.py::test_fault_b_keeper_cut_caught_by_keeper_test"],
}

# hand netlist: MP1 Xk Z VDD VDD (was MP1 X Z VDD VDD)
DOM_OR2 = CellFault(NAME, "or2_keeper_drain", "DOM_OR2", "keeper MP1's drain X -> Xk (dangling)",
                    lambda n, p: (n, p.replace(" X [Z:", " X . Xk [Z:")),
                    lambda ln: ln.replace("MP1 X Z VDD", "MP1 Xk Z VDD"))
# the sized drive: X4 fingers, one CDL line per device
LEV3_DOM_X4 = CellFault(NAME, "lev3domx4_keeper_drain", "LEV3_DOM_X4",
                        "PP keeper MPPP_1's drain xPP -> xPPk (dangling)",
                        lambda n, p: (n, p.replace(" xPP [PP:w=0.15] VDD", " xPP . xPPk [PP:w=0.15] VDD")),
                        lambda ln: ln.replace("MPPP_1 VDD PP xPP ", "MPPP_1 VDD PP xPPk "))
CELLS = (DOM_OR2, LEV3_DOM_X4)
