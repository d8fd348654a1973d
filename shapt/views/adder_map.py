"""The adder map (views/yosys/shapt_adders.v) in the flow's own synthesis order, and its checks.

    python3 -m shapt.views.adder_map [--map PATH] [--width N] [--out DIR]

Writes an N-bit ``y = a + b`` (N + 1 sum bits, default N = 8) to DIR/shapt_addN.v and
synthesizes it with Yosys in the order of OpenROAD-flow-scripts' scripts/synth.tcl (no
SWAP_ARITH_OPERATORS, no SYNTH_WRAPPED_OPERATORS): ``synth -flatten -run :fine`` and
``synth -run fine:`` with the flow's default ``-extra-map lcu_kogge_stone.v``, ``opt -purge``,
``extract_fa; techmap -map MAP; techmap; opt -fast -purge``, then abc on the kit's typical
Liberty, ``check -assert -mapped``, the netlist DIR/shapt_addN_mapped.v.  Then:

- the FA cells (FA_X1, FA_X2) of the netlist are counted: at least N - 1, one per bit that
  has a carry in (bit 0 has none: its half adder is generic logic by the map's design);
- the netlist, with FA_X1 / FA_X2 from views/verilog/shapt_row.v and the kit cells from the
  functions of the kit's Liberty, is proved equal to ``a + b`` (``miter -equiv``, ``sat
  -verify -prove``).

Exits 1 with a one-line error naming what failed (yosys not on PATH, a missing map, Liberty
or flow file, a Yosys error, too few FA cells, the proof).
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from shapt import pdk

ROOT = Path(__file__).resolve().parents[2]
ADDER_MAP = ROOT / "views" / "yosys" / "shapt_adders.v"
ROW_VERILOG = ROOT / "views" / "verilog" / "shapt_row.v"
ROW_LIB = ROOT / "views" / "lib" / "shapt_row_typ_1p20V_25C.lib"
OUT = ROOT / "out" / "adder_map"
FA_CELLS = ("FA_X1", "FA_X2")
PROVED = "SAT proof finished - no model found: SUCCESS!"


class AdderMapError(RuntimeError):
    """A missing tool or file, a Yosys error, or a failed check: a one-line message."""


@dataclass
class Result:
    width: int
    netlist: Path
    fa: int              # FA cells in the netlist
    cells: dict          # cell type -> count


def flow_home() -> Path:
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def kit_liberty() -> Path:
    return pdk.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def lcu_map() -> Path:
    """The flow's default -extra-map of synth (scripts/synth.tcl, SYNTH_OPERATIONS_ARGS unset)."""
    return flow_home() / "platforms" / "common" / "lcu_kogge_stone.v"


def _need(path: Path, what: str) -> Path:
    if not Path(path).is_file():
        raise AdderMapError(f"{what} not found: {path}")
    return Path(path)


def yosys() -> str:
    exe = shutil.which("yosys")
    if exe is None:
        raise AdderMapError("yosys not found on PATH")
    return exe


def run_yosys(script: str, path: Path) -> str:
    """Write ``script`` to ``path`` (.ys), run it, return the log; a nonzero exit raises with
    Yosys's first ERROR line."""
    exe = yosys()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(script)
    log = path.with_suffix(".log")
    env = dict(os.environ, TMPDIR="/tmp")       # yosys-abc hangs on a long TMPDIR
    r = subprocess.run([exe, "-l", str(log), "-q", "-s", str(path)], capture_output=True, text=True,
                       cwd=path.parent, env=env)
    text = log.read_text() if log.exists() else ""
    if r.returncode != 0:
        err = next((ln[ln.index("ERROR"):].strip() for ln in (text + "\n" + r.stdout + "\n" + r.stderr).splitlines()
                    if "ERROR" in ln), f"exit code {r.returncode}")
        raise AdderMapError(f"yosys failed on {path.name}: {err}")
    return text


def rtl(width: int) -> str:
    return (f"module shapt_add{width} (input [{width - 1}:0] a, input [{width - 1}:0] b, output [{width}:0] y);\n"
            f"  assign y = a + b;\n"
            f"endmodule\n")


def synth_script(rtl_path: Path, top: str, map_file: Path, netlist: Path) -> str:
    kit, row, lcu = kit_liberty(), ROW_LIB, lcu_map()
    return "\n".join([
        f"read_liberty -lib {kit}",
        f"read_liberty -lib {row}",
        f"read_verilog -defer -sv {rtl_path}",
        f"hierarchy -check -top {top}",
        f"synth -flatten -run :fine -extra-map {lcu}",
        f"synth -top {top} -run fine: -extra-map {lcu}",
        "opt -purge",
        "extract_fa",
        f"techmap -map {map_file}",
        "techmap",
        "opt -fast -purge",
        f"abc -liberty {kit}",
        "opt_clean -purge",
        "check -assert -mapped",
        f"write_verilog -noattr -noexpr {netlist}",
        ""])


