# Liberty views of the row cells

`shapt_row_typ_1p20V_25C.lib` (mos_tt, 1.2 V, 25 C), `shapt_row_slow_1p08V_125C.lib`
(mos_ss, 1.08 V, 125 C), `shapt_row_fast_1p32V_m40C.lib` (mos_ff, 1.32 V, -40 C), named
like the kit's sg13g2_stdcell corners. Cells: INV_X1/X2/X4, CLKBUF, TAP, XOR2_X1/X2,
CSEL4, FA_X1/X2, BUF_X1/X2/X4/X8. Written by `make rowviews` (`python3 -m shapt.views.liberty -j N`);
`--cells A,B` characterizes the named cells alone and merges their blocks into the files in
`--out` (every other cell's block kept as it is; the BUF_X* blocks were added so).

NLDM, 7 input slews (10-640 ps, 20-80 %) x 7 loads (1-64 fF): cell_rise/fall,
rise/fall_transition, internal power (rise/fall energy), cell leakage (mean over input
states), pin capacitance (rise/fall).

## Characterizer: our own bench driver, ngspice on the Magic-extracted netlists

CharLib 1.0.0 (PyPI) was tried first: it does not import as released (PySpice is missing
from its dependencies); with PySpice added it runs, but its combinational flow writes no
internal power and no leakage, and it simulates every test vector of a function at every
table point one after another through PySpice, which for CSEL4 (8 inputs) is hours. So
`shapt/views/liberty.py` drives ngspice (kit PSP OSDI models, `.lib cornerMOSlv.lib mos_*`)
itself:

- arcs from `shapt/model.py`: per input, side vectors chosen greedily (binary order breaks
  ties) so one input edge sensitizes as many outputs as it can; unate arcs get their sense,
  XOR-like arcs are `non_unate` (one side vector gives both output edges);
- one ngspice run per input edge group and corner: 7 copies (the 7 loads) of the extracted
  cell (C-only Magic netlist of CELL_frame), each with its own VDD source, driven by one
  input source; one transient per input slew (input rise then fall), the source's PWL
  altered between them (`alter`), so the netlist and the kit models are parsed once. The
  copy is pruned to the structural fan-out of the toggling input, everything else held at
  its DC operating-point level;
- time step: ngspice's truncation-error control, `gear`, `chgtol=1e-16 trtol=1` (the default
  chgtol, 1e-14 C, is ten times a 1 fF node's charge; with it the 20-80 % transitions of fast
  edges came out up to 20 % off a 1 ps-step run). Against a 1 ps step: delays within 1 %,
  transitions within 3 % (INV_X1, XOR2_X1, every table point at tt);
- delays at 50 %, transitions 20-80 %, internal energy = VDD charge over the edge window
  less leakage (less C_load VDD^2 for a rising output), input capacitance from the input
  source's charge on a 40 ps edge; 4 significant digits. Deterministic: a rerun writes the
  same files (tests/test_rowcells.py diffs them).

Cost (`make rowviews`, `-j 3` on the shared 8-core machine): see `reports/rowcells.md`.
Every cell but CSEL4 takes a few CPU minutes for the three corners; CSEL4 (8 inputs, up to
142 devices in an edge's fan-out, delays up to 2.6 ns at ss) takes most of the time. CI
(`tests/test_rowcells.py`) regenerates every other cell whole and CSEL4 for input `p3`
(leakage, pin p3, every arc from p3) at the three corners; `SHAPT_FULL_CHAR=1` regenerates
and diffs all of CSEL4 too.
