"""Drawing primitives: each places one kind of shape group, sized from the rule table.

All coordinates in um; every function snaps nothing itself: callers pass values
computed on the 5 nm grid from rules (R) and the template (T).
"""
from __future__ import annotations

import gdstk

from .rules import R, L
from .template import T


def rect(cell: gdstk.Cell, layer, x0, y0, x1, y1):
    lay, dt = layer
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=lay, datatype=dt))


def cnt_pitch() -> float:
    return R.Cnt_a + R.Cnt_b


def contact_column(cell, x, lo, hi, from_top=False):
    """As many Cont cuts as fit in [lo, hi] (cut bodies), stacked from one end.
    Returns (lowest cut bottom, highest cut top)."""
    a, p = R.Cnt_a, cnt_pitch()
    n = int((hi - lo - a) / p + 1e-6) + 1
    if n < 1:
        raise ValueError(f"no room for a contact in [{lo}, {hi}] at x={x}")
    ys = [hi - a - i * p for i in range(n)] if from_top else [lo + i * p for i in range(n)]
    for y in ys:
        rect(cell, L.Cont, x - a / 2, y, x + a / 2, y + a)
    return round(min(ys), 6), round(max(ys) + a, 6)


def via1(cell, x, y):
    """Via1 cut with its Metal1 landing pad (V1_c sides, V1_c1 end caps) and Metal2 pad."""
    v = R.V1_a / 2
    rect(cell, L.Via1, x - v, y - v, x + v, y + v)
    rect(cell, L.Metal1, x - v - R.V1_c, y - v - R.V1_c1, x + v + R.V1_c, y + v + R.V1_c1)
    rect(cell, L.Metal2, x - v - R.Mn_c1, y - v - R.Mn_c, x + v + R.Mn_c1, y + v + R.Mn_c)


def via2(cell, x, y):
    """Via2 cut on a horizontal Metal2 landing (Vn_c, Vn_c1) under a Metal3 pad (Mn_c, Mn_c1)."""
    v = R.Vn_a / 2
    rect(cell, L.Via2, x - v, y - v, x + v, y + v)
    rect(cell, L.Metal2, x - v - R.Vn_c1, y - v - R.Vn_c, x + v + R.Vn_c1, y + v + R.Vn_c)
    rect(cell, L.Metal3, x - v - R.Mn_c1, y - v - R.Mn_c, x + v + R.Mn_c1, y + v + R.Mn_c)


def via3(cell, x, y):
    """Via3 cut on a horizontal Metal3 landing (Vn_c, Vn_c1) under a vertical Metal4 pad
    (Mn_c sides, Mn_c1 end caps)."""
    v = R.Vn_a / 2
    rect(cell, L.Via3, x - v, y - v, x + v, y + v)
    rect(cell, L.Metal3, x - v - R.Vn_c1, y - v - R.Vn_c, x + v + R.Vn_c1, y + v + R.Vn_c)
    rect(cell, L.Metal4, x - v - R.Mn_c, y - v - R.Mn_c1, x + v + R.Mn_c, y + v + R.Mn_c1)


def via4(cell, x, y):
    """Via4 cut on a vertical Metal4 (Vn_c sides, Vn_c1 end caps) under a horizontal Metal5
    pad (Mn_c, Mn_c1)."""
    v = R.Vn_a / 2
    rect(cell, L.Via4, x - v, y - v, x + v, y + v)
    rect(cell, L.Metal4, x - v - R.Vn_c, y - v - R.Vn_c1, x + v + R.Vn_c, y + v + R.Vn_c1)
    rect(cell, L.Metal5, x - v - R.Mn_c1, y - v - R.Mn_c, x + v + R.Mn_c1, y + v + R.Mn_c)


def via_pad_half() -> tuple[float, float]:
    """Half width, half height of the Metal1 pad under a Via1."""
    return R.V1_a / 2 + R.V1_c, R.V1_a / 2 + R.V1_c1


