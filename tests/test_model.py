"""shapt.model: the equations agree with each other and with integer addition (eqs. 1-4 in
Section 2 and eq. 5 in Section 3.2 of *Design of high-speed low-power parallel-prefix adder trees in nanometer technologies*)."""
import itertools
import random

import pytest

from faults import model_mutant
from shapt import model
from shapt.model import CELL_MODEL, lev1, lev1_cd, lev2, lev3

BITS4 = list(itertools.product((0, 1), repeat=4))


def to_int(bits):
    return sum(b << i for i, b in enumerate(bits))


def to_bits(x, n):
    return [(x >> i) & 1 for i in range(n)]


def test_lev1_cd_equals_lev1_on_all_256():
    n = 0
    for a in BITS4:
        for b in BITS4:
            r, c = lev1(a, b), lev1_cd(a, b)
            assert (c["GP"], c["GG"]) == (r["GP"], r["GG"]), (a, b)
            n += 1
    assert n == 256


def test_lev1_cd_intermediates():
    for a in BITS4:
        for b in BITS4:
            c = lev1_cd(a, b)
            p = [x | y for x, y in zip(a, b)]
            g = [x & y for x, y in zip(a, b)]
            assert c["nP10"] == 1 - (p[1] & p[0])
            assert c["nP32"] == 1 - (p[3] & p[2])
            assert c["nG10"] == 1 - (g[1] | (p[1] & g[0]))
            assert c["nG32"] == 1 - (g[3] | (p[3] & g[2]))
            assert c["GP"] == 1 - (c["nP32"] | c["nP10"])          # NOR2
            assert c["GG"] == 1 - (c["nG32"] & (c["nP32"] | c["nG10"]))  # OAI21


def test_lev1_is_4bit_carry_out():
    for a in BITS4:
        for b in BITS4:
            A, B = to_int(a), to_int(b)
            r = lev1(a, b)
            assert r["GG"] == (A + B) >> 4, (a, b)
            for cin in (0, 1):
                assert (r["GG"] | (r["GP"] & cin)) == (A + B + cin) >> 4, (a, b, cin)


def test_lev3_c16_equals_lev2_ggg_and_pp_equals_ggp():
    for P in BITS4:
        for G in BITS4:
            assert lev3(P, G)["c16"] == lev2(P, G)["GGG"]
            assert lev3(P, G)["PP"] == lev2(P, G)["GGP"]


def test_lev3_carries_of_16bit_add():
    rng = random.Random(1)
    pairs = [(rng.getrandbits(16), rng.getrandbits(16)) for _ in range(3000)]
    pairs += [(0xFFFF, 1), (0x0001, 0xFFFF), (0x7FFF, 1), (0xFFF0, 0x0010), (0, 0)]
    for A, B in pairs:
        a, b = to_bits(A, 16), to_bits(B, 16)
        groups = [lev1(a[4 * i:4 * i + 4], b[4 * i:4 * i + 4]) for i in range(4)]
        P = [g["GP"] for g in groups]
        G = [g["GG"] for g in groups]
        r = lev3(P, G)
        for x, name in ((8, "c8"), (12, "c12"), (16, "c16")):
            mask = (1 << x) - 1
            assert r[name] == ((A & mask) + (B & mask)) >> x, (hex(A), hex(B), name)
        assert r["PP"] == int(all((a[i] | b[i]) for i in range(16)))
        assert lev2(P, G)["GGG"] == (A + B) >> 16


def test_lev3_eq4_chaining_32bit():
    """The paper's eq. 4 (Section 2): the same LEV3 cell with G0 := c16, P0 := PP15 and nibbles 4..6 on
    inputs 1..3 gives c20, c24, c28 on its c8, c12, c16 outputs."""
    rng = random.Random(2)
    pairs = [(rng.getrandbits(32), rng.getrandbits(32)) for _ in range(2000)]
    pairs += [(0xFFFFFFFF, 1), (0x0FFFFFFF, 0x00000001), (0x00010000, 0x000F0000)]
    for A, B in pairs:
        a, b = to_bits(A, 32), to_bits(B, 32)
        grp = [lev1(a[4 * i:4 * i + 4], b[4 * i:4 * i + 4]) for i in range(8)]
        low = lev3([g["GP"] for g in grp[:4]], [g["GG"] for g in grp[:4]])
        hi = lev3([low["PP"]] + [g["GP"] for g in grp[4:7]],
                  [low["c16"]] + [g["GG"] for g in grp[4:7]])
        for x, name in ((20, "c8"), (24, "c12"), (28, "c16")):
            m = (1 << x) - 1
            assert hi[name] == ((A & m) + (B & m)) >> x, (hex(A), hex(B), name)


def test_gates():
    for A in (0, 1):
        assert model.inv(A)["Y"] == 1 - A
        assert model.clkbuf(A)["CK"] == A
        for B in (0, 1):
            assert model.dom_or2(A, B)["Z"] == A | B
            assert model.dom_and2(A, B)["Z"] == A & B


def test_rejects_non_bits():
    with pytest.raises(ValueError):
        lev1([0, 1, 2, 0], [0, 0, 0, 0])
    with pytest.raises(ValueError):
        lev2([0, 1, 1], [0, 0, 0, 0])


