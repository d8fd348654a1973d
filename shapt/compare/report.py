"""reports/compare.md from the figures of shapt/compare/run.py (out/compare/compare.json)."""
from __future__ import annotations

from .. import paper as _paper
from ..sim import fo4 as _fo4
from . import run as _run


def _f(x, nd=2, unit=""):
    if x is None:
        return "-"
    if isinstance(x, float):
        return f"{x:.{nd}f}{unit}"
    return f"{x}{unit}"


def _ratio(a, b, nd=2):
    return f"{a / b:.{nd}f}" if (a is not None and b) else "-"


def ok(res: dict) -> bool:
    b = res.get("block", {})
    good = b.get("drc_errors") == 0 and b.get("lvs_match") is True
    for v in res.get("shapt", {}).values():
        good &= all(r["ok"] for r in v["runs"].values())
    good &= all(v["mismatches"] == 0 and v["committed_equals_generated"] for v in res.get("verilog", {}).values())
    kb = res.get("kit_block", {})
    good &= all(not e["mismatches"] for e in kb.get("energy", {}).values())
    return bool(good)


def rows(res: dict) -> list[dict]:
    """One row per adder with the headline figures (None where not measured)."""
    out = []
    fo4 = {c: res["fo4"][c]["fo4_ps"] / 1000 for c in ("tt", "ss")}
    fo4x = {c: res["fo4"][c]["fo4x_ps"] / 1000 for c in ("tt", "ss")}
    for v, d in res.get("shapt", {}).items():
        r = {"name": f"SHAPT {v}", "what": f"{_run.adder.TREES[v]} macro + XOR2/CSEL4 sum stage",
             "delay_src": "ngspice, extracted" + (" + routed wiring" if v == "MIX" else " + lumped wire C"),
             "cells": d["counts"]["cells_total"], "transistors": d["counts"]["transistors_total"],
             "area_um2": d["counts"]["area_total_um2"]}
        for c in ("tt", "ss"):
            run = d["runs"].get(c)
            r[f"delay_{c}"] = run["delay_critical_ns"] if run else None
            r[f"delay_worst_{c}"] = run["delay_worst_ns"] if run else None
            r[f"energy_{c}"] = run["energy_fj"] if run else None
            lk = d["leakage"].get(c)
            r[f"leak_{c}"] = lk["leakage_nw"] if lk else None
            r[f"fo4_{c}"] = (r[f"delay_{c}"] / fo4[c]) if r[f"delay_{c}"] else None
            # Magic-extracted cells and macro: also in FO4x (the kit inverter through the same flow)
            r[f"fo4x_{c}"] = (r[f"delay_{c}"] / fo4x[c]) if r[f"delay_{c}"] else None
            r[f"ok_{c}"] = run["ok"] if run else None
        out.append(r)
    kb = res.get("kit_block")
    if kb:
        r = {"name": "kit TIGHT (in the shared block)", "what": "a + b, Kogge-Stone, sg13g2_stdcell",
             "delay_src": "OpenSTA, routed SPEF", "cells": kb["cells"], "transistors": kb["transistors"],
             "area_um2": kb["area_um2"]}
        for c in ("tt", "ss"):
            r[f"delay_{c}"] = kb["sta"][c]["delay_ns"]
            r[f"energy_{c}"] = kb["energy"].get(c, {}).get("energy_fj")
            lk = kb["leakage_ngspice"].get(c)
            r[f"leak_{c}"] = lk["leakage_nw"] if lk else kb["sta"][c]["leakage_nw"]
            r[f"fo4_{c}"] = r[f"delay_{c}"] / fo4[c]
            cr = kb["crit"].get(c)
            r[f"ngspice_{c}"] = cr["ngspice_delay_ns"] if cr else None
        out.append(r)
    ka = res.get("kitadder")
    if ka:
        for n in ("TIGHT", "RELAXED"):
            s = ka["summary"].get(n)
            if not s:
                continue
            r = {"name": f"kit {n} (blocks/kitadder)", "what": "a + b, " + ("Kogge-Stone" if n == "TIGHT" else "ripple"),
                 "delay_src": "OpenSTA, routed SPEF", "cells": s["cells"], "transistors": s["transistors"],
                 "area_um2": s["area_um2"]}
            for c in ("tt", "ss"):
                r[f"delay_{c}"] = s[f"sta_{c}_ns"]
                r[f"energy_{c}"] = s.get(f"energy_{c}_fj")
                r[f"leak_{c}"] = s.get(f"leakage_ngspice_{c}_nw", s.get(f"leakage_sta_{c}_nw"))
                r[f"fo4_{c}"] = r[f"delay_{c}"] / fo4[c]
                r[f"ngspice_{c}"] = s.get(f"ngspice_{c}_ns")
            out.append(r)
    return out


