# Parasitics before the wiring change at commit 9e10305

`before.json`: every cell's nodes (wire C from Magic, gate + diffusion C from ngspice on the
hand CDL, total; the three largest couplings) of the layout at commit 9e10305 (branch
h15-para's start, before the cell generator's wiring change), written by
`python3 -m shapt.parasitics --write-before` (shapt/parasitics.py) from `make gds` of that
commit. `reports/parasitics.md` sets the current layout's figures beside it; the unmet list
(goal `leaf_dyn_wire`) reads it. Written once: do not regenerate it from a later layout.
