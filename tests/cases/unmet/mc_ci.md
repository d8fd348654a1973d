# Mismatch Monte Carlo (a small case for tests/test_unmet.py: CI's run, every leaf drive at 50 samples)

## Delay

| cell | impl | output | n | fails | mu [ps] | sigma [ps] | mu+3sigma [ps] |
|---|---|---|---|---|---|---|---|
| LEV1_DOM | Conv_Dom | GP | 40 | 10 | 500.00 | 20.00 | 560.00 |
| LEV1_DOM | Conv_Dom | GG | 50 | 0 | 510.00 | 20.00 | 570.00 |
| LEV1_CD | New_CD | GP | 50 | 0 | 500.00 | 20.00 | 560.00 |
| LEV1_CD | New_CD | GG | 50 | 0 | 510.00 | 20.00 | 570.00 |
| LEV2_DOM | Conv_Dom | GGP | 50 | 0 | 500.00 | 20.00 | 560.00 |
| LEV2_DOM | Conv_Dom | GGG | 50 | 0 | 510.00 | 20.00 | 570.00 |
| LEV3_DOM | Conv_Dom | PP | 50 | 0 | 500.00 | 20.00 | 560.00 |
| LEV3_DOM | Conv_Dom | c8 | 50 | 0 | 510.00 | 20.00 | 570.00 |
| LEV3_DOM | Conv_Dom | c12 | 50 | 0 | 520.00 | 20.00 | 580.00 |
| LEV3_DOM | Conv_Dom | c16 | 50 | 0 | 530.00 | 20.00 | 590.00 |
| LEV3_CD | Conv_CD | PP | 50 | 0 | 500.00 | 20.00 | 560.00 |
| LEV3_CD | Conv_CD | c8 | 50 | 0 | 510.00 | 20.00 | 570.00 |
| LEV3_CD | Conv_CD | c12 | 50 | 0 | 520.00 | 20.00 | 580.00 |
| LEV3_CD | Conv_CD | c16 | 50 | 0 | 530.00 | 20.00 | 590.00 |
| LEV1_DOM_X4 |  | GP | 50 | 0 | 500.00 | 20.00 | 560.00 |
| LEV1_DOM_X4 |  | GG | 50 | 0 | 510.00 | 20.00 | 570.00 |
| LEV1_CD_X4 |  | GP | 50 | 0 | 500.00 | 20.00 | 560.00 |
| LEV1_CD_X4 |  | GG | 50 | 0 | 510.00 | 20.00 | 570.00 |
| LEV2_DOM_X4 |  | GGP | 50 | 0 | 500.00 | 20.00 | 560.00 |
| LEV2_DOM_X4 |  | GGG | 50 | 0 | 510.00 | 20.00 | 570.00 |
| LEV3_DOM_X4 |  | PP | 50 | 0 | 500.00 | 20.00 | 560.00 |
| LEV3_DOM_X4 |  | c8 | 50 | 0 | 510.00 | 20.00 | 570.00 |
| LEV3_DOM_X4 |  | c12 | 50 | 0 | 520.00 | 20.00 | 580.00 |
| LEV3_DOM_X4 |  | c16 | 50 | 0 | 530.00 | 20.00 | 590.00 |
| LEV3_CD_X4 |  | PP | 50 | 0 | 500.00 | 20.00 | 560.00 |
| LEV3_CD_X4 |  | c8 | 50 | 0 | 510.00 | 20.00 | 570.00 |
| LEV3_CD_X4 |  | c12 | 50 | 0 | 520.00 | 20.00 | 580.00 |
| LEV3_CD_X4 |  | c16 | 50 | 0 | 530.00 | 20.00 | 590.00 |

## Energy per cycle

| cell | impl | n | fails | mu [fJ] | sigma [fJ] | mu+3sigma [fJ] |
|---|---|---|---|---|---|---|
| LEV1_DOM | Conv_Dom | 50 | 0 | 40.0 | 1.0 | 43.0 |
| LEV1_CD | New_CD | 50 | 0 | 40.0 | 1.0 | 43.0 |
| LEV2_DOM | Conv_Dom | 50 | 0 | 40.0 | 1.0 | 43.0 |
| LEV3_DOM | Conv_Dom | 50 | 0 | 40.0 | 1.0 | 43.0 |
| LEV3_CD | Conv_CD | 50 | 0 | 40.0 | 1.0 | 43.0 |
| LEV1_DOM_X4 |  | 50 | 0 | 40.0 | 1.0 | 43.0 |
| LEV1_CD_X4 |  | 50 | 0 | 40.0 | 1.0 | 43.0 |
| LEV2_DOM_X4 |  | 50 | 0 | 40.0 | 1.0 | 43.0 |
| LEV3_DOM_X4 |  | 50 | 0 | 40.0 | 1.0 | 43.0 |
| LEV3_CD_X4 |  | 50 | 0 | 40.0 | 1.0 | 43.0 |
