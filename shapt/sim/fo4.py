"""The project's one FO4 yardstick: the kit's sg13g2_inv_1 in a five-stage FO4 chain.

    python3 -m shapt.sim.fo4 [-j N]      # out/fo4/fo4.json

Every report that gives a delay in FO4 divides by this figure (``table()``,
``line()``).

Chain: an ideal ramp (``T_EDGE``, 0-100 %) drives stage 1; stage i (i = 1 .. 5)
is one sg13g2_inv_1 whose output drives four copies of the cell: the next
stage and three load copies (the last stage: four load copies; the load copies'
outputs are open).  FO4 is measured at the middle stage (3): its input and its
output edge come from FO4-loaded inverters.  Delay = 50 % of its input to 50 %
of its output; ``rise`` = output rising (input falling), ``fall`` = output
falling; FO4 = (rise + fall) / 2.  One edge each way, after a DC start.

- FO4: the cell from the kit CDL
  ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl; the
  .SUBCKT block is cut to out/fo4/sg13g2_inv_1.cdl and read by bench.load_cdl).
  The CDL carries no junction areas (ad/as/pd/ps) and no wiring.
- FO4x: the same chain on the cell extracted with the project's own Magic flow
  (shapt.verify.magic.extract, the C-only 'pex' netlist, as the cells are
  timed): sg13g2_inv_1 alone is copied from the kit GDS to
  out/fo4/gds/sg13g2_inv_1.gds first.

Corners: tt, ss, ff of bench.CORNERS.  ngspice: Gear, maximum step ``T_MAX``
(a fifth of the input ramp and far below the chain's own edges), ``RELTOL``.
The cache out/fo4/fo4.json is computed again when missing, when a corner is
missing, or when the kit CDL, the kit GDS or this module is newer.
"""
from __future__ import annotations

import argparse
import fcntl
import json
import sys
from pathlib import Path

from shapt.jobs import pmap
from shapt.sim import bench
from shapt.sim.bench import SimError

ROOT = bench.ROOT
OUT = ROOT / "out" / "fo4"
JSON = OUT / "fo4.json"

CELL = "sg13g2_inv_1"
STAGES = 5               # inverters in the chain
FANOUT = 4               # copies of the cell each stage drives (next stage + 3 loads)
MEASURED = 3             # the middle stage
T_EDGE = 50e-12          # ideal input ramp, 0-100 %
T_MAX = 1e-12            # ngspice maximum step: T_EDGE / 50
T_START = 0.2e-9         # input rises here
T_HOLD = 1.0e-9          # and falls this much later (5 stages at ss settle in ~0.6 ns)
RELTOL = 1e-5
CORNERS = ("tt", "ss", "ff")
SOURCE = f"{CELL}, kit CDL / Magic-extracted kit GDS, {STAGES}-stage FO4 chain, middle stage"
_WORD = {3: "three", 4: "four", 5: "five"}
KEYS = ("fo4_ps", "rise_ps", "fall_ps", "fo4x_ps", "rise_x_ps", "fall_x_ps")


def kit_cdl() -> Path:
    return bench.kit_dir() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"


def kit_gds() -> Path:
    return bench.kit_dir() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


# ------------------------------------------------------------------ netlists
def cdl_netlist() -> Path:
    """The cell's .SUBCKT block of the kit CDL alone in out/fo4/CELL.cdl (the whole
    kit CDL has antenna diodes, which bench.parse_cdl does not read)."""
    src = kit_cdl()
    if not src.is_file():
        raise SimError(f"kit CDL not found: {src}")
    block, inside = [], False
    for line in src.read_text().splitlines():
        tok = line.split()
        if tok[:2] == [".SUBCKT", CELL] or tok[:2] == [".subckt", CELL]:
            inside = True
        if inside:
            block.append(line)
            if tok and tok[0].upper() == ".ENDS":
                break
    if not block or block[-1].split()[0].upper() != ".ENDS":
        raise SimError(f"{src}: no complete .SUBCKT {CELL}")
    dst = OUT / f"{CELL}.cdl"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(block) + "\n")
    return dst


