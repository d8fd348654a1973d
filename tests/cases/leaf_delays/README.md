# Leaf delays before the wiring change at commit 9e10305

`before_cells_timing.md`: `reports/cells_timing.md` as committed at 9e10305 (written by
`make timing` on the layout before the cell generator's wiring change; the same devices);
its prose since worded as `shapt/sim/timing.py` writes it today (the reference paper, *Design
of high-speed low-power parallel-prefix adder trees in nanometer technologies*, by title and
section), every table row as committed then.
The unmet list's goal `leaf_delay_before` (docs/goals.yaml, reader `leaf_delay_ratio` in
shapt/unmet.py) holds every tree leaf's critical delay per output (tt, 0.8 fF) of this run's
timing report against it. Written once: do not regenerate it from a later layout.
