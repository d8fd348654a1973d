"""Exhaustive equivalence of the hand Verilog views against shapt.model.

    python3 -m shapt.views.verilog_check [--verilog PATH] [CELL ...]

For each cell a testbench is written under out/verilog/ that applies every
input combination (clocked cells: clk=0, then clk=1, for each combination),
is run with iverilog/vvp, and every printed output is compared with
shapt.model: precharge (clk=0) expects every output 0, evaluate (clk=1) expects
model.evaluate().  The module's port list must also equal the CDL .SUBCKT line
(names and order, VDD VSS included).
"""
from __future__ import annotations

import argparse
import hashlib
import itertools
import re
import shutil
import subprocess
import sys
from pathlib import Path

from shapt import model
from shapt.model import CELL_MODEL, CLOCK

ROOT = Path(__file__).resolve().parents[2]
DEFAULT_VERILOG = ROOT / "views" / "verilog" / "shapt_cells.v"
ROW_VERILOG = ROOT / "views" / "verilog" / "shapt_row.v"      # the static row cells (model.ROW_MODEL)


def home(cell: str) -> Path:
    """The Verilog file that holds ``cell``'s module."""
    return ROW_VERILOG if cell in model.ROW_MODEL else DEFAULT_VERILOG
CELLS_DIR = ROOT / "shapt" / "cells"
OUT = ROOT / "out" / "verilog"


class ToolMissing(RuntimeError):
    pass


def subckt_pins(cell: str) -> list[str] | None:
    """Pins of the .SUBCKT line of shapt/cells/CELL.cdl (None if no CDL)."""
    cdl = CELLS_DIR / f"{cell}.cdl"
    if not cdl.exists():
        return None
    for ln in cdl.read_text().splitlines():
        f = ln.split()
        if len(f) >= 2 and f[0].upper() == ".SUBCKT" and f[1] == cell:
            return f[2:]
    return None


