"""The kit adder inside the shared compare block (blocks/compare, instance u_kit):
OpenSTA with the routed parasitics at tt and ss, and the ngspice cross-check and energy
of shapt/compare/kitadder.py on its part of the routed netlist.  In the CI run this is
the TIGHT kit adder (the separate blocks/kitadder flow is the full run's).

The kit part is cut out of the block's export (shapt_sim.export_block): its instances
(u_kit.*) and the SPEF nets among them, coupling to other nets taken to ground, ports
ka/kb/ks/kcout renamed a/b/s/cout so that kitadder.py's benches run on it unchanged.
"""
from __future__ import annotations

import re
import shutil
import time
from pathlib import Path

from . import kitadder, shapt_sim

ROOT = kitadder.ROOT
DEST = ROOT / "out" / "compare" / "block" / "kit"
BLOCK = ROOT / "blocks" / "compare"
RENAME = [(re.compile(r"(?<![\w.\\])k([ab s])(\\?\[)".replace(" ", "")), r"\1\2"),
          (re.compile(r"(?<![\w.\\])kcout\b"), "cout")]


def _rename(text: str) -> str:
    for rx, rep in RENAME:
        text = rx.sub(rep, text)
    return text


def is_kit(name: str) -> bool:
    return bool(re.match(r"u_kit[./]", name.replace("\\", "")))


def cut(export: Path = shapt_sim.EXPORT, dest: Path = DEST) -> Path:
    if dest.exists():
        shutil.rmtree(dest)
    dest.mkdir(parents=True)
    rows = []
    nets = set()
    for ln in (export / "cells.tsv").read_text().splitlines():
        f = ln.split("\t")
        if len(f) >= 3 and is_kit(f[0]):
            rows.append(ln)
            nets |= {p.split("=", 1)[1].replace("\\", "") for p in f[3:]}
    if not rows:
        raise kitadder.KitAdderError(f"no u_kit instances in {export / 'cells.tsv'}")
    # the tie cells of its constants (the flow shares them with the SHAPT adder's)
    for ln in (export / "cells.tsv").read_text().splitlines():
        f = ln.split("\t")
        if len(f) >= 4 and not is_kit(f[0]) and f[1].startswith("sg13g2_tie") and \
                {p.split("=", 1)[1].replace("\\", "") for p in f[3:]} & (nets - {"VDD", "VSS"}):
            rows.append(ln)
    (dest / "cells.tsv").write_text(_rename("\n".join(rows) + "\n"))
    nets -= {"VDD", "VSS"}
    text, kept = shapt_sim._spef_blocks(export / "flat.spef", lambda n, conns: n in nets)
    # coupling to a net outside the kit part: to ground
    names = shapt_sim.spef_name_map(text)
    def ours(node: str) -> bool:
        """A node of a kept net, or a pin of a kit instance."""
        base = node.split(":")[0]
        name = names.get(base, base.replace("\\", ""))
        return name in kept or (":" in node and is_kit(name))

    out, section = [], None
    cur, conn = None, set()
    for ln in text.splitlines():
        s = ln.strip()
        if s.startswith("*D_NET"):
            cur, conn, section = s.split()[1], set(), None
        elif s.startswith("*CONN"):
            section = "conn"
        elif s.startswith("*CAP"):
            section = "cap"
        elif s.startswith(("*RES", "*END")):
            section = None
        elif section == "conn" and s[:2] in ("*P", "*I"):
            conn.add(s.split()[1])
        elif section == "cap":
            f = s.split()
            if len(f) in (3, 4) and float(f[-1]) == 0:
                continue            # a zero cap would only hang a node in the air
            if len(f) == 4:
                # the node of this net stays, the other net's node goes to ground
                # (coupling between two nets of the kit part stays coupling)
                own = [x.split(":")[0] == cur or x in conn for x in f[1:3]]
                inside = [ours(x) for x in f[1:3]]
                if own[0] and not own[1] and not inside[1]:
                    ln = f"{f[0]} {f[1]} {f[3]}"
                elif own[1] and not own[0] and not inside[0]:
                    ln = f"{f[0]} {f[2]} {f[3]}"
        out.append(ln)
    (dest / "flat.spef").write_text(_rename("\n".join(out) + "\n"))
    (dest / "die.txt").write_text((export / "die.txt").read_text())
    return dest


