# Cell timing (a small case for tests/test_unmet.py)

- paper: *Design of high-speed low-power parallel-prefix adder trees in nanometer technologies*, Tables I and II (Section 4).

## INV_X1 in the FO4 chain (a property of the cell, not the unit)

| corner | INV_X1 FO4 [ps] | rise [ps] | fall [ps] | kit FO4 [ps] | kit FO4x [ps] | INV_X1 / FO4x |
|---|---|---|---|---|---|---|
| tt | 96.8 | 90.0 | 103.6 | 78.2 | 88.1 | 1.10 |
| ss | 190.0 | 180.0 | 200.0 | 121.3 | 137.4 | 1.38 |

## Static cells

| cell | corner | load | rise [ps] | fall [ps] |
|---|---|---|---|---|
| INV_X1 | tt | 0.8 fF | 30.6 | 33.2 |

## Domino cells: critical delay per output (as the paper's Table I, Section 4)

### LEV1_CD (paper: New_CD)

| output | corner | load | delay [ps] | designed [ps] | worst vector |
|---|---|---|---|---|---|
| GP | tt | 0.8 fF | 499.5 | 499.5 | a0=1 |
| GG | tt | 0.8 fF | 599.4 | 599.4 | a0=1 |

### LEV1_DOM

| output | corner | load | delay [ps] | designed [ps] | worst vector |
|---|---|---|---|---|---|
| GP | tt | 0.8 fF | 799.2 | 799.2 | a0=1 |

### LEV2_DOM

| output | corner | load | delay [ps] | designed [ps] | worst vector |
|---|---|---|---|---|---|
| GP | tt | 0.8 fF | 399.6 | 399.6 | a0=1 |

### LEV3_CD

| output | corner | load | delay [ps] | designed [ps] | worst vector |
|---|---|---|---|---|---|
| c16 | tt | 0.8 fF | 699.3 | 699.3 | a0=1 |

### LEV3_DOM

| output | corner | load | delay [ps] | designed [ps] | worst vector |
|---|---|---|---|---|---|
| c16 | tt | 0.8 fF | 899.1 | 899.1 | a0=1 |