def cell_gds(where: Path | None = None) -> Path:
    """sg13g2_inv_1 alone (with whatever it references) from the kit GDS, in out/ (or in
    the folder ``where``); written under a temporary name and renamed."""
    import gdstk
    src = kit_gds()
    if not src.is_file():
        raise SimError(f"kit GDS not found: {src}")
    lib = gdstk.read_gds(str(src))
    cell = next((c for c in lib.cells if c.name == CELL), None)
    if cell is None:
        raise SimError(f"{src}: no cell {CELL}")
    out = gdstk.Library(lib.name, unit=lib.unit, precision=lib.precision)
    out.add(cell, *cell.dependencies(True))
    dst = (Path(where) if where else OUT / "gds") / f"{CELL}.gds"
    dst.parent.mkdir(parents=True, exist_ok=True)
    tmp = dst.with_name(dst.name + ".tmp")
    out.write_gds(str(tmp))
    tmp.replace(dst)
    return dst


def extracted_netlist() -> Path:
    """The Magic C-only netlist of the kit cell (shapt.verify.magic.extract, as the cells)."""
    from shapt.verify import VerifyError, magic
    try:
        return magic.extract(cell_gds(), CELL, OUT / "extract")["pex"]
    except VerifyError as e:
        raise SimError(str(e)) from None


# ------------------------------------------------------------------ the chain
def _call(inst: str, cell: str, pins: list[str], a: str, y: str) -> str:
    nodes = {"A": a, "Y": y, "VDD": "vdd", "VSS": "0"}
    miss = [p for p in pins if p.upper() not in nodes]
    if miss:
        raise SimError(f"{cell}: unexpected pin(s) {' '.join(miss)} (an inverter has A Y VDD VSS)")
    return f"{inst} {' '.join(nodes[p.upper()] for p in pins)} {cell}"


def deck(netlist: Path, corner: str, cell: str = CELL, dat: str = "fo4.dat") -> str:
    """ngspice deck of the chain of ``cell`` (an inverter: pins A Y VDD VSS in any
    order) from ``netlist``."""
    cor = bench.corner(corner)
    text, pins = bench.load_cdl(netlist, cell)
    vdd = cor.vdd
    ramp = [(0.0, 0.0), (T_START, 0.0), (T_START + T_EDGE, vdd),
            (T_START + T_HOLD, vdd), (T_START + T_HOLD + T_EDGE, 0.0)]
    L = [f"* FO4 chain of {cell}, {STAGES} stages, fan-out {FANOUT}, corner {cor.name}",
         f".lib cornerMOSlv.lib {cor.lib}", f".temp {cor.temp:g}",
         f".option method=gear reltol={RELTOL:g}", text.rstrip(),
         f"Vdd vdd 0 DC {vdd:g}", f"Vin s0 0 {bench.pwl(ramp)}"]
    for i in range(1, STAGES + 1):
        L.append(_call(f"Xs{i}", cell, pins, f"s{i - 1}", f"s{i}"))
        loads = FANOUT - (1 if i < STAGES else 0)          # the next stage is one of the four
        L += [_call(f"Xl{i}_{j}", cell, pins, f"s{i}", f"l{i}_{j}") for j in range(loads)]
    tstop = T_START + 2 * T_HOLD
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
          f"tran {T_MAX / 10:g} {tstop:g} 0 {T_MAX:g}",
          f"wrdata {dat} v(s{MEASURED - 1}) v(s{MEASURED})", "quit", ".endc", ".end", ""]
    return "\n".join(L)


def _cross(t: list[float], v: list[float], level: float, rising: bool, after: float = 0.0) -> float:
    """First time after ``after`` that v crosses level in the given direction (linear interpolation)."""
    for i in range(1, len(t)):
        if t[i] <= after:
            continue
        a, b = v[i - 1], v[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a)
    raise SimError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V")


def measure(netlist: Path, corner: str, workdir: Path, cell: str = CELL) -> tuple[float, float]:
    """(rise, fall) in s of the middle stage of the chain of ``cell`` from ``netlist``
    (any inverter: shapt.sim.timing measures the project's INV_X1 in the same chain)."""
    workdir = Path(workdir)
    dat = workdir / "fo4.dat"
    dat.unlink(missing_ok=True)
    bench.run_ngspice(deck(netlist, corner, cell), workdir, "fo4.sp")
    _names, (t, vin, vout) = bench.read_wrdata(dat)
    half = bench.corner(corner).vdd / 2
    # stage input s2 rises on the first input edge when MEASURED is odd
    up = MEASURED % 2 == 1
    t_in = _cross(t, vin, half, up)
    t_out = _cross(t, vout, half, not up)
    t_in2 = _cross(t, vin, half, not up, t_out)
    t_out2 = _cross(t, vout, half, up, t_in2)
    first, second = t_out - t_in, t_out2 - t_in2
    rise, fall = (second, first) if up else (first, second)
    if not (0 < rise < T_HOLD and 0 < fall < T_HOLD):
        raise SimError(f"FO4 {cell} {corner}: implausible delays rise {rise:g} fall {fall:g} s ({workdir})")
    return rise, fall