def markdown(res: dict) -> str:
    ci = res["mode"] == "ci"
    fo4 = res["fo4"]
    b = res["block"]
    R = rows(res)
    L = ["# The SHAPT 32-bit adder beside the kit's (the specification §6.5)", "",
         f"Written by `make compare` ({'reduced CI run, `make compare-ci`' if ci else 'full run'}; "
         f"{res['cores']} cores, {res['seconds']['total']:.0f} s). Every figure below is from this one run "
         f"except the kit's own blocks (`make kitadder`: `{res.get('kitadder_json', '?')}`, "
         f"{res.get('kitadder', {}).get('mode', '?')} mode), which this run reads." if not ci else
         f"Written by `make compare-ci` (reduced CI run, {res['cores']} cores, {res['seconds']['total']:.0f} s).",
         "", "## What is compared", "",
         "- **SHAPT MIX**: the `BK32_MIX` carry-tree macro (domino / domino-compound, `shapt/macro.py`) + the sum "
         "stage: 32 `XOR2_X1` (p = a xor b), 24 kit `sg13g2_and2_1` (g = a and b for the CSEL4 inputs; the row "
         "library has no AND2), 8 `CSEL4` (4-bit carry-select sums; cin = the tree's c4k through a row-library `CLKBUF` "
         "(7 of them: CSEL4's cin is 36 fF, too much for the tree's small output inverters), group 0 cin = 0 "
         "from a kit tie cell), 1 kit `sg13g2_a21o_1` (cout = GG16 | GP16 & c16). Verilog: "
         "`views/verilog/SHAPT_ADD32_MIX.v` (`shapt/compare/adder.py`).",
         "- **SHAPT DOM** (full run only): the same with the `BK32_DOM` macro.",
         "- **kit TIGHT**: `assign {cout, s} = a + b` synthesized from sg13g2_stdcell with the flow's "
         "Kogge-Stone wrapped-adder synthesis at a 0.4 ns budget (`blocks/kitadder/README.md`); "
         "**kit RELAXED**: ripple carry, area script, 20 ns budget (the smallest).",
         "", "## The shared block (`blocks/compare`)", "",
         f"One OpenROAD block (platform ihp-sg13g2) holds the SHAPT MIX adder (the macro as a hard macro from its "
         f"GDS and LEF, placed at x {b['geometry']['macro_xy'][0]:g}, y {b['geometry']['macro_xy'][1]:g} um; the sum-stage cells placed and routed by the flow) "
         f"and the kit TIGHT adder, each with its own ports. Die {b['geometry']['die'][2]} x {b['geometry']['die'][3]} um. "
         "The macro's power: its Metal4 straps carry TopMetal1 pads (Via4 / Metal5 / TopVia1 stacks inside the macro, "
         "`shapt/macro.py` top_power_pads); one VDD and one VSS TopMetal2 stripe of the block cross the macro and land "
         "on the pads (`blocks/compare/pdn.tcl`).", "",
         f"| check | result |", "|---|---|",
         f"| kit DRC `run_drc.py --no_density` (every other rule) on the merged 6_final.gds | "
         f"**{b['drc_errors']} errors** {b.get('drc_by_rule') or ''} ({b['drc_seconds']:.0f} s) |",
         f"| kit LVS `run_lvs.py --run_mode=deep` against the flow's CDL + kit, row and macro CDL | "
         f"**{'match' if b['lvs_match'] else 'MISMATCH'}** ({b['lvs_seconds']:.0f} s) |",
         f"| flow (synthesis to 6_final.gds + CDL) | {b['flow_seconds']:.0f} s on {b['cores']} cores |", ""]
    L += ["## Figures", "",
          f"Corners: tt = mos_tt 1.2 V 27 C (Liberty typ 25 C), ss = mos_ss 1.08 V 125 C (Liberty slow). "
          + _fo4.line(("tt", "ss"), fo4) + " FO4x is given for the Magic-extracted SHAPT adders only "
          "(the kit adders are timed by OpenSTA on the kit Liberty). "
          "Every output loaded with 0.4 fF; inputs 50 ps ramps.", "",
          "| adder | delay tt (ns) | FO4 | FO4x | delay ss (ns) | FO4 | FO4x | energy / addition tt (fJ) | ss (fJ) | "
          "leakage tt (nW) | ss (nW) | area (um2) | cells | transistors |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in R:
        L.append(f"| {r['name']} | {_f(r['delay_tt'], 3)} | {_f(r['fo4_tt'], 1)} | {_f(r.get('fo4x_tt'), 1)} | "
                 f"{_f(r['delay_ss'], 3)} | {_f(r['fo4_ss'], 1)} | {_f(r.get('fo4x_ss'), 1)} | "
                 f"{_f(r['energy_tt'], 0)} | {_f(r['energy_ss'], 0)} | "
                 f"{_f(r['leak_tt'], 1)} | {_f(r['leak_ss'], 1)} | {_f(r['area_um2'], 0)} | {r['cells']} | "
                 f"{r['transistors']} |")
    L += ["", "Delay sources: SHAPT = ngspice on the extracted netlist (below), the critical vector of "
          f"*{_paper.title()}* (\"the paper\"; Section 4, Fig. 9); "
          "kit = OpenSTA with the kit Liberty and the routed OpenRCX parasitics (worst path), cross-checked in "
          "ngspice below.", ""]
    # ratios
    sh = [r for r in R if r["name"].startswith("SHAPT")]
    kits = [r for r in R if r["name"].startswith("kit")]
    if sh and kits:
        L += ["### Ratios SHAPT / kit", "",
              "| SHAPT | kit | delay tt | delay ss | energy tt | energy ss | leakage tt | leakage ss | area | transistors |",
              "|---|---|---|---|---|---|---|---|---|---|"]
        for s in sh:
            for k in kits:
                L.append(f"| {s['name']} | {k['name']} | {_ratio(s['delay_tt'], k['delay_tt'])} | "
                         f"{_ratio(s['delay_ss'], k['delay_ss'])} | {_ratio(s['energy_tt'], k['energy_tt'])} | "
                         f"{_ratio(s['energy_ss'], k['energy_ss'])} | {_ratio(s['leak_tt'], k['leak_tt'])} | "
                         f"{_ratio(s['leak_ss'], k['leak_ss'])} | {_ratio(s['area_um2'], k['area_um2'])} | "
                         f"{_ratio(s['transistors'], k['transistors'])} |")
        L.append("")
    # SHAPT detail
    L += ["## SHAPT: proof that it adds (extracted ngspice)", "",
          "Netlist (`shapt/compare/shapt_sim.py`): the macro as Magic extracts it (C, cthresh 0, its own "
          "Metal4/Metal5 wiring inside); XOR2_X1 and CSEL4 as Magic extracts their tap frames (the netlists the row "
          "Liberty is characterized on); the kit cells of the sum stage from the kit CDL (schematic). **Wiring "
          "between them (MIX)**: the routed shared block: connectivity from its routed database (checked to equal "
          "`SHAPT_ADD32_MIX.v` instance by instance and pin by pin: no buffer, no resizing) and every SHAPT net's R "
          "and C from OpenRCX with the flow's rules, coupling to other nets taken to ground. Antenna diodes the flow "
          "put on SHAPT nets are not simulated. **DOM**: the block does not hold it; the same cells with each net's "
          "total wire C from the MIX block lumped on the net (its macro is 39 % wider: an estimate).", "",
          "Stimulus: one addition per clock cycle at the macro's rated cycle (tt 10 ns, ss 16 ns; "
          "`shapt/sim/tree_post.py` CYCLE): operands change in precharge (clk low, 10 % into the cycle), clk rises "
          "at half cycle; every s_i and cout sampled at the end of evaluate and compared with integer a + b; "
          "vectors: the paper's critical vector (a = 1, b = 2^32-1), zeros, ones, then random pairs (the kit "
          "benches' generator and seed).", "",
          "| adder | corner | wiring | vectors | all sums = a + b | delay, critical vector (ns) | worst over the vectors (ns) | "
          "energy / addition (fJ, random) | min..max (fJ) | leakage precharge / evaluate (nW) | ngspice (s) |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for v, d in res.get("shapt", {}).items():
        for c, run in d["runs"].items():
            lk = d["leakage"].get(c, {})
            L.append(f"| SHAPT {v} | {c} | {run['wiring']} | {run['vectors']} | "
                     f"{'yes' if run['ok'] else 'NO: ' + str(run['n_mismatches'])} | {_f(run['delay_critical_ns'], 3)} | "
                     f"{_f(run['delay_worst_ns'], 3)} ({run['delay_worst_vector']}) | {_f(run['energy_fj'], 0)} | "
                     f"{_f(run['energy_min_fj'], 0)}..{_f(run['energy_max_fj'], 0)} | "
                     f"{_f(lk.get('precharge_nw'), 1)} / {_f(lk.get('evaluate_nw'), 1)} | {run['seconds']:.0f} |")
    L += ["", "ngspice solver per run: " + "; ".join(
        f"{v} {c}: {run.get('solver', 'method=gear klu')}" for v, d in res.get("shapt", {}).items()
        for c, run in d["runs"].items()) + " (the adder benches' one setting, `shapt/compare/shapt_sim.py` SOLVER).", ""]
    L += ["", "Icarus (the Verilog models: the adder over `shapt_cells.v`, `shapt_row.v`, `BK32_*.v` and the kit's "
          "cell models): " + ", ".join(f"{_run.adder.top_name(v)} {x['vectors']} vectors, {x['mismatches']} mismatches"
                                          f"{'' if x['committed_equals_generated'] else ' (COMMITTED VIEW DIFFERS)'}"
                                          for v, x in res["verilog"].items()) + ".", ""]
    for v, d in res.get("shapt", {}).items():
        c = d["counts"]
        L.append(f"- SHAPT {v} contents: " + ", ".join(f"{k} x{n}" for k, n in c["instances"].items()) +
                 f"; transistors " + ", ".join(f"{k} {n}" for k, n in c["transistors"].items()) +
                 f"; area (um2) " + ", ".join(f"{k} {n}" for k, n in c["area_um2"].items()) + ".")
    L.append("")
    # kit detail
    kb = res.get("kit_block")
    if kb:
        L += ["## Kit adder: STA and the ngspice cross-check", "",
              "| adder | corner | STA worst path (ns) | ngspice, STA's critical transitions (ns) | STA / ngspice | "
              "energy (fJ, vectors) | leakage ngspice / STA (nW) |", "|---|---|---|---|---|---|---|"]
        for c in ("tt", "ss"):
            cr = kb["crit"].get(c, {})
            e = kb["energy"].get(c, {})
            L.append(f"| TIGHT in the shared block | {c} | {kb['sta'][c]['delay_ns']:.4f} | "
                     f"{_f(cr.get('ngspice_delay_ns'), 4)} | {_ratio(kb['sta'][c]['delay_ns'], cr.get('ngspice_delay_ns'), 3)} | "
                     f"{_f(e.get('energy_fj'), 0)} ({e.get('vectors', '-')}) | "
                     f"{_f(kb['leakage_ngspice'].get(c, {}).get('leakage_nw'), 1)} / {_f(kb['sta'][c]['leakage_nw'], 1)} |")
        ka = res.get("kitadder")
        if ka:
            for n in ("TIGHT", "RELAXED"):
                s = ka["summary"].get(n)
                if not s:
                    continue
                for c in ("tt", "ss"):
                    L.append(f"| {n} (blocks/kitadder) | {c} | {s[f'sta_{c}_ns']:.4f} | {_f(s.get(f'ngspice_{c}_ns'), 4)} | "
                             f"{_ratio(s[f'sta_{c}_ns'], s.get(f'ngspice_{c}_ns'), 3)} | {_f(s.get(f'energy_{c}_fj'), 0)} "
                             f"({ka['plan']['vectors']}) | {_f(s.get(f'leakage_ngspice_{c}_nw'), 1)} / "
                             f"{_f(s.get(f'leakage_sta_{c}_nw'), 1)} |")
        L.append("")
    # paper
    mix = res.get("shapt", {}).get("MIX", {}).get("runs", {}).get("tt")
    dom = res.get("shapt", {}).get("DOM", {}).get("runs", {}).get("tt")
    fo, fox = fo4["tt"]["fo4_ps"], fo4["tt"]["fo4x_ps"]
    lo, hi = _run.PAPER_FO4_PS
    L += ["## Beside the paper's Table III (Section 4)", "",
          "The paper's figures are for the **tree alone** (carries, no sum stage), its 45 nm 1 V CMOS process "
          "(Section 3.3), post-layout, 75 C, Monte Carlo mean (Section 4); ours here are the **whole adder** at tt 27 C (tree alone: `reports/trees.md`). "
          f"The paper states no FO4 of its process: its delays are shown in FO4 for an assumed {lo:g}..{hi:g} ps "
          "(a band, not a figure of the paper). Energy and area are not FO4-scalable across 45 nm 1 V and 130 nm "
          "1.2 V and are listed as they are.", "",
          "| design | delay | in FO4 | in FO4x | energy TT (fJ) | area (um2) |", "|---|---|---|---|---|---|"]
    for n, p in _run.PAPER.items():
        L.append(f"| paper {n} (tree) | {p['mu_ps']:.0f} ps | {p['mu_ps'] / hi:.1f}..{p['mu_ps'] / lo:.1f} | - | "
                 f"{p['e_tt']} | {p['area']} |")
    for name, run, d in (("SHAPT MIX (adder)", mix, res.get("shapt", {}).get("MIX")),
                         ("SHAPT DOM (adder)", dom, res.get("shapt", {}).get("DOM"))):
        if run:
            ps = run['delay_critical_ns'] * 1000
            L.append(f"| {name} | {ps:.0f} ps | {ps / fo:.1f} | {ps / fox:.1f} | "
                     f"{_f(run['energy_fj'], 0)} | {d['counts']['area_total_um2']:.0f} |")
    macro_um = {_run.adder.TREES[v]: d["counts"]["macro_um"] for v, d in res.get("shapt", {}).items()}
    for tname, t in sorted(res.get("trees", {}).items()):
        wh = macro_um.get(tname)
        area = f"{wh[0] * wh[1]:.0f}" if wh else "-"
        L.append(f"| SHAPT {tname} (tree alone, `make trees`, carries) | {t['worst_ps']:.0f} ps | "
                 f"{t['worst_ps'] / fo:.1f} | {t['worst_ps'] / fox:.1f} | {t['energy_fj']:.0f} | {area} |")
    for r in kits:
        L.append(f"| {r['name']} | {r['delay_tt'] * 1000:.0f} ps | {r['fo4_tt']:.1f} | - | {_f(r['energy_tt'], 0)} | "
                 f"{_f(r['area_um2'], 0)} |")
    if res.get("trees"):
        L += ["", "The fair comparison with the paper is tree against tree in FO4: the paper's trees take about "
              "6.5-15 FO4 (for the assumed FO4 band), ours "
              + ", ".join(f"{t['worst_ps'] / fo:.0f} FO4 = {t['worst_ps'] / fox:.0f} FO4x ({n})"
                          for n, t in sorted(res["trees"].items()))
              + " at tt 27 C. Our leaves drive long Metal4/Metal5 trunks from small output inverters "
              "(reports/trees.md); the paper does not say how its wires were driven."]
    L.append("")
    L += ["", "## What differs (read before the ratios)", "",
          "- **What the delay measures.** SHAPT: clk 50 % (evaluate starts) to the last s / cout 50 % crossing, on the "
          "paper's critical vector (and the worst over all simulated vectors); the operands are already stable "
          "(they change in precharge), so p = a xor b and g = a and b are not on this path. Kit: operand change to "
          "the last output (OpenSTA worst path; ngspice on the STA's critical transitions agrees within a few %). "
          "A domino adder also needs the operands before evaluate and a precharge phase: in a pipeline its cycle is "
          "evaluate + precharge (here rated 10 ns at tt), the static adder's is its delay plus register overhead.",
          "- **Energy**: SHAPT per clock cycle (precharge + evaluate, clock buffers inside the macro included, the "
          "ideal clock source's own charge not), mean over the random vectors; kit per addition (one operand change "
          "per cycle, from the previous operands), the same operand pairs. Domino switches its dynamic nodes every "
          "cycle whatever the data; static logic only on toggles.",
          "- **Leakage**: SHAPT with the inputs held, clk low and clk high (the supply current averaged over the last "
          "5 ns of a 20 ns hold: the domino nodes' DC solution does not converge from scratch; the table gives the "
          "mean of the two phases); kit at DC (ngspice operating points), OpenSTA's Liberty figure beside it.",
          "- **Area**: SHAPT = macro outline + the sum-stage cells' outlines (the block's fill TAPs not counted; our "
          "row cells are tapless and need them); kit = the placed logic cells' outlines (fill cells not counted).",
          "- **Netlists**: SHAPT cells Magic-extracted (C only, no R inside the cells); kit cells are schematic "
          "CDL (no cell-internal parasitics) with routed R and C; SHAPT wiring from the same block's OpenRCX "
          "(DOM: lumped estimate).",
          "- **Corners**: ngspice at 27 C / 125 C; the kit Liberty at 25 C / 125 C.", ""]
    if ci:
        L += ["Reduced run: SHAPT MIX at tt only with 2 random vectors (and the critical vector, zeros, ones), "
              "leakage on one operand pair; no DOM; the kit adder of the shared block (TIGHT settings) is the "
              "TIGHT kit adder, with 4 energy vectors and one critical path at tt; no RELAXED (its own flow is "
              "`make kitadder`).", ""]
    L += ["## Runtimes (s)", "", "| step | s |", "|---|---|"]
    for k, v in res["seconds"].items():
        L.append(f"| {k} | {v:.0f} |")
    L.append("")
    return "\n".join(L)
