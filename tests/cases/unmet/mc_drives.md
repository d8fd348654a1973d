# Mismatch Monte Carlo of the sized drives (a small case for tests/test_unmet.py)

## Delay

| cell | impl | output | n | fails | mu [ps] | sigma [ps] |
|---|---|---|---|---|---|---|
| LEV1_DOM_X4 | | GP | 50 | 0 | 600.0 | 20.0 |
| LEV1_DOM_X4 | | GG | 50 | 0 | 650.0 | 22.0 |
| LEV1_CD_X4 | | GP | 50 | 0 | 350.0 | 12.0 |
| LEV1_CD_X4 | | GG | 50 | 0 | 360.0 | 12.0 |
| LEV2_DOM_X4 | | GGP | 50 | 0 | 300.0 | 10.0 |
| LEV2_DOM_X4 | | GGG | 50 | 0 | 320.0 | 11.0 |
| LEV3_DOM_X4 | | PP | 50 | 0 | 300.0 | 10.0 |
| LEV3_CD_X4 | | c12 | 50 | 0 | 400.0 | 15.0 |

## Energy per cycle

| cell | impl | n | fails | mu [fJ] | sigma [fJ] |
|---|---|---|---|---|---|
| LEV1_DOM_X4 | | 50 | 0 | 400.0 | 5.0 |
| LEV1_CD_X4 | | 50 | 0 | 350.0 | 4.0 |
| LEV2_DOM_X4 | | 50 | 0 | 150.0 | 2.0 |
| LEV3_DOM_X4 | | 50 | 0 | 250.0 | 3.0 |
| LEV3_CD_X4 | | 50 | 0 | 300.0 | 4.0 |