EXPECTED_PINS = {
    "INV_X1": ("A", "Y"), "INV_X2": ("A", "Y"), "INV_X4": ("A", "Y"), "CLKBUF": ("A", "CK"),
    "CLKBUF_X4": ("A", "CK"),
    "DOM_OR2": ("A B clk", "Z"), "DOM_AND2": ("A B clk", "Z"),
    "LEV1_DOM": ("a0 a1 a2 a3 b0 b1 b2 b3 clk", "GP GG"),
    "LEV1_CD": ("a0 a1 a2 a3 b0 b1 b2 b3 clk", "GP GG"),
    "LEV2_DOM": ("P0 P1 P2 P3 G0 G1 G2 G3 clk", "GGP GGG"),
    "LEV3_DOM": ("P0 P1 P2 P3 G0 G1 G2 G3 clk", "PP c8 c12 c16"),
    "LEV3_CD": ("P0 P1 P2 P3 G0 G1 G2 G3 clk", "PP c8 c12 c16"),
    # sized drives (shapt/sizing.py): the X1's pins
    "LEV1_DOM_X4": ("a0 a1 a2 a3 b0 b1 b2 b3 clk", "GP GG"),
    "LEV1_CD_X4": ("a0 a1 a2 a3 b0 b1 b2 b3 clk", "GP GG"),
    "LEV2_DOM_X4": ("P0 P1 P2 P3 G0 G1 G2 G3 clk", "GGP GGG"),
    "LEV3_DOM_X4": ("P0 P1 P2 P3 G0 G1 G2 G3 clk", "PP c8 c12 c16"),
    "LEV3_CD_X4": ("P0 P1 P2 P3 G0 G1 G2 G3 clk", "PP c8 c12 c16"),
    # static row cells (tests/test_rowcells.py checks their functions)
    "XOR2_X1": ("A B", "Y"), "XOR2_X2": ("A B", "Y"), "FA_X1": ("A B CI", "S CO"),
    "FA_X2": ("A B CI", "S CO"), "CSEL4": ("p0 p1 p2 p3 g0 g1 g2 cin", "s0 s1 s2 s3"),
    # data buffers (the specification §2.6): Y = A, not clock cells
    "BUF_X1": ("A", "Y"), "BUF_X2": ("A", "Y"), "BUF_X4": ("A", "Y"), "BUF_X8": ("A", "Y"),
}


def test_cell_table_pins():
    assert set(CELL_MODEL) == set(EXPECTED_PINS)
    for cell, (ins, outs) in EXPECTED_PINS.items():
        _fn, mi, mo = CELL_MODEL[cell]
        assert mi == ins.split() and mo == outs.split(), cell
        assert model.is_clocked(cell) == ("clk" in ins)


@pytest.mark.parametrize("cell", sorted(CELL_MODEL))
def test_cell_table_functions(cell):
    """Each CELL_MODEL entry computes its equation, input i = pin order."""
    fn, ins, outs = CELL_MODEL[cell]
    data = model.data_inputs(cell)
    for k in range(1 << len(data)):
        v = {p: (k >> i) & 1 for i, p in enumerate(data)}
        r = model.evaluate(cell, v)
        assert set(r) == set(outs)
        if cell.startswith("LEV1"):
            exp = lev1([v[f"a{i}"] for i in range(4)], [v[f"b{i}"] for i in range(4)])
        elif cell.startswith("LEV2_DOM"):
            exp = lev2([v[f"P{i}"] for i in range(4)], [v[f"G{i}"] for i in range(4)])
        elif cell.startswith("LEV3"):
            exp = lev3([v[f"P{i}"] for i in range(4)], [v[f"G{i}"] for i in range(4)])
        elif cell.startswith("INV"):
            exp = {"Y": 1 - v["A"]}
        elif cell.startswith("CLKBUF"):
            exp = {"CK": v["A"]}
        elif cell == "DOM_OR2":
            exp = {"Z": v["A"] | v["B"]}
        elif cell in model.ROW_MODEL:
            exp = model.ROW_MODEL[cell][0](**v)
        else:
            exp = {"Z": v["A"] & v["B"]}
        assert r == {o: exp[o] for o in outs}, (cell, v)
        if model.is_clocked(cell):
            assert fn(**v, clk=1) == r


# ------------------------------------------------------------------ damaged copies
# Each mutant copy of shapt/model.py (the planted fault tests/faults/model_mutant.py) must
# make this file fail.
@pytest.mark.parametrize("name", sorted(model_mutant.MUTANTS))
def test_damaged_model_is_caught(name):
    import re
    import subprocess
    import sys
    from pathlib import Path

    root = Path(__file__).resolve().parents[1]
    old, _new = model_mutant.MUTANTS[name]
    assert (root / "shapt" / "model.py").read_text().count(old) == 1, \
        f"mutant {name}: pattern not found once in shapt/model.py"
    d = model_mutant.write_mutant(name, root / "out" / "mutants" / "model" / name, root)
    # the mutant run leaves this test out (it would recurse) on its command line
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider",
                        "tests/test_model.py", "--deselect", "tests/test_model.py::test_damaged_model_is_caught"],
                       cwd=d, capture_output=True, text=True, timeout=120)
    assert r.returncode == 1, f"mutant {name} of shapt/model.py passed tests/test_model.py:\n{r.stdout[-2000:]}"
    assert re.search(r"\b\d+ deselected\b", r.stdout), f"mutant run did not leave this test out:\n{r.stdout[-2000:]}"
