"""shapt/verify/magic.py canonical: Magic's netlists in one order, whatever order a run of
Magic wrote them in (two extractions of one frame differ in the order of their elements and
in which side of a transistor is its drain; ngspice's answer moves with the order)."""
from __future__ import annotations

import random

import pytest

from shapt.verify import VerifyError
from shapt.verify.magic import canonical

NET = """* NGSPICE file created from C_frame.ext - technology: ihp-sg13g2

.subckt C_frame a y VSS VDD
X0 y a VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.6u l=0.13u
X1 VDD a y VDD sg13_lv_pmos ad=0.3p pd=3u as=0.4p ps=4u w=0.9u l=0.13u
C0 y VSS 0.5f
C1 a y 0.1f
R0 y y.n0 12.5
.ends
"""


def _shuffled(text: str, seed: int) -> str:
    """The same netlist as another run of Magic may write it: its element lines in another
    order, each transistor's drain and source (and their areas and perimeters) swapped, each
    two-terminal element's nodes swapped, a device line continued."""
    rng = random.Random(seed)
    lines = text.splitlines()
    i, j = lines.index(".subckt C_frame a y VSS VDD") + 1, lines.index(".ends")
    body = []
    for ln in lines[i:j]:
        t = ln.split()
        if t[0].startswith("X"):
            p = dict(x.split("=") for x in t[6:])
            p["ad"], p["as"], p["pd"], p["ps"] = p["as"], p["ad"], p["ps"], p["pd"]
            ln = " ".join([t[0], t[3], t[2], t[1], t[4], t[5]] + [f"{k}={v}" for k, v in p.items()])
            ln = ln.replace(" w=", "\n+ w=")
        else:
            ln = " ".join([t[0], t[2], t[1]] + t[3:])
        body.append(ln)
    rng.shuffle(body)
    return "\n".join(lines[:i] + body + lines[j:]) + "\n"


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_two_orders_of_one_netlist_give_one_text(seed):
    once = canonical(NET)
    assert canonical(_shuffled(NET, seed)) == once
    assert canonical(once) == once
    # the drain and source stay the same circuit: X0's drain side keeps its area
    x0 = next(ln for ln in once.splitlines() if "sg13_lv_nmos" in ln).split()
    p = dict(x.split("=") for x in x0[6:])
    assert (x0[1], p["ad"]) in {("VSS", "0.2p"), ("y", "0.1p")}


def test_another_circuit_gives_another_text():
    assert canonical(NET.replace("w=0.6u", "w=0.61u")) != canonical(NET)
    assert canonical(NET.replace("C1 a y 0.1f", "C1 a VDD 0.1f")) != canonical(NET)


def test_a_device_parameter_without_a_value_is_an_error():
    with pytest.raises(VerifyError, match="without '='"):
        canonical(NET.replace("w=0.6u", "w"))
