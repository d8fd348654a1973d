"""The SHAPT 32-bit adder in ngspice, extracted: proof that it adds, delay, energy, leakage.

    python3 -m shapt.compare.shapt_sim [--variant MIX] [--corner tt] [--random 20] [--wiring spef]

Netlist (out/compare/shapt/VARIANT_WIRING/adder.sp):
  - the carry-tree macro: Magic extraction (C, cthresh 0) of out/gds/BK32_*.gds, its own
    Metal4/Metal5 wiring included (shapt/sim/tree_post.py extract);
  - XOR2_X1 and CSEL4: Magic extraction (C) of their tap frames (shapt/sim/post.py, the
    netlists the row Liberty is characterized on);
  - the kit cells of the sum stage (sg13g2_and2_1, sg13g2_a21o_1, sg13g2_tielo): the
    kit's CDL (schematic; no cell-internal parasitics, as in shapt/compare/kitadder.py);
  - the wiring between them, by ``wiring``:
      spef    the routed compare block (blocks/compare): connectivity from its routed
              database and every SHAPT net's R and C from OpenRCX (the flow's rules),
              coupling to nets outside the SHAPT adder taken to ground; MIX only;
      lumped  each net's total wire C from that SPEF, lumped on the net (no R): the
              BK32_DOM variant, which the block does not hold (its macro is 39 % wider,
              so its a/b/carry wires are somewhat longer: an estimate);
      none    no wiring between the cells (lower bound; a fallback without the block).
Stimulus (as shapt/sim/tree.py): per cycle the operands change at 10 % of the cycle (in
precharge, 50 ps ramps), clk rises at half cycle, falls at the end; 0.4 fF on every s
and cout; the cycle is the macro's rated one (shapt/sim/tree_post.py CYCLE: tt 10 ns,
ss 16 ns).  Checked at the end of every evaluate against integer a + b
(shapt/refadd.py carry_into for every bit), and every tree carry low in precharge.
Delay: clk 50 % to the last 50 % crossing of any s / cout in that evaluate, on the
critical vector of Fig. 9 (Section 4) of *Design of high-speed low-power parallel-prefix
adder trees in nanometer technologies* (a = 1, b = 2^32 - 1) and the worst over all vectors.
Energy per addition: supply charge x VDD per cycle, mean over the random vectors
(operands from the generator and seed of shapt/sim/tree.py and kitadder.py).
Time step: at most T_EDGE/5 (``bench.tran``) in the adder run and the leakage run;
tests/test_steps.py halves it on the critical vector.  A run past its timeout stops
with an error naming it (no other solver setting is tried).
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from pathlib import Path

from .. import refadd
from ..sim import bench
from . import adder, kitadder

ROOT = adder.ROOT
OUT = ROOT / "out" / "compare" / "shapt"
BLOCK_OUT = ROOT / "out" / "compare" / "block"
EXPORT = BLOCK_OUT / "export"
C_LOAD = kitadder.C_LOAD
T_EDGE = kitadder.T_EDGE
WIDTH = 32
SHAPT_PORT = re.compile(r"^(?:(a|b|s)\[(\d+)\]|cout|clk)$")


class SimError(RuntimeError):
    pass


def cycle(corner: str) -> float:
    from ..sim.tree_post import CYCLE
    return CYCLE[corner]


# ---------------------------------------------------------------- the routed block
def export_block() -> Path:
    """cells.tsv / flat.spef / flat.v of the routed compare block (OpenRCX, flat)."""
    odb = BLOCK_OUT / "flow" / "results" / "ihp-sg13g2" / "compare" / "base" / "6_final.odb"
    if not odb.is_file():
        raise SimError(f"{odb} missing: run python3 -m shapt.compare.block first")
    EXPORT.mkdir(parents=True, exist_ok=True)
    tcl = EXPORT / "export.tcl"
    tcl.write_text(kitadder.EXPORT_TCL.replace("%FILLERS%", " ".join(sorted(kitadder.FILLERS | {"TAP"}))))
    env = dict(__import__("os").environ, KA_ODB=str(odb), KA_DIR=str(EXPORT),
               KA_CDL=str(BLOCK_OUT / "in" / "masters.cdl"),
               KA_RCX=str(kitadder.FLOW_HOME / "platforms/ihp-sg13g2/rcx_patterns.rules"))
    try:
        kitadder._run([kitadder._tool("openroad"), "-exit", "-no_splash", "-no_init", str(tcl)],
                      EXPORT / "export.log", env=env, what="openroad export (compare)")
    except kitadder.KitAdderError as e:
        raise SimError(str(e)) from None
    return EXPORT


def _node_name(net: str) -> str:
    """Flow net name -> the adder's own net name (u_shapt.p3 -> p3, a[3] -> a3)."""
    n = net.replace("\\", "")
    n = re.sub(r"^u_shapt[./]", "", n)
    m = re.fullmatch(r"(a|b|s)\[(\d+)\]", n)
    return f"{m.group(1)}{m.group(2)}" if m else n


