"""Sizing of the tree leaves by logical effort: device widths from the load on each output.

The sizing table, as the rule table (shapt/rules.py) is for geometry.  One stage effort
``S.h`` (electrical effort of a gate input: C driven / C of that input) and the gate
capacitance per um ``S.cg_ff_um`` give every width of a drive:

* X1 (cell name LEAF): the minimum devices the leaves were first drawn with
  (shapt/cells/gates.py); its rated load is the load its output gates drive at effort h.
* X4 (LEAF_X4): sized for ``RATED_FF[4]`` on every output (a Metal4/Metal5 trunk).

docs/sizing.md gives the method and the numbers (``python3 -m shapt.sizing``).
"""
from __future__ import annotations

from dataclasses import dataclass

from . import cells
from .pdk import PdkError


@dataclass(frozen=True)
class Sizing:
    h: float = 3.0              # stage effort: C driven / C of one gate input
    cg_ff_um: float = 1.45      # gate C per um of width, sg13_lv tt (INV_X1 A: 2.66 fF on 0.74 + 1.10 um,
    #                             reports/parasitics.md)
    skew: float = 4.0           # P : N of a gate whose output only rises in evaluate (its N only
    #                             restores the output in precharge)
    wire_ff: float = 5.0        # wire C of a dynamic node (X1 leaves: 1.7-5.5 fF, reports/parasitics.md)
    foot_ratio: float = 2.0     # clocked foot / pull-down device (the foot carries every branch)
    keeper_ratio: float = 1 / 30  # weakest keeper / pull-down device (at 1/54 the extracted
    #                             LEV3_CD_X4's nG10 fell to 0.78 VDD in the ff 125 C keeper test)
    pre_ff_um: float = 20.0     # node C per um of precharge PMOS (X1: 7.4-8.6 fF on 0.40 um restore
    #                             within the precharge half cycle at ss), times PRE_FACTOR


S = Sizing()
# rated load per output (fF) of the drives that are sized for a load
RATED_FF = {4: 30.0}
# X1 output gates: input width (N + P, um) of the gate that drives each output
_X1_OUT_W = {
    "LEV1_DOM": 0.30 + 0.40,    # domino output inverter
    "LEV1_CD": 0.30 + 0.45,     # NOR2 / OAI21 input
    "LEV2_DOM": 0.30 + 0.40,
    "LEV3_DOM": 0.30 + 0.40,
    "LEV3_CD": 0.30 + 0.45,
}


def rated_load_ff(cell: str) -> float:
    """The load (fF per output) a leaf drive is rated for."""
    leaf, k = cells.base(cell), cells.drive(cell)
    if leaf not in cells.LEAVES:
        raise PdkError(f"no tree leaf named '{cell}' (leaves: {', '.join(cells.LEAVES)})")
    if k == 1:
        return round(S.h * S.cg_ff_um * _X1_OUT_W[leaf], 2)
    if k not in RATED_FF:
        raise PdkError(f"{cell}: no drive X{k} in the sizing table (drives: 1, {', '.join(map(str, RATED_FF))})")
    return RATED_FF[k]


# ---- X4 and up: every width from the loads ---------------------------------------------
# the nodes that drive a leaf's output gates: node -> how many output-gate inputs it drives
FOOTED = {"LEV1_CD", "LEV1_DOM"}      # leaves whose first dynamic nodes have a clocked foot
# a leaf's first-level nodes whose inverters drive pull-downs of its output nodes:
# node -> (inverter output, {output node: pull-down devices the inverter's output drives})
INNER = {"LEV1_DOM": {**{f"xp{i}": (f"p{i}", {"xGP": 1, "xGG": int(i > 0)}) for i in range(4)},
                      **{f"xg{i}": (f"g{i}", {"xGG": 1}) for i in range(4)}}}
