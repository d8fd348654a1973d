"""The SHAPT 32-bit adder (the specification §6.5): a carry-tree macro (BK32_MIX, or BK32_DOM) and
the sum stage from the row cells.

    python3 -m shapt.compare.adder            # writes views/verilog/SHAPT_ADD32_{MIX,DOM}.v
    python3 -m shapt.compare.adder --check    # and simulates them in Icarus against a + b

Structure (one description, ``describe``, for the Verilog, the block and the
ngspice netlist):
  - the macro: c4 .. c28 (carries into the 4-bit groups), GP16 / GG16 (bits 16..31);
  - p_i = a_i xor b_i: 32 XOR2_X1 slices;
  - g_i = a_i and b_i (i = 4k .. 4k+2, the generates CSEL4 needs): 24 kit
    sg13g2_and2_1 (the row library has no AND2; the tree makes its own g inside);
  - eight CSEL4 (4-bit carry-select sum): group k takes p, g of its bits and the
    tree's carry c4k, buffered, as cin; group 0 takes cin = 0 (a kit tie cell in the
    block).  The buffer is the row library's CLKBUF (1x -> 4x inverter pair): CSEL4's
    cin is 36 fF (views/lib, it selects three sums), far more than the tree's small
    output inverters drive in time (unbuffered, c20..c28 were still rising at the end of
    a 5 ns evaluate in the extracted run);
  - cout = GG16 | GP16 & c16 in one kit sg13g2_a21o_1 (the carry out of bit 31).
Timing: domino.  clk low (precharge): every carry 0, so s holds the sums for an
all-zero carry; clk high (evaluate): carries valid, the sums and cout valid at the
end of evaluate.  The operands must be stable through evaluate.
"""
from __future__ import annotations

import argparse
import random
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import tree as treemod

ROOT = Path(__file__).resolve().parents[2]
VIEWS = ROOT / "views" / "verilog"
OUT = ROOT / "out" / "compare" / "adder"
WIDTH = 32
TREES = {"MIX": "BK32_MIX", "DOM": "BK32_DOM"}
KIT_AND, KIT_AO, KIT_TIE = "sg13g2_and2_1", "sg13g2_a21o_1", "sg13g2_tielo"


def top_name(variant: str) -> str:
    return f"SHAPT_ADD32_{variant}"


@dataclass
class Inst:
    name: str
    cell: str
    pins: dict          # pin -> net


