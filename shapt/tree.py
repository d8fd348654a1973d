"""One description of a radix-4 Brent-Kung carry tree, and the views made from it.

The paper's Fig. 1b for 32 bits (*Design of high-speed low-power parallel-prefix adder trees
in nanometer technologies*, Section 2; groups of four bits, g = 0..7; eqs. 1-4 in its
Section 2, eq. 5 in its Section 3.2):
  LEV1_g       a[4g..4g+3], b[4g..4g+3] -> GP_g, GG_g           (eq. 1 / eq. 5); c4 = GG_0
  LEV3_lo      P = GP_0..3, G = GG_0..3 -> PP15, c8, c12, c16   (eq. 3)
  LEV3_hi      P = PP15, GP_4..6; G = c16, GG_4..6 -> PP27, c20, c24, c28   (eq. 4)
  LEV2_hi      P = GP_4..7, G = GG_4..7 -> GP16, GG16 (group P/G of bits 16..31;
               c32 = GG16 + GP16 c16 for the stage after the tree)

Variants pick the leaf of each level: BK32_DOM all domino; BK32_MIX the paper's
New_CD LEV1 + domino LEV2 + domino-compound LEV3 (its Section 4, Table III).
The same description gives the schematic netlist (from the hand CDLs), the Verilog model and the layout.

    python3 -m shapt.tree [--out out]      writes out/cdl/BK32_*.cdl and views/verilog/BK32_*.v
"""
from __future__ import annotations

import argparse
import functools
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import tile

ROOT = Path(__file__).resolve().parents[1]

DOM = {"LEV1": "LEV1_DOM", "LEV2": "LEV2_DOM", "LEV3": "LEV3_DOM"}
MIX = {"LEV1": "LEV1_CD", "LEV2": "LEV2_DOM", "LEV3": "LEV3_CD"}
VARIANTS = {"BK32_DOM": (32, DOM), "BK32_MIX": (32, MIX)}
WIDE = {"BK64_DOM": (64, DOM), "BK64_MIX": (64, MIX)}     # next release (the specification, §3)
HC = {"HC32_DOM": (32, DOM), "HC32_MIX": (32, MIX)}       # next release: Han-Carlson (the specification, §3)
NEXT = {**WIDE, **HC}         # every tree beyond the two 32-bit Brent-Kung ones
CARRIES = [4 * k for k in range(1, 8)]      # c4 .. c28 of the 32-bit trees


def carries(t: "Tree") -> list[str]:
    """The tree's carry outputs, c4 up to the carry out c<width> where it has one."""
    return [o for o in t.outputs if o.startswith("c") and int(o[1:]) <= t.width]


@dataclass
class Tree:
    name: str
    width: int
    inputs: list[str]
    outputs: list[str]
    insts: list[tuple[str, str, dict[str, str]]] = field(default_factory=list)  # (name, cell, pin->net)
    # floorplan: per band (0: the LEV1 leaves, 1: the upper leaves), its clock buffers and
    # leaves by instance name; the tiler (shapt/macro.py) places them on the bit pitch
    bands: list[list[str]] = field(default_factory=list)


def describe(name: str) -> Tree:
    known = {**VARIANTS, **NEXT}
    if name not in known:
        raise ValueError(f"no tree named '{name}' (known: {', '.join(known)})")
    n, leaf = known[name]
    if n == 64:
        return _bk64(name, leaf)
    if name in HC:
        return _hc32(name, leaf)
    t = Tree(name, n, [f"a{i}" for i in range(n)] + [f"b{i}" for i in range(n)] + ["clk"],
             [f"c{k}" for k in CARRIES] + ["GP16", "GG16"])
    _lev1_row(t, leaf)
    gg = _gg
    lo = {f"P{j}": f"GP_{j}" for j in range(4)}
    lo.update({f"G{j}": gg(j) for j in range(4)})
    lo.update(clk="clk", PP="PP15", c8="c8", c12="c12", c16="c16")
    t.insts.append(("L3_lo", leaf["LEV3"], lo))
    hi = {"P0": "PP15", "G0": "c16"}
    hi.update({f"P{j}": f"GP_{3 + j}" for j in range(1, 4)})
    hi.update({f"G{j}": f"GG_{3 + j}" for j in range(1, 4)})
    hi.update(clk="clk", PP="PP27", c8="c20", c12="c24", c16="c28")
    t.insts.append(("L3_hi", leaf["LEV3"], hi))
    l2 = {f"P{j}": f"GP_{4 + j}" for j in range(4)}
    l2.update({f"G{j}": f"GG_{4 + j}" for j in range(4)})
    l2.update(clk="clk", GGP="GP16", GGG="GG16")
    t.insts.append(("L2_hi", leaf["LEV2"], l2))
    clock_bands(t)
    return t


