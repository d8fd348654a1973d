"""Deliberate test bug: net_swap.

Two nets exchanged where a design connects them, the ports left as they are: the circuit
no longer computes what its ports say.

- one-row frame: LEV2_DOM and LEV2_DOM_X4 P1 <-> G1 and LEV3_CD P2 <-> G2 on the gates of
  the cell's Spec (its layout) and on its hand CDL (``CELLS``): the kit LVS of the damaged
  layout against the clean netlist does not match, and the post-layout function check
  (layout and netlist damaged alike, which LVS cannot see) fails
  (tests/test_post_faults.py); the asymmetric input pairs of the leaves swapped on the hand CDL's
  device lines (``LEV_SWAPS``): the pre-layout function check fails
  (tests/test_func_prelayout.py).
- two-row frame: LEV1_CD_X4 a0 <-> a3 on the device lines of its frame reference: the kit
  LVS of out/gds/LEV1_CD_X4_frame.gds against it does not match (tests/test_faults.py).
- tree macro: c8 <-> c12 in the body of the extracted BK32_MIX netlist: the extracted tree
  check (tree_post) fails (tests/test_macro.py); the same in the body of its LVS reference
  out/cdl/BK32_MIX.lvs.cdl: the kit LVS does not match (tests/test_faults.py).
- row block: one CSEL4 instance's p1 and g1 nets exchanged in the routed block's netlist
  before its LVS reference is made: the kit LVS does not match (tests/test_faults.py).
- LEF: the names of pins c8 and c12 exchanged in views/lef/BK32_MIX.lef: the check against
  the layout's pin labels in out/gds/BK32_MIX.gds names both (tests/test_macro.py).
- Liberty: FA_X1's inputs A and CI exchanged in its cell block of the typical Liberty file
  (its tables now hang on the other pin): the regeneration diff that CI runs sees it
  (tests/test_rowcells.py); FA_X2's outputs S and CO exchanged in its cell block: OpenROAD
  no longer lists FA_X2 as equivalent to FA_X1, the resizer's swap the adder map relies on
  (tests/test_adder_map.py).
- Verilog: BK32_MIX's L3_lo P1 <-> G1 in the tree description, written as Verilog: the
  Verilog tree check against the reference adder fails (tests/test_trees.py); the nets on
  FA_X1's S and CO exchanged in a copy of the adder map views/yosys/shapt_adders.v: the
  synthesized 8-bit a + b is no longer proved equal to a + b (tests/test_adder_map.py).
- adder block: CSEL4 u_s2's and u_s3's carry-in nets exchanged in the block netlist read
  back from the routed block: the block netlist check names both (tests/test_compare.py).
"""
from __future__ import annotations

import re

from . import (ADDER, FRAME1, FRAME2, LEF, LIBERTY, MACRO, ROWBLOCK, VERILOG, CellFault,
               FaultError, changed)

NAME = "net_swap"
KINDS = {
    FRAME1: ["tests/test_post_faults.py::test_fault_a_swap_caught_by_lvs",
             "tests/test_post_faults.py::test_fault_a_swap_caught_by_function_check",
             "tests/test_post_faults.py::test_fault_c_swap_caught_by_lvs_and_function_check",
             "tests/test_func_prelayout.py::test_damaged_lev_inputs_swapped"],
    FRAME2: ["tests/test_faults.py::test_lvs_catches_a_damaged_reference"],
    MACRO: ["tests/test_macro.py::test_extracted_check_catches_swapped_carries",
            "tests/test_faults.py::test_lvs_catches_a_damaged_reference"],
    ROWBLOCK: ["tests/test_faults.py::test_lvs_catches_a_damaged_reference"],
    LEF: ["tests/test_macro.py::test_lef_pins_swapped_are_caught"],
    LIBERTY: ["tests/test_rowcells.py::test_liberty_diff_catches_swapped_pins",
              "tests/test_adder_map.py::test_fa_x2_with_s_co_swapped_is_no_longer_equivalent"],
    VERILOG: ["tests/test_trees.py::test_verilog_check_catches_a_miswired_tree",
              "tests/test_adder_map.py::test_damaged_map_s_co_swapped"],
    ADDER: ["tests/test_compare.py::test_block_netlist_check_catches_a_swap"],
}


def swap_words(s: str, a: str, b: str) -> str:
    """Exchange whole-word tokens a and b (net names) in s."""
    tmp = "\0"
    s = re.sub(rf"(?<![\w]){re.escape(a)}(?![\w])", tmp, s)
    s = re.sub(rf"(?<![\w]){re.escape(b)}(?![\w])", a, s)
    return s.replace(tmp, b)


def swap_on_devices(text: str, x: str, y: str) -> str:
    """Nets x and y exchanged on every device / instance line (M or X); the .SUBCKT header
    is kept, so the pins still connect by name and the wiring is what changed."""
    out = []
    for ln in text.splitlines(keepends=True):
        if re.match(r"\s*[MmXx]", ln):
            toks = ln.split()
            toks = [y if t == x else x if t == y else t for t in toks]
            ln = " ".join(toks) + "\n"
        out.append(ln)
    return changed("".join(out), text, f"{x} <-> {y} on the device lines")


def swap_in_body(text: str, top: str, a: str, b: str) -> str:
    """Nets a and b exchanged everywhere but in the ``.subckt top`` header and its '+'
    continuations: the ports now reach the other net."""
    out, in_head = [], False
    for line in text.splitlines():
        if line.lower().startswith(f".subckt {top.lower()} "):
            in_head = True
        elif not line.startswith("+"):
            in_head = False
        if not in_head:
            line = " ".join({a: b, b: a}.get(w, w) for w in line.split())
        out.append(line)
    return changed("\n".join(out) + "\n", text, f"{a} <-> {b} in the body of {top}")