_INST = re.compile(r"^\s*([A-Za-z_$\\][\w$]*)\s+(\S+)\s*\($")
_SKIP = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule"}


def cell_counts(netlist_text: str) -> dict:
    """Cell type -> instances in a Yosys ``write_verilog -noattr`` netlist (one instance
    header ``TYPE NAME (`` per line)."""
    counts: dict = {}
    for ln in netlist_text.splitlines():
        m = _INST.match(ln)
        if m and m.group(1) not in _SKIP:
            counts[m.group(1)] = counts.get(m.group(1), 0) + 1
    return counts


def check_fa_count(counts: dict, width: int) -> int:
    """The FA cells in ``counts``; raises unless there are at least ``width`` - 1 (every bit
    with a carry in: bits 1 .. width-1; bit 0's half adder stays generic logic)."""
    n = sum(counts.get(c, 0) for c in FA_CELLS)
    if n < width - 1:
        raise AdderMapError(f"{n} FA cells in the {width}-bit a + b, fewer than {width - 1} (one per bit 1..{width - 1})")
    return n


def prove_script(rtl_path: Path, top: str, netlist: Path) -> str:
    return "\n".join([
        f"read_verilog {rtl_path}",
        f"rename {top} gold",
        f"read_verilog {netlist}",
        f"rename {top} gate",
        f"read_liberty -ignore_miss_func {kit_liberty()}",
        f"read_verilog {ROW_VERILOG}",
        "proc",
        "flatten gate",
        "miter -equiv -flatten -make_assert gold gate miter",
        "hierarchy -top miter",
        "sat -verify -prove-asserts -show-ports miter",
        ""])


def prove(rtl_path: Path, top: str, netlist: Path, out: Path) -> None:
    """Prove the netlist equal to the RTL; raises naming the netlist when it is not."""
    try:
        log = run_yosys(prove_script(rtl_path, top, netlist), out / f"{top}_prove.ys")
    except AdderMapError as e:
        raise AdderMapError(f"{netlist.name} is not proved equal to a + b ({e})") from None
    if PROVED not in log:
        raise AdderMapError(f"{netlist.name} is not proved equal to a + b (no '{PROVED}' in the log)")


def run(width: int = 8, map_file: Path = ADDER_MAP, out: Path = OUT) -> Result:
    """Synthesize the width-bit a + b with ``map_file``, count its FA cells and prove it."""
    if width < 2:
        raise AdderMapError(f"width {width}: an adder of 2 bits or more is needed")
    yosys()
    _need(map_file, "adder map")
    for p, what in ((kit_liberty(), "kit Liberty"), (ROW_LIB, "SHAPT Liberty"), (ROW_VERILOG, "SHAPT row Verilog"),
                    (lcu_map(), "flow file (FLOW_HOME)")):
        _need(p, what)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    top = f"shapt_add{width}"
    rtl_path = out / f"{top}.v"
    rtl_path.write_text(rtl(width))
    netlist = out / f"{top}_mapped.v"
    if netlist.exists():
        netlist.unlink()
    run_yosys(synth_script(rtl_path, top, Path(map_file).resolve(), netlist), out / f"{top}_synth.ys")
    _need(netlist, "mapped netlist")
    counts = cell_counts(netlist.read_text())
    fa = check_fa_count(counts, width)
    prove(rtl_path, top, netlist, out)
    return Result(width, netlist, fa, counts)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--map", type=Path, default=ADDER_MAP, help="the adder map (default views/yosys/shapt_adders.v)")
    ap.add_argument("--width", type=int, default=8, help="operand bits of a + b (default 8)")
    ap.add_argument("--out", type=Path, default=OUT, help="output folder (default out/adder_map)")
    a = ap.parse_args(argv)
    try:
        r = run(a.width, a.map, a.out)
    except (AdderMapError, pdk.PdkError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    cells = ", ".join(f"{n} {c}" for c, n in sorted(r.cells.items()))
    print(f"{r.netlist.relative_to(ROOT) if r.netlist.is_relative_to(ROOT) else r.netlist}: "
          f"{r.fa} FA cells in the {r.width}-bit a + b ({cells}); proved equal to a + b")
    return 0


if __name__ == "__main__":
    sys.exit(main())
