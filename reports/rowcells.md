# SHAPT row cells

Written by `make rowreport ROWCELLS_MD=reports/rowcells.md` (tests/test_regen.py holds the cell table and the block's checks of CI's run equal to the committed ones) from the generated layouts, `out/results/` (`make drc lvs func`), the committed Liberty files and `out/rowblock/result.json` (`make rowblock`).

Delay: `cell_rise` of each cell's first characterized arc at input slew 0.08 ns (20-80 %), load 8 fF, from views/lib/shapt_row_<corner>.lib (ngspice on the Magic-extracted netlist; tt 1.2 V 25 C, ss 1.08 V 125 C, ff 1.32 V -40 C).

| cell | W x H (um) | area (um2) | transistors | DRC errors | LVS KLayout / netgen | func tt/ss | kit peer | peer area (um2) | arc | delay tt / ss / ff (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| INV_X1 | 1.44 x 3.78 | 5.44 | 2 | 0 | match / match | pass / pass | sg13g2_inv_1 | 5.44 | A -> Y | 68 / 89 / 51 |
| INV_X2 | 2.40 x 3.78 | 9.07 | 4 | 0 | match / match | pass / pass | sg13g2_inv_2 | 7.26 | A -> Y | 57 / 73 / 41 |
| INV_X4 | 3.84 x 3.78 | 14.52 | 8 | 0 | match / match | pass / pass | sg13g2_inv_4 | 10.89 | A -> Y | 46 / 61 / 33 |
| CLKBUF | 4.32 x 3.78 | 16.33 | 10 | 0 | match / match | pass / pass | sg13g2_buf_4 | 14.52 | A -> CK | 113 / 163 / 85 |
| TAP | 0.96 x 3.78 | 3.63 | 0 | in every frame | in every frame | - | - | - | - | - |
| XOR2_X1 | 4.32 x 3.78 | 16.33 | 10 | 0 | match / match | pass / pass | sg13g2_xor2_1 | 14.52 | A -> Y | 140 / 207 / 99 |
| XOR2_X2 | 8.16 x 3.78 | 30.84 | 20 | 0 | match / match | pass / pass | sg13g2_xor2_1 | 14.52 | A -> Y | 126 / 184 / 90 |
| CSEL4 | 64.32 x 3.78 | 243.13 | 142 | 0 | match / match | pass / pass | - | - | p0 -> s0 | 112 / 162 / 79 |
| FA_X1 | 13.44 x 3.78 | 50.80 | 38 | 0 | match / match | pass / pass | - | - | A -> S | 256 / 394 / 175 |
| FA_X2 | 25.92 x 3.78 | 97.98 | 74 | 0 | match / match | pass / pass | - | - | A -> S | 251 / 387 / 172 |
| BUF_X1 | 2.40 x 3.78 | 9.07 | 4 | 0 | match / match | pass / pass | sg13g2_buf_1 | 7.26 | A -> Y | 98 / 138 / 71 |
| BUF_X2 | 2.88 x 3.78 | 10.89 | 6 | 0 | match / match | pass / pass | sg13g2_buf_2 | 9.07 | A -> Y | 97 / 137 / 74 |
| BUF_X4 | 5.28 x 3.78 | 19.96 | 12 | 0 | match / match | pass / pass | sg13g2_buf_4 | 14.52 | A -> Y | 89 / 123 / 68 |
| BUF_X8 | 8.64 x 3.78 | 32.66 | 22 | 0 | match / match | pass / pass | sg13g2_buf_8 | 23.59 | A -> Y | 93 / 129 / 71 |

Kit peers are the sg13g2_stdcell cells of the same function (none for the full adder, the carry-select block and the tap: the kit has no such cells; its cells carry their own taps). Delay and area against the kit at one table point: reports/row_vs_kit.md (`make rowvskit`).

## Liberty characterization runtime

- named cells, merged into the committed files (`python3 -m shapt.views.liberty --cells`): 18 s wall at `-j 3`, 12 edge-group runs (7 transients each) + 6 leakage runs, corners tt, ss, ff, cells XOR2_X1, XOR2_X2

## OpenROAD block (blocks/rowblock)

A 16-bit adder on every row cell (blocks/rowblock/rowblock.v): FA_X1/FA_X2 ripple for bits 0-3, XOR2 propagate slices and three CSEL4 carry-select blocks for bits 4-15 (group carries from kit gates), INV/CLKBUF on carry-in, INV and BUF_X1/X2/X4/X8 on carry-out, TAP as filler. ORFS, platform ihp-sg13g2, our LEF/GDS/Liberty; the kit's run_drc.py --no_density and run_lvs.py --run_mode=deep on the merged GDS (`make rowblock`, shapt/rowblock.py).

- die: 126.70 x 80.85 um (core utilization 40.0 %), 63 instances without fillers
- merged GDS, kit DRC (--no_density, every other rule): 0 errors
- kit LVS (deep), against OpenROAD's CDL with each row cell expanded into its hand CDL: match
- detailed route: 0 violations; pin access 28 s (was 1365 s with Metal1/Metal3 pin shapes)
- row cells placed: INV_X1 2, INV_X2 1, INV_X4 1, CLKBUF 1, TAP 567, XOR2_X1 8, XOR2_X2 4, CSEL4 3, FA_X1 3, FA_X2 1, BUF_X1 1, BUF_X2 1, BUF_X4 1, BUF_X8 1
- runtime (`-j 4`, wall): cell GDS 2.9 s, ORFS 133.8 s, DRC 73.9 s, LVS 14.8 s; total 225.5 s (on the machine that wrote this report; the cell GDS step reads out/gds when `make gds` has just written it)
