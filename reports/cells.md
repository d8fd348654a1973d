# SHAPT cells

Written by `make report` (into out/regen/reports/cells.md; `make publish` copies it here) from the generated layouts and the check results in `out/results/`.
DRC: kit run_drc.py `--no_density`, all other rules on, on the cell in its tap frame (TAP | cell | TAP). LVS: kit KLayout deck (deep) and netgen on the Magic extraction, both against the hand CDL.

Slice height 3.78 um, site 0.48 um.

| cell | W x H (um) | area (um2) | transistors | DRC errors | LVS KLayout | LVS netgen | kit peer | peer area (um2) |
|---|---|---|---|---|---|---|---|---|
| TAP | 0.96 x 3.78 | 3.63 | 0 | in every frame | in every frame | in every frame |  |  |
| INV_X1 | 1.44 x 3.78 | 5.44 | 2 | 0 | match | match | sg13g2_inv_1 | 5.44 |
| INV_X2 | 2.40 x 3.78 | 9.07 | 4 | 0 | match | match | sg13g2_inv_2 | 7.26 |
| INV_X4 | 3.84 x 3.78 | 14.52 | 8 | 0 | match | match | sg13g2_inv_4 | 10.89 |
| CLKBUF | 4.32 x 3.78 | 16.33 | 10 | 0 | match | match | sg13g2_buf_4 | 14.52 |
| CLKBUF_X4 | 15.36 x 3.78 | 58.06 | 40 | 0 | match | match |  |  |
| BUF_X1 | 2.40 x 3.78 | 9.07 | 4 | 0 | match | match | sg13g2_buf_1 | 7.26 |
| BUF_X2 | 2.88 x 3.78 | 10.89 | 6 | 0 | match | match | sg13g2_buf_2 | 9.07 |
| BUF_X4 | 5.28 x 3.78 | 19.96 | 12 | 0 | match | match | sg13g2_buf_4 | 14.52 |
| BUF_X8 | 8.64 x 3.78 | 32.66 | 22 | 0 | match | match | sg13g2_buf_8 | 23.59 |
| DOM_OR2 | 3.84 x 3.78 | 14.52 | 7 | 0 | match | match |  |  |
| DOM_AND2 | 3.84 x 3.78 | 14.52 | 7 | 0 | match | match |  |  |
| LEV1_DOM | 19.20 x 11.34 | 217.73 | 75 | 0 | match | match |  |  |
| LEV1_DOM_X4 | 165.60 x 3.78 | 625.97 | 252 | 0 | match | match |  |  |
| LEV1_CD | 19.20 x 7.56 | 145.15 | 50 | 0 | match | match |  |  |
| LEV1_CD_X4 | 72.48 x 7.56 | 547.95 | 230 | 0 | match | match |  |  |
| LEV2_DOM | 14.40 x 3.78 | 54.43 | 19 | 0 | match | match |  |  |
| LEV2_DOM_X4 | 55.20 x 3.78 | 208.66 | 79 | 0 | match | match |  |  |
| LEV3_DOM | 24.00 x 3.78 | 90.72 | 35 | 0 | match | match |  |  |
| LEV3_DOM_X4 | 93.60 x 3.78 | 353.81 | 145 | 0 | match | match |  |  |
| LEV3_CD | 28.80 x 3.78 | 108.86 | 52 | 0 | match | match |  |  |
| LEV3_CD_X4 | 104.64 x 3.78 | 395.54 | 198 | 0 | match | match |  |  |
| XOR2_X1 | 4.32 x 3.78 | 16.33 | 10 | 0 | match | match |  |  |
| XOR2_X2 | 8.16 x 3.78 | 30.84 | 20 | 0 | match | match |  |  |
| CSEL4 | 64.32 x 3.78 | 243.13 | 142 | 0 | match | match |  |  |
| FA_X1 | 13.44 x 3.78 | 50.80 | 38 | 0 | match | match |  |  |
| FA_X2 | 25.92 x 3.78 | 97.98 | 74 | 0 | match | match |  |  |

## Tree leaves

Pre-layout function check: the hand CDL in ngspice over all 256 input vectors (precharge, then evaluate), every output compared with `shapt/model.py`; tt = mos_tt 1.2 V 27 C, ss = mos_ss 1.08 V 125 C. `paper` columns: Table II (Section 4) of *Design of high-speed low-power parallel-prefix adder trees in nanometer technologies*.

| cell | area (um2) | transistors | dynamic nodes | in-cell taps | pre-layout tt | pre-layout ss | paper module | paper area (um2) |
|---|---|---|---|---|---|---|---|---|
| LEV1_DOM | 217.7 | 75 | 10 | 3 | pass | pass | LEV1 CONV_DOM | 28.6 |
| LEV1_CD | 145.2 | 50 | 4 | 2 | pass | pass | LEV1 NEW_CD | 14.6 |
| LEV2_DOM | 54.4 | 19 | 2 | 1 | pass | pass | LEV2 CONV_DOM | 6.6 |
| LEV3_DOM | 90.7 | 35 | 4 | 1 | pass | pass | LEV3 CONV_DOM | 12.2 |
| LEV3_CD | 108.9 | 52 | 6 | 1 | pass | pass | LEV3 CONV_CD | 13.3 |

LEV1 New_CD / Conv_Dom: area 0.67, transistors 0.67 (the paper's Table II area ratio 0.51; its Section 3.2 counts up to 43 % fewer transistors). Our New_CD carries a feedback inverter per dynamic node for its keeper (16 transistors the paper's count leaves out); without them the transistor ratio would be 0.45.
Cells wider than the tap pitch, and the leaves on the bit pitch (one pair in each row), carry taps under their rails (no row area).


## Abutment array

Every cell side by side in three rows (row 1 mirrored: rows share rails), a TAP at each row end and at least every 20 um; the cells of several rows (LEV1_DOM, LEV1_CD, LEV1_CD_X4) above them, side by side in a band per height (a TAP in each of its rows).

| top | DRC errors | LVS KLayout | LVS netgen |
|---|---|---|---|
| array | 0 | match | match |
| kit_abutment | 0 | - | - |

`kit_abutment`: every cell (TAP too) beside every kit cell a placer or filler step may put next to it (referenced as they are): the fillers sg13g2_fill_1/2/4/8, the decaps decap_4/8, the antenna diode antennanp, the ties tiehi/tielo and the logic cells inv_1, nand2_1, dfrbp_1 (the kit has no tap cell). A block of rows per kit cell (as many as the tallest cell, rounded up to a pair), stacked as a block's rows (odd ones mirrored): our cells plain and flipped in x, the kit cell on both sides of each, so every cell meets every kit neighbour on its left and right in all four orientations (N, FN, FS, S); a cell of several rows spans as many rows from the pair's lower one, with the kit cell in each of its rows on each side, in every orientation its height allows (two rows: all four; three: N and FN, its rails not being symmetric). No padding is needed beside our cells.

## Tiled trees (shapt/macro.py)

| macro | DRC errors | LVS KLayout | LVS netgen |
|---|---|---|---|
| BK32_DOM | 0 | match | match |
| BK32_MIX | 0 | match | match |
| BK64_DOM | 0 | match | match |
| BK64_MIX | 0 | match | match |
| HC32_DOM | 0 | match | match |
| HC32_MIX | 0 | match | match |

Delays, energy and the Monte Carlo of the extracted trees: `reports/trees.md`.
