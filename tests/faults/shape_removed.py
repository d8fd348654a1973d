"""Deliberate test bug: shape_removed.

One shape, or one placed cell, removed from a layout (in memory, or a GDS written from a
damaged copy of the cell or macro; GDS has no comment, so a damaged GDS carries no
marker: it is written in a test's temporary folder or under out/ only).

- one-row frame: the only poly contact of DOM_OR2's input B: the kit LVS (KLayout) and the
  Magic + netgen LVS both fail (tests/test_checks.py), and the kpex wrapper refuses the run
  (kpex's own LVS does not match; tests/test_kpex.py); the VSS pSD band of INV_X1 (the cell
  edge before the band was drawn): beside a kit sg13g2_fill_1 the kit DRC raises pSD.k
  (tests/test_abutment.py); in the kit abutment layout (out/gds/kit_abutment.gds, read
  into memory) the sg13g2_fill_1 right of the first FS INV_X1: the abutment check finds
  exactly the two sides it served missing (tests/test_abutment.py).
- two-row frame: in the kit abutment layout, the upper-row sg13g2_fill_1 right of the first
  N LEV1_CD_X4: the abutment check finds exactly the two sides it served missing, though
  the lower row's neighbour is there (tests/test_abutment.py).
- tree macro: one Via4 (branch to trunk) of out/gds/BK32_MIX.gds: the kit LVS sees an open
  (tests/test_macro.py).
"""
from __future__ import annotations

from . import FRAME1, FRAME2, MACRO, FaultError

NAME = "shape_removed"
KINDS = {
    FRAME1: ["tests/test_checks.py::test_lvs_catches_the_only_contact_of_a_node_removed",
             "tests/test_kpex.py::test_kpex_wrapper_refuses_a_layout_that_fails_its_lvs",
             "tests/test_abutment.py::test_drc_catches_a_lone_fill1_beside_the_old_cell_edge",
             "tests/test_abutment.py::test_a_moved_or_missing_neighbour_is_found"],
    FRAME2: ["tests/test_abutment.py::test_a_two_row_cell_needs_its_neighbour_in_both_rows"],
    MACRO: ["tests/test_macro.py::test_lvs_catches_a_missing_trunk_via"],
}
EPS = 1e-6


def _polys(cell, layer):
    l, d = layer
    return [p for p in cell.polygons if p.layer == l and p.datatype == d]


def input_contact(b, pin: str = "B") -> None:
    """Remove, in place, the one poly contact of built cell ``b``'s input ``pin`` (the
    contact between the N and P rows in the pin's column)."""
    from shapt.rules import L
    from shapt.template import T
    (x0, _y0, x1, _y1), = b.pins[pin]
    xc = (x0 + x1) / 2
    cuts = [p for p in _polys(b.cell, L.Cont)
            if abs((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2 - xc) < 1e-6
            and T.yn_top < p.bounding_box()[0][1] < T.yp_bot]
    if len(cuts) != 1:
        raise FaultError(f"{b.name}.{pin}: {len(cuts)} poly contacts in its column, not one")
    b.cell.remove(cuts[0])


def vss_psd_band(b) -> None:
    """Remove, in place, built cell ``b``'s pSD band [-T.ptap_psd, +T.ptap_psd] under the
    VSS rail."""
    from shapt.rules import L
    from shapt.template import T
    band = [p for p in b.cell.polygons if (p.layer, p.datatype) == L.pSD
            and abs(p.bounding_box()[0][1] + T.ptap_psd) < EPS and abs(p.bounding_box()[1][1] - T.ptap_psd) < EPS]
    if len(band) != 1:
        raise FaultError(f"the VSS pSD band of {b.name}: {len(band)} shapes found, not one")
    b.cell.remove(*band)


def middle_via4(top) -> None:
    """Remove, in place, the middle Via4 (in the GDS's order) of a macro's top cell."""
    from shapt.rules import L
    vias = [p for p in top.polygons if (p.layer, p.datatype) == L.Via4]
    if not vias:
        raise FaultError(f"{top.name}: no Via4")
    top.remove(vias[len(vias) // 2])


def reference_removed(top, ref) -> None:
    """Remove, in place, the placed cell ``ref`` from layout cell ``top``."""
    if ref not in top.references:
        raise FaultError(f"{ref.cell.name} is not placed in {top.name}")
    top.remove(ref)
