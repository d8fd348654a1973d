"""Deliberate test bug: stack_node_split.

The inner node of a series stack split in two, in the cell's layout (an edited Spec) and
in its hand CDL alike: the stack no longer conducts.

- one-row frame: LEV2_DOM's GGP stack, P1's lower source xGGP_3 (shared with P0's drain)
  on a net of its own (hand netlist: MS1 s2 P1 s3 -> s3b): the kit LVS of the damaged
  layout against the clean netlist does not match; the post-layout function check fails,
  on GGP only (tests/test_post_faults.py).
"""
from __future__ import annotations

from . import FRAME1, CellFault

NAME = "stack_node_split"
KINDS = {
    FRAME1: ["tests/test_post_faults.py::test_fault_d_inner_node_cut_caught_by_lvs",
             "tests/test_post_faults.py::test_fault_d_inner_node_cut_caught_by_function_check"],
}

LEV2_DOM = CellFault(NAME, "lev2_stack_split", "LEV2_DOM", "GGP stack node xGGP_3 split (s3 -> s3b on MS1)",
                     lambda n, p: (n.replace("[P1:w=0.68] xGGP_3 ", "[P1:w=0.68] xGGP_3b ", 1), p),
                     lambda ln: ln.replace("MS1 s2 P1 s3 ", "MS1 s2 P1 s3b "))
