"""Layout variants of XOR2 and FA against the kit (docs/rowcells_speed.md): each variant's
Spec drawn by shapt.stack, framed between two TAPs, extracted by Magic (C, as the Liberty
flow does) and timed on the Liberty bench (shapt.views.liberty._run_group) at input slew
0.04 ns and loads 8 / 32 fF, tt unless --corner.

    python3 scripts/rowsweep.py [-j 3] [--corner tt] [VARIANT ...]

Prints one markdown row per variant: width (sites), area, worst arc over every side vector
at 8 and 32 fF (and its arc), the worst over the Liberty's own side vectors at 8 fF, and
the input capacitance of each pin.  Work files in out/rowsweep/.  Nothing committed is
written.  A variant that cannot be drawn (the router finds no track assignment) prints
its error in the row.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from shapt import cells, model, tile                     # noqa: E402
from shapt.build import write_gds                        # noqa: E402
from shapt.cells import fa, xor2                         # noqa: E402
from shapt.cells.gates import g                          # noqa: E402
from shapt.cells.rowgates import aoi22, xnor2, xor2 as xor2_frag   # noqa: E402
from shapt.jobs import pmap                              # noqa: E402
from shapt.sim import post                               # noqa: E402
from shapt.stack import Spec, build as stack_build, join  # noqa: E402
from shapt.template import WN_MAX, WP_MAX                # noqa: E402
from shapt.views import liberty as lib                   # noqa: E402

WORK = ROOT / "out" / "rowsweep"
SLEW = 0.04                  # ns, the table point of the specification §2.8
LOADS = (0.008, 0.032)       # pF: §2.8's load and a large one
N, P = WN_MAX, WP_MAX
XOR_PINS = {"A": "input", "B": "input", "Y": "output"}
FA_PINS = {"A": "input", "B": "input", "CI": "input", "S": "output", "CO": "output"}
# the sizes the cells had before (commit f759c49): XOR2 NOR N / P, AOI nx N, series N, P;
# FA mirror stages N / P, output inverters N / P
XOR_FORMER = {1: (0.42, 1.10, 0.42, 0.74, 1.10), 2: (0.60, 1.16, 0.42, 0.74, 1.10)}
XOR_KIT = (0.55, 1.00, 0.74, 0.74, 1.12)     # sg13g2_xor2_1's sizes (its CDL, for comparison)
XOR_TG_A_NARROW = (0.60, 0.94)    # the multiplexer's A inverter narrowed (P/N as the row's)
XOR_TG_SMALL_042 = (0.42, 0.64)   # its small pair (B's inverter, TG1) at the FA's X1 CO inverter's sizes
FA_FORMER = (0.60, 0.90, 0.74, 1.10)


def xor_spec(name, sizes, b_top=False, copies=1, fingers=1):
    one = xor2_frag("A", "B", "Y", *sizes, fingers=fingers, b_top=b_top)
    n, p = join(*[one] * copies)
    return Spec(name, n=n, p=p, wn=N, wp=P, pins=XOR_PINS, land_pins=False)


def xor_kit_order(name):
    """The kit's P order (nx's P at Y, A || B at VDD): two diffusion pieces in the P row."""
    n = f"Y {g('B', N)} ~ {g('A', N)} VSS {g('A', N)} nx {g('B', N)} VSS . VSS {g('nx', N)} Y"
    p = f"nx {g('B', P)} ~ {g('A', P)} VDD {g('A', P)} m {g('B', P)} VDD . m {g('nx', P)} Y"
    return Spec(name, n=n, p=p, wn=N, wp=P, pins=XOR_PINS, land_pins=False)


def mirror(name, wn, wp, wn_o, wp_o, carry=1, summ=1, s_inv=1, co=None, apart=()):
    """A mirror adder: `carry` / `summ` copies of the stages, S inverter fingers, CO
    inverter (wn, wp) (default the output inverters')."""
    wn_co, wp_co = co or (wn_o, wp_o)
    A, B, C = g("A", wn), g("B", wn), g("CI", wn)
    Ap, Bp, Cp = g("A", wp), g("B", wp), g("CI", wp)
    car = (f"VSS {B} y {C} Cob {A} ~ {B} VSS {A} y", f"VDD {Bp} yp {Cp} Cob {Ap} ~ {Bp} VDD {Ap} yp")
    sm = (f"VSS {C} ~ {B} ~ {A} Sb {g('Cob', wn)} z {A} VSS {B} z {C} VSS",
          f"VDD {Cp} ~ {Bp} ~ {Ap} Sb {g('Cob', wp)} zp {Ap} VDD {Bp} zp {Cp} VDD")
    cof = (f"CO {g('Cob', wn_co)} VSS", f"CO {g('Cob', wp_co)} VDD")
    si, spi = g("Sb", wn_o), g("Sb", wp_o)
    so = (f"VSS {si} S", f"VDD {spi} S") if s_inv == 1 else (f"VSS {si} S {si} VSS", f"VDD {spi} S {spi} VDD")
    n, p = join(cof, *[car] * carry, *[sm] * summ, so)
    return Spec(name, n=n, p=p, wn=wn, wp=wp, pins=FA_PINS, land_pins=False, apart=apart)


def fa_xor_sum(name):
    """S = not(AOI22(p, cib, pb, CI)), p = XOR2(A, B), pb = XNOR2(A, B), cib = not CI; CO from
    the mirror carry stage and an inverter (44 devices)."""
    car = (f"VSS {g('B', N)} y {g('CI', N)} Cob {g('A', N)} ~ {g('B', N)} VSS {g('A', N)} y",
           f"VDD {g('B', P)} yp {g('CI', P)} Cob {g('A', P)} ~ {g('B', P)} VDD {g('A', P)} yp")
    fr = [(f"CO {g('Cob', N)} VSS", f"CO {g('Cob', P)} VDD"), car,
          xor2_frag("A", "B", "p", N, P, N, N, P), xnor2("A", "B", "pb", N, P),
          (f"cib {g('CI', N)} VSS", f"cib {g('CI', P)} VDD"),
          (f"S {g('Sb', N)} VSS", f"S {g('Sb', P)} VDD"), aoi22("p", "cib", "pb", "CI", "Sb", N, P)]
    n, p = join(*fr)
    return Spec(name, n=n, p=p, wn=N, wp=P, pins=FA_PINS, land_pins=False)


FA_APART = fa.APART
VARIANTS = {
    # XOR2_X1: 9 sites at most (1.2x the kit's 8)
    "xor1_former": lambda: xor_spec("XOR2_X1", XOR_FORMER[1]),
    "xor1_kit_sizes": lambda: xor_spec("XOR2_X1", XOR_KIT),
    "xor1_full": lambda: xor_spec("XOR2_X1", (N, P, N, N, P)),
    "xor1_full_btop": lambda: xor_spec("XOR2_X1", (N, P, N, N, P), b_top=True),
    "xor1_kit_order": lambda: xor_kit_order("XOR2_X1"),
    # the transmission-gate multiplexer Y = B ? not A : A (shapt/cells/xor2.py)
    "xor1_tg": lambda: xor2.spec(1),
    "xor1_tg_tg1_full": lambda: xor2.spec(1, tg1=(N, P)),
    "xor1_tg_small_042": lambda: xor2.spec(1, nb_inv=XOR_TG_SMALL_042, tg1=XOR_TG_SMALL_042),
    "xor1_tg_nb_full": lambda: xor2.spec(1, nb_inv=(N, P)),
    "xor1_tg_a_narrow": lambda: xor2.spec(1, a_inv=XOR_TG_A_NARROW),
    # XOR2_X2
    "xor2_former": lambda: xor_spec("XOR2_X2", XOR_FORMER[2], fingers=2),
    "xor2_two_copies": lambda: xor_spec("XOR2_X2", (N, P, N, N, P), b_top=True, copies=2),
    "xor2_tg": lambda: xor2.spec(2),
    # FA_X1: 34 sites at most (1.2x the best kit equivalent's 52.62 um2)
    "fa1_former": lambda: mirror("FA_X1", *FA_FORMER),
    "fa1_full": lambda: mirror("FA_X1", N, P, N, P),
    "fa1_carry2": lambda: mirror("FA_X1", N, P, N, P, carry=2),
    "fa1_carry2_co": lambda: mirror("FA_X1", N, P, N, P, carry=2, co=(fa.WN_CO1, fa.WP_CO1)),
    "fa1_carry2_co_apart": lambda: fa.spec(1),
    "fa1_sum2": lambda: mirror("FA_X1", N, P, N, P, summ=2),
    "fa1_carry3": lambda: mirror("FA_X1", N, P, N, P, carry=3),
    "fa1_xor_sum": lambda: fa_xor_sum("FA_X1"),
    # FA_X2
    "fa2_former": lambda: Spec("FA_X2", **_former_x2(), wn=FA_FORMER[0], wp=FA_FORMER[1], pins=FA_PINS,
                               land_pins=False),
    "fa2_carry3_out2": lambda: mirror("FA_X2", N, P, N, P, carry=3, s_inv=2, co=(N, P), apart=FA_APART),
    "fa2_carry4_sum2": lambda: fa.spec(2),
}


def _former_x2():
    """FA_X2 before: FA_X1's stages with both output inverters in two fingers."""
    wn, wp, wn_o, wp_o = FA_FORMER
    A, B, C = g("A", wn), g("B", wn), g("CI", wn)
    Ap, Bp, Cp = g("A", wp), g("B", wp), g("CI", wp)
    ni, pi, si, spi = g("Cob", wn_o), g("Cob", wp_o), g("Sb", wn_o), g("Sb", wp_o)
    n, p = join((f"VSS {ni} CO {ni} VSS", f"VDD {pi} CO {pi} VDD"),
                (f"VSS {B} y {C} Cob {A} ~ {B} VSS {A} y", f"VDD {Bp} yp {Cp} Cob {Ap} ~ {Bp} VDD {Ap} yp"),
                (f"VSS {C} ~ {B} ~ {A} Sb {g('Cob', wn)} z {A} VSS {B} z {C} VSS",
                 f"VDD {Cp} ~ {Bp} ~ {Ap} Sb {g('Cob', wp)} zp {Ap} VDD {Bp} zp {Cp} VDD"),
                (f"VSS {si} S {si} VSS", f"VDD {spi} S {spi} VDD"))
    return {"n": n, "p": p}


def side_groups(cell: str) -> list:
    """Every (input, side vector) that moves an output: the kit's worst is over every `when`."""
    fn, ins, outs = model.CELL_MODEL[cell]
    out = []
    for pin in ins:
        others = [q for q in ins if q != pin]
        for k in range(1 << len(others)):
            side = {q: (k >> (len(others) - 1 - i)) & 1 for i, q in enumerate(others)}
            lo, hi = fn(**side, **{pin: 0}), fn(**side, **{pin: 1})
            arcs = [(o, "positive_unate" if hi[o] else "negative_unate") for o in outs if lo[o] != hi[o]]
            if arcs:
                out.append(lib.Group(cell, pin, side, arcs))
    return out


def run(args) -> str:
    tag, corner = args
    try:
        spec = VARIANTS[tag]()
        b = stack_build(spec)
    except Exception as e:          # the row says why the variant was not drawn
        return f"| {tag} | not drawn: {str(e).splitlines()[0][:90]} | | | | | |"
    cell = spec.name
    wd = WORK / tag
    top, _ = tile.frame(b, cells.get("TAP"))
    gds = wd / f"{cell}_frame.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    write_gds(gds, top)
    net = post.extracted_netlists(cell, gds, wd / "ex")["pex"]
    lib.SLEWS, lib.LOADS, lib.CAP_SLEW = [SLEW], list(LOADS), 0
    libside = {(gr.pin, tuple(sorted(gr.side.items()))) for gr in lib.groups(cell)}
    worst = {c: (0.0, "") for c in LOADS}
    worst_lib = 0.0
    caps: dict = {}
    for gr in side_groups(cell):
        r = lib._run_group(gr, corner, net, 1, work=wd / "sim")
        caps[gr.pin] = max(caps.get(gr.pin, 0.0), 1e3 * (r["cap"]["rise"] + r["cap"]["fall"]) / 2)
        for (o, _s), tab in r["arcs"].items():
            for j, c in enumerate(LOADS):
                for k in ("cell_rise", "cell_fall"):
                    d = 1e3 * tab[k][0][j]
                    if d > worst[c][0]:
                        worst[c] = (d, f"{gr.pin}->{o} {k} {lib.when(gr.side)}")
                    if j == 0 and (gr.pin, tuple(sorted(gr.side.items()))) in libside:
                        worst_lib = max(worst_lib, d)
    sites = round(b.width / 0.48)
    area = b.width * b.height
    cin = " ".join(f"{p} {v:.1f}" for p, v in caps.items())
    return (f"| {tag} | {sites} | {area:.2f} | {worst[LOADS[0]][0]:.1f} ({worst[LOADS[0]][1]}) | "
            f"{worst_lib:.1f} | {worst[LOADS[1]][0]:.1f} | {cin} |")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 scripts/rowsweep.py")
    ap.add_argument("-j", type=int, default=1)
    ap.add_argument("--corner", default="tt", choices=list(lib.CORNERS))
    ap.add_argument("variants", nargs="*")
    a = ap.parse_args(argv)
    names = a.variants or list(VARIANTS)
    bad = [n for n in names if n not in VARIANTS]
    if bad:
        print(f"error: unknown variant(s) {', '.join(bad)} (known: {', '.join(VARIANTS)})", file=sys.stderr)
        return 1
    print(f"corner {a.corner}, input slew {SLEW} ns, Magic-extracted frames")
    print("| variant | sites | area (um2) | worst, every side vector, 8 fF (ps) | worst, the Liberty's "
          "side vectors, 8 fF (ps) | worst, 32 fF (ps) | input C (fF) |")
    print("|---|---|---|---|---|---|---|")
    for row in pmap(run, [(n, a.corner) for n in names], a.j, processes=True):
        print(row, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