# ------------------------------------------------------------------ the table
def _inputs() -> list[Path]:
    from shapt.verify import magic
    return [kit_cdl(), kit_gds(), Path(__file__), Path(magic.__file__)]


def _fresh(cached: dict, corners) -> bool:
    if not JSON.is_file() or cached.get("source") != SOURCE:
        return False
    if any(set(cached.get(c, {})) != set(KEYS) for c in corners):
        return False
    t = JSON.stat().st_mtime
    return all(p.stat().st_mtime <= t for p in _inputs())


def _load() -> dict:
    try:
        return json.loads(JSON.read_text())
    except (OSError, ValueError):
        return {}


def compute(corners=CORNERS, jobs: int = 1) -> dict:
    """{corner: {KEYS}} for ``corners`` (no cache)."""
    nets = {"": cdl_netlist(), "x": extracted_netlist()}
    runs = [(c, k) for c in corners for k in nets]

    def one(run):
        c, k = run
        return measure(nets[k], c, OUT / "sim" / c / ("extracted" if k else "cdl"))
    got = dict(zip(runs, pmap(one, runs, jobs)))
    out = {}
    for c in corners:
        r, f = got[(c, "")]
        rx, fx = got[(c, "x")]
        out[c] = {"fo4_ps": _ps((r + f) / 2), "rise_ps": _ps(r), "fall_ps": _ps(f),
                  "fo4x_ps": _ps((rx + fx) / 2), "rise_x_ps": _ps(rx), "fall_x_ps": _ps(fx)}
    return out


def _ps(s: float) -> float:
    return round(s * 1e12, 2)


def table(corners=CORNERS, jobs: int = 1, force: bool = False) -> dict:
    """{corner: {fo4_ps, rise_ps, fall_ps, fo4x_ps, rise_x_ps, fall_x_ps}, "source": ...}
    from out/fo4/fo4.json, computed (every corner of CORNERS and any other asked for)
    and cached when missing, older than its inputs, or ``force``."""
    corners = tuple(bench.corner(c).name for c in corners)
    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / ".lock", "w") as lock:          # one writer; parallel test workers wait
        fcntl.flock(lock, fcntl.LOCK_EX)
        cached = _load()
        if force or not _fresh(cached, corners):
            want = tuple(dict.fromkeys(CORNERS + corners))
            cached = {**compute(want, jobs), "source": SOURCE}
            tmp = JSON.with_suffix(".tmp")
            tmp.write_text(json.dumps(cached, indent=1) + "\n")
            tmp.replace(JSON)
    return {**{c: cached[c] for c in corners}, "source": cached["source"]}


def ps(corner: str, extracted: bool = False) -> float:
    """FO4 (or FO4x) in ps at ``corner``."""
    return table((corner,))[bench.corner(corner).name]["fo4x_ps" if extracted else "fo4_ps"]


def line(corners=CORNERS, tab: dict | None = None) -> str:
    """The one-line statement every report prints with its FO4 figures."""
    tab = tab or table(corners)

    def at(key):
        return ", ".join(f"{tab[c][key]:.1f} ps at {c}" for c in corners)
    return (f"FO4 = the kit's {CELL} in a {_WORD.get(STAGES, STAGES)}-stage FO4 chain (kit CDL, each stage driving "
            f"{_WORD.get(FANOUT, FANOUT)} copies, middle stage, mean of rise and fall; shapt/sim/fo4.py): {at('fo4_ps')}; "
            f"FO4x = the same cell extracted with our Magic flow: {at('fo4x_ps')}.")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shapt.sim.fo4", description=__doc__.splitlines()[0])
    ap.add_argument("-j", type=int, default=1, help="ngspice runs side by side (6 in all)")
    a = ap.parse_args(argv)
    if a.j < 1:
        ap.error(f"-j must be at least 1 (got {a.j})")
    try:
        tab = table(CORNERS, a.j, force=True)
    except SimError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(line(CORNERS, tab))
    print(f"wrote {JSON.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
