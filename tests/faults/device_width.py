"""Deliberate test bug: device_width.

The width of some transistors of a netlist scaled (the rest of each line unchanged): a
device drawn or netlisted at the wrong size.

- one-row frame: in an extracted netlist, LEV2_DOM's keepers 10x wider (every output
  slower by more than 20 %, or no longer switching), LEV3_DOM's c16 output inverter
  halved (c16 slower, the other outputs within 5 %), INV_X1's NMOS halved (its fall
  slower): the timing bench sees each (tests/test_timing_mc.py); LEV1_DOM_X4's precharge
  PMOS narrowed to (k - 1) / k (the next smaller PRE_FACTOR) in its extracted netlist: the
  precharge no longer restores in time (tests/test_precharge.py); one finger of a P0
  pull-down of LEV2_DOM_X4's hand CDL halved: the sizing-table check sees it
  (tests/test_sizing.py).
- two-row frame: one finger of an a0 pull-down of LEV1_CD_X4's hand CDL halved: the
  sizing-table check sees it (tests/test_sizing.py); the same in
  out/cdl/LEV1_CD_X4_frame.cdl: the kit LVS does not match (tests/test_faults.py); its
  precharge narrowed, as LEV1_DOM_X4's (tests/test_precharge.py).
- Liberty: XOR2_X1's extracted netlist with the devices that drive its output Y at half
  width (its transmission gates and the inverters behind them): the one-copy ngspice
  re-simulation of a committed cell_rise entry is more than 10 % off it
  (tests/test_rowcells.py).
- tree macro, row block, adder block: the first device on a1 of BK32_MIX's LVS reference,
  the first full adder's MNC1 in the row block's LVS reference, the first device on
  u_shapt.c12 in the compare block's LVS reference, halved: the kit LVS does not match
  (tests/test_faults.py).
"""
from __future__ import annotations

import re
from pathlib import Path

from . import ADDER, FRAME1, FRAME2, LIBERTY, MACRO, ROWBLOCK, FaultError, write

NAME = "device_width"
KINDS = {
    FRAME1: ["tests/test_timing_mc.py::test_keeper_10x_wider_is_seen",
             "tests/test_timing_mc.py::test_output_inverter_halved_is_seen",
             "tests/test_timing_mc.py::test_static_nmos_halved_is_seen",
             "tests/test_precharge.py::test_next_smaller_factor_is_too_slow",
             "tests/test_sizing.py::test_widths_check_has_teeth"],
    FRAME2: ["tests/test_precharge.py::test_next_smaller_factor_is_too_slow",
             "tests/test_sizing.py::test_widths_check_has_teeth",
             "tests/test_faults.py::test_lvs_catches_a_damaged_reference"],
    MACRO: ["tests/test_faults.py::test_lvs_catches_a_damaged_reference"],
    ROWBLOCK: ["tests/test_faults.py::test_lvs_catches_a_damaged_reference"],
    LIBERTY: ["tests/test_rowcells.py::test_liberty_arc_on_a_narrower_cell_is_caught"],
    ADDER: ["tests/test_faults.py::test_lvs_catches_a_damaged_reference"],
}
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


def scale_text(text: str, select, factor: float) -> tuple[str, int]:
    """(text, n): the width of every kit device for which ``select(model, d, g, s, b,
    pins)`` is true multiplied by ``factor`` (``pins`` = the current .subckt's pins)."""
    out, n, pins = [], 0, []
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            pins = tok[2:]
        if len(tok) >= 6 and tok[0][0] in "XxMm" and tok[5] in KIT_DEVICES \
                and select(tok[5], tok[1], tok[2], tok[3], tok[4], pins):
            def mul(m):
                return f"{m.group(1)}{float(m.group(2)) * factor:.4g}u"
            line, k = re.subn(r"(\bw=)([\d.]+)u", mul, line)
            n += k
        out.append(line)
    return "\n".join(out) + "\n", n


def scale_devices(src, dst, select, factor: float, what: str) -> int:
    """A damaged copy of netlist ``src`` at ``dst`` (with the marker ``what``): see
    scale_text; returns how many devices changed (none: FaultError)."""
    text, n = scale_text(Path(src).read_text(), select, factor)
    if n == 0:
        raise FaultError(f"{what}: no device of {src} selected")
    write(dst, text, NAME, f"{what} (x{factor:g}, {n} devices)")
    return n


def scale_first(text: str, factor: float, *, gate: str | None = None, device: str | None = None,
                model: str | None = None) -> str:
    """The first device line (gated by ``gate``, named ``device``, of ``model``; those
    given) with its width multiplied by ``factor``."""
    lines = text.splitlines()
    for k, ln in enumerate(lines):
        t = ln.split()
        if len(t) < 6 or t[0][0] not in "Mm" or t[5] not in KIT_DEVICES:
            continue
        if (gate is None or t[2] == gate) and (device is None or t[0] == device) \
                and (model is None or t[5] == model):
            new, n = re.subn(r"(\bw=)([0-9.]+)u", lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.2f}u",
                             ln, count=1)
            if n != 1 or new == ln:
                raise FaultError(f"{t[0]}: width not scaled")
            lines[k] = new
            return "\n".join(lines) + "\n"
    raise FaultError(f"no device (gate {gate}, name {device}, model {model}) in the netlist")


# selectors for scale_text / scale_devices
def is_keeper(m, d, g, s, b, pins) -> bool:
    """A domino keeper: a PMOS whose gate is one of the cell's outputs (pins)."""
    return m == "sg13_lv_pmos" and g in pins and g.upper() not in ("CLK", "VDD", "VSS")


def is_precharge(m, d, g, s, b, pins) -> bool:
    return "pmos" in m and g == "clk"


def is_nmos(m, d, g, s, b, pins) -> bool:
    return m == "sg13_lv_nmos"


def drives(out: str, text: str | None = None):
    """The devices that drive ``out``: a diffusion on it, the gate not (an inverter's).  With
    the netlist ``text``, also the devices that drive the far side of a pass device on ``out``
    (neither of its diffusions a rail: XOR2_X1's transmission gates, and the inverters that
    drive Y through them)."""
    sides = {out}
    for line in (text or "").splitlines():
        t = line.split()
        if len(t) >= 6 and t[0][0] in "XxMm" and t[5] in KIT_DEVICES and out in (t[1], t[3]):
            far = t[3] if t[1] == out else t[1]
            if far.upper() not in ("VDD", "VSS", "0") and t[2] != far:
                sides.add(far)

    def sel(m, d, g, s, b, pins):
        return any(n in sides and g != n for n in (d, s)) and g.upper() not in ("VDD", "VSS")
    return sel
