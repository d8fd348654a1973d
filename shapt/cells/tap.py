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
    prims.tap_pair(c, 0.0, w)
    prims.rails(c, w)
    prims.wells(c, w)
    prims.boundary(c, w)
    return Built("TAP", c, w, [])
