# Cell timing (a small case for tests/test_unmet.py)

## FO4 of INV_X1

| corner | FO4 [ps] | rise [ps] | fall [ps] |
|---|---|---|---|
| tt | 96.8 | 90.0 | 103.6 |
| ss | 190.0 | 180.0 | 200.0 |

## Static cells

| cell | corner | load | rise [ps] | fall [ps] |
|---|---|---|---|---|
| INV_X1 | tt | 0.8 fF | 30.6 | 33.2 |
