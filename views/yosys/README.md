# Yosys views

`shapt_adders.v` is the adder map for OpenROAD-flow-scripts: set `ADDER_MAP_FILE` to it in a
design's `config.mk` (README, "Adder map"). The flow's `scripts/synth.tcl` runs `extract_fa;
techmap -map $ADDER_MAP_FILE; techmap`: every `$fa` bit with three live inputs becomes an
FA_X1 (`Y` -> `S`, `X` -> `CO`), a bit with a constant input (a half adder) stays generic
logic. Why X1, why generic half adders, and what `extract_fa` finds: `docs/notes.md`,
"Adder map".

Check: `make adder-map` (`python3 -m shapt.views.adder_map`) synthesizes an 8-bit `a + b` in
the flow's order into `out/adder_map/`, counts the FA cells (at least 7: bits 1..7; bit 0
has no carry in) and proves the netlist equal to `a + b` with Yosys `sat` (FA_X1 from
`views/verilog/shapt_row.v`, kit cells from the kit Liberty's functions); it exits 1 with one
line naming what failed. `tests/test_adder_map.py` runs it and its failing cases (S and CO
exchanged in the map, a map cut short, a map of no `$fa`, a missing map, no yosys on PATH,
a wrong kit, a FLOW_HOME without the flow's files, one FA removed from the netlist).