def block_shapt(dest: Path = EXPORT) -> tuple[list, set]:
    """The SHAPT instances of the routed block (name, master, pins) and their nets."""
    insts = [i for i in kitadder.read_cells(dest)
             if re.match(r"u_shapt[./]", i.name) and i.master not in kitadder.FILLERS | {"TAP"}]
    nets = {n for i in insts for p, n in i.pins.items() if p not in ("VDD", "VSS")}
    # the tie cell of group 0's carry-in (the flow shares it with the kit adder's constants)
    insts += [i for i in kitadder.read_cells(dest) if i.master == adder.KIT_TIE and
              not re.match(r"u_shapt[./]", i.name) and set(i.pins.values()) & nets]
    return insts, nets


def check_block_netlist(variant: str, insts) -> list[str]:
    """Differences between the block's SHAPT instances and shapt/compare/adder.py."""
    want = {i.name: i for i in adder.describe(variant)}
    got = {re.sub(r"^u_shapt[./]", "", i.name): i for i in insts}
    bad = []
    for name, i in want.items():
        g = got.get(name)
        if g is None:
            bad.append(f"{name} ({i.cell}) missing in the block")
            continue
        if g.master != i.cell:
            bad.append(f"{name}: {g.master} in the block, {i.cell} in the adder")
        for p, n in i.pins.items():
            gn = _node_name(g.pins.get(p, "?"))
            if n != "tie0" and gn != n:
                bad.append(f"{name}.{p}: net {gn} in the block, {n} in the adder")
    extra = [n for n, g in got.items() if n not in want and g.master != adder.KIT_TIE]
    bad += [f"{n} ({got[n].master}) in the block only" for n in extra]
    return bad


def spef_name_map(text: str) -> dict[str, str]:
    """A SPEF's *NAME_MAP: index (*12) -> net name, escapes removed."""
    names = {}
    nm = re.search(r"\*NAME_MAP(.*?)\n\s*\n(?=\*)", text, re.S)
    if nm:
        for ln in nm.group(1).splitlines():
            f = ln.split(None, 1)
            if len(f) == 2:
                names[f[0]] = f[1].strip().replace("\\", "")
    return names


def _spef_blocks(path: Path, keep_net) -> tuple[str, set[str]]:
    """The SPEF with only the D_NETs keep_net(name, conns) accepts (header kept)."""
    text = path.read_text()
    head, _, body = text.partition("*D_NET")
    names = spef_name_map(head)
    out, kept = [head], set()
    for blk in ("*D_NET" + body).split("*D_NET")[1:]:
        first = blk.split(None, 1)[0]
        net = names.get(first, first.replace("\\", ""))
        conns = [names.get(t.split(":")[0], t.split(":")[0].replace("\\", ""))
                 for t in re.findall(r"^\s*\*[IP]\s+(\S+)", blk, re.M)]
        if keep_net(net, conns):
            out.append("*D_NET" + blk)
            kept.add(net)
    return "".join(out), kept


# ---------------------------------------------------------------- netlist
def _sub(netlist: Path, cell: str) -> tuple[str, list[str]]:
    try:
        sub, pins = bench.load_cdl(netlist, cell)
        return bench.drop_zero_caps(sub), pins     # the extracted netlists' 0 F capacitors
    except bench.SimError as e:
        raise SimError(str(e)) from None


