"""The FO4 yardstick (shapt/sim/fo4.py) against a bench of its own.

The independent bench is written here: the kit CDL's sg13g2_inv_1 read by a regex
(not bench.load_cdl), a PULSE input (not PWL), an inverter chain with its own node
names, and ngspice's own `.meas` (not the module's crossing code).  The module's FO4
must agree with it within TOL at tt; the same comparison fails on a damaged chain
(fan-out 3, or the input stage measured instead of the middle one).  Also: ss > tt > ff
and FO4x (the Magic-extracted kit cell) > FO4 at every corner."""
from __future__ import annotations

import re

import pytest

from shapt.sim import bench, fo4

TOL = 0.02                # relative
STAGES = 5
VDD_TT = bench.corner("tt").vdd


def close(a: float, b: float, tol: float = TOL) -> bool:
    return abs(a - b) <= tol * max(abs(a), abs(b))


def _kit_inverter() -> str:
    """.subckt of sg13g2_inv_1 from the kit CDL, M lines as kit-model subcircuit calls."""
    text = fo4.kit_cdl().read_text()
    m = re.search(r"^\.SUBCKT sg13g2_inv_1 .*?^\.ENDS", text, re.M | re.S)
    assert m, "sg13g2_inv_1 not in the kit CDL"
    body = [ln for ln in m.group(0).splitlines() if ln.strip() and not ln.startswith("*")]
    return "\n".join("X" + ln if ln[:1] in "Mm" else ln for ln in body)


def independent_fo4(tmp, fanout: int = 4, stage: int = 3, corner: str = "tt") -> float:
    """Mean of rise and fall delay (ps) of ``stage`` in a STAGES chain, each node loaded
    by ``fanout`` inverters, measured by ngspice .meas."""
    cor = bench.corner(corner)
    v = cor.vdd
    L = ["* independent FO4 bench", f".lib cornerMOSlv.lib {cor.lib}", f".temp {cor.temp:g}",
         ".option method=gear", _kit_inverter(), f"VDD p 0 {v:g}",
         f"VIN n0 0 PULSE(0 {v:g} 300p 40p 40p 1.2n 3n)"]
    for k in range(1, STAGES + 1):
        L.append(f"XI{k} n{k} n{k - 1} p 0 sg13g2_inv_1")          # Y A VDD VSS
        extra = fanout - 1 if k < STAGES else fanout
        L += [f"XL{k}x{j} o{k}x{j} n{k} p 0 sg13g2_inv_1" for j in range(extra)]
    a, b = f"n{stage - 1}", f"n{stage}"
    first_in = "RISE" if (stage - 1) % 2 == 0 else "FALL"
    first_out = "FALL" if first_in == "RISE" else "RISE"
    L += [".tran 0.1p 3n 0 2p",
          f".meas tran d1 TRIG v({a}) VAL={v / 2:g} {first_in}=1 TARG v({b}) VAL={v / 2:g} {first_out}=1",
          f".meas tran d2 TRIG v({a}) VAL={v / 2:g} {first_out}=1 TARG v({b}) VAL={v / 2:g} {first_in}=1",
          ".end"]
    log = bench.run_ngspice("\n".join(L) + "\n", tmp, "ind.sp")
    d = {k: float(x) for k, x in re.findall(r"^\s*(d[12])\s*=\s*([-+\d.eE]+)", log, re.M)}
    assert set(d) == {"d1", "d2"}, log[-2000:]
    return (d["d1"] + d["d2"]) / 2 * 1e12


@pytest.fixture(scope="module")
def tab():
    return fo4.table()


def test_shape(tab):
    assert set(tab) == {"tt", "ss", "ff", "source"}
    for c in ("tt", "ss", "ff"):
        assert set(tab[c]) == set(fo4.KEYS)
        assert tab[c]["fo4_ps"] == pytest.approx((tab[c]["rise_ps"] + tab[c]["fall_ps"]) / 2, abs=0.01)
        assert tab[c]["fo4x_ps"] == pytest.approx((tab[c]["rise_x_ps"] + tab[c]["fall_x_ps"]) / 2, abs=0.01)
    assert "fo4.py" in fo4.line(tab=tab) and f"{tab['tt']['fo4_ps']:.1f} ps at tt" in fo4.line(tab=tab)


def test_corners_order(tab):
    for key in ("fo4_ps", "fo4x_ps"):
        assert tab["ss"][key] > tab["tt"][key] > tab["ff"][key], key


def test_extracted_slower(tab):
    for c in ("tt", "ss", "ff"):
        assert tab[c]["fo4x_ps"] > tab[c]["fo4_ps"], c


def test_agrees_with_independent_bench(tab, tmp_path):
    ref = independent_fo4(tmp_path)
    assert close(tab["tt"]["fo4_ps"], ref), (tab["tt"]["fo4_ps"], ref)


@pytest.mark.parametrize("damage", [{"fanout": 3}, {"stage": 1}])
def test_damaged_chain_is_out_of_band(tab, tmp_path, damage):
    bad = independent_fo4(tmp_path, **damage)
    assert not close(tab["tt"]["fo4_ps"], bad), (damage, tab["tt"]["fo4_ps"], bad)


def test_band_edges():
    assert close(100.0, 101.9) and close(101.9, 100.0)
    assert not close(100.0, 102.2) and not close(102.2, 100.0)
