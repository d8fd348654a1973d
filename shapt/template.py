"""The slice template: every cell of SHAPT sits on it.

The frame is the kit's sg13g2_stdcell row (CoreSite 0.48 x 3.78, Metal1 rails
0.44 wide centred on y=0 (VSS) and y=H (VDD)), so our cells abut kit cells and
OpenROAD places them.  Everything else below is computed from the rule table;
``python3 -m shapt.template`` prints the numbers (docs/template.md shows them).

Cross-section of a cell, bottom to top::

    VSS rail | N row (Wn <= wn_max) | gate-contact channel | P row (Wp <= wp_max) | VDD rail
                                     NWell edge, pSD edge
    columns: D G D G D ... at half-pitch ``col`` (D = source/drain contact column,
    G = gate column); vertical Metal1 stubs in columns, horizontal Metal2 tracks.
"""
from __future__ import annotations

from dataclasses import dataclass, fields

from . import pdk
from .rules import R, need, snap, snap_up

# --- numbers fixed by the kit's standard-cell frame (sg13g2_stdcell, CoreSite) ---
SITE_W = 0.48          # CoreSite width
CELL_H = 3.78          # CoreSite height = slice height
RAIL_W = 0.44          # Metal1 VSS/VDD rail width, centred on the cell edges
# --- design choices of this template ---
WN_MAX = 0.74          # widest N finger (N row height)
WP_MAX = 1.16          # widest P finger (P row height)
RADIX = 4              # bits of a group: a LEV1 leaf reads RADIX bit slices (radix-4 trees)
PITCH_SITES = 10       # sites of one bit slice: the widest row of a LEV1 leaf drawn on RADIX
#                        slices (LEV1_DOM's first row, bits 0 and 1, 40 sites) fits at 10, not at 9
BIT_PITCH = PITCH_SITES * SITE_W  # one bit slice = 10 sites (4.80 um); a radix-4 group is 4 slices
TAP_EVERY = None       # filled from LU_a below


@dataclass(frozen=True)
class Template:
    H: float
    site: float
    rail_w: float
    bit_pitch: float
    # vertical limits of signal Metal1 (spacing to the wide rails, M1.e)
    m1_lo: float
    m1_hi: float
    # device rows
    yn_bot: float
    yn_top: float
    yp_bot: float
    yp_top: float
    # gate-contact centres in the channel
    y_pad_n: float      # split column, N gate
    y_pad_p: float      # split column, P gate
    y_pad: float        # column with one gate net
    # wells and implants (y of the edges)
    nw_bot: float
    nw_top: float
    nw_ext: float       # NWell overhang past the cell's left and right edges
    psd_bot: float
    psd_top: float
    psd_ext: float      # pSD overhang past the cell's left and right edges
    ptap_psd: float     # p-tap pSD band is [-ptap_psd, +ptap_psd]
    tap_h: float        # half height of tap Activ (centred on the rail)
    # columns
    col: float          # half pitch: D to G column distance
    x0: float           # first column from the cell's left edge
    # Metal2 tracks
    trk_step: float     # allowed track positions step
    trk_pitch: float    # min centre distance of two tracks that overlap in x
    trk_lo: float
    trk_hi: float
    pin_pad_w: float    # a row cell's pin on one gate: a Metal1 pad that holds a router's Via1
    pin_pad_h: float    #   (V1_c sides, V1_c1 ends) and meets M1_d
    y_clk: float        # clock spine: Metal2 track, full cell width, in every clocked cell
    tap_every: float    # a tap cell at least every this many um along a row
    tap_w: float        # tap cell width


