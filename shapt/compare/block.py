"""The shared OpenROAD block of the adder comparison (the specification §5.6, §6.5;
blocks/compare): the SHAPT adder (carry-tree macro as a hard macro, row-cell sum stage)
beside the kit adder (a + b, TIGHT settings), placed, routed, kit DRC (--no_density) and kit
LVS (deep) on the merged GDS.

    python3 -m shapt.compare.block [--tree BK32_MIX] [--cores 2] [--stage all|flow|check]

Inputs written to out/compare/block/in/: shapt.gds (the macro and the row cells, one
generator run, so each cell exists once), NAME.lef (the macro's LEF with its TopMetal1
power pads as VDD / VSS ports, shapt/views/lef_block.py top_power), NAME_{typ,slow,fast}.lib
(a pin-only Liberty: the macro is a black box to synthesis and STA; it is timed in
ngspice), masters.cdl (kit cells, our hand row CDLs, the macro's flat schematic) for
write_cdl and the LVS.  Result: out/compare/block/result.json.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from ..verify import VerifyError, orfs_env
from ..verify import drc as kit_drc
from ..verify import lvs as kit_lvs

ROOT = Path(__file__).resolve().parents[2]
BLOCK = ROOT / "blocks" / "compare"
OUT = ROOT / "out" / "compare" / "block"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
TOP = "compare"
SITE_W, ROW_H = 0.48, 3.78          # the kit's CoreSite (KIT_NOTES.md)

# floorplan (um): core 626 sites x 32 rows; the macro centred in x, in the middle rows
CORE_X0, CORE_Y0 = 42 * SITE_W, 5 * ROW_H
CORE_SITES, CORE_ROWS = 626, 32
MARGIN = 42 * SITE_W                # die edge to core: room for the power ring
MACRO_ROW = 14                      # core row of the macro's bottom edge
HALO = 2.0
TM1_PITCH, TM1_W, TM1_SPACE = 75.6, 2.2, 1.64   # the platform's TopMetal1 stripes; TM1.b
USED_ROW_CELLS = ("XOR2_X1", "CLKBUF", "CSEL4", "TAP")


class BlockError(RuntimeError):
    pass


def geometry(width: float) -> dict:
    """Die, core, macro place and the power-stripe offsets for a macro `width` wide."""
    cw, ch = CORE_SITES * SITE_W, CORE_ROWS * ROW_H
    mx = CORE_X0 + round((cw - width) / 2 / SITE_W) * SITE_W
    my = CORE_Y0 + MACRO_ROW * ROW_H
    pads = [(mx, mx + 1.9), (mx + width - 1.9, mx + width)]
    # TopMetal1 stripes (VDD, VSS every pitch/2) clear of the macro's TopMetal1 pads
    best = None
    for k in range(0, int(TM1_PITCH / 2 / SITE_W)):
        off = 5.0 + k * SITE_W
        xs = [CORE_X0 + off + j * TM1_PITCH / 2 for j in range(int(cw / (TM1_PITCH / 2)) + 2)]
        # whether pdngen measures the offset to the edge or the centre, keep TM1.b either way
        gap = min(min(abs(x - p0), abs(x - p1), abs(x - (p0 + p1) / 2)) for x in xs for p0, p1 in pads
                  if True) if xs else 0
        clear = all(x + TM1_W + TM1_SPACE <= p0 - 0.5 or x - TM1_W / 2 - TM1_SPACE >= p1 + 0.5
                    or not (p0 - 5 < x < p1 + 5) for x in xs for p0, p1 in pads)
        if clear and (best is None or gap > best[1]):
            best = (off, gap)
    if best is None:
        raise BlockError("no TopMetal1 stripe offset clear of the macro's power pads")
    return {"die": (0.0, 0.0, round(CORE_X0 + cw + MARGIN, 3), round(CORE_Y0 + ch + CORE_Y0, 3)),
            "core": (CORE_X0, CORE_Y0, round(CORE_X0 + cw, 3), round(CORE_Y0 + ch, 3)),
            "macro_xy": (round(mx, 3), round(my, 3)),
            "tm1_offset": round(best[0], 3),
            # the VDD / VSS TopMetal2 pair (2.2 wide, 2.0 apart) across the macro's height
            "tm2_offset": round(my - CORE_Y0 + 1.6, 3), "tm2_pitch": round(ch, 3)}


def _liberty(name: str, corner: str, ports: dict) -> str:
    volt = {"typ": 1.2, "slow": 1.08, "fast": 1.32}[corner]
    temp = {"typ": 25, "slow": 125, "fast": -40}[corner]
    from ..sim.tree_post import CYCLE
    half = CYCLE[{"typ": "tt", "slow": "ss", "fast": "ff"}[corner]] / 2 * 1e9
    L = [f"/* {name}: pin-only Liberty for the flow (written by shapt.compare.block). The macro is",
         "   domino and is timed in ngspice on its extracted layout, not here. */",
         f"library ({name}_{corner}) {{", "  delay_model : table_lookup;", "  time_unit : \"1ns\";",
         "  voltage_unit : \"1V\";", "  current_unit : \"1uA\";", "  capacitive_load_unit (1,pf);",
         "  leakage_power_unit : \"1pW\";", "  pulling_resistance_unit : \"1kohm\";",
         f"  nom_voltage : {volt};", f"  nom_temperature : {temp};", "  nom_process : 1;",
         f"  cell ({name}) {{", "    dont_use : true;", "    dont_touch : true;"]
    for p, d in ports.items():
        if p in ("VDD", "VSS"):
            continue
        L += [f"    pin ({p}) {{", f"      direction : {d};"]
        if d == "input":
            L.append("      capacitance : 0.002;")
        else:
            # one arc from clk per output (synthesis boxes need connectivity): the output is
            # valid by the end of evaluate, half the macro's rated cycle (shapt/sim/tree_post.py)
            L += ["      timing () {", "        related_pin : \"clk\";", "        timing_sense : positive_unate;",
                  "        timing_type : combinational;",
                  f"        cell_rise (scalar) {{ values (\"{half:g}\"); }}",
                  f"        cell_fall (scalar) {{ values (\"{half:g}\"); }}",
                  "        rise_transition (scalar) { values (\"0.1\"); }",
                  "        fall_transition (scalar) { values (\"0.1\"); }", "      }"]
        L.append("    }")
    L += ["  }", "}", ""]
    return "\n".join(L)


def block_lef(lef: str, gds: Path, tree: str) -> str:
    """The macro's LEF (shapt/views/lef_block.py, as `make gds` writes it) turned into the
    block's view: the TopMetal1 pads, obstructions there, become VDD / VSS ports, each
    pad named by its TopMetal1 pin label in the GDS (the same as lef_block's top_power)."""
    import gdstk
    from ..rules import L
    cell = next(c for c in gdstk.read_gds(str(gds)).cells if c.name == tree)
    labels = [(l.text, l.origin) for l in cell.labels if (l.layer, l.texttype) == L.TopMetal1_text]
    pads: dict[str, list[str]] = {}
    for p in cell.polygons:
        if (p.layer, p.datatype) != L.TopMetal1_pin:
            continue
        (x0, y0), (x1, y1) = p.bounding_box()
        net = [t for t, (x, y) in labels if x0 <= x <= x1 and y0 <= y <= y1]
        if len(net) != 1 or net[0] not in ("VDD", "VSS"):
            raise BlockError(f"{gds}: TopMetal1 pin at {x0:.3f} {y0:.3f} without one VDD / VSS label")
        pads.setdefault(net[0], []).append(f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;")
    if set(pads) != {"VDD", "VSS"}:
        raise BlockError(f"{gds}: the macro has no TopMetal1 power pads (shapt/macro.py top_power_pads)")
    obs_tm1 = re.compile(r"\n    LAYER TopMetal1 ;\n(?:      RECT [^\n]*\n)+")
    head, obs = lef.split("  OBS\n", 1)
    obs = obs_tm1.sub("\n", obs)
    for net, rects in pads.items():
        m = re.search(rf"(  PIN {net}\n(?:.*\n)*?)(    END\n  END {net}\n)", head)
        if not m:
            raise BlockError(f"LEF of {tree}: no PIN {net}")
        head = head[:m.end(1)] + "      LAYER TopMetal1 ;\n" + "\n".join(rects) + "\n" + head[m.end(1):]
    return head + "  OBS\n" + obs


def write_inputs(tree: str) -> dict:
    """The flow's inputs from the products of `make gds` (out/gds, out/lef, out/cdl)."""
    import gdstk
    from .. import cells, macro, tree as treemod
    inp = OUT / "in"
    inp.mkdir(parents=True, exist_ok=True)
    gds_dir = ROOT / "out" / "gds"
    need = [gds_dir / f"{n}.gds" for n in (tree, *USED_ROW_CELLS)] + [ROOT / "out" / "lef" / f"{tree}.lef"]
    for f in need:
        if not f.is_file():
            raise BlockError(f"{f} missing: run make gds first")
    lib = gdstk.read_gds(str(gds_dir / f"{tree}.gds"))
    have = {c.name for c in lib.cells}
    for n in USED_ROW_CELLS:
        for c in gdstk.read_gds(str(gds_dir / f"{n}.gds")).cells:
            if c.name not in have:        # the macro's copy of a shared cell comes from the same generator
                lib.add(c)
                have.add(c.name)
    lib.write_gds(inp / "shapt.gds")
    lef = block_lef((ROOT / "out" / "lef" / f"{tree}.lef").read_text(), gds_dir / f"{tree}.gds", tree)
    (inp / f"{tree}.lef").write_text(lef)
    m = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", lef)
    t = treemod.describe(tree)
    ports = {p: "input" for p in t.inputs} | {p: "output" for p in t.outputs}
    for c in ("typ", "slow", "fast"):
        (inp / f"{tree}_{c}.lib").write_text(_liberty(tree, c, ports))
    kit_cdl = FLOW_HOME / "platforms" / "ihp-sg13g2" / "cdl" / "sg13g2_stdcell.cdl"
    texts = [kit_cdl.read_text()] + [cells.cdl_path(n).read_text() for n in USED_ROW_CELLS]
    texts.append(macro.flat_schematic(t))
    (inp / "masters.cdl").write_text("\n".join(texts))
    # LVS reference: our row cells held flat (as the macro's schematic holds its leaves):
    # the tapless ones have their bulk ties only in the row, and CLKBUF / TAP are also
    # cells of the macro; KLayout flattens their layout cells to match
    texts = [kit_cdl.read_text(), macro.flat_schematic(t)]
    (inp / "lvs_masters.cdl").write_text("\n".join(texts))
    (inp / "flat_cells.json").write_text(json.dumps(list(USED_ROW_CELLS)) + "\n")
    return {"width": float(m.group(1)), "height": float(m.group(2))}


def flow_env(tree: str, geo: dict, cores: int) -> dict:
    g = lambda v: " ".join(f"{x:g}" for x in v)
    return orfs_env(SHAPT_ROOT=str(ROOT), COMPARE_IN=str(OUT / "in"),
                COMPARE_MACRO=tree, COMPARE_DIE=g(geo["die"]), COMPARE_CORE=g(geo["core"]),
                COMPARE_MACRO_X=f"{geo['macro_xy'][0]:g}", COMPARE_MACRO_Y=f"{geo['macro_xy'][1]:g}",
                COMPARE_HALO=f"{HALO:g}", COMPARE_TM1_OFFSET=f"{geo['tm1_offset']:g}",
                COMPARE_TM2_OFFSET=f"{geo['tm2_offset']:g}", COMPARE_TM2_PITCH=f"{geo['tm2_pitch']:g}",
                NUM_CORES=str(cores))


def results_dir() -> Path:
    return OUT / "flow" / "results" / "ihp-sg13g2" / TOP / "base"


def run_flow(tree: str, geo: dict, cores: int, target: str | None = None) -> float:
    if not (FLOW_HOME / "Makefile").is_file():
        raise BlockError(f"OpenROAD-flow-scripts not found: {FLOW_HOME} (set FLOW_HOME)")
    work = OUT / "flow"
    if target is None and work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True, exist_ok=True)
    env = flow_env(tree, geo, cores)
    base = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={BLOCK / 'config.mk'}",
            f"WORK_HOME={work}", f"CDL_FILE={OUT / 'in' / 'masters.cdl'}"]
    t0 = time.monotonic()
    log = work / ("flow.log" if target is None else f"flow_{Path(target).name}.log")
    with open(log, "w") as fh:
        targets = [[target]] if target else [[], [str(results_dir() / "6_final.cdl")]]
        for tg in targets:
            p = subprocess.run(base + tg, stdout=fh, stderr=subprocess.STDOUT, env=env, cwd=work)
            if p.returncode:
                tail = [ln for ln in log.read_text(errors="replace").splitlines() if ln.strip()][-3:]
                raise BlockError(f"ORFS failed (make {' '.join(tg) or 'all'}): {' | '.join(tail)[:300]} (log {log})")
    return time.monotonic() - t0


