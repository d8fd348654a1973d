"""Deliberate test bug: lef_pin.

A pin shape of a LEF view moved off the layout's shape or cut short (in memory: the
damaged LEF text is handed to the check, not written to disk).

- LEF: in views/lef/shapt_row.lef, XOR2_X1's pin A moved 1 um in x: the pins-on-layout
  check names it and the regeneration diff sees it; every Metal1 rectangle of FA_X1's CI
  cut to one grid step below the Via1 pad's length (and, as the clean case, to exactly
  it): the Via1-room check names it (tests/test_rowcells.py); in views/lef/BK32_MIX.lef the
  left edge of pin c8's first rectangle moved 0.48 um right: the check against
  out/gds/BK32_MIX.gds names it (tests/test_macro.py); in the adder block's LEF of the
  macro, the left edge of the VDD TopMetal1 pad moved 2 um left: the power-pad check names
  it (tests/test_compare.py).
"""
from __future__ import annotations

import re

from . import LEF, FaultError, changed

NAME = "lef_pin"
KINDS = {
    LEF: ["tests/test_rowcells.py::test_lef_pin_moved_off_its_shape_is_caught",
          "tests/test_rowcells.py::test_lef_short_pin_is_caught",
          "tests/test_macro.py::test_lef_pin_moved_off_its_shape_is_caught",
          "tests/test_compare.py::test_block_lef_power_pads_on_the_layout"],
}
RECT = re.compile(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;")


def set_pin_rects(text: str, cell: str, pin: str, fn) -> str:
    """Every RECT of PIN ``pin`` of MACRO ``cell`` replaced by ``fn(x0, y0, x1, y1)``."""
    a = text.index(f"MACRO {cell}")
    b = text.index(f"PIN {pin}", a)
    e = text.index(f"END {pin}", b)
    return text[:b] + RECT.sub(lambda m: fn(*(float(v) for v in m.groups())), text[b:e]) + text[e:]


def pin_cut(text: str, cell: str, pin: str, length: float) -> str:
    """Every rectangle of the pin cut to ``length`` along its long side."""
    def cut(x0, y0, x1, y1):
        if x1 - x0 >= y1 - y0:
            return f"RECT {x0:g} {y0:g} {min(x1, x0 + length):g} {y1:g} ;"
        return f"RECT {x0:g} {y0:g} {x1:g} {min(y1, y0 + length):g} ;"
    return set_pin_rects(text, cell, pin, cut)


def first_rect_moved(text: str, cell: str, pin: str, dx: float) -> str:
    """The first RECT of MACRO ``cell``'s PIN ``pin`` moved by ``dx`` in x."""
    a = text.index(f"MACRO {cell}")
    b = text.index(f"PIN {pin}", a)
    m = RECT.search(text, b)
    x0, y0, x1, y1 = (float(v) for v in m.groups())
    moved = f"RECT {x0 + dx:g} {y0:g} {x1 + dx:g} {y1:g} ;"
    return changed(text[:m.start()] + moved + text[m.end():], text, f"{cell}.{pin} moved")


def block_pin_x0_moved(text: str, pin: str, dx: float, layer: str | None = None) -> str:
    """A macro LEF's first RECT of PIN ``pin`` (on ``layer`` if given) with its x0 moved by
    ``dx`` (formatted to 3 decimals)."""
    lay = rf"\s*LAYER {re.escape(layer)} ;\n" if layer else ""
    m = re.search(rf"(PIN {re.escape(pin)}\n(?:.*\n)*?{lay}\s*RECT )([-\d.]+)", text)
    if not m:
        raise FaultError(f"no RECT of pin {pin}" + (f" on {layer}" if layer else ""))
    return changed(text[:m.start(2)] + f"{float(m.group(2)) + dx:.3f}" + text[m.end(2):], text,
                   f"{pin} x0 moved")