def poly_contact(cell, x, y):
    """GatPoly pad with one Cont (Cnt_d enclosure) and its Metal1 (M1_c1 end caps)."""
    a = R.Cnt_a / 2
    e = a + R.Cnt_d
    rect(cell, L.GatPoly, x - e, y - e, x + e, y + e)
    rect(cell, L.Cont, x - a, y - a, x + a, y + a)
    rect(cell, L.Metal1, x - a, y - a - R.M1_c1, x + a, y + a + R.M1_c1)


def m2_track(cell, x0, x1, y):
    w = R.Mn_a / 2
    rect(cell, L.Metal2, x0, y - w, x1, y + w)


def m3_track(cell, x0, x1, y):
    w = R.Mn_a / 2
    rect(cell, L.Metal3, x0, y - w, x1, y + w)


def pin(cell, net, x0, y0, x1, y1, layer="Metal1"):
    """Pin shape (layer.pin) and its text (layer.text) at the shape's centre."""
    rect(cell, getattr(L, f"{layer}_pin"), x0, y0, x1, y1)
    lay, dt = getattr(L, f"{layer}_text")
    cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=lay, texttype=dt))


def rails(cell, w):
    """VSS rail on y=0, VDD rail on y=H, both Metal1 rail_w wide, with pins."""
    h = T.rail_w / 2
    for net, y in (("VSS", 0.0), ("VDD", T.H)):
        rect(cell, L.Metal1, 0, y - h, w, y + h)
        pin(cell, net, 0, y - h, w, y + h)


def wells(cell, w):
    """NWell and pSD bands of the template across the cell and past its sides
    (as the kit's rows do: neighbours' bands merge).  The pSD band under the VSS
    rail ([-ptap_psd, +ptap_psd], the p-tap's) is drawn in every cell, tapped or
    not, as every kit cell has it: a kit cell's piece of that band (a lone
    sg13g2_fill_1's is 0.62 x 0.36, under pSD.k) always merges with ours."""
    rect(cell, L.NWell, -T.nw_ext, T.nw_bot, w + T.nw_ext, T.nw_top)
    rect(cell, L.pSD, -T.psd_ext, T.psd_bot, w + T.psd_ext, T.psd_top)
    rect(cell, L.pSD, -T.psd_ext, -T.ptap_psd, w + T.psd_ext, T.ptap_psd)


def boundary(cell, w):
    rect(cell, L.prBoundary_boundary, 0, 0, w, T.H)


def contact_row(cell, y, lo, hi):
    """As many Cont cuts as fit, centred, in [lo, hi] along x at height y."""
    a, p = R.Cnt_a, cnt_pitch()
    n = int((hi - lo - a) / p + 1e-6) + 1
    x = lo + ((hi - lo) - (a + (n - 1) * p)) / 2
    x = round(round(x / R.grid) * R.grid, 6)
    for i in range(n):
        rect(cell, L.Cont, x + i * p, y - a / 2, x + i * p + a, y + a / 2)


def tap_pair(cell, x0, x1):
    """A p-tap under the VSS rail and an n-tap under the VDD rail over the sites
    from x0 to x1 (site multiples).  One Cont centred in each site, so taps of
    two rows that meet on a shared rail line up whatever their offset."""
    site = T.site
    k0, k1 = round(x0 / site), round(x1 / site)
    if abs(k0 * site - x0) > 1e-6 or abs(k1 * site - x1) > 1e-6 or k1 <= k0:
        raise ValueError(f"tap from {x0} to {x1} is not on whole sites")
    for y in (0.0, T.H):
        rect(cell, L.Activ, x0, y - T.tap_h, x1, y + T.tap_h)
        for k in range(k0, k1):
            xc = k * site + site / 2
            rect(cell, L.Cont, xc - R.Cnt_a / 2, y - R.Cnt_a / 2, xc + R.Cnt_a / 2, y + R.Cnt_a / 2)
    rect(cell, L.pSD, x0 - T.psd_ext, -T.ptap_psd, x1 + T.psd_ext, T.ptap_psd)