def flatten_cells(cdl: str, names: list[str]) -> str:
    """The flow's CDL with every instance of the named (our tapless) cells replaced by
    the cell's devices (shapt/tile.py flat_devices: pins mapped, inner nets suffixed)."""
    from .. import tile
    text = re.sub(r"\n\+", " ", cdl)
    out = []
    for ln in text.splitlines():
        tok = ln.split()
        if tok and tok[0][:1] in "Xx" and tok[-1] in names:
            pins = tile.subckt_pins(tile.cdl_text(tok[-1]), tok[-1])
            nets = tok[1:-1]
            if len(nets) != len(pins):
                raise BlockError(f"{tok[0]}: {len(nets)} nets for {tok[-1]} ({len(pins)} pins)")
            out += tile.flat_devices(tok[-1], tok[0][1:], dict(zip(pins, nets)))
        else:
            out.append(ln)
    return "\n".join(out) + "\n"


def _gds() -> Path:
    gds = results_dir() / "6_final.gds"
    if not gds.is_file():
        raise BlockError(f"{gds} missing: run the flow first")
    return gds


def check_drc() -> dict:
    try:
        d = kit_drc.run(_gds(), TOP, OUT / "drc")
    except VerifyError as e:
        raise BlockError(str(e)) from None
    return {"drc_errors": d.errors, "drc_by_rule": d.by_rule, "drc_seconds": round(d.seconds, 1)}


