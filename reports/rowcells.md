# SHAPT row cells

Written by `make rowreport ROWCELLS_MD=reports/rowcells.md` (tests/test_regen.py holds the cell table and the block's checks of CI's run equal to the committed ones) from the generated layouts, `out/results/` (`make drc lvs func`), the committed Liberty files and `out/rowblock/result.json` (`make rowblock`).

Delay: `cell_rise` of each cell's first characterized arc at input slew 0.08 ns (20-80 %), load 8 fF, from views/lib/shapt_row_<corner>.lib (ngspice on the Magic-extracted netlist; tt 1.2 V 25 C, ss 1.08 V 125 C, ff 1.32 V -40 C).

| cell | W x H (um) | area (um2) | transistors | DRC errors | LVS KLayout / netgen | func tt/ss | kit peer | peer area (um2) | arc | delay tt / ss / ff (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| INV_X1 | 1.44 x 3.78 | 5.44 | 2 | 0 | match / match | pass / pass | sg13g2_inv_1 | 5.44 | A -> Y | 73 / 97 / 55 |
| INV_X2 | 2.40 x 3.78 | 9.07 | 4 | 0 | match / match | pass / pass | sg13g2_inv_2 | 7.26 | A -> Y | 60 / 78 / 44 |
| INV_X4 | 3.84 x 3.78 | 14.52 | 8 | 0 | match / match | pass / pass | sg13g2_inv_4 | 10.89 | A -> Y | 51 / 68 / 36 |
| CLKBUF | 4.32 x 3.78 | 16.33 | 10 | 0 | match / match | pass / pass | sg13g2_buf_4 | 14.52 | A -> CK | 116 / 167 / 87 |
| TAP | 0.96 x 3.78 | 3.63 | 0 | in every frame | in every frame | - | - | - | - | - |
| XOR2_X1 | 4.32 x 3.78 | 16.33 | 10 | 0 | match / match | pass / pass | sg13g2_xor2_1 | 14.52 | A -> Y | 193 / 291 / 133 |
| XOR2_X2 | 6.72 x 3.78 | 25.40 | 16 | 0 | match / match | pass / pass | sg13g2_xor2_1 | 14.52 | A -> Y | 179 / 269 / 125 |
| CSEL4 | 64.32 x 3.78 | 243.13 | 142 | 0 | match / match | pass / pass | - | - | p0 -> s0 | 124 / 183 / 87 |
| FA_X1 | 10.56 x 3.78 | 39.92 | 28 | 0 | match / match | pass / pass | - | - | A -> S | 363 / 563 / 242 |
| FA_X2 | 12.00 x 3.78 | 45.36 | 32 | 0 | match / match | pass / pass | - | - | A -> S | 434 / 674 / 289 |

Kit peers are the sg13g2_stdcell cells of the same function (none for the full adder, the carry-select block and the tap: the kit has no such cells; its cells carry their own taps).

## OpenROAD block (blocks/rowblock)

A 16-bit adder on every row cell (blocks/rowblock/rowblock.v): FA_X1/FA_X2 ripple for bits 0-3, XOR2 propagate slices and three CSEL4 carry-select blocks for bits 4-15 (group carries from kit gates), INV/CLKBUF on carry-in and carry-out, TAP as filler. ORFS, platform ihp-sg13g2, our LEF/GDS/Liberty; the kit's run_drc.py --no_density and run_lvs.py --run_mode=deep on the merged GDS (`make rowblock`, shapt/rowblock.py).

- die: 121.67 x 78.33 um (core utilization 40.0 %), 59 instances without fillers
- merged GDS, kit DRC (--no_density, every other rule): 0 errors
- kit LVS (deep), against OpenROAD's CDL with each row cell expanded into its hand CDL: match
- detailed route: 0 violations; pin access 42 s (was 1365 s with Metal1/Metal3 pin shapes)
- row cells placed: INV_X1 2, INV_X2 1, INV_X4 1, CLKBUF 1, TAP 563, XOR2_X1 8, XOR2_X2 4, CSEL4 3, FA_X1 3, FA_X2 1
- runtime (`-j 2`, wall): cell GDS 0.2 s, ORFS 198.5 s, DRC 56.5 s, LVS 12.7 s; total 267.9 s (on the machine that wrote this report; the cell GDS step reads out/gds when `make gds` has just written it)
