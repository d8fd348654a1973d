# Mismatch Monte Carlo (a small case for tests/test_unmet.py)

## Delay

| cell | impl | output | n | fails | mu [ps] | sigma [ps] |
|---|---|---|---|---|---|---|
| LEV1_DOM | Conv_Dom | GP | 990 | 10 | 785.28 | 56.01 |
| LEV1_CD | New_CD | GP | 1000 | 0 | 580.92 | 34.12 |
| LEV1_CD | New_CD | GG | 1000 | 0 | 769.03 | 132.34 |

## Energy per cycle

| cell | impl | n | fails | mu [fJ] | sigma [fJ] |
|---|---|---|---|---|---|
| LEV1_DOM | Conv_Dom | 1000 | 0 | 40.1 | 1.2 |
| LEV1_CD | New_CD | 1000 | 0 | 20.3 | 0.8 |
