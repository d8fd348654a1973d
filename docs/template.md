# SHAPT slice template

Written by `make docs` (into out/regen/docs/; `make publish` copies it here) from
`shapt/template.py`; every number below is computed
from the kit's rule JSON (`shapt/rules.py` reads it by rule name) and the
kit's standard-cell frame, so the cells abut sg13g2_stdcell and OpenROAD places them.

![DOM_OR2 in its tap frame](template.png)

*DOM_OR2 between two TAP cells, rendered by `klayout -zz` from `out/gds/DOM_OR2_frame.gds`.*

## Numbers (um)

| name | value | meaning |
|---|---|---|
| `H` | 3.780 | slice (row) height = kit CoreSite height |
| `site` | 0.480 | placement site width = kit CoreSite; cell widths are multiples |
| `rail_w` | 0.440 | Metal1 VSS rail on y=0, VDD rail on y=H, centred on the cell edge |
| `bit_pitch` | 4.800 | bit slice pitch (10 sites); a radix-4 group is 4 slices, one LEV1 leaf (the bit pitch, below) |
| `m1_lo` | 0.440 | lowest signal Metal1 (rail half + M1_e to a wide line) |
| `m1_hi` | 3.340 | highest signal Metal1 |
| `yn_bot` | 0.480 | N row Activ bottom (N fingers grow up from here) |
| `yn_top` | 1.220 | N row top for the widest N finger (0.74 um) |
| `yp_bot` | 2.140 | P row bottom for the widest P finger (1.16 um) |
| `yp_top` | 3.300 | P row Activ top (P fingers grow down from here): pSD_i below pSD top |
| `y_pad_n` | 1.440 | gate contact of an N-only gate in a split column (Cnt_e above the N row) |
| `y_pad_p` | 1.920 | gate contact of a P-only gate in a split column |
| `y_pad` | 1.680 | gate contact of a column with one gate net |
| `nw_bot` | 1.750 | NWell bottom edge (NW_d from N Activ, NW_c below P Activ) |
| `nw_top` | 4.170 | NWell top edge (encloses the n-tap under VDD by NW_e) |
| `nw_ext` | 0.240 |  |
| `psd_bot` | 1.760 | pSD bottom edge (pSD_i below the PFET gates, pSD_j above the NFET gates) |
| `psd_top` | 3.600 | pSD top edge (pSD_d1 below the n-tap) |
| `psd_ext` | 0.070 |  |
| `ptap_psd` | 0.180 | p-tap pSD band is [-ptap_psd, +ptap_psd] (tap cells only) |
| `tap_h` | 0.150 | half height of a tap's Activ, centred on its rail |
| `col` | 0.365 | column half pitch: D column to G column (via pad + M1_b + stub) |
| `x0` | 0.260 | first column from the cell's left edge (Act_b/2, M1_b/2, Mn_b/2 to the neighbour) |
| `trk_step` | 0.205 | Metal2 track positions step |
| `trk_pitch` | 0.410 | Metal2 tracks overlapping in x keep this distance (Mn_a + Mn_b) |
| `trk_lo` | 0.585 | lowest Metal2 track |
| `trk_hi` | 3.195 | highest Metal2 track |
| `pin_pad_w` | 0.210 | width of a row cell's pin pad on a gate: holds the kit's Via1 (V1_a + 2 V1_c) |
| `pin_pad_h` | 0.430 | its length: the Via1 pad (V1_a + 2 V1_c1) and M1_d area |
| `y_clk` | 3.195 | clock spine: Metal2 track at this y across every clocked cell, Mn_b/2 inside its edges (abutting cells never join clocks; the tiler draws a row's spine over its run); the macro's vertical clock trunk is Metal4 |
| `tap_every` | 20.000 | tap policy: a TAP cell at least every this many um of row (LU_a, LU_b = 20 um) |
| `tap_w` | 0.960 | TAP cell width (n-tap under VDD, p-tap under VSS) |

## Cross-section, bottom to top

VSS rail (Metal1) | N row | gate-contact channel | P row | VDD rail (Metal1).
NWell covers y >= `nw_bot` (and past the top edge, so mirrored rows share it);
pSD covers `psd_bot`..`psd_top`; the n-tap (N+ Activ, no pSD) sits under the VDD
rail and the p-tap (P+ Activ in its own pSD band) under the VSS rail, in TAP cells and in
cells that carry their own tap pairs (a cell wider than `tap_every`, a tree leaf on the bit
pitch: one pair in each row); the other cells are tapless.

## Columns and wiring

A cell is a row of columns at half pitch `col`: D (source/drain contacts), G
(gate), D, G, ..., D. Each contacted column carries a vertical Metal1 stub no
longer than its contacts need (a gate is reached at its contact pad); a net that
touches more than one column gets one horizontal Metal2 or Metal3 track, chosen
(CP-SAT, shapt/stack.py) so the two stubs sharing a column keep M1_b, tracks keep
Mn_b, no two nets' via cuts join in Magic's GDS input, and the least Metal1 is
added. Pins are Metal1 stubs or gate pads (8/2 pin + 8/25 text), as in the
kit's cells; a row cell's pin that spans columns also has its Metal2 track and
one Metal3 landing on it (a block router's Via3 from Metal4), a tree leaf's every
pin a Metal3 landing for the tiler's Metal4. Clocked cells carry their clock on the Metal2 spine
track at `y_clk` across the cell, Mn_b/2 inside each edge: no signal shape reaches a
cell's edge, so two abutting cells join nothing but their rails (`make abutnets`). The
tiler draws each row's spine from its first clocked cell to its last, so a clock buffer
(CLKBUF) at the head of a row of domino cells clocks them all.

## The bit pitch

The tree macros (`shapt/macro.py`) are tiled from slices one bit pitch wide: bit i's operand
ports sit at x = i `bit_pitch` (+ one offset per tree), a LEV1 leaf spans the RADIX (4) slices
of its group and every upper leaf a whole number of them over the groups it reads. A leaf
whose devices do not fit one row of its slices is drawn on several rows stacked as a
block's (`shapt/tall.py` `on_pitch`: each row at the leaf's width with one tap pair; rows
joined by Metal4 straps; every pin's Metal3 landing keeps a clear Metal4 column down to the
leaf's bottom edge, an input, or up to its top, an output, for the tiler's branches).
`bit_pitch` is 10 sites: LEV1_DOM's first row (bits 0 and 1: their OR2 / AND2 nodes and
group pieces) needs 40 sites, so 9 sites a bit (36 a group) does not fit it; at 10 its
three rows take 40 | 21 | 26 sites and LEV1_CD's two rows 25 | 35. The upper leaves
take LEV2_DOM 3, LEV3_DOM 5 and LEV3_CD 6 pitches.

| leaf | rows | bit pitches |
|---|---|---|
| LEV1_DOM | 3 | 4 |
| LEV1_CD | 2 | 4 |
| LEV2_DOM | 1 | 3 |
| LEV3_DOM | 1 | 5 |
| LEV3_CD | 1 | 6 |

## Tap policy

A TAP at each end of a row and before any cell that would leave more than
`tap_every` um of row since the last TAP. LU.a/LU.b ask for every P+/N+ Activ
within 20 um of a tie; taps at most 20 um apart keep every device within 10 um.
In a tree macro the ties of a row are its TAPs and the leaves' own tap pairs; the tiler
raises when any point of a row lies more than `tap_every` from one (LU_a).