# precharge multiplier of a leaf whose precharge path is more than one node: the smallest whole
# factor that brings its slowest output low by 0.85 of the timing bench's 1 ns precharge at ss
# (extracted, clk through CLKBUF_X4 at its rated load; the bench samples at 0.95;
# tests/test_precharge.py, times from the ideal clock edge).
# LEV1_DOM: its group nodes (footless) rise only once p_i / g_i have fallen: two domino levels
#   in series (x1: GG not low within the 1 ns; x2: 0.83 ns).
# LEV1_CD: footed nodes precharge their whole pull-down network while the operands are still
#   high (they change mid-precharge), then its static OAI21 restores GG (x1: GG not low within
#   the 1 ns; x2: 0.89 ns; x3: 0.75 ns).  Every other leaf: 1 (LEV3_CD_X4: 0.81 ns).
PRE_FACTOR = {"LEV1_DOM": 2, "LEV1_CD": 3}
NODE_FANOUT = {
    "LEV2_DOM": {"xGGP": 1, "xGGG": 1},
    "LEV3_DOM": {"xPP": 1, "X3": 1, "X2": 1, "X1": 1},
    "LEV1_CD": {"nP10": 1, "nP32": 2, "nG10": 1, "nG32": 1},
    "LEV1_DOM": {"xGP": 1, "xGG": 1},
    "LEV3_CD": {"nP10": 1, "nP32": 2, "nG10": 3, "nG32": 1, "nP2": 1, "nG2": 1},
}


@dataclass(frozen=True)
class Stage:
    """A gate whose output rises in evaluate: its N and P width per input, its input C."""
    wn: float
    wp: float
    c_in_ff: float


def out_gate(c_load_ff: float, s: Sizing = S) -> Stage:
    """A gate whose output rises in evaluate, driving c_load: each input C = c_load / h,
    split P : N = skew : 1 (a series P stack gets that width in every device)."""
    c_in = c_load_ff / s.h
    w = c_in / s.cg_ff_um
    return Stage(wn=round(w / (1 + s.skew), 3), wp=round(w * s.skew / (1 + s.skew), 3), c_in_ff=c_in)


@dataclass(frozen=True)
class Node:
    c_ff: float         # node C: driven gate inputs + wire
    w_pd: float         # every pull-down device (each input's C = C_node / h)
    w_foot: float       # the clocked foot (footed nodes): S.foot_ratio x w_pd
    w_pre: float        # precharge PMOS width
    w_keep: float       # keeper: the minimum, or S.keeper_ratio x w_pd if that is wider
    keeper_ratio: float  # keeper width / pull-down device width


def node(c_gates_ff: float, w_keep: float, s: Sizing = S, pre_factor: int = 1) -> Node:
    """A dynamic node driving c_gates_ff of gate inputs; ``pre_factor``: PRE_FACTOR of its leaf."""
    c = c_gates_ff + s.wire_ff
    w = c / (s.h * s.cg_ff_um)
    k = max(w_keep, round(w * s.keeper_ratio + 0.005, 2))
    return Node(c_ff=round(c, 3), w_pd=round(w, 2), w_foot=round(w * s.foot_ratio, 2),
                w_pre=round(max(pre_factor * c / s.pre_ff_um, 0.4), 2), w_keep=k, keeper_ratio=round(k / w, 4))


def leaf(cell: str, s: Sizing = S) -> tuple[Stage, dict[str, Node], dict[str, Stage]]:
    """The output gates' stage, the dynamic nodes and the inner inverters (node -> the
    stage of the inverter it drives, LEV1_DOM's p_i / g_i) of a sized leaf drive."""
    from .cells.gates import W_KEEP
    leaf_name, k = cells.base(cell), cells.drive(cell)
    if k == 1 or leaf_name not in NODE_FANOUT:
        raise PdkError(f"{cell}: not a sized drive in the sizing table")
    out = out_gate(rated_load_ff(cell), s)
    k_pre = PRE_FACTOR.get(leaf_name, 1)
    nodes = {x: node(n * out.c_in_ff, W_KEEP, s, k_pre) for x, n in NODE_FANOUT[leaf_name].items()}
    inv = {}
    for x, (_z, drives) in INNER.get(leaf_name, {}).items():
        load = sum(n * nodes[y].w_pd for y, n in drives.items()) * s.cg_ff_um + s.wire_ff
        inv[x] = out_gate(load, s)
        nodes[x] = node(inv[x].c_in_ff, W_KEEP, s, k_pre)
    return out, nodes, inv