def module_ports(text: str, cell: str) -> list[str] | None:
    """Port names of `module cell (...)` in ANSI or plain style (None if absent)."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    m = re.search(r"\bmodule\s+" + re.escape(cell) + r"\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;", text, re.S)
    if not m:
        return None
    ports = []
    for item in m.group(1).split(","):
        words = re.findall(r"[A-Za-z_][A-Za-z0-9_$]*", re.sub(r"\[.*?\]", " ", item))
        if words:
            ports.append(words[-1])
    return ports


def _workdir(verilog: Path) -> Path:
    if verilog.resolve() == DEFAULT_VERILOG.resolve():
        return OUT
    h = hashlib.sha1(str(verilog.resolve()).encode()).hexdigest()[:8]
    return OUT / f"{verilog.stem}-{h}"


def write_testbench(cell: str, path: Path) -> int:
    """Write the testbench of ``cell``; returns the number of printed vectors."""
    _fn, inputs, outputs = CELL_MODEL[cell]
    data = model.data_inputs(cell)
    clocked = model.is_clocked(cell)
    n = len(data)
    lines = ["`timescale 1ns/1ps", "module tb;"]
    lines += [f"  reg {p} = 1'b0;" for p in inputs]
    lines += [f"  wire {p};" for p in outputs]
    lines.append("  wire VDD = 1'b1, VSS = 1'b0;")
    conns = [f".{p}({p})" for p in inputs + outputs] + [".VDD(VDD)", ".VSS(VSS)"]
    lines.append(f"  {cell} dut ({', '.join(conns)});")
    lines.append("  integer i;")
    lines.append("  initial begin")
    lines.append(f"    for (i = 0; i < {2 ** n}; i = i + 1) begin")
    lines.append(f"      {{{', '.join(data)}}} = i;")   # first data input = MSB
    outcat = "{" + ", ".join(outputs) + "}"
    phases = (0, 1) if clocked else (1,)
    for ph in phases:
        if clocked:
            lines.append(f"      {CLOCK} = 1'b{ph};")
        lines.append("      #1;")
        lines.append(f'      $display("V %0d {ph} %b", i, {outcat});')
    lines.append("    end")
    lines.append("    $finish;")
    lines.append("  end")
    lines.append("endmodule")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return 2 ** n * len(phases)


def _expected(cell: str, i: int, phase: int) -> dict:
    _fn, _inputs, outputs = CELL_MODEL[cell]
    data = model.data_inputs(cell)
    if phase == 0:
        return {o: 0 for o in outputs}
    n = len(data)
    vals = {p: (i >> (n - 1 - k)) & 1 for k, p in enumerate(data)}
    return model.evaluate(cell, vals)


def _vector_str(cell: str, i: int) -> str:
    data = model.data_inputs(cell)
    n = len(data)
    return " ".join(f"{p}={(i >> (n - 1 - k)) & 1}" for k, p in enumerate(data))


def check(cell: str, verilog=None) -> tuple[bool, int, str | None]:
    """Check one cell.  Returns (ok, n_vectors compared, first mismatch or None).

    n_vectors counts (input combination, phase) pairs.  Raises KeyError for an
    unknown cell and ToolMissing if iverilog/vvp are not on PATH.
    """
    if cell not in CELL_MODEL:
        raise KeyError(cell)
    verilog = Path(verilog) if verilog else home(cell)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ToolMissing(f"{tool} not found on PATH")
    if not verilog.exists():
        return False, 0, f"no such file: {verilog}"
    ports = module_ports(verilog.read_text(), cell)
    if ports is None:
        return False, 0, f"module {cell} not found in {verilog}"
    pins = subckt_pins(cell)
    if pins is not None and ports != pins:
        return False, 0, f"ports {' '.join(ports)} != CDL .SUBCKT {' '.join(pins)}"

    work = _workdir(verilog)
    tb = work / f"{cell}_tb.v"
    vvp = work / f"{cell}_tb.vvp"
    n_expected = write_testbench(cell, tb)
    r = subprocess.run(["iverilog", "-Wall", "-g2012", "-o", str(vvp), str(tb), str(verilog)],
                       capture_output=True, text=True, timeout=60)
    if r.returncode != 0:
        msg = (r.stderr or r.stdout).strip().splitlines()
        return False, 0, "iverilog: " + (msg[0] if msg else f"exit {r.returncode}")
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=60)
    if r.returncode != 0:
        return False, 0, f"vvp exit {r.returncode}: {r.stderr.strip()[:200]}"

    outputs = CELL_MODEL[cell][2]
    n = 0
    first = None
    for ln in r.stdout.splitlines():
        f = ln.split()
        if len(f) != 4 or f[0] != "V":
            continue
        i, ph, bits = int(f[1]), int(f[2]), f[3]
        n += 1
        if first is not None:
            continue
        exp = _expected(cell, i, ph)
        got = {o: (int(b) if b in "01" else b) for o, b in zip(outputs, bits)}
        if len(bits) != len(outputs) or got != exp:
            phase = "precharge clk=0" if (model.is_clocked(cell) and ph == 0) else (
                "evaluate clk=1" if model.is_clocked(cell) else "static")
            first = (f"{phase}, {_vector_str(cell, i)}: got "
                     + " ".join(f"{k}={v}" for k, v in got.items())
                     + ", expected " + " ".join(f"{k}={v}" for k, v in exp.items()))
    if first is None and n != n_expected:
        first = f"{n} vectors printed, {n_expected} expected"
    return first is None, n, first


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shapt.views.verilog_check",
                                 description="Exhaustive check of the Verilog views against shapt.model")
    ap.add_argument("--verilog", default=None,
                    help=f"Verilog file (default {DEFAULT_VERILOG.name}, {ROW_VERILOG.name} for the row cells)")
    ap.add_argument("cells", nargs="*", metavar="CELL", help="cells (default: every cell of CELL_MODEL)")
    a = ap.parse_args(argv)
    cells = a.cells or list(CELL_MODEL)
    unknown = [c for c in cells if c not in CELL_MODEL]
    if unknown:
        print(f"error: unknown cell(s): {' '.join(unknown)} (known: {' '.join(CELL_MODEL)})", file=sys.stderr)
        return 2
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"error: {tool} not found on PATH", file=sys.stderr)
            return 2
    passed = failed = 0
    for c in cells:
        ok, n, mism = check(c, a.verilog)
        if ok:
            passed += 1
            print(f"PASS {c}: {n} vectors")
        else:
            failed += 1
            print(f"FAIL {c}: {mism}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