def cell_netlists(variant: str, tree_pex: Path | None = None,
                  cells_dir: Path = OUT / "cells") -> dict[str, tuple[str, list[str]]]:
    """.subckt text and pin order of every master of the adder; the macro extracted
    again (into ``cells_dir``/NAME: `make trees` runs beside, with its own extraction)
    unless ``tree_pex`` (its extracted netlist) is given; the row cells extracted into
    ``cells_dir``."""
    from ..sim import post, tree_post
    tname = adder.TREES[variant]
    subs = {tname: _sub(Path(tree_pex) if tree_pex else tree_post.extract(tname, Path(cells_dir) / tname), tname)}
    for c in ("XOR2_X1", "CSEL4", "CLKBUF"):
        gds = ROOT / "out" / "gds" / f"{c}_frame.gds"
        if not gds.is_file():
            raise SimError(f"{gds} missing: run make gds first")
        r = post.extracted_netlists(c, gds, Path(cells_dir) / c)
        subs[c] = _sub(Path(r["pex"]), c)
    kit = kitadder.read_kit_cells()
    for c in (adder.KIT_AND, adder.KIT_AO, adder.KIT_TIE):
        k = kit[c]
        subs[c] = ("\n".join([f".subckt {k.name} {' '.join(k.pins)}", *k.lines, ".ends"]) + "\n", k.pins)
    return subs


def port_node(net: str) -> str:
    m = re.fullmatch(r"(a|b|s)(\d+)", net)
    if m:
        return f"{m.group(1)}_{m.group(2)}"
    return {"VDD": "vdd", "VSS": "vss", "tie0": "vss"}.get(net, net)


