"""reports/cells.md from the built cells and out/results/{drc,lvs}/*.json.

    python3 -m shapt.report [reports/cells.md]
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

from . import cells, pdk, tile
from .template import T

OUT = Path("out")
KIT_PEER = {"INV_X1": "sg13g2_inv_1", "INV_X2": "sg13g2_inv_2", "INV_X4": "sg13g2_inv_4",
            "CLKBUF": "sg13g2_buf_4"}


def kit_sizes() -> dict[str, tuple[float, float]]:
    lef = pdk.pdk_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    out = {}
    for name, w, h in re.findall(r"MACRO (\S+).*?SIZE ([\d.]+) BY ([\d.]+)", lef.read_text(), re.S):
        out[name] = (float(w), float(h))
    return out


def transistors(name: str) -> int:
    return len(tile.subckt_body(tile.cdl_text(name), name))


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
             "Written by `make report` from the generated layouts and the check results in `out/results/`.",
             "DRC: kit run_drc.py `--no_density`, all other rules on, on the cell in its tap frame "
             "(TAP | cell | TAP). LVS: kit KLayout deck (deep) and netgen on the Magic extraction, "
             "both against the hand CDL.", "",
             f"Slice height {T.H} um, site {T.site} um.", "",
             "| cell | W x H (um) | area (um2) | transistors | DRC errors | LVS KLayout | LVS netgen | kit peer | peer area (um2) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for n in cells.CELLS:
        b = cells.get(n)
        top = n if n == "TAP" else f"{n}_frame"
        peer = KIT_PEER.get(n, "")
        pa = f"{kit[peer][0] * kit[peer][1]:.2f}" if peer in kit else ""
        drc = _drc(top) if n != "TAP" else "in every frame"
        lv = (_lvs(top, "klayout"), _lvs(top, "netgen")) if n != "TAP" else ("in every frame",) * 2
        lines.append(f"| {n} | {b.width:.2f} x {T.H:.2f} | {b.width * T.H:.2f} | {transistors(n)} | "
                     f"{drc} | {lv[0]} | {lv[1]} | {peer} | {pa} |")
    lines += ["", "## Abutment array", "",
              "Every cell side by side in three rows (row 1 mirrored: rows share rails), "
              f"a TAP at each row end and at least every {T.tap_every:g} um.", "",
              f"| top | DRC errors | LVS KLayout | LVS netgen |", "|---|---|---|---|",
              f"| array | {_drc('array')} | {_lvs('array', 'klayout')} | {_lvs('array', 'netgen')} |", ""]
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text("\n".join(lines))
    print(f"wrote {dest}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