def _gg(g: int) -> str:
    """Group g's generate net; group 0's is the carry c4."""
    return "c4" if g == 0 else f"GG_{g}"


def _lev1_row(t: Tree, leaf: dict):
    """One LEV1 per 4-bit group: a, b -> GP_g, GG_g (c4 for group 0)."""
    for g in range(t.width // 4):
        pins = {f"a{j}": f"a{4 * g + j}" for j in range(4)}
        pins.update({f"b{j}": f"b{4 * g + j}" for j in range(4)})
        pins.update(clk="clk", GP=f"GP_{g}", GG=_gg(g))
        t.insts.append((f"L1_{g}", leaf["LEV1"], pins))


def _lev3(t, inst, cell, P, G, PP, c):
    pins = {f"P{j}": P[j] for j in range(4)}
    pins.update({f"G{j}": G[j] for j in range(4)})
    pins.update(clk="clk", PP=PP, c8=c[0], c12=c[1], c16=c[2])
    t.insts.append((inst, cell, pins))


def _bk64(name: str, leaf: dict) -> Tree:
    """64 bits from the same leaves: 16 LEV1; block 0 (bits 0..15) by LEV3 (the paper's eq. 3, Section 2);
    blocks 1..3 by LEV2 (their 16-bit group P/G); one LEV3 over the blocks gives
    c32, c48, c64 (G0 = c16, P0 = PP15); one LEV3 per upper block gives its inner
    carries from c16k (the paper's eq. 4, Section 2)."""
    n = 64
    t = Tree(name, n, [f"a{i}" for i in range(n)] + [f"b{i}" for i in range(n)] + ["clk"],
             [f"c{k}" for k in range(4, n + 1, 4)])
    gg = _gg
    _lev1_row(t, leaf)
    _lev3(t, "L3_b0", leaf["LEV3"], [f"GP_{j}" for j in range(4)], [gg(j) for j in range(4)],
          "PP15", ["c8", "c12", "c16"])
    for k in (1, 2, 3):
        pins = {f"P{j}": f"GP_{4 * k + j}" for j in range(4)}
        pins.update({f"G{j}": f"GG_{4 * k + j}" for j in range(4)})
        pins.update(clk="clk", GGP=f"BP{k}", GGG=f"BG{k}")
        t.insts.append((f"L2_b{k}", leaf["LEV2"], pins))
    _lev3(t, "L3_top", leaf["LEV3"], ["PP15", "BP1", "BP2", "BP3"], ["c16", "BG1", "BG2", "BG3"],
          "PP63", ["c32", "c48", "c64"])
    for k in (1, 2, 3):
        _lev3(t, f"L3_b{k}", leaf["LEV3"], ["PP15" if k == 1 else f"BP{k - 1}"] +
              [f"GP_{4 * k + j}" for j in range(3)], [f"c{16 * k}"] + [f"GG_{4 * k + j}" for j in range(3)],
              f"PPb{k}", [f"c{16 * k + 4}", f"c{16 * k + 8}", f"c{16 * k + 12}"])
    clock_bands(t)
    return t


def _hc32(name: str, leaf: dict) -> Tree:
    """Radix-4 Han-Carlson, 32 bits (the paper's Fig. 1a, Section 2), from the same three leaves.

    Over the eight 4-bit groups, Han-Carlson takes the odd group positions (c8, c16,
    c24, c32) through a Kogge-Stone step on overlapping windows and the even ones
    (c12, c20, c28) one level later:
      L3_lo   groups 0..3                         -> c8, c12, c16 (the paper's eq. 3), PP15
      L2_mid  groups 2..5 (overlaps L3_lo: the    -> GP_25, GG_25  (group P/G of bits 8..23)
              Kogge-Stone window, no BK node has it)
      L3_hc   G0 = c8, then (GP_25, GG_25), group 6, group 7
                                                  -> c24 = GG_25 + GP_25 c8, c28, c32;
                                                     PP = PP15 GP_25 GP_6 GP_7 = P of bits 0..31
      L3_fix  G0 = c16, groups 4, 5, 6            -> c20 = GG_4 + GP_4 c16 (the even fix-up)
    No leaf is added: the fix-up is LEV3's first output; L3_fix's other two outputs
    repeat c24 / c28 and are left open (a 2-input grey leaf would save them).
    Every carry is three leaf levels deep, as in Brent-Kung, but c24..c32 start from
    c8 instead of c16."""
    n = 32
    t = Tree(name, n, [f"a{i}" for i in range(n)] + [f"b{i}" for i in range(n)] + ["clk"],
             [f"c{k}" for k in range(4, n + 1, 4)])
    gg = _gg
    _lev1_row(t, leaf)
    _lev3(t, "L3_lo", leaf["LEV3"], [f"GP_{j}" for j in range(4)], [gg(j) for j in range(4)],
          "PP15", ["c8", "c12", "c16"])
    pins = {f"P{j}": f"GP_{2 + j}" for j in range(4)}
    pins.update({f"G{j}": f"GG_{2 + j}" for j in range(4)})
    pins.update(clk="clk", GGP="GP_25", GGG="GG_25")
    t.insts.append(("L2_mid", leaf["LEV2"], pins))
    _lev3(t, "L3_hc", leaf["LEV3"], ["PP15", "GP_25", "GP_6", "GP_7"], ["c8", "GG_25", "GG_6", "GG_7"],
          "PP31", ["c24", "c28", "c32"])
    _lev3(t, "L3_fix", leaf["LEV3"], ["PP15", "GP_4", "GP_5", "GP_6"], ["c16", "GG_4", "GG_5", "GG_6"],
          "PP_fix", ["c20", "c24_fix", "c28_fix"])
    clock_bands(t)
    return t


# the clock buffer of a band's spine and what sizes it (the specification §2.5, §3.2)
CLOCK_BUFFER = "CLKBUF_X4"
CELLS_TIMING = ROOT / "reports" / "cells_timing.md"    # each leaf's C_clk (tt, 0.8 fF rows)
CLKBUF_JSON = ROOT / "reports" / "clkbuf.json"        # track C per um; CLKBUF_X4's load at 2 FO4


class ClockError(ValueError):
    """A clock load that cannot be read from the committed reports."""


@functools.lru_cache(maxsize=None)
def clock_c_ff() -> dict[str, float]:
    """{cell: C_clk [fF] at tt} from the committed cell timing report's energy table."""
    if not CELLS_TIMING.is_file():
        raise ClockError(f"{CELLS_TIMING} missing: the clock buffers are sized from its C_clk")
    out, head = {}, None
    for ln in CELLS_TIMING.read_text().splitlines():
        cols = [c.strip() for c in ln.strip().strip("|").split("|")]
        if "C_clk [fF]" in cols:
            head = cols
            continue
        if head and len(cols) == len(head) and cols[1] == "tt" and cols[2] == "0.8 fF":
            out[cols[0]] = float(cols[head.index("C_clk [fF]")])
        elif head and not ln.startswith("|"):
            head = None
    if not out:
        raise ClockError(f"{CELLS_TIMING}: no C_clk table (cell | tt | 0.8 fF rows)")
    return out


@functools.lru_cache(maxsize=None)
def clock_rating() -> tuple[float, float]:
    """(track C per um [fF], CLKBUF_X4's load at 2 FO4 [fF], the lower of tt and ss)."""
    import json
    if not CLKBUF_JSON.is_file():
        raise ClockError(f"{CLKBUF_JSON} missing: the clock buffers are sized from it")
    d = json.loads(CLKBUF_JSON.read_text())
    try:
        return float(d["track"]["c_per_um_ff"]), min(float(v["load_ff"]) for v in d["load_at_goal"].values())
    except (KeyError, TypeError, ValueError) as e:
        raise ClockError(f"{CLKBUF_JSON}: no track C or load at 2 FO4 ({e})") from None


def band_load_ff(cells_: list[str], core_um: float) -> float:
    """A band's clock load: its leaves' C_clk (each holds its own piece of the spine) and the
    spine over one row of the core (the gaps between the leaves, filled with TAPs: at most
    the core's width)."""
    cc = clock_c_ff()
    missing = sorted({c for c in cells_ if c not in cc})
    if missing:
        raise ClockError(f"{CELLS_TIMING}: no C_clk for {', '.join(missing)}")
    c_um, _rated = clock_rating()
    return sum(cc[c] for c in cells_) + c_um * core_um


def buffers_for(load_ff: float) -> int:
    """CLKBUF_X4s a spine of that load needs: each drives at most its load at 2 FO4."""
    return max(1, math.ceil(load_ff / clock_rating()[1] - 1e-9))


def core_um(t: Tree) -> float:
    """The width of the tree's core: one bit pitch per bit."""
    from .template import T
    return t.width * T.bit_pitch


def clock_bands(t: Tree, buffer: str = CLOCK_BUFFER):
    """Floorplan and clock: band 0 the LEV1 leaves, band 1 the upper ones.  Each band's
    leaves take their clk from its Metal2 clock spine (net ck<b>), driven by as many
    buffers (CLOCK_BUFFER) in parallel as the band's load needs (buffers_for), their inputs
    on clk."""
    bands = [[i for i, _, _ in t.insts if i.startswith("L1_")],
             [i for i, _, _ in t.insts if not i.startswith("L1_")]]
    cell = {i: c for i, c, _ in t.insts}
    insts, t.bands = [], []
    for b, names in enumerate(bands):
        n = buffers_for(band_load_ff([cell[i] for i in names], core_um(t)))
        bufs = [f"CB{b}_{k}" for k in range(n)]
        insts += [(i, buffer, {"A": "clk", "CK": f"ck{b}"}) for i in bufs]
        t.bands.append(bufs + names)
    where = {i: b for b, names in enumerate(bands) for i in names}
    insts += [(i, c, {**p, "clk": f"ck{where[i]}"}) for i, c, p in t.insts]
    t.insts = insts


def resized(t: Tree, choice: dict[str, str], buffer: str = CLOCK_BUFFER) -> Tree:
    """The tree with each leaf instance of choice in that cell (a drive), its clock buffers
    sized again for the bands' new load (clock_bands), each of them ``buffer``."""
    leaves = [(i, choice.get(i, c), {**p, "clk": "clk"}) for i, c, p in t.insts if not i.startswith("CB")]
    out = Tree(t.name, t.width, list(t.inputs), list(t.outputs), leaves)
    clock_bands(out, buffer)
    return out


def _ports(t: Tree) -> list[str]:
    return t.inputs + t.outputs + ["VDD", "VSS"]


def schematic(t: Tree) -> str:
    """Hierarchical CDL: the leaves' hand netlists and the tree's instances."""
    used = sorted({c for _, c, _ in t.insts})
    out = [f"* {t.name}: radix-4 Brent-Kung carry tree, from shapt/tree.py and the hand leaf CDLs"]
    out += [tile.cdl_text(c) for c in used]
    out.append(f".SUBCKT {t.name} {' '.join(_ports(t))}")
    for inst, cell, pins in t.insts:
        order = tile.subckt_pins(tile.cdl_text(cell), cell)
        nodes = [p if p in ("VDD", "VSS") else pins[p] for p in order]
        out.append(f"X{inst} {' '.join(nodes)} {cell}")
    out.append(".ENDS")
    return "\n".join(out) + "\n"


def verilog(t: Tree) -> str:
    """Structural Verilog over the leaf models of views/verilog/shapt_cells.v."""
    wires = sorted({net for _, _, pins in t.insts for net in pins.values()} - set(_ports(t)))
    lines = ["`timescale 1ns/1ps",
             f"// {t.name}: radix-4 Brent-Kung carry tree (generated by shapt/tree.py from its description)",
             f"// Leaves: views/verilog/shapt_cells.v.  clk low: precharge, every carry 0;",
             f"// clk high: evaluate, c4k = carry into bit 4k of a + b.",
             f"module {t.name} ("]
    decl = [f"  input {p}" for p in t.inputs] + [f"  output {p}" for p in t.outputs] + \
           ["  inout VDD", "  inout VSS"]
    lines.append(",\n".join(decl))
    lines.append(");")
    for w in wires:
        lines.append(f"  wire {w};")
    for inst, cell, pins in t.insts:
        order = tile.subckt_pins(tile.cdl_text(cell), cell)
        conns = ", ".join(f".{p}({p if p in ('VDD', 'VSS') else pins[p]})" for p in order)
        lines.append(f"  {cell} {inst} ({conns});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def evaluate(t: Tree, a: int, b: int) -> dict[str, int]:
    """The tree through shapt.model, instance by instance (evaluate phase)."""
    from . import model
    nets = {f"a{i}": (a >> i) & 1 for i in range(t.width)}
    nets.update({f"b{i}": (b >> i) & 1 for i in range(t.width)})
    nets["clk"] = 1
    pending = list(t.insts)
    while pending:
        for k, (inst, cell, pins) in enumerate(pending):
            fn, ins, outs = model.CELL_MODEL[cell]
            if all(pins[p] in nets for p in ins):
                res = model.evaluate(cell, {p: nets[pins[p]] for p in ins})
                for o in outs:
                    nets[pins[o]] = res[o]
                del pending[k]
                break
        else:
            raise ValueError(f"{t.name}: instances with unresolved inputs: {[i for i, _, _ in pending]}")
    return {o: nets[o] for o in t.outputs}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default="out")
    ap.add_argument("--views", default="views/verilog")
    a = ap.parse_args(argv)
    Path(a.views).mkdir(parents=True, exist_ok=True)
    for name in [*VARIANTS, *NEXT]:
        t = describe(name)
        cdl = Path(a.out) / "cdl" / f"{name}.cdl"
        cdl.parent.mkdir(parents=True, exist_ok=True)
        text = schematic(t)
        # `make gds` (shapt.macro) writes the same schematic here, and steps beside `make trees`
        # read it: rewritten only when it differs, and whole (a temporary file renamed over it)
        same = cdl.is_file() and cdl.read_text() == text
        if not same:
            tmp = cdl.with_name(cdl.name + ".tmp")
            tmp.write_text(text)
            tmp.replace(cdl)
        Path(a.views, f"{name}.v").write_text(verilog(t))
        print(f"{'kept' if same else 'wrote'} {cdl} and wrote {a.views}/{name}.v")
    return 0


if __name__ == "__main__":
    sys.exit(main())


def verilog_check(name: str, vecs: list[tuple[int, int]], views: Path = Path("views/verilog"),
                  work: Path = Path("out/verilog/trees")) -> list[str]:
    """Run the tree's Verilog model in Icarus on vecs; return mismatches against the
    reference adder (precharge: all outputs 0; evaluate: the carries of a + b)."""
    import subprocess
    from . import refadd
    t = describe(name)
    n = t.width
    work.mkdir(parents=True, exist_ok=True)
    tb = [f"`timescale 1ns/1ps", "module tb;", f"  reg [{n - 1}:0] A, B; reg clk;",
          f"  wire {', '.join(t.outputs)};", "  wire VDD, VSS;"]
    conns = [f".a{i}(A[{i}])" for i in range(n)] + [f".b{i}(B[{i}])" for i in range(n)]
    conns += [".clk(clk)"] + [f".{o}({o})" for o in t.outputs] + [".VDD(VDD)", ".VSS(VSS)"]
    tb.append(f"  {name} dut ({', '.join(conns)});")
    tb.append("  initial begin")
    for a, b in vecs:
        tb.append(f"    clk = 0; A = {n}'h{a:0{n // 4}x}; B = {n}'h{b:0{n // 4}x}; #1 "
                  f"$display(\"P %h %h {' '.join(['%b'] * len(t.outputs))}\", A, B, {', '.join(t.outputs)});")
        tb.append(f"    clk = 1; #1 $display(\"E %h %h {' '.join(['%b'] * len(t.outputs))}\", A, B, "
                  f"{', '.join(t.outputs)});")
    tb += ["    $finish;", "  end", "endmodule", ""]
    (work / f"{name}_tb.v").write_text("\n".join(tb))
    exe = work / f"{name}.vvp"
    subprocess.run(["iverilog", "-Wall", "-o", str(exe), str(work / f"{name}_tb.v"),
                    str(views / "shapt_cells.v"), str(views / f"{name}.v")], check=True,
                   capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(exe)], check=True, capture_output=True, text=True).stdout
    bad = []
    n_lines = 0
    for line in out.splitlines():
        f = line.split()
        if not f or f[0] not in ("P", "E"):
            continue
        n_lines += 1
        a, b = int(f[1], 16), int(f[2], 16)
        got = dict(zip(t.outputs, (int(x) for x in f[3:])))
        want = refadd.reference(a, b, t.outputs, n) if f[0] == "E" else {o: 0 for o in t.outputs}
        if got != want:
            bad.append(f"{f[0]} a={a:#010x} b={b:#010x}: got {got}, expected {want}")
    if n_lines != 2 * len(vecs):
        bad.append(f"simulation printed {n_lines} lines for {len(vecs)} vectors")
    return bad