def build(variant: str, wiring: str, dest: Path | None = None, tree_pex: Path | None = None) -> dict:
    """OUT/VARIANT_WIRING/adder.sp (or dest/adder.sp, the row cells extracted into
    dest/cells): subckts and the flat top (nodes vdd, vss, clk, a_i, b_i, s_i, cout);
    tree_pex: see cell_netlists."""
    if wiring == "spef" and variant != "MIX":
        raise SimError("the routed block holds the MIX adder only (use --wiring lumped for DOM)")
    cells_dir = Path(dest) / "cells" if dest else OUT / "cells"
    dest = Path(dest) if dest else OUT / f"{variant}_{wiring}"
    dest.mkdir(parents=True, exist_ok=True)
    subs = cell_netlists(variant, tree_pex, cells_dir)
    lines = ["* " + adder.top_name(variant) + f": extracted cells, wiring '{wiring}' (shapt/compare/shapt_sim.py)"]
    for text, _ in subs.values():
        lines.append(text.rstrip())
    info = {"variant": variant, "wiring": wiring, "instances": 0}
    if wiring == "spef":
        insts, nets = block_shapt()
        bad = check_block_netlist(variant, insts)
        if bad:
            raise SimError("the block's SHAPT netlist differs from the adder's: " + "; ".join(bad[:5]))
        pin_keys = {f"{i.name}:{p}" for i in insts for p in i.pins}
        text, kept = _spef_blocks(EXPORT / "flat.spef",
                                  lambda n, conns: n in nets and n not in ("VDD", "VSS"))
        (dest / "shapt.spef").write_text(text)
        par = kitadder.read_spef(dest / "shapt.spef")
        ids: dict[str, str] = {}

        def nid(key: str) -> str:
            if key not in ids:
                base = key.split(":")[0]
                if key in pin_keys or ":" in key:
                    ids[key] = f"w{len(ids)}"
                else:
                    ids[key] = port_node(_node_name(base)) if SHAPT_PORT.match(base) or base.upper() in ("VDD", "VSS") \
                        else f"w{len(ids)}"
            return ids[key]
        # a net's own name is its node when no pin node is in the SPEF
        for k, i in enumerate(insts):
            _, pins = subs[i.master]
            nodes = []
            for p in pins:
                if p.upper() in ("VDD", "VSS"):
                    nodes.append(p.lower())
                    continue
                net = i.pins.get(p)
                if net is None:
                    raise SimError(f"{i.name} ({i.master}): pin {p} unconnected in the block")
                key = f"{i.name}:{p}"
                nodes.append(nid(key if key in par.pin_nodes else net))
            lines.append(f"Xs{k} {' '.join(nodes)} {i.master}")
        nr = nc = ng = 0
        for a, b, r in par.res:
            lines.append(f"Rw{nr} {nid(a)} {nid(b)} {r:.6g}")
            nr += 1
        # a node is part of the SHAPT wiring when a resistor, a pin or a port reaches it;
        # a coupling cap to any other node (another net's) goes to ground
        wired = set(ids) | {a for a, _, _ in par.res} | {b for _, b, _ in par.res}
        for a, b, c in par.cap:
            if c <= 0:
                continue
            if a not in wired:              # the foreign node first: swap
                a, b = b, a
                if a is None or a not in wired:
                    continue
            other = b if (b is not None and b in wired) else None
            ng += b is not None and other is None
            lines.append(f"Cw{nc} {nid(a)} {nid(other) if other else 0} {c:.6g}")
            nc += 1
        # ports: the port net's node is its name
        for p in [f"a[{i}]" for i in range(WIDTH)] + [f"b[{i}]" for i in range(WIDTH)] + \
                 [f"s[{i}]" for i in range(WIDTH)] + ["cout", "clk"]:
            if p in ids and ids[p] != port_node(_node_name(p)):
                lines.append(f"Rport_{port_node(_node_name(p))} {ids[p]} {port_node(_node_name(p))} 1m")
        info.update({"instances": len(insts), "resistors": nr, "capacitors": nc,
                     "coupling_to_ground": ng, "bridged_pins": par.bridged,
                     "wire_c_ff": round(sum(c for _, _, c in par.cap) * 1e15, 2)})
    else:
        lumped: dict[str, float] = {}
        if wiring == "lumped":
            par_text, _ = _spef_blocks(EXPORT / "flat.spef", lambda n, conns: True)
            for blk in par_text.split("*D_NET")[1:]:
                f = blk.split()
                net = _node_name(f[0])
                lumped[net] = float(f[1])
            # D_NET total cap is in the SPEF's C_UNIT
            m = re.search(r"\*C_UNIT\s+([\d.eE+-]+)\s+(\w+)", par_text)
            unit = float(m.group(1)) * {"PF": 1e-12, "FF": 1e-15}[m.group(2).upper()] if m else 1e-12
            names = {k: _node_name(v) for k, v in spef_name_map(par_text).items()}
            lumped = {names.get(k, k): v * unit for k, v in lumped.items()}
        total = 0.0
        for k, i in enumerate(adder.describe(variant)):
            _, pins = subs[i.cell]
            nodes = [p.lower() if p.upper() in ("VDD", "VSS") else port_node(i.pins[p]) for p in pins]
            lines.append(f"Xs{k} {' '.join(nodes)} {i.cell}")
        if wiring == "lumped":
            nets = {n for i in adder.describe(variant) for n in i.pins.values()} - {"tie0"}
            for n in sorted(nets):
                c = lumped.get(n)
                if c:
                    lines.append(f"Cw_{port_node(n)} {port_node(n)} 0 {c:.6g}")
                    total += c
        info.update({"instances": len(adder.describe(variant)), "wire_c_ff": round(total * 1e15, 2)})
    (dest / "adder.sp").write_text("\n".join(lines) + "\n")
    net = (dest / "adder.sp").resolve()
    info["netlist"] = str(net.relative_to(ROOT) if net.is_relative_to(ROOT) else net)
    (dest / "netlist.json").write_text(json.dumps(info, indent=1) + "\n")
    return info


# ---------------------------------------------------------------- simulation
CRITICAL_ONLY = -1      # n_random: the critical vector alone (the step test)


def vectors(n_random: int) -> list[tuple[str, int, int]]:
    full = (1 << WIDTH) - 1
    v = [("critical", *refadd.critical_vector(WIDTH)), ("zeros", 0, 0), ("ones", full, full)]
    if n_random == CRITICAL_ONLY:
        return v[:1]
    v += [(f"rand{k}", a, b) for k, (a, b) in enumerate(kitadder.random_operands(n_random))]
    return v