def swap_instance_nets(text: str, cell: str, pins: list[str], a: str, b: str, nth: int = 0) -> str:
    """In a CDL netlist, the nth X instance of ``cell`` (pins in ``pins`` order) with the
    nets on its pins a and b exchanged ('+' continuation lines joined first)."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    hits = [k for k, ln in enumerate(lines) if ln.split() and ln.split()[0][0] in "Xx"
            and ln.split()[-1] == cell]
    if len(hits) <= nth:
        raise FaultError(f"no instance #{nth} of {cell} in the netlist")
    k = hits[nth]
    t = lines[k].split()
    if len(t) != len(pins) + 2:
        raise FaultError(f"{t[0]}: {len(t) - 2} nets for the {len(pins)} pins of {cell}")
    i, j = 1 + pins.index(a), 1 + pins.index(b)
    if t[i] == t[j]:
        raise FaultError(f"{t[0]}: pins {a} and {b} are on one net")
    t[i], t[j] = t[j], t[i]
    lines[k] = " ".join(t)
    return "\n".join(lines) + "\n"


def swap_instance_pins(insts, a: str, b: str, pin: str) -> None:
    """In a list of read-back block instances (name, master, pins), the nets on ``pin``
    of the instances whose names end with a and b exchanged (in place)."""
    ia = next(i for i in insts if i.name.endswith(a))
    ib = next(i for i in insts if i.name.endswith(b))
    if ia.pins[pin] == ib.pins[pin]:
        raise FaultError(f"{a}.{pin} and {b}.{pin} are on one net")
    ia.pins[pin], ib.pins[pin] = ib.pins[pin], ia.pins[pin]


def swap_port_nets(text: str, cell: str, a: str, b: str) -> str:
    """A Verilog text with the nets on the named connections ``.a(...)`` and ``.b(...)`` of
    its one instance of ``cell`` exchanged."""
    hits = list(re.finditer(rf"\b{re.escape(cell)}\s+\w+\s*\((.*?)\)\s*;", text, re.S))
    if len(hits) != 1:
        raise FaultError(f"{len(hits)} instances of {cell} in the Verilog text, not one")
    m = hits[0]
    conns = m.group(1)
    nets = {}
    for pin in (a, b):
        c = re.findall(rf"\.{re.escape(pin)}\s*\(([^()]*)\)", conns)
        if len(c) != 1:
            raise FaultError(f"{cell}: pin {pin} connected {len(c)} times, not once")
        nets[pin] = c[0]
    if nets[a].strip() == nets[b].strip():
        raise FaultError(f"{cell}: pins {a} and {b} are on one net")
    new = re.sub(rf"\.({re.escape(a)}|{re.escape(b)})\s*\([^()]*\)",
                 lambda k: f".{k.group(1)}({nets[b if k.group(1) == a else a]})", conns)
    return changed(text[:m.start(1)] + new + text[m.end(1):], text, f"{cell}: nets on {a} <-> {b}")


def swap_tree_pins(t, inst: str, a: str, b: str):
    """A tree description (shapt.tree.describe) with instance ``inst``'s pins a and b on
    each other's nets (in place); returns it."""
    _name, _cell, pins = next(i for i in t.insts if i[0] == inst)
    if pins[a] == pins[b]:
        raise FaultError(f"{inst}: {a} and {b} on one net")
    pins[a], pins[b] = pins[b], pins[a]
    return t


def swap_lef_pins(text: str, a: str, b: str) -> str:
    """A LEF with the names of pins a and b exchanged (their PIN and END lines)."""
    def one(m):
        return f"{m.group(1)}{ {a: b, b: a}[m.group(2)]}{m.group(3)}"
    out = re.sub(rf"^(\s*(?:PIN|END) )({re.escape(a)}|{re.escape(b)})(\s*)$", one, text, flags=re.M)
    return changed(out, text, f"LEF pins {a} <-> {b}")


def swap_in_liberty_cell(text: str, cell: str, a: str, b: str) -> str:
    """A Liberty text with the whole words a and b (pin names) exchanged inside the block
    of ``cell`` only."""
    from shapt.views import rowcheck
    m = re.search(rf"^  cell \({re.escape(cell)}\) \{{", text, re.M)
    if not m:
        raise FaultError(f"no cell {cell} in the Liberty text")
    _a, e = rowcheck._block(text, m.start())
    return changed(text[:m.start()] + swap_words(text[m.start():e], a, b) + text[e:], text,
                   f"{cell}: {a} <-> {b}")


def _cell_swap(tag: str, cell: str, a: str, b: str) -> CellFault:
    return CellFault(NAME, tag, cell, f"{a} <-> {b} on the gates",
                     lambda n, p: (swap_words(n, a, b), swap_words(p, a, b)),
                     lambda ln: swap_words(ln, a, b))


# the cells damaged in layout and netlist (tests/test_post_faults.py)
LEV2_DOM = _cell_swap("lev2_p1_g1", "LEV2_DOM", "P1", "G1")
LEV2_DOM_X4 = _cell_swap("lev2x4_p1_g1", "LEV2_DOM_X4", "P1", "G1")
LEV3_CD = _cell_swap("lev3cd_p2_g2", "LEV3_CD", "P2", "G2")
CELLS = (LEV2_DOM, LEV2_DOM_X4, LEV3_CD)

# asymmetric input pairs of the leaves: swapping their wiring changes the function
LEV_SWAPS = {"LEV1_DOM": ("a0", "a3"), "LEV1_CD": ("a0", "a3"), "LEV2_DOM": ("G0", "G3"),
             "LEV3_DOM": ("G0", "G3"), "LEV3_CD": ("G0", "G3")}
