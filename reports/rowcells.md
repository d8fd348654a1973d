# SHAPT row cells

Written by `make rowreport` from the generated layouts, `out/results/` (`make drc lvs func`), the committed Liberty files and `out/rowblock/result.json` (`make rowblock`).

Delay: `cell_rise` of each cell's first characterized arc at input slew 0.08 ns (20-80 %), load 8 fF, from views/lib/shapt_row_<corner>.lib (ngspice on the Magic-extracted netlist; tt 1.2 V 25 C, ss 1.08 V 125 C, ff 1.32 V -40 C).

| cell | W x H (um) | area (um2) | transistors | DRC errors | LVS KLayout / netgen | func tt/ss | kit peer | peer area (um2) | arc | delay tt / ss / ff (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| INV_X1 | 1.44 x 3.78 | 5.44 | 2 | 0 | match / match | pass / pass | sg13g2_inv_1 | 5.44 | A -> Y | 73 / 96 / 55 |
| INV_X2 | 2.40 x 3.78 | 9.07 | 4 | 0 | match / match | pass / pass | sg13g2_inv_2 | 7.26 | A -> Y | 60 / 78 / 44 |
| INV_X4 | 3.84 x 3.78 | 14.52 | 8 | 0 | match / match | pass / pass | sg13g2_inv_4 | 10.89 | A -> Y | 51 / 67 / 36 |
| CLKBUF | 4.32 x 3.78 | 16.33 | 10 | 0 | match / match | pass / pass | sg13g2_buf_4 | 14.52 | A -> CK | 116 / 166 / 87 |
| TAP | 0.96 x 3.78 | 3.63 | 0 | in every frame | in every frame | - | - | - | - | - |
| XOR2_X1 | 4.32 x 3.78 | 16.33 | 10 | 0 | match / match | pass / pass | sg13g2_xor2_1 | 14.52 | A -> Y | 195 / 291 / 134 |
| XOR2_X2 | 6.72 x 3.78 | 25.40 | 16 | 0 | match / match | pass / pass | sg13g2_xor2_1 | 14.52 | A -> Y | 181 / 269 / 126 |
| CSEL4 | 64.32 x 3.78 | 243.13 | 142 | 0 | match / match | pass / pass | - | - | p0 -> s0 | 124 / 182 / 87 |
| FA_X1 | 10.56 x 3.78 | 39.92 | 28 | 0 | match / match | pass / pass | - | - | A -> S | 363 / 563 / 244 |
| FA_X2 | 12.00 x 3.78 | 45.36 | 32 | 0 | match / match | pass / pass | - | - | A -> S | 434 / 673 / 290 |

Kit peers are the sg13g2_stdcell cells of the same function (none for the full adder, the carry-select block and the tap: the kit has no such cells; its cells carry their own taps).

## OpenROAD block (blocks/rowblock)

not run (`make rowblock`)
