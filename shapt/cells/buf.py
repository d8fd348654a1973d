"""BUF_X1 / BUF_X2 / BUF_X4 / BUF_X8: non-inverting data buffers, Y = A.

Two inverter stages (clkbuf.inverter, fingers of the INV_X1 pair), A -> nA -> Y.  They are
the buffers a block's resizer may use (port buffering, fanout and slew repair): OpenROAD
treats a cell named as a clock buffer (CLKBUF) as a clock buffer only, so without these a
block with the kit's buffers in DONT_USE had the kit's delay cells as its only buffers,
and with those in DONT_USE too stopped with `[ERROR RSZ-0022] no buffers found`.  Unlike
CLKBUF they carry no clock net (Spec.clock): no shape of theirs reaches the cell's edge.

Sizes (named constants below):
  - output stage: DRIVE fingers of the INV_X1 pair (0.74 / 1.10 um), the drive of INV_Xk
    and of the kit's sg13g2_buf_k (whose output stage is k fingers of 0.74 / 1.12 um);
  - input stage: ceil(DRIVE / STAGE_RATIO) fingers, STAGE_RATIO = 3: near the optimum stage
    effort of a two-stage buffer whose inverters load themselves (e .. 3.6), and what the
    kit's buf_4 / buf_8 use (first stage about 1/3 and 3/8 of the second); never below one
    finger: BUF_X1 1 -> 1, BUF_X2 1 -> 2, BUF_X4 2 -> 4, BUF_X8 3 -> 8.  Measured at tt, input
    slew 0.04 ns, 8 fF (extracted, the Liberty bench on each variant; docs/notes.md): BUF_X4 as 1 -> 4 (clkbuf.STAGE = 4,
    CLKBUF's sizes) 109 ps with 4.3 fF on A, as 2 -> 4 80 ps with 8.9 fF; BUF_X8 as 2 -> 8
    103 ps / 8.9 fF, as 3 -> 8 85 ps / 13.6 fF.  The extra input C costs an INV_X1 driver
    about 2.5 ps per fF (13 ps for BUF_X4's 4.6 fF), less than the 29 ps it saves.
  - pins: where stage 1 is one finger (BUF_X1, BUF_X2) A is one gate, whose row-cell pin
    would be a Metal1 pad (T.pin_pad) on column 1, between nA's drain on column 0 and nA's
    gate on column 3: nA's Metal2 track runs over the pad (OpenROAD: `[ERROR DRT-0073] No
    access point`) and its Via1 pad sits within M1_b of it.  Those two are landed as
    CLKBUF's are (Spec.land_pins: a Metal3 landing per pin); BUF_X4 / BUF_X8 (A on two and
    three gates, on a track with its landing) keep the row cells' Metal1 pins.
  - BUF_X8: a block's high-fanout nets (resets, enables, a port driving a bus) need it; the
    resizer otherwise builds one more level of X4 buffers.

Against the kit (reports/row_vs_kit.md, `make rowvskit` at commit 2396c5f,
shapt/views/kitcompare.py: both Liberty files at tt, input slew 0.04 ns, load 8 fF, the
kit's table interpolated as STA does): BUF_X1 / X2 / X4 / X8 83 / 88 / 80 / 85 ps against the kit's buf_1 / 2 / 4 / 8
79 / 81 / 88 / 76 ps; areas 5 / 6 / 11 / 18 sites (9.07 / 10.89 / 19.96 / 32.66 um2)
against 4 / 5 / 8 / 13 (7.26 / 9.07 / 14.52 / 23.59 um2); input C 4.8 / 4.8 / 8.9 / 13.6 fF
against 2.3 / 2.6 / 3.7 / 8.6 fF (the row cells' input C is about 1.45x the kit's for the
same devices: INV_X1 4.2 fF, sg13g2_inv_1 2.9 fF; BUF_X1/X2's landed A adds 0.5 fF).
"""
from ..stack import Spec, build as stack_build
from .clkbuf import inverter
from .inv import WN, WP

DRIVES = (1, 2, 4, 8)
STAGE_RATIO = 3         # output-stage fingers per input-stage finger, at most (above)


def stages(drive: int) -> tuple[int, int]:
    """(input-stage fingers, output-stage fingers) of BUF_X<drive>."""
    if drive not in DRIVES:
        raise ValueError(f"no BUF_X{drive} (drives {DRIVES})")
    return -(-drive // STAGE_RATIO), drive


def spec(drive: int) -> Spec:
    k1, k2 = stages(drive)
    rows = {}
    for row, rail in (("n", "VSS"), ("p", "VDD")):
        # stage 1 (k1 fingers) ends on the rail; stage 2 (k2 fingers) starts from it
        # (inverter() puts an odd finger count output first: read it backwards)
        s2 = inverter("nA", "Y", k2, rail)
        rows[row] = " ".join(inverter("A", "nA", k1, rail) + (s2 if k2 % 2 == 0 else s2[::-1])[1:])
    return Spec(f"BUF_X{drive}", n=rows["n"], p=rows["p"], wn=WN, wp=WP,
                pins={"A": "input", "Y": "output"}, land_pins=k1 == 1)


def build(drive: int):
    return stack_build(spec(drive))