def _build() -> Template:
    g = R.grid
    need(RAIL_W > R.M1_e_w, "M1_e_w", "rails are meant to be wide Metal1")
    m1_lo = snap_up(RAIL_W / 2 + R.M1_e)
    m1_hi = snap(CELL_H - m1_lo)
    # N row: lowest contact keeps its Metal1 end cap inside m1_lo, and the NFET
    # gates keep pSD_j from a p-tap's pSD under the VSS rail (this row's or the
    # mirrored row's below)
    tap_h = snap_up(R.Cnt_a / 2 + R.Cnt_c)
    ptap_psd = snap_up(tap_h + R.pSD_c1)
    yn_bot = snap_up(max(m1_lo + R.M1_c1 - R.Cnt_c, ptap_psd + R.pSD_j))
    # P row top: n-tap under the VDD rail, pSD stops pSD_d1 short of it, and
    # encloses the PFET gate by pSD_i.
    psd_top = snap(CELL_H - tap_h - R.pSD_d1)
    yp_top = snap(psd_top - R.pSD_i)
    need(yp_top - R.Cnt_c + R.M1_c1 <= m1_hi, "M1_e", "P contacts reach the VDD rail spacing")
    # channel: N-gate pad, poly space, P-gate pad, each pad Cnt_e from the Activ
    pad = R.Cnt_a + 2 * R.Cnt_d
    chan = snap_up(2 * (R.Cnt_e - R.Cnt_d) + 2 * pad + R.Gat_b)
    need(chan >= R.NW_c + R.NW_d, "NW_c/NW_d", "channel too narrow for the NWell edge")
    need((pad + R.Gat_b) - (R.Cnt_a + 2 * R.M1_c1) >= R.M1_b, "M1_b", "gate pads too close")
    yn_top = snap(yn_bot + WN_MAX)
    yp_bot = snap(yn_top + chan)
    need(yp_top - yp_bot >= WP_MAX - 1e-9, "pSD_i",
         f"P row {yp_top - yp_bot:.3f} < WP_MAX {WP_MAX} in a {CELL_H} cell")
    y_pad_n = snap(yn_top + R.Cnt_e + R.Cnt_a / 2)
    y_pad_p = snap(yp_bot - R.Cnt_e - R.Cnt_a / 2)
    y_pad = snap((yn_top + yp_bot) / 2)
    # well and implant edges: the kit rows' own (so we abut kit cells without a
    # notch), checked against our rows
    kit = pdk.kit_row_bands()
    nw_bot, psd_bot = kit["nw_bot"], kit["psd_bot"]
    nw_ext, psd_ext = kit["nw_ext"], kit["psd_ext"]
    need(nw_bot - yn_top >= R.NW_d, "NW_d", f"kit NWell edge {nw_bot} too close to the N row")
    need(yp_bot - nw_bot >= R.NW_c, "NW_c", f"kit NWell edge {nw_bot} too close to the P row")
    need(nw_ext >= R.NW_e, "NW_e", "kit NWell overhang cannot enclose a tap at the cell edge")
    nw_top = snap_up(CELL_H + tap_h + R.NW_e)
    need(psd_bot - yn_top >= R.pSD_j, "pSD_j", f"kit pSD edge {psd_bot} too close to the NFET gates")
    need(yp_bot - psd_bot >= R.pSD_i, "pSD_i", f"kit pSD edge {psd_bot} too close to the PFET gates")
    need(psd_ext >= R.pSD_c1, "pSD_c1", "kit pSD overhang cannot enclose a tap at the cell edge")
    need(yn_bot - ptap_psd >= R.pSD_d, "pSD_d", "p-tap pSD too close to the N row")
    need(2 * ptap_psd >= R.pSD_a, "pSD_a", "p-tap pSD band too narrow")
    # columns: Metal1 stub (M1_a) beside a via pad (V1_a + 2 V1_c) at M1_b,
    # and contact-to-gate Cnt_f
    via_pad_w = R.V1_a + 2 * R.V1_c
    col = snap_up(max(R.Gat_a / 2 + R.Cnt_f + R.Cnt_a / 2,
                      via_pad_w / 2 + R.M1_b + R.M1_a / 2))
    x0 = snap_up(max(R.Act_b / 2 + R.Cnt_c + R.Cnt_a / 2,
                     R.pSD_c - psd_ext + R.Cnt_c + R.Cnt_a / 2,
                     R.M1_b / 2 + via_pad_w / 2,
                     R.Mn_b / 2 + R.V1_a / 2 + R.Vn_c1))
    via_pad_h = R.V1_a + 2 * R.V1_c1
    trk_lo = snap_up(m1_lo + via_pad_h / 2)
    trk_hi = snap(CELL_H - trk_lo)
    trk_pitch = snap_up(R.Mn_a + R.Mn_b)
    tap_w = 2 * SITE_W
    pin_pad_w = snap_up(R.V1_a + 2 * R.V1_c)
    pin_pad_h = snap_up(max(R.V1_a + 2 * R.V1_c1, R.M1_d / pin_pad_w))
    need(col - pin_pad_w / 2 - R.M1_a / 2 >= R.M1_b - 1e-9, "M1_b", "a pin pad beside a neighbour's stub")
    need(tap_w - R.Act_b >= R.Cnt_a + 2 * R.Cnt_c, "Act_b", "tap cell too narrow for a contact")
    return Template(
        H=CELL_H, site=SITE_W, rail_w=RAIL_W, bit_pitch=BIT_PITCH,
        m1_lo=m1_lo, m1_hi=m1_hi, yn_bot=yn_bot, yn_top=yn_top, yp_bot=yp_bot, yp_top=yp_top,
        y_pad_n=y_pad_n, y_pad_p=y_pad_p, y_pad=y_pad, nw_bot=nw_bot, nw_top=nw_top, nw_ext=nw_ext,
        psd_bot=psd_bot, psd_top=psd_top, psd_ext=psd_ext, ptap_psd=ptap_psd, tap_h=tap_h, col=col, x0=x0,
        trk_step=snap(trk_pitch / 2), trk_pitch=trk_pitch, trk_lo=trk_lo, trk_hi=trk_hi,
        pin_pad_w=pin_pad_w, pin_pad_h=pin_pad_h, y_clk=trk_hi, tap_every=R.LU_a, tap_w=tap_w)


T = _build()


def table() -> list[tuple[str, float]]:
    return [(f.name, getattr(T, f.name)) for f in fields(T)]


if __name__ == "__main__":
    for k, v in table():
        print(f"{k:10s} {v:8.3f}")
