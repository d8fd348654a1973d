"""reports/rowcells.md: the row cells, their checks, kit peers and one delay per corner.

    python3 -m shapt.rowreport [reports/rowcells.md]

Reads out/results/{drc,lvs,func}/CELL_frame.json (make drc lvs func), the
committed Liberty files (views/lib) and out/rowblock/result.json (make rowblock).
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from . import cells
from .report import kit_sizes, transistors
from .template import T
from .views import liberty as lib
from .views import rowcheck

ROOT = Path(__file__).resolve().parents[1]
RES = ROOT / "out" / "results"
PEER = {"INV_X1": "sg13g2_inv_1", "INV_X2": "sg13g2_inv_2", "INV_X4": "sg13g2_inv_4",
        "CLKBUF": "sg13g2_buf_4", "XOR2_X1": "sg13g2_xor2_1", "XOR2_X2": "sg13g2_xor2_1",
        "BUF_X1": "sg13g2_buf_1", "BUF_X2": "sg13g2_buf_2", "BUF_X4": "sg13g2_buf_4", "BUF_X8": "sg13g2_buf_8"}
K, J = 3, 3      # table point of the delay column: slew SLEWS[3], load LOADS[3]


def _res(check, top):
    p = RES / check / f"{top}.json"
    return json.loads(p.read_text()) if p.is_file() else None


def main(argv=None) -> int:
    dest = Path((argv or sys.argv[1:] or ["reports/rowcells.md"])[0])
    kit = kit_sizes()
    libs = {ck: lib.lib_path(ck).read_text() if lib.lib_path(ck).is_file() else None for ck in lib.CORNERS}
    L = ["# SHAPT row cells", "",
         f"Written by `make rowreport{'' if dest == Path('out/regen/reports/rowcells.md') else ' ROWCELLS_MD=' + str(dest)}` "
         "(tests/test_regen.py holds the cell table and the block's checks of CI's run equal to the committed ones) "
         "from the generated layouts, `out/results/` (`make drc lvs func`), "
         "the committed Liberty files and `out/rowblock/result.json` (`make rowblock`).", "",
         f"Delay: `cell_rise` of each cell's first characterized arc at input slew {lib.SLEWS[K]} ns "
         f"(20-80 %), load {lib.LOADS[J] * 1000:g} fF, from views/lib/shapt_row_<corner>.lib "
         "(ngspice on the Magic-extracted netlist; tt 1.2 V 25 C, ss 1.08 V 125 C, ff 1.32 V -40 C).", "",
         "| cell | W x H (um) | area (um2) | transistors | DRC errors | LVS KLayout / netgen | "
         "func tt/ss | kit peer | peer area (um2) | arc | delay tt / ss / ff (ps) |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for n in cells.ROW_CELLS:
        b = cells.get(n)
        peer = PEER.get(n, "-")
        pa = f"{kit[peer][0] * kit[peer][1]:.2f}" if peer in kit else "-"
        if n == "TAP":
            L.append(f"| TAP | {b.width:.2f} x {b.height:.2f} | {b.width * b.height:.2f} | 0 | in every frame | "
                     "in every frame | - | - | - | - | - |")
            continue
        d, v, f = _res("drc", f"{n}_frame"), _res("lvs", f"{n}_frame"), _res("func", f"{n}_frame")
        drc = "not run" if d is None else str(d["errors"])
        lvs = "not run" if v is None else (f"{'match' if v['klayout'] else 'MISMATCH'} / "
                                          f"{'match' if v['netgen'] else 'MISMATCH'}")
        fu = "not run" if f is None else f"{'pass' if f['tt'] else 'FAIL'} / {'pass' if f['ss'] else 'FAIL'}"
        g = lib.groups(n)[0]
        o = g.arcs[0][0]
        ds = []
        for ck in ("tt", "ss", "ff"):
            try:
                ds.append(f"{rowcheck.liberty_table(libs[ck], n, o, g.pin, 'cell_rise')[K][J] * 1000:.0f}")
            except (KeyError, TypeError, ValueError, AttributeError):
                ds.append("-")
        L.append(f"| {n} | {b.width:.2f} x {b.height:.2f} | {b.width * b.height:.2f} | {transistors(n)} | {drc} | "
                 f"{lvs} | {fu} | {peer} | {pa} | {g.pin} -> {o} | {' / '.join(ds)} |")
    L += ["", "Kit peers are the sg13g2_stdcell cells of the same function (none for the full adder, "
          "the carry-select block and the tap: the kit has no such cells; its cells carry their own taps). "
          "Delay and area against the kit at one table point: reports/row_vs_kit.md (`make rowvskit`).", ""]
    runs = [(what, json.loads(q.read_text())) for f, what in
            (("liberty_run.json", "full (`make rowviews`)"), ("liberty_run_partial.json", "CI set (tests/test_rowcells.py)"),
             ("liberty_run_cells.json", "named cells, merged into the committed files (`python3 -m shapt.views.liberty --cells`)"))
            if (q := ROOT / "out" / "row" / f).is_file()]
    if runs:            # wall times of this machine's Liberty runs (not repeated by a rerun elsewhere)
        L += ["## Liberty characterization runtime", ""]
        L += [f"- {what}: {r['seconds']:.0f} s wall at `-j {r['jobs']}`, {r['runs']} edge-group runs "
              f"(7 transients each) + {r['leak_runs']} leakage runs, corners {', '.join(r['corners'])}"
              + (f", only {r['only']}" if r.get("only") else "")
              + (f", cells {', '.join(r['cells'])}" if what.startswith("named") else "") for what, r in runs]
        L.append("")
    rb = ROOT / "out" / "rowblock" / "result.json"
    L += ["## OpenROAD block (blocks/rowblock)", ""]
    if rb.is_file():
        r = json.loads(rb.read_text())
        die = r.get("die_um")
        L += ["A 16-bit adder on every row cell (blocks/rowblock/rowblock.v): FA_X1/FA_X2 ripple for "
              "bits 0-3, XOR2 propagate slices and three CSEL4 carry-select blocks for bits 4-15 "
              "(group carries from kit gates), INV/CLKBUF on carry-in, INV and BUF_X1/X2/X4/X8 on carry-out, "
              "TAP as filler. "
              "ORFS, platform ihp-sg13g2, our LEF/GDS/Liberty; the kit's run_drc.py --no_density "
              "and run_lvs.py --run_mode=deep on the merged GDS (`make rowblock`, shapt/rowblock.py).", "",
              f"- die: {die[0]:.2f} x {die[1]:.2f} um (core utilization {r.get('core_utilization', '?')} %), "
              f"{r.get('std_cells', '?')} instances without fillers" if die else "- die: ?",
              f"- merged GDS, kit DRC (--no_density, every other rule): {r.get('drc_errors', 'not run')} errors"
              + (f" {r.get('drc_by_rule')}" if r.get("drc_errors") else ""),
              f"- kit LVS (deep), against OpenROAD's CDL with each row cell expanded into its hand CDL: "
              f"{'match' if r.get('lvs_match') else 'MISMATCH or not run'}",
              f"- detailed route: {r.get('drt_violations', '?')} violations; pin access "
              f"{r.get('pin_access_seconds', '?')} s (was 1365 s with Metal1/Metal3 pin shapes)",
              "- row cells placed: " + ", ".join(f"{k} {v}" for k, v in r.get("instances", {}).items()),
              f"- runtime (`-j {r.get('jobs', '?')}`, wall): cell GDS {r.get('inputs_seconds', '?')} s, "
              f"ORFS {r.get('flow_seconds', '?')} s, DRC {r.get('drc_seconds', '?')} s, "
              f"LVS {r.get('lvs_seconds', '?')} s; total {r.get('total_seconds', '?')} s "
              "(on the machine that wrote this report; the cell GDS step reads out/gds when `make gds` "
              "has just written it)", ""]
    else:
        L += ["not run (`make rowblock`)", ""]
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text("\n".join(L))
    print(f"wrote {dest}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