# ---- the hand CDL of a sized drive ------------------------------------------------------
def spec_devices(spec) -> list[tuple[str, str, str, str, float, int]]:
    """(row, gate, drain, source, finger width, fingers) of a Spec's devices: fingers of one
    width between the same nets counted as one device; a shared diffusion '~' gets a name."""
    merged: dict[tuple, int] = {}
    for row, s in (("n", spec.n), ("p", spec.p)):
        toks = s.split()
        for i in range(1, len(toks), 2):
            t = toks[i]
            if t == ".":
                continue
            gate, _, opt = t[1:-1].partition(":")
            w = float(opt.split("w=")[1].split(",")[0]) if "w=" in opt else (spec.wn if row == "n" else spec.wp)
            ends = [toks[i - 1] if toks[i - 1] != "~" else f"{row}{i - 1}_",
                    toks[i + 1] if toks[i + 1] != "~" else f"{row}{i + 1}_"]
            key = (row, gate, *sorted(ends), round(w, 4))
            merged[key] = merged.get(key, 0) + 1
    return [(*k, n) for k, n in merged.items()]


def sized_cdl(cell: str) -> str:
    """The netlist of a sized drive: the X1 hand CDL's header and pins, the devices of the
    drive's generator (shapt/cells), one line per finger (MN<gate>_<i>f<j>)."""
    from . import cells as C
    import importlib
    leaf_name = C.base(cell)
    x1 = C.cdl_path(leaf_name).read_text().splitlines()
    head = [ln for ln in x1[:x1.index(next(ln for ln in x1 if ln.upper().startswith(".SUBCKT")))]]
    pins = next(ln for ln in x1 if ln.upper().startswith(".SUBCKT")).split()[2:]
    mod = importlib.import_module(f".cells.{leaf_name.lower()}", __package__)
    spec = mod.spec(C.drive(cell))
    out = [ln.replace(leaf_name, cell, 1) if i == 0 else ln for i, ln in enumerate(head)]
    out.append(f"* X{C.drive(cell)}: widths from shapt.sizing (every output rated {rated_load_ff(cell):g} fF, "
               f"stage effort h = {S.h:g}):")
    out.append("*   every pull-down device of a node one width (its input C = C_node / h), no taper;")
    out.append("*   a device of width W is k fingers of W / k, one line each (M..._<i>f<j>).")
    out.append(f".SUBCKT {cell} {' '.join(pins)}")
    model = {"n": ("sg13_lv_nmos", "VSS"), "p": ("sg13_lv_pmos", "VDD")}
    count: dict[str, int] = {}
    for row, gate, a, b, w, k in spec_devices(spec):
        nm = f"M{row.upper()}{gate}"
        count[nm] = count.get(nm, 0) + 1
        for f in range(k):      # one line per finger, as the layout has them (netgen's parallel merge)
            fing = f"f{f + 1}" if k > 1 else ""
            out.append(f"{nm}_{count[nm]}{fing} {a} {gate} {b} {model[row][1]} {model[row][0]} "
                       f"w={w:.2f}u l=0.13u ng=1 m=1")
    out.append(".ENDS")
    return "\n".join(out) + "\n"


def table() -> str:
    """The sizing table of every sized drive (markdown, docs/sizing.md's generated part)."""
    from . import cells as C
    from .cells.gates import W_KEEP
    rows = ["| cell | rated load (fF) | gate the node drives, N / P per input (um) | node | node C (fF) | "
            "pull-down device (um) | foot (um) | precharge (um) | keeper / pull-down |",
            "|---|---|---|---|---|---|---|---|---|"]
    for cell in sized_cells():
        out, nodes, inv = leaf(cell)
        for i, (x, z) in enumerate(nodes.items()):
            head = f"| {cell} | {rated_load_ff(cell):g} |" if i == 0 else "| | |"
            g = inv.get(x, out)
            foot = C.base(cell) in FOOTED and (x in inv or C.base(cell) == "LEV1_CD")
            rows.append(f"{head} {g.wn:.2f} / {g.wp:.2f} | {x} | {z.c_ff:.1f} | {z.w_pd:.2f} | "
                        f"{f'{z.w_foot:.2f}' if foot else '-'} | "
                        f"{z.w_pre:.2f} | {z.w_keep:.2f} / {z.w_pd:.2f} = {z.keeper_ratio:.3f} |")
    return "\n".join(rows) + "\n"


def sized_cells() -> list[str]:
    """The cells of shapt.cells.CELLS that are sized drives (X4 and up)."""
    from . import cells as C
    return [n for n in C.CELLS if C.base(n) != n]


def main(argv=None) -> int:
    import argparse
    import sys
    ap = argparse.ArgumentParser(description="the sizing table, or the hand CDL of a sized leaf drive")
    ap.add_argument("--cdl", metavar="CELL")
    a = ap.parse_args(argv)
    try:
        sys.stdout.write(sized_cdl(a.cdl) if a.cdl else table())
    except PdkError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
