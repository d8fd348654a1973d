# Cell timing before (a small case for tests/test_unmet.py)

- paper: *Design of high-speed low-power parallel-prefix adder trees in nanometer technologies*, Tables I and II (Section 4).

## Domino cells: critical delay per output (as the paper's Table I, Section 4)

### LEV1_CD (paper: New_CD)

| output | corner | load | delay [ps] | designed [ps] | worst vector |
|---|---|---|---|---|---|
| GP | tt | 0.8 fF | 500.0 | 500.0 | a0=1 |
| GG | tt | 0.8 fF | 600.0 | 600.0 | a0=1 |

### LEV1_DOM

| output | corner | load | delay [ps] | designed [ps] | worst vector |
|---|---|---|---|---|---|
| GP | tt | 0.8 fF | 800.0 | 800.0 | a0=1 |

### LEV2_DOM

| output | corner | load | delay [ps] | designed [ps] | worst vector |
|---|---|---|---|---|---|
| GP | tt | 0.8 fF | 400.0 | 400.0 | a0=1 |

### LEV3_CD

| output | corner | load | delay [ps] | designed [ps] | worst vector |
|---|---|---|---|---|---|
| c16 | tt | 0.8 fF | 700.0 | 700.0 | a0=1 |

### LEV3_DOM

| output | corner | load | delay [ps] | designed [ps] | worst vector |
|---|---|---|---|---|---|
| c16 | tt | 0.8 fF | 900.0 | 900.0 | a0=1 |