def _deck(netlist: Path, corner: str, vecs, period: float, save: list[str],
          steps: float = bench.STEPS_PER_EDGE) -> str:
    cor = bench.corner(corner)
    vdd = cor.vdd
    src = {f"{p}_{i}": [(0.0, 0.0)] for p in "ab" for i in range(WIDTH)}
    clk = [(0.0, 0.0)]
    for k, (_, a, b) in enumerate(vecs):
        t0 = k * period
        for i in range(WIDTH):
            for p, w in (("a", a), ("b", b)):
                v = vdd * ((w >> i) & 1)
                pts = src[f"{p}_{i}"]
                if pts[-1][1] != v:
                    pts += [(t0 + 0.1 * period, pts[-1][1]), (t0 + 0.1 * period + T_EDGE, v)]
        clk += [(t0 + period / 2, 0.0), (t0 + period / 2 + T_EDGE, vdd), (t0 + period, vdd),
                (t0 + period + T_EDGE, 0.0)]
    tstop = len(vecs) * period
    L = [f"* SHAPT adder, corner {corner}", f".lib cornerMOSlv.lib {cor.lib}", f".temp {cor.temp:g}",
         f".option {SOLVER}", f".include {netlist}", f"Vdd vdd 0 DC {vdd:g}", "Vss vss 0 DC 0"]
    for n, pts in src.items():
        L.append(f"V_{n} {n} 0 {bench.pwl(pts + [(tstop + period, pts[-1][1])])}")
    L.append(f"V_clk clk 0 {bench.pwl(clk + [(tstop + period, clk[-1][1])])}")
    for o in [f"s_{i}" for i in range(WIDTH)] + ["cout"]:
        L.append(f"Cl_{o} {o} 0 {C_LOAD:g}")
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
          bench.tran(T_EDGE, tstop, steps),
          f"wrdata out.dat {' '.join(save)}", "quit", ".endc", ".end", ""]
    return "\n".join(L)


# the one solver setting of the adder benches (as shapt/sim/tree.py's OPTIONS): a run that
# does not converge with it is an error, never rerun with other settings
SOLVER = "method=gear klu"


def _solve(deck: str, work: Path, timeout: float) -> str:
    """ngspice on the deck at SOLVER (kept in work/solver); a failure raises SimError."""
    try:
        kitadder._ngspice(deck, work, timeout=timeout)
    except kitadder.KitAdderError as e:
        raise SimError(str(e)) from None
    (work / "solver").write_text(SOLVER + "\n")
    return SOLVER


