# SHAPT cells

Written by `make report` from the generated layouts and the check results in `out/results/`.
DRC: kit run_drc.py `--no_density`, all other rules on, on the cell in its tap frame (TAP | cell | TAP). LVS: kit KLayout deck (deep) and netgen on the Magic extraction, both against the hand CDL.

Slice height 3.78 um, site 0.48 um.

| cell | W x H (um) | area (um2) | transistors | DRC errors | LVS KLayout | LVS netgen | kit peer | peer area (um2) |
|---|---|---|---|---|---|---|---|---|
| TAP | 0.96 x 3.78 | 3.63 | 0 | in every frame | in every frame | in every frame |  |  |
| INV_X1 | 1.44 x 3.78 | 5.44 | 2 | 0 | match | match | sg13g2_inv_1 | 5.44 |
| INV_X2 | 2.40 x 3.78 | 9.07 | 4 | 0 | match | match | sg13g2_inv_2 | 7.26 |
| INV_X4 | 3.84 x 3.78 | 14.52 | 8 | 0 | match | match | sg13g2_inv_4 | 10.89 |
| CLKBUF | 4.32 x 3.78 | 16.33 | 10 | 0 | match | match | sg13g2_buf_4 | 14.52 |
| DOM_OR2 | 3.84 x 3.78 | 14.52 | 7 | 0 | match | match |  |  |
| DOM_AND2 | 3.84 x 3.78 | 14.52 | 7 | 0 | match | match |  |  |

## Abutment array

Every cell side by side in three rows (row 1 mirrored: rows share rails), a TAP at each row end and at least every 20 um.

| top | DRC errors | LVS KLayout | LVS netgen |
|---|---|---|---|
| array | 0 | match | match |