def describe(variant: str) -> list[Inst]:
    """Every instance of the adder and its nets (a<i>, b<i>, clk, s<i>, cout; internal
    p<i>, g<i>, c<4k>, GP16, GG16, and tie0 for group 0's carry-in)."""
    tname = TREES[variant]
    t = treemod.describe(tname)
    out = [Inst("u_tree", tname, {p: p for p in t.inputs + t.outputs})]
    for i in range(WIDTH):
        out.append(Inst(f"u_p{i}", "XOR2_X1", {"A": f"a{i}", "B": f"b{i}", "Y": f"p{i}"}))
    for k in range(WIDTH // 4):
        for j in range(3):
            i = 4 * k + j
            out.append(Inst(f"u_g{i}", KIT_AND, {"A": f"a{i}", "B": f"b{i}", "X": f"g{i}"}))
    for k in range(1, WIDTH // 4):
        out.append(Inst(f"u_cb{4 * k}", "CLKBUF", {"A": f"c{4 * k}", "CK": f"cb{4 * k}"}))
    for k in range(WIDTH // 4):
        pins = {f"p{j}": f"p{4 * k + j}" for j in range(4)}
        pins.update({f"g{j}": f"g{4 * k + j}" for j in range(3)})
        pins["cin"] = f"cb{4 * k}" if k else "tie0"
        pins.update({f"s{j}": f"s{4 * k + j}" for j in range(4)})
        out.append(Inst(f"u_s{k}", "CSEL4", pins))
    out.append(Inst("u_cout", KIT_AO, {"A1": "GP16", "A2": "c16", "B1": "GG16", "X": "cout"}))
    return out


def ports() -> tuple[list[str], list[str]]:
    ins = ["clk"] + [f"a{i}" for i in range(WIDTH)] + [f"b{i}" for i in range(WIDTH)]
    outs = [f"s{i}" for i in range(WIDTH)] + ["cout"]
    return ins, outs


def verilog(variant: str) -> str:
    """Structural Verilog over views/verilog/{shapt_cells,shapt_row,BK32_*}.v and the
    kit's sg13g2_stdcell models; bus ports a[31:0], b[31:0], s[31:0]."""
    insts = describe(variant)
    top = top_name(variant)
    def net(n):
        m = re.fullmatch(r"([abs])(\d+)", n)
        if m:
            return f"{m.group(1)}[{m.group(2)}]"
        return {"tie0": "1'b0"}.get(n, n)
    L = ["`timescale 1ns/1ps",
         f"// {top}: the SHAPT 32-bit adder, written by python3 -m shapt.compare.adder (do not edit).",
         f"// Carry tree: the {TREES[variant]} macro (views/verilog/{TREES[variant]}.v); p = a ^ b in XOR2_X1",
         "// slices, each group carry buffered by a CLKBUF (views/verilog/shapt_cells.v) into a CSEL4",
         "// carry-select block (views/verilog/shapt_row.v) for the sums; g = a & b",
         f"// and cout = GG16 | GP16 & c16 in kit cells ({KIT_AND}, {KIT_AO}; sg13g2_stdcell.v).",
         "// Domino: clk low (precharge) every tree carry is 0; clk high (evaluate) s and cout",
         "// equal a + b by the end of evaluate. a, b must be stable through evaluate.",
         f"module {top} (",
         "  input  wire        clk,",
         "  input  wire [31:0] a,",
         "  input  wire [31:0] b,",
         "  output wire [31:0] s,",
         "  output wire        cout",
         ");"]
    wires = sorted({n for i in insts for n in i.pins.values()
                    if not re.fullmatch(r"([abs])\d+|clk|cout|tie0", n)},
                   key=lambda n: (re.sub(r"\d+", "", n), int(re.sub(r"\D", "", n) or 0)))
    for w in wires:
        L.append(f"  wire {w};")
    for i in insts:
        conns = ", ".join(f".{p}({net(n)})" for p, n in i.pins.items())
        L.append(f"  {i.cell} {i.name} ({conns});")
    L += ["endmodule", ""]
    return "\n".join(L)


def write_views(dest: Path = VIEWS) -> list[Path]:
    out = []
    for v in TREES:
        p = dest / f"{top_name(v)}.v"
        p.write_text(verilog(v))
        out.append(p)
    return out


# ---------------------------------------------------------------- Icarus check
# The first vector is the critical operation of Fig. 9 (Section 4) of *Design of high-speed
# low-power parallel-prefix adder trees in nanometer technologies* (a = 1, b = 2^32 - 1).
TB = r"""
`timescale 1ns/1ps
module tb;
  reg clk;
  reg [31:0] a, b;
  wire [31:0] s;
  wire cout;
  integer k, bad, seed;
  %TOP% dut (.clk(clk), .a(a), .b(b), .s(s), .cout(cout));
  task check(input [31:0] x, input [31:0] y);
    begin
      clk = 0; a = x; b = y; #5;
      // precharge: every tree carry 0, so s = a ^ b on the group's first bit ...
      if (dut.c4 !== 1'b0 || dut.c16 !== 1'b0 || dut.GG16 !== 1'b0) begin
        bad = bad + 1; if (bad <= 5) $display("PRECHARGE carry high a=%h b=%h", a, b);
      end
      clk = 1; #5;
      if ({cout, s} !== {1'b0, a} + {1'b0, b}) begin
        bad = bad + 1; if (bad <= 5) $display("MISMATCH a=%h b=%h got %h%h", a, b, cout, s);
      end
    end
  endtask
  initial begin
    bad = 0; seed = %SEED%;
    check(32'h1, 32'hffffffff);        // the critical vector (shapt/refadd.py critical_vector)
    check(0, 0); check(32'hffffffff, 32'hffffffff); check(32'h55555555, 32'haaaaaaaa);
    for (k = 0; k < 32; k = k + 1) begin
      check(32'hffffffff >> k, 1 << (31 - k)); check(1 << k, 1 << k);
    end
    for (k = 0; k < %N%; k = k + 1) check($random(seed), $random(seed));
    $display("CHECKED %0d MISMATCHES %0d", %N% + 68, bad);
    $finish;
  end
endmodule
"""


def kit_models(tmp: Path) -> list[Path]:
    """The kit's cell models with their specify blocks dropped (Icarus rejects them)."""
    from .kitadder import kit_verilog
    out = []
    for f in kit_verilog():
        c = tmp / f.name
        c.write_text(re.sub(r"\bspecify\b.*?\bendspecify\b", "", f.read_text(), flags=re.S))
        out.append(c)
    return out


def sim(variant: str, verilog_file: Path | None = None, n: int = 500, seed: int = 3,
        work: Path | None = None) -> dict:
    """The adder's Verilog in Icarus over its cell models against a + b."""
    work = work or OUT / f"verilog_{variant}"
    work.mkdir(parents=True, exist_ok=True)
    top = top_name(variant)
    vf = verilog_file or VIEWS / f"{top}.v"
    tb = work / "tb.v"
    tb.write_text(TB.replace("%TOP%", top).replace("%N%", str(n)).replace("%SEED%", str(seed)))
    with tempfile.TemporaryDirectory(prefix="shapt_adder_") as tmp:
        models = kit_models(Path(tmp))
        cmd = ["iverilog", "-g2012", "-s", "tb", "-o", str(work / "tb.vvp"), str(tb), str(vf),
               str(VIEWS / f"{TREES[variant]}.v"), str(VIEWS / "shapt_cells.v"),
               str(VIEWS / "shapt_row.v"), *map(str, models)]
        p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode:
        return {"vectors": 0, "mismatches": -1, "error": (p.stderr or p.stdout).strip()[:500]}
    p = subprocess.run(["vvp", "-n", str(work / "tb.vvp")], capture_output=True, text=True)
    m = re.search(r"CHECKED (\d+) MISMATCHES (\d+)", p.stdout)
    if not m:
        return {"vectors": 0, "mismatches": -1, "error": p.stdout[-500:]}
    return {"vectors": int(m.group(1)), "mismatches": int(m.group(2))}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shapt.compare.adder")
    ap.add_argument("--check", action="store_true")
    ap.add_argument("--dest", type=Path, default=VIEWS)
    a = ap.parse_args(argv)
    for p in write_views(a.dest):
        print(f"wrote {p.relative_to(ROOT) if p.is_relative_to(ROOT) else p}")
    bad = 0
    if a.check:
        for v in TREES:
            r = sim(v, a.dest / f"{top_name(v)}.v")
            print(f"{top_name(v)}: {r}")
            bad += r["mismatches"] != 0
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