def run(variant: str, corner: str, n_random: int, wiring: str, netlist: Path | None = None,
        timeout: float = 3600, rebuild: bool = False, reuse: bool = False,
        steps: float = bench.STEPS_PER_EDGE) -> dict:
    """One transient run; the netlist as build() last wrote it (rebuild: write it first),
    or the given one (a damaged copy in the tests).  reuse: take the waveforms of a
    finished run of the same deck and netlist (debugging the measurements).
    steps: points per input edge (maximum step T_EDGE / steps)."""
    t_start = time.monotonic()
    stamp = OUT / f"{variant}_{wiring}" / "netlist.json"
    if netlist is not None:
        info = {"netlist": str(netlist), "wiring": wiring}
    elif rebuild or not stamp.is_file():
        info = build(variant, wiring)
    else:
        info = json.loads(stamp.read_text())
    net = ROOT / info["netlist"] if netlist is None else Path(netlist)
    cor = bench.corner(corner)
    period = cycle(corner)
    vecs = vectors(n_random)
    outs = [f"s_{i}" for i in range(WIDTH)] + ["cout"]
    save = ["v(clk)", "i(Vdd)"] + [f"v({o})" for o in outs]
    work = OUT / f"{variant}_{wiring}" / f"sim_{corner}_{n_random}" if netlist is None else \
        Path(netlist).parent / f"sim_{corner}_{n_random}"
    deck = _deck(net, corner, vecs, period, save, steps)
    same = (work / "deck.sp").is_file() and (work / "deck.sp").read_text() == deck and \
        (work / "out.dat").is_file() and (work / "done").is_file() and \
        (work / "done").read_text() == net.read_text()
    solver = SOLVER
    if not (reuse and same):
        (work / "done").unlink(missing_ok=True)
        solver = _solve(deck, work, timeout)
        (work / "done").write_text(net.read_text())
    elif (work / "solver").is_file():
        solver = (work / "solver").read_text().strip()
    names, cols = bench.read_wrdata(work / "out.dat")
    col = dict(zip(names, cols))
    tt = cols[0]
    vdd = cor.vdd
    mism, delays, per = [], {}, []
    i_vdd = col["i(Vdd)"]
    for k, (label, a, b) in enumerate(vecs):
        t0 = k * period
        want = a + b
        for j, o in enumerate(outs):
            v = bench.sample(tt, col[f"v({o})"], t0 + 0.98 * period)
            bit = (want >> j) & 1
            if int(v > vdd / 2) != bit:
                mism.append(f"{label} a={a:#010x} b={b:#010x}: {o}={int(v > vdd / 2)} expected {bit} ({v:.3f} V)")
        tc = t0 + period / 2 + T_EDGE / 2
        last = None
        for o in outs:
            x = kitadder._settled(tt, col[f"v({o})"], t0 + period / 2, t0 + period, vdd)
            if x is not None and (last is None or x > last):
                last = x
        delays[label] = round((last - tc) * 1e9, 4) if last else None
        q = 0.0
        for j in range(len(tt) - 1):
            if tt[j] >= t0 and tt[j + 1] <= t0 + period:
                q += (tt[j + 1] - tt[j]) * (i_vdd[j] + i_vdd[j + 1]) / 2
        per.append((label, -q * vdd))
    rand = [e for lab, e in per if lab.startswith("rand")]
    d = [x for x in delays.values() if x is not None]
    return {"variant": variant, "corner": corner, "wiring": wiring, "cycle_ns": period * 1e9,
            "vectors": len(vecs), "random": n_random, "ok": not mism, "mismatches": mism[:20],
            "n_mismatches": len(mism),
            "delay_critical_ns": delays.get("critical"), "delay_worst_ns": max(d) if d else None,
            "delay_worst_vector": max(delays, key=lambda k: delays[k] or 0),
            "energy_fj": round(sum(rand) / len(rand) * 1e15, 2) if rand else None,
            "energy_min_fj": round(min(rand) * 1e15, 2) if rand else None,
            "energy_max_fj": round(max(rand) * 1e15, 2) if rand else None,
            "energy_critical_fj": round(per[0][1] * 1e15, 2),
            "netlist": info, "solver": solver, "seconds": round(time.monotonic() - t_start, 1)}


# the leakage run's maximum step: a held state's current is read as a mean over its last
# quarter, LEAK_POINTS steps at least; the state changes (T_EDGE ramps) take ngspice's own
# step control, which starts each at T_EDGE/5 (the first step).  The evaluate current is not
# settled in the step: on the unwired MIX adder at tt (one operand pair) it read 83.32 nW at
# the delay benches' 10 ps, 82.60 at 50 ps (LEAK_POINTS 100, 4x faster), 80.98 at 200 ps;
# the precharge current 26.00 / 26.01 / 25.99 nW (tests/test_savings.py holds it within LEAK_TOL)
LEAK_POINTS = 100


def leak_tran(hold: float, tstop: float) -> str:
    """The tran line of the leakage run: first step T_EDGE/5, maximum step hold/4/LEAK_POINTS."""
    return f"tran {T_EDGE / bench.STEPS_PER_EDGE:g} {tstop:g} 0 {hold / 4 / LEAK_POINTS:g}"


