# rowblock: notes for blocks that place the SHAPT row cells

What changed in the row cells' abstract and why, for any ORFS block that reads
`views/lef/shapt_row.lef` and `views/lib/*.lib` (cell and pin names are unchanged).

## LEF pin access (views/lef/shapt_row.lef, shapt/views/lef.py)

What the LEF has, per cell (`tests/test_rowcells.py` holds this table equal to the one
`shapt.views.rowcheck.layers_table` reads from the committed LEF):

<!-- lef-layers: begin -->
| cell | signal pins: PORT layers | OBS layers |
|---|---|---|
| INV_X1 | A Metal1, Y Metal1 | - |
| INV_X2 | A Metal1+Metal3, Y Metal1+Metal3 | Metal2+Via1+Via2 |
| INV_X4 | A Metal1+Metal3, Y Metal1+Metal3 | Metal2+Via1+Via2 |
| CLKBUF | A Metal1+Metal2+Metal3, CK Metal1+Metal2 | Metal1+Metal2+Via1+Via2 |
| TAP | - | - |
| XOR2_X1 | A Metal1+Metal3, B Metal1+Metal3, Y Metal1 | Metal1+Metal2+Via1+Via2 |
| XOR2_X2 | A Metal1+Metal3, B Metal1+Metal3, Y Metal1+Metal3 | Metal1+Metal2+Via1+Via2 |
| CSEL4 | p0 Metal1+Metal3, p1 Metal1+Metal3, p2 Metal1+Metal3, p3 Metal1+Metal3, g0 Metal1+Metal3, g1 Metal1+Metal3, g2 Metal1+Metal3, cin Metal1+Metal3, s0 Metal1+Metal3, s1 Metal1+Metal3, s2 Metal1+Metal3, s3 Metal1+Metal3 | Metal1+Metal2+Metal3+Via1+Via2 |
| FA_X1 | A Metal1+Metal3, B Metal1+Metal3, CI Metal1+Metal3, S Metal1, CO Metal1 | Metal1+Metal2+Via1+Via2 |
| FA_X2 | A Metal1+Metal3, B Metal1+Metal3, CI Metal1+Metal3, S Metal1, CO Metal1 | Metal1+Metal2+Via1+Via2 |
| BUF_X1 | A Metal1+Metal2+Metal3, Y Metal1+Metal2+Metal3 | Metal1+Metal2+Via1+Via2 |
| BUF_X2 | A Metal1+Metal2+Metal3, Y Metal1+Metal2+Metal3 | Metal1+Metal2+Via1+Via2 |
| BUF_X4 | A Metal1+Metal3, Y Metal1+Metal3 | Metal1+Metal2+Via1+Via2 |
| BUF_X8 | A Metal1+Metal3, Y Metal1+Metal3 | Metal1+Metal2+Via1+Via2 |
<!-- lef-layers: end -->

- A signal pin's PORT is its Metal1 (`SIGNAL_PIN_LAYERS`): the pin's Metal1 stub (a drain
  strip between its contacts) or, for a pin on one gate, a pad of `T.pin_pad_w` x `T.pin_pad_h`
  (0.21 x 0.43 um) on the gate contact; each holds the kit's Via1 (Via1_YY) and the router
  leaves on Metal2 (`tests/test_rowcells.py` checks every pin has a rectangle that long).
- A pin whose net spans columns of the cell (stack.Spec `land="tracked"`) also has a Metal3
  landing in its PORT: one Metal3 piece over its inner Metal2 track, reached through a Via2,
  where a block router's Via3 from the free Metal4 lands. The inner Metal2 track and the
  Via1 / Via2 under it are OBS, with every inner net's Metal1 / Metal2 (CSEL4's inner nets
  also take Metal3).
- CLKBUF is landed as a tree leaf (`Spec.land_pins`): its whole pin metal is PORT, A on
  Metal1 + Metal2 + Metal3, CK on Metal1 and its Metal2 clock spine. The spine stops
  `R.Mn_b`/2 inside the cell's edges (no signal shape of a cell reaches its edge: two
  CLKBUFs side by side joined their outputs before; `make abutnets`).
- VDD/VSS: the Metal1 rails and everything joined to them (`SHAPE ABUTMENT`).
- BUF_X1 and BUF_X2, as CLKBUF, keep their whole pin metal as PORT (Metal1, Metal2, the Metal3
  landing: `LANDED_PIN_LAYERS`). The two buffers' A is one gate beside nA's drain, under nA's
  Metal2 track: as a Metal1 pad it had no access point (`[ERROR DRT-0073] No access point for
  u_co2/A (BUF_X1)`); landed, the router reaches its Metal3 (`shapt/cells/buf.py`).