def check_lvs() -> dict:
    gds = _gds()
    ref = OUT / "lvs_ref.cdl"
    ref.write_text((OUT / "in" / "lvs_masters.cdl").read_text() + "\n" +
                   flatten_cells((results_dir() / "6_final.cdl").read_text(),
                                 json.loads((OUT / "in" / "flat_cells.json").read_text())))
    try:
        v = kit_lvs.run(gds, ref, TOP, OUT / "lvs")
    except VerifyError as e:
        raise BlockError(str(e)) from None
    return {"lvs_match": bool(v.match), "lvs_seconds": round(v.seconds, 1),
            "lvs_summary": "" if v.match else v.summary[:2000]}


def check() -> dict:
    return {**check_drc(), **check_lvs()}


def instances() -> dict:
    import re
    text = (results_dir() / "6_final.v").read_text()
    out: dict[str, int] = {}
    for m in re.finditer(r"^\s*(\w+)\s+(\\?\S+)\s*\(", text, re.M):
        if m.group(1) in ("module", "input", "output", "wire", "inout", "assign"):
            continue
        out[m.group(1)] = out.get(m.group(1), 0) + 1
    return dict(sorted(out.items()))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shapt.compare.block")
    ap.add_argument("--tree", default="BK32_MIX", choices=["BK32_MIX"])
    ap.add_argument("--cores", type=int, default=2)
    ap.add_argument("--stage", default="all", choices=["all", "flow", "check"])
    ap.add_argument("--target", default=None, help="one ORFS target (debug), e.g. floorplan")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    res_file = OUT / "result.json"
    res: dict = json.loads(res_file.read_text()) if a.stage == "check" and res_file.is_file() else {}
    try:
        if a.stage in ("all", "flow"):
            dims = write_inputs(a.tree)
            geo = geometry(dims["width"])
            res = {"tree": a.tree, "macro_um": [dims["width"], dims["height"]], "geometry": geo,
                   "cores": a.cores}
            res["flow_seconds"] = round(run_flow(a.tree, geo, a.cores, a.target), 1)
            if a.target:
                print(json.dumps(res, indent=1))
                return 0
        if a.stage in ("all", "check"):
            res.update(check())
            res["instances"] = instances()
    except BlockError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    res["seconds"] = round(time.monotonic() - t0, 1)
    OUT.mkdir(parents=True, exist_ok=True)
    res_file.write_text(json.dumps(res, indent=1) + "\n")
    print(json.dumps({k: v for k, v in res.items() if k != "instances"}, indent=1))
    return 0 if a.stage == "flow" or (res.get("drc_errors") == 0 and res.get("lvs_match")) else 1


if __name__ == "__main__":
    sys.exit(main())