STA_TCL = r"""
read_liberty {%KLIB%}
read_liberty {%RLIB%}
read_liberty {%MLIB%}
read_verilog {%V%}
link_design compare
set ::env(KITADDER_PERIOD) %PERIOD%
read_sdc {%SDC%}
read_spef {%SPEF%}
puts "=== PATHS"
report_checks -path_delay max -digits 4 -group_path_count %N% -endpoint_path_count 1 -unique_paths_to_endpoint -fields {slew cap}
puts "=== PAIRS"
puts "=== POWER"
report_power -instances [get_cells -hierarchical u_kit*] -digits 8
"""


def sta(corner: str, period: float = 0.4, n_paths: int = 12, export: Path = shapt_sim.EXPORT) -> dict:
    """Worst kit paths of the routed block (the SHAPT ports are false paths in compare.sdc)."""
    lib = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C"}[corner]
    mlib = {"tt": "typ", "ss": "slow"}[corner]
    tcl = (STA_TCL.replace("%KLIB%", str(kitadder.kit_lib(corner)))
           .replace("%RLIB%", str(ROOT / "views" / "lib" / f"shapt_row_{lib}.lib"))
           .replace("%MLIB%", str(ROOT / "out" / "compare" / "block" / "in" / f"BK32_MIX_{mlib}.lib"))
           .replace("%V%", str(export / "flat.v")).replace("%PERIOD%", f"{period:g}")
           .replace("%SDC%", str(BLOCK / "compare.sdc")).replace("%SPEF%", str(export / "flat.spef"))
           .replace("%N%", str(n_paths)))
    DEST.mkdir(parents=True, exist_ok=True)
    f = DEST / f"sta_{corner}.tcl"
    f.write_text(tcl)
    log = DEST / f"sta_{corner}.log"
    kitadder._run([kitadder._tool("sta"), "-exit", "-no_splash", str(f)], log, what=f"sta {corner} (compare)")
    text = log.read_text()
    paths = kitadder._parse_paths(text.split("=== PATHS", 1)[1].split("=== PAIRS", 1)[0])
    for p in paths:
        p["from"], p["to"] = _rename(p["from"]), _rename(p["to"])
    paths = [p for p in paths if re.fullmatch(r"[ab]\[\d+\]", p["from"])]
    if not paths:
        raise kitadder.KitAdderError(f"sta {corner}: no kit path reported (log {log})")
    pw = re.findall(r"^\s*([\d.eE+-]+)\s+([\d.eE+-]+)\s+([\d.eE+-]+)\s+([\d.eE+-]+)\s+u_kit\S*", text, re.M)
    leak = sum(float(x[2]) for x in pw) * 1e9 if pw else None
    return {"corner": corner, "delay_ns": max(p["arrival_ns"] for p in paths), "paths": paths,
            "leakage_nw": round(leak, 3) if leak is not None else None}


def measure(vectors: int = 8, crit_paths: int = 2, corners=("tt",), timeout: float = 3600,
            leak_vectors: int = 2) -> dict:
    t0 = time.monotonic()
    dest = cut()
    cells = kitadder.read_kit_cells()
    insts = kitadder.read_cells(dest)
    logic = [i for i in insts if i.master not in kitadder.FILLERS]
    res = {"cells": len(logic), "transistors": sum(cells[i.master].devices for i in logic),
           "area_um2": round(sum(i.area for i in logic), 3),
           "buffers": sum(1 for i in logic if i.master.startswith("sg13g2_buf"))}
    net = kitadder.build_spice(dest, cells)
    res["spice_netlist"] = net
    res["sta"] = {c: sta(c) for c in ("tt", "ss")}
    res["crit"], res["energy"], res["leakage_ngspice"] = {}, {}, {}
    vecs = kitadder.crit_vectors(res["sta"]["tt"]["paths"][:crit_paths])
    for c in corners:
        hold = kitadder._ceil_half_ns(2 * res["sta"][c]["delay_ns"])
        meas = kitadder.crit_delay(dest, c, vecs, hold, net["diodes"], timeout)
        got = [m["delay_ns"] for m in meas if m["delay_ns"] is not None]
        res["crit"][c] = {"transitions": meas, "ngspice_delay_ns": max(got) if got else None,
                          "sta_delay_ns": res["sta"][c]["delay_ns"]}
        cyc = max(kitadder.bench.corner(c).cycle, kitadder._ceil_half_ns(1.5 * res["sta"][c]["delay_ns"]))
        res["energy"][c] = kitadder.energy(dest, c, vectors, cyc, net["diodes"], timeout)
        res["leakage_ngspice"][c] = kitadder.leakage(dest, c, leak_vectors, net["diodes"])
    res["seconds"] = round(time.monotonic() - t0, 1)
    return res