- XOR2_X1's A is one gate under B's two Metal2 tracks (the transmission gates' control and its
  second track, `shapt/cells/xor2.py`): a Metal1 pad there would have had no access point, as
  BUF_X1's had, so it is tracked and landed as a pin that spans columns is (`shapt/stack.py`
  Router: a row cell's one-gate pin that another net's track crosses). Its Y is one drain
  strip, Metal1 only, as FA_X1's S and CO.
- OBS metal: each touching piece of a layer as its bounding box where the box comes no
  nearer to the layer's PORT metal than the larger of the minimum and wide-metal spacing
  (M1_b / M1_e, Mn_b / Mn_e) or than the drawn piece came; the other pieces, and all cuts, as
  drawn (`OBS_SPACING`, `obs_boxes`). OpenROAD's pin access re-merges an obstruction's polygon
  set once per corner in every check it runs, so its time grows with the square of the
  obstruction corners near a pin: CSEL4's Metal1 OBS went from 270 rectangles / 1052 corners to
  141 / 576, its pin access from 14.6 s to 9.2 s an instance, the compare block's detailed-route
  pin access from 321 s to 266 s (one thread), access points and the routed violations (0) as
  before. `tests/test_rowcells.py` holds every OBS rectangle M1_b / Mn_b clear of every PORT.
- History: commit 9901c70 moved the PORTs from Metal1 + Metal2 + Metal3 (stubs running the cell's
  height: 22 min of pin access on CSEL4's long pins, a detailed route that did not converge)
  to a Metal2 piece 0.68 um long per pin; those pieces ran side by side over the cell and
  coupled input to output (INV_X1 extracted FO4 130 ps against 88 ps for the kit's
  inverter). The wiring change after commit 9e10305 (fc8e0ea) took them out: INV_X1 89 ps.

## Flow settings that the row cells need (blocks/rowblock/config.mk)

- `PRE_FLOORPLAN_TCL = dont_touch.tcl`: connects VDD/VSS of every row-cell instance, then
  sets dont_touch on them. CLKBUF is a buffer by function (CK = A) and the floorplan's
  `remove_buffers` deleted it otherwise. Connect power *before* dont_touch: a dont_touch
  instance takes no new connections, and the CDL then shows its VDD/VSS unconnected.
- No placement padding (since commit 5b43d6f). Until then `pad.tcl` (`PRE_DETAIL_PLACE_TCL`, `PRE_CTS_TCL`,
  `PRE_GLOBAL_ROUTE_TCL`) kept two free sites on each side of every row cell: our cells had no
  pSD along the VSS rail, and the kit's `sg13g2_fill_1` has a 0.62 x 0.36 piece there that passes
  pSD.k (0.25 um2) only by merging with a neighbour's, so a lone fill_1 beside a row cell was a
  pSD.k error. What replaced it: every cell now draws the kit cells' p-tap pSD band under the VSS
  rail (`shapt/prims.py` `wells`, y -0.18..0.18, 0.07 past each side), so a fill_1 (or any kit
  cell) merges with ours. `shapt/tile.py` `kit_abutment` places every cell beside every kit
  filler, decap, the antenna cell, the ties and three logic cells, on both sides, in all four row
  orientations (kit DRC 0, `tests/test_abutment.py`; with the band removed a fill_1 gives pSD.k).
- `FILL_CELLS = TAP sg13g2_fill_1`: our cells are tapless; TAP fills the gaps (latch-up), a
  one-site gap takes a fill_1, beside our cells too.
- `DETAILED_ROUTE_ARGS = -no_pin_access ...`: detailed routing reuses the access points that
  global routing's `pin_access` stored in 5_1_grt.odb.
- `PDN_TCL = pdn.tcl`: Metal1 followpins into a TopMetal ring, no stripe via stacks over our
  cells' Metal2/Metal3.

## LVS of a block with row cells (shapt/rowblock.py `lvs_reference`)

The row cells are tapless: in the layout their NWell/substrate are tied by the row's TAPs,
so a row cell cannot be compared as a subcircuit of its own (its bulk is not its VDD/VSS
pin). The reference netlist therefore expands every row-cell instance of OpenROAD's CDL into
the devices of its hand CDL (internal nets `instance/net`); with no subcircuit of that name
in the schematic the kit LVS (deep) flattens the layout cell as well and compares every
device in place. Kit cells stay subcircuits (the kit's CDL).
