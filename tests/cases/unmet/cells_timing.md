# Cell timing (a small case for tests/test_unmet.py)

## INV_X1 in the FO4 chain (a property of the cell, not the unit)

| corner | INV_X1 FO4 [ps] | rise [ps] | fall [ps] | kit FO4 [ps] | kit FO4x [ps] | INV_X1 / FO4x |
|---|---|---|---|---|---|---|
| tt | 96.8 | 90.0 | 103.6 | 78.2 | 88.1 | 1.10 |
| ss | 190.0 | 180.0 | 200.0 | 121.3 | 137.4 | 1.38 |

## Static cells

| cell | corner | load | rise [ps] | fall [ps] |
|---|---|---|---|---|
| INV_X1 | tt | 0.8 fF | 30.6 | 33.2 |
