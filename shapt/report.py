"""reports/cells.md from the built cells and out/results/{drc,lvs}/*.json.

    python3 -m shapt.report [reports/cells.md]
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

from . import cells, paper, pdk, tile
from .template import T

OUT = Path("out")
KIT_PEER = {"INV_X1": "sg13g2_inv_1", "INV_X2": "sg13g2_inv_2", "INV_X4": "sg13g2_inv_4",
            "CLKBUF": "sg13g2_buf_4", "BUF_X1": "sg13g2_buf_1", "BUF_X2": "sg13g2_buf_2",
            "BUF_X4": "sg13g2_buf_4", "BUF_X8": "sg13g2_buf_8"}


def kit_sizes() -> dict[str, tuple[float, float]]:
    lef = pdk.pdk_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    out = {}
    for name, w, h in re.findall(r"MACRO (\S+).*?SIZE ([\d.]+) BY ([\d.]+)", lef.read_text(), re.S):
        out[name] = (float(w), float(h))
    return out


def transistors(name: str) -> int:
    return len(tile.subckt_body(tile.cdl_text(name), name))


def dynamic_nodes(name: str) -> int:
    """Nets precharged by a clk-gated PMOS in the hand netlist."""
    nodes = set()
    for line in tile.subckt_body(tile.cdl_text(name), name):
        dev, d, gate, src, b, model, *_ = line.split()
        if model == "sg13_lv_pmos" and gate == "clk":
            nodes.add(d if src == "VDD" else src)
    return len(nodes)


# Table II (Section 4) of *Design of high-speed low-power parallel-prefix adder trees in nanometer
# technologies* (post-layout, its 45 nm 1 V CMOS process of Section 3.3): area um2 per module
PAPER_AREA = {n: (f"{m} {impl}", paper.leaves()[n]["area"]) for n, (m, impl, _, _) in paper.LEAVES.items()}


def _res(check, top):
    p = OUT / "results" / check / f"{top}.json"
    return json.loads(p.read_text()) if p.is_file() else None


def _drc(top):
    r = _res("drc", top)
    if r is None:
        return "not run"
    return str(r["errors"]) if r["errors"] == 0 else f"**{r['errors']}** " + ", ".join(
        f"{k} {v}" for k, v in sorted(r["by_rule"].items()))


def _lvs(top, tool):
    r = _res("lvs", top)
    if r is None:
        return "not run"
    return "match" if r[tool] else "**MISMATCH**"


def main(argv=None) -> int:
    dest = Path((argv or sys.argv[1:] or ["reports/cells.md"])[0])
    kit = kit_sizes()
    lines = ["# SHAPT cells", "",
             "Written by `make report` (into out/regen/reports/cells.md; `make publish` copies it here) from the "
             "generated layouts and the check results in `out/results/`.",
             "DRC: kit run_drc.py `--no_density`, all other rules on, on the cell in its tap frame "
             "(TAP | cell | TAP). LVS: kit KLayout deck (deep) and netgen on the Magic extraction, "
             "both against the hand CDL.", "",
             f"Slice height {T.H} um, site {T.site} um.", "",
             "| cell | W x H (um) | area (um2) | transistors | DRC errors | LVS KLayout | LVS netgen | kit peer | peer area (um2) |",
             "|---|---|---|---|---|---|---|---|---|"]
    tall = []
    for n in cells.CELLS:
        b = cells.get(n)
        if b.rows > 1:
            tall.append(n)
        top = n if n == "TAP" else f"{n}_frame"
        peer = KIT_PEER.get(n, "")
        pa = f"{kit[peer][0] * kit[peer][1]:.2f}" if peer in kit else ""
        drc = _drc(top) if n != "TAP" else "in every frame"
        lv = (_lvs(top, "klayout"), _lvs(top, "netgen")) if n != "TAP" else ("in every frame",) * 2
        lines.append(f"| {n} | {b.width:.2f} x {b.height:.2f} | {b.width * b.height:.2f} | {transistors(n)} | "
                     f"{drc} | {lv[0]} | {lv[1]} | {peer} | {pa} |")
    lines += ["", "## Tree leaves", "",
              "Pre-layout function check: the hand CDL in ngspice over all 256 input vectors "
              "(precharge, then evaluate), every output compared with `shapt/model.py`; "
              "tt = mos_tt 1.2 V 27 C, ss = mos_ss 1.08 V 125 C. `paper` columns: Table II (Section 4) of "
              f"*{paper.title()}*.", "",
              "| cell | area (um2) | transistors | dynamic nodes | in-cell taps | pre-layout tt | pre-layout ss | paper module | paper area (um2) |",
              "|---|---|---|---|---|---|---|---|---|"]
    areas, counts = {}, {}
    for n, (label, parea) in PAPER_AREA.items():
        b = cells.get(n)
        areas[n], counts[n] = b.width * b.height, transistors(n)
        f = _res("func", f"{n}_frame")
        ft = ("pass" if f["tt"] else "**FAIL**") if f else "not run"
        fs = ("pass" if f["ss"] else "**FAIL**") if f else "not run"
        lines.append(f"| {n} | {areas[n]:.1f} | {counts[n]} | {dynamic_nodes(n)} | {b.taps} | {ft} | {fs} | {label} | {parea} |")
    r_area = areas["LEV1_CD"] / areas["LEV1_DOM"]
    r_tr = counts["LEV1_CD"] / counts["LEV1_DOM"]
    lines += ["", f"LEV1 New_CD / Conv_Dom: area {r_area:.2f}, transistors {r_tr:.2f} "
              f"(the paper's Table II area ratio {PAPER_AREA['LEV1_CD'][1] / PAPER_AREA['LEV1_DOM'][1]:.2f}; its Section 3.2 counts "
              "up to 43 % fewer transistors). "
              "Our New_CD carries a feedback inverter per dynamic node for its keeper (16 transistors "
              "the paper's count leaves out); without them the transistor ratio would be "
              f"{(counts['LEV1_CD'] - 16) / counts['LEV1_DOM']:.2f}.",
              "Cells wider than the tap pitch, and the leaves on the bit pitch (one pair in each row), carry "
              "taps under their rails (no row area).", ""]
    lines += ["", "## Abutment array", "",
              "Every cell side by side in three rows (row 1 mirrored: rows share rails), "
              f"a TAP at each row end and at least every {T.tap_every:g} um; the cells of several rows "
              f"({', '.join(tall)}) above them, side by side in a band per height (a TAP in each of "
              "its rows).", "",
              f"| top | DRC errors | LVS KLayout | LVS netgen |", "|---|---|---|---|",
              f"| array | {_drc('array')} | {_lvs('array', 'klayout')} | {_lvs('array', 'netgen')} |",
              f"| kit_abutment | {_drc('kit_abutment')} | - | - |", "",
              "`kit_abutment`: every cell (TAP too) beside every kit cell a placer or filler step may "
              "put next to it (referenced as they are): the fillers sg13g2_fill_1/2/4/8, the decaps "
              "decap_4/8, the antenna diode antennanp, the ties tiehi/tielo and the logic cells inv_1, "
              "nand2_1, dfrbp_1 (the kit has no tap cell). A block of rows per kit cell (as many as "
              "the tallest cell, rounded up to a pair), stacked as a block's rows (odd ones mirrored): our cells plain and flipped in x, the kit cell on "
              "both sides of each, so every cell meets every kit neighbour on its left and right in "
              "all four orientations (N, FN, FS, S); a cell of several rows spans as many rows from the "
              "pair's lower one, with the kit cell in each of its rows on each side, in every orientation "
              "its height allows (two rows: all four; three: N and FN, its rails not being symmetric). "
              "No padding is needed beside our cells.", ""]
    from .tree import VARIANTS, NEXT
    VARIANTS = [*VARIANTS, *NEXT]
    lines += ["## Tiled trees (shapt/macro.py)", "",
              "| macro | DRC errors | LVS KLayout | LVS netgen |", "|---|---|---|---|"]
    lines += [f"| {n} | {_drc(n)} | {_lvs(n, 'klayout')} | {_lvs(n, 'netgen')} |" for n in VARIANTS]
    lines += ["", "Delays, energy and the Monte Carlo of the extracted trees: `reports/trees.md`.", ""]
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text("\n".join(lines))
    print(f"wrote {dest}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