def leakage(variant: str, corner: str, wiring: str, n: int = 2, hold: float = 20e-9,
            reuse: bool = False) -> dict:
    """Supply power (nW) with the inputs held: clk low (precharge) and clk high (evaluate)
    for n operand pairs, each state held `hold` and the supply current averaged over the
    last quarter of it (a transient, not an operating point: the DC solution of the
    domino nodes with their keepers does not converge from scratch).  The result is a DC
    current, so the step is ``leak_tran``'s, not a delay bench's T_EDGE/5."""
    dest = OUT / f"{variant}_{wiring}"
    net = dest / "adder.sp"
    if not net.is_file():
        build(variant, wiring)
    cor = bench.corner(corner)
    vdd = cor.vdd
    ops = kitadder.random_operands(n, seed=kitadder.SEED + 100)
    states = [(a, b, ck) for a, b in ops for ck in (0, 1)]
    src = {f"{p}_{i}": [] for p in "ab" for i in range(WIDTH)}
    clk = []
    for k, (a, b, ck) in enumerate(states):
        t0 = k * hold
        for i in range(WIDTH):
            for p, w in (("a", a), ("b", b)):
                v = vdd * ((w >> i) & 1)
                pts = src[f"{p}_{i}"]
                if not pts:
                    pts.append((0.0, v))
                elif pts[-1][1] != v:
                    pts += [(t0, pts[-1][1]), (t0 + T_EDGE, v)]
        v = vdd * ck
        if not clk:
            clk.append((0.0, v))
        elif clk[-1][1] != v:
            clk += [(t0, clk[-1][1]), (t0 + T_EDGE, v)]
    tstop = len(states) * hold
    L = [f"* SHAPT adder leakage, corner {corner}", f".lib cornerMOSlv.lib {cor.lib}", f".temp {cor.temp:g}",
         f".option {SOLVER}", f".include {net}", f"Vdd vdd 0 DC {vdd:g}", "Vss vss 0 DC 0"]
    for nme, pts in src.items():
        L.append(f"V_{nme} {nme} 0 {bench.pwl(pts + [(tstop + hold, pts[-1][1])])}")
    L.append(f"V_clk clk 0 {bench.pwl(clk + [(tstop + hold, clk[-1][1])])}")
    L += [f"Cl_{o} {o} 0 {C_LOAD:g}" for o in [f"s_{i}" for i in range(WIDTH)] + ["cout"]]
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
          leak_tran(hold, tstop), "wrdata leak.dat i(Vdd)", "quit", ".endc", ".end", ""]
    work = dest / f"leak_{corner}"
    deck = "\n".join(L)
    same = (work / "deck.sp").is_file() and (work / "deck.sp").read_text().split("\n", 5)[-1] == deck.split("\n", 5)[-1] \
        and (work / "done").is_file() and (work / "done").read_text() == net.read_text()
    if not (reuse and same):
        (work / "done").unlink(missing_ok=True)
        _solve(deck, work, 3600)
        (work / "done").write_text(net.read_text())
    _, cols = bench.read_wrdata(work / "leak.dat")
    tt, i = cols
    vals = {"pre": [], "eval": []}
    for k, (_, _, ck) in enumerate(states):
        t0, t1 = k * hold + 0.75 * hold, (k + 1) * hold
        q = sum((tt[j + 1] - tt[j]) * (i[j] + i[j + 1]) / 2 for j in range(len(tt) - 1)
                if tt[j] >= t0 and tt[j + 1] <= t1)
        vals["eval" if ck else "pre"].append(-q / (t1 - t0) * vdd * 1e9)
    pre, ev = sum(vals["pre"]) / n, sum(vals["eval"]) / n
    return {"corner": corner, "vectors": n, "hold_ns": hold * 1e9, "precharge_nw": round(pre, 3),
            "evaluate_nw": round(ev, 3), "leakage_nw": round((pre + ev) / 2, 3)}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shapt.compare.shapt_sim")
    ap.add_argument("--variant", default="MIX", choices=list(adder.TREES))
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--random", type=int, default=20)
    ap.add_argument("--wiring", default="spef", choices=["spef", "lumped", "none"])
    ap.add_argument("--export", action="store_true", help="export the routed block first")
    ap.add_argument("--leak", action="store_true")
    ap.add_argument("--reuse", action="store_true", help="take the waveforms of a finished run")
    a = ap.parse_args(argv)
    try:
        if a.export:
            export_block()
        r = run(a.variant, a.corner, a.random, a.wiring, rebuild=not a.reuse, reuse=a.reuse)
        if a.leak:
            r["leakage"] = leakage(a.variant, a.corner, a.wiring)
    except SimError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(json.dumps(r, indent=1))
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
