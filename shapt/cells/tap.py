"""TAP: n-tap under the VDD rail, p-tap under the VSS rail.  Leaf cells are tapless;
the template's tap policy puts one of these at least every T.tap_every um of row."""
import gdstk

from .. import prims
from ..rules import R, L
from ..stack import Built
from ..template import T


def build() -> Built:
    w = T.tap_w
    c = gdstk.Cell("TAP")
    # p-tap: Act_b/2 from the cell edge; n-tap: NW_e inside the NWell band's ends
    for y, inset in ((0.0, R.Act_b / 2), (T.H, R.NW_e)):
        x0, x1 = inset, w - inset
        prims.rect(c, L.Activ, x0, y - T.tap_h, x1, y + T.tap_h)
        prims.contact_row(c, y, x0 + R.Cnt_c, x1 - R.Cnt_c)
    prims.rect(c, L.pSD, 0, -T.ptap_psd, w, T.ptap_psd)
    prims.rails(c, w)
    prims.wells(c, w)
    prims.boundary(c, w)
    return Built("TAP", c, w, [])
