# Design notes and history

How the library came to be as it is: the measurements behind its design choices, in the order
they were made. The README describes the library as it is; `docs/spec.md` states what it must
be; `reports/unmet.md` lists what it is not yet. A figure here names the run that made it; a
figure without one is from the committed report the section names. "The paper" is *Design of
high-speed low-power parallel-prefix adder trees in nanometer technologies*.

## Flow (one folder per step)

| step | where |
|---|---|
| kit files: rule JSON, layer table | `shapt/pdk.py`, `shapt/rules.py` (`R.Cnt_a`, `L.Metal1`) |
| slice template (numbers in `docs/template.md`) | `shapt/template.py` (`T.col`, `T.y_clk` ...) |
| drawing primitives | `shapt/prims.py` (contact rows, via, poly contact, rails, pins) |
| columns-of-transistors generator + track router | `shapt/stack.py` |
| cells, one module each beside its hand CDL | `shapt/cells/` |
| tap frame and abutment array (with their netlists) | `shapt/tile.py` |
| verification wrappers | `shapt/verify/` (kit DRC, kit LVS, Magic, netgen) |
| logic model, ngspice benches | `shapt/model.py`, `shapt/sim/` (func: pre-layout, post: extracted, keeper, timing, mc) |
| Verilog models | `views/verilog/` (`shapt/views/verilog_check.py`) |
| tree description (one for every view: schematic, Verilog, floorplan, clock buffers) | `shapt/tree.py`; reference adder `shapt/refadd.py` |
| tiler: placed and routed tree macros, block LEF | `shapt/macro.py`, `shapt/views/lef_block.py` -> `views/lef/BK*.lef` |
| reports | `shapt/report.py` -> `reports/cells.md`; `shapt/trees_report.py` -> `reports/trees.md` |

## Honest numbers

- **Time steps.** Every transient whose result is a delay, slew or energy takes a maximum step
  of at most a fifth of the fastest edge it drives (`bench.tran`: `T_EDGE / 5`), or ngspice's
  own step control at a stated reltol (`timing.RELTOL` 1e-6, `liberty.RELTOL` 1e-3).
  `tests/test_steps.py` reruns one case per bench family (leaf, tree, adder, Liberty) with half
  the step and holds the delays within 1 %; the tree bench at the old 500 ps step fails it.
- **One FO4.** `shapt/sim/fo4.py`: the kit's `sg13g2_inv_1` from the kit CDL in a five-stage
  chain, each stage driving four copies, middle stage, mean of rise and fall, per corner
  (78.2 / 121.3 / 52.5 ps at tt / ss / ff); FO4x: the same cell extracted with our Magic flow
  (88.1 / 137.4 / 58.8 ps). Every report that prints FO4 uses it and says so; our INV_X1's own
  FO4 is a property of the cell in `reports/cells_timing.md`, not a unit.
- **The unmet list.** `docs/goals.yaml` holds the goals (and the items of the specification not built);
  `shapt/unmet.py` reads the measured figures from this run's products or from committed
  reports that CI checks against its reduced runs, and writes `reports/unmet.md` (`make
  unmet`; CI prints `make unmet-ci` at its end). A row leaves only when its figure is read and
  meets the goal.
- **No skips.** A missing tool or product fails the test that needs it (`tests/conftest.py`);
  no pytest skip or xfail. The kit adder's figures come from a committed fixture
  (`tests/fixtures/kitadder/`, with the command that made it).
- **Limits by count.** A timeout stops a run with an error (`bench.SimTimeout`); it never
  changes solver settings or becomes a failed sample.
- The paper's table values are one fixture, `tests/fixtures/paper_tables.yaml` (`shapt/paper.py`),
  checked against the reference text.

## Cells drawn like library cells (the wiring change, 9e10305)

- **Wiring that does not load the nodes** (`shapt/stack.py`). A gate is reached at its contact
  pad: no pin stub runs the cell's height any more (INV_X1's input strip ran over the whole gate,
  0.2 um from the output's: A-Y 0.85 fF, now 0.11 fF). The track router (CP-SAT) costs the
  Metal1 a track adds to its columns' stubs, and in a second solve from the first answer keeps
  the dynamic nodes' tracks apart from other nets' where a track is free (overlap within two
  pitches costs, `Router.NEAR`, `W_NEAR`); a cell may name more pairs to keep apart
  (`Spec.apart`: CSEL4's cin and its complement cinb, which ran one pitch apart over the cell's
  60 um with 12.4 fF between them, and the SHAPT adder missed its ss cycle by three sums). Every
  number is a rule or template field.
- **Pins.** Row cells (INV_X*, XOR2_X*, FA_X*, CSEL4): the pin is its Metal1, as in the kit's
  cells -- a drain strip, or on one gate a 0.21 x 0.43 um pad (`T.pin_pad_w`, `T.pin_pad_h`)
  that holds the kit's Via1. A pin that spans columns also has the Metal2 track that joins
  them and one Metal3 landing (Mn_d area) on it, where a block router's Via3 from Metal4 (free
  over every row cell) reaches it (`Router` landing style "tracked"; LEF PORT Metal1 +
  landing, the track and the vias OBS). Long tracks as PORT made OpenROAD's pin access slow
  again (CSEL4's cin on a Metal3 track: 29 CPU-minutes in the compare block, against 2; its
  twelve pins on Metal2 tracks as PORT: the row block's pin access several minutes, against
  24 s with the tracks as OBS), so a row cell's pins run on Metal2 and only their landings are
  PORT. With Metal1 + Metal2 ports alone the pin's Metal1 and
  track could lie among the cell's other tracks: OpenROAD left CSEL4's g1 jogging 35 nm from
  another net's Metal2 pad after 60 rip-up iterations (5 M2.b errors in the compare block, the
  detailed route 282 s on 4 threads); with the landings it converges in 4 iterations (98 s), DRC 0.
  Tree leaves and CLKBUF: one Metal3 landing per pin (no Metal2 pin piece beside it).
- **Magic joins different-net vias at the kit's minimum spacing.** Magic's GDS input
  (`ihp-sg13g2-cifin.tech`, m2c/m3c: grow, close, open) makes two Via2 cuts one track pitch
  apart in one column (0.22 um = Vn_b) one contact; KLayout does not. A router setting that
  put one net's landing over another's via stack gave a cell that is DRC clean and KLayout-LVS
  clean but Magic-LVS wrong. `stack.magic_merge_check` now refuses such a layout, reading the
  numbers from the kit's Magic file (`pdk.magic_cut_input`), and the router excludes such
  pairs lazily: where an answer joins two nets' cuts, every joining pair of choices of those
  nets is excluded and the model solved again (the row cells' landings needed it: XOR2_X1's A
  and B landings one pitch apart in one column; the leaves' answers are unchanged).
- **Abutment.** Every cell draws the p-tap pSD band under the VSS rail as every kit cell does,
  so a lone `sg13g2_fill_1` beside ours no longer raises pSD.k; the row block's two-site padding
  is gone (`blocks/rowblock/pad.tcl` removed). The `kit_abutment` layout puts every cell, TAP
  too, with every kit filler, decap, antenna diode, tie and three logic cells on both sides, in
  N/FN and FS/S rows (the kit has no tap cell); `tests/test_abutment.py` reads the layout back
  and holds every pairing, with a just-past case (a neighbour moved one grid step) and a DRC
  case (the band removed: pSD.k 4; with it 0).
- **Parasitics** (`shapt/parasitics.py`, `make parasitics` -> `reports/parasitics.md`): per node
  of every cell, wire C (Magic, ground + couplings) against gate + diffusion C (ngspice on the
  hand CDL's devices), before (`tests/cases/parasitics/before.json`, layout 9e10305) and now,
  and the three largest couplings; CI's regeneration holds within 2 % or 0.05 fF.
- **Figures** (tt, Magic extraction, same devices; the unmet list holds those not met):

  | figure | before (9e10305) | now | goal |
  |---|---|---|---|
  | INV_X1 extracted FO4 (kit `sg13g2_inv_1` FO4x 88.1 ps) | 129.9 ps (+47 %) | 89.3 ps (+1.4 %) | within 10 %: met |
  | tree leaves' critical delays, now / before (14 outputs, 0.8 fF) | 1 | 0.78 to 0.95 (LEV1_DOM GG 750.0 -> 710.4 ps the least gain) | each < 1: met |
  | wire C of every leaf dynamic node, now / before | 1 | 0.69 to 0.99 (LEV1_CD mean 6.41 -> 5.13 fF, LEV3_CD 5.82 -> 5.15 fF; worst LEV1_DOM xp0 2.18 -> 2.15 fF) | <= 0.5: **not met** (unmet list) |

  The dynamic nodes' wire is mostly their own Metal2 track running the length of a domino
  fragment and on to the static gate that reads it (LEV1_CD's nG10: 10.5 um); halving it needs
  the fragments rearranged round the node, which the drive sizing and the pitch-matched trees (`docs/spec.md` §3.2) redo.

## Leaves sized by logical effort, in drives

- **The sizing table** (`shapt/sizing.py`, `docs/sizing.md`; `python3 -m shapt.sizing` prints it):
  stage effort h = 3, gate C 1.45 fF/um (INV_X1's measured input), P : N skew 4 for gates whose
  output rises in evaluate, 5 fF of wire per dynamic node. X4 rates every output for 30 fF: output
  gates 1.38 / 5.52 um per input, every pull-down device C_node / (h cg) (3.45 um for a node that
  drives one rated gate, 5.75 for two, 8.05 for LEV3_CD's nG10 with three), feet twice that,
  precharge k x C_node / 20 fF/um (`PRE_FACTOR` k: LEV1_DOM 2, LEV1_CD 3, else 1: the smallest
  whole factor that brings the slowest output low by 0.85 of the timing bench's 1 ns precharge
  at ss; `tests/test_precharge.py` holds each drive inside and each k - 1 past it), keepers and
  their feedback inverters minimum (keeper / pull-down 1/23 to 1/54). X1 (the cell names
  without a suffix) stays the minimum drive.
- **Drives built** (each DRC 0 in its frame and the array, LVS match in KLayout and netgen,
  pre- and post-layout function at tt and ss, keeper test at ff 125 C and ss 125 C, 50-sample
  mismatch Monte Carlo without a failing sample in `reports/mc_drives.md`, timing tables in
  `reports/cells_timing.md` at tt and ss, 0.4 / 0.8 fF and 5 to 40 fF and 30 fF rated):

  | cell | W x H (um) | transistors | slowest output, tt, 0.8 fF (Monte Carlo mean, 50 samples) | X1 (`reports/cells_timing.md`) |
  |---|---|---|---|---|
  | LEV1_DOM_X4 | 165.60 x 3.78 | 252 | GG 374.1 ps | GP 731.5 ps |
  | LEV1_CD_X4 | 72.48 x 7.56 (two rows, 548.0 um2) | 230 | GG 186.6 ps | GG 689.5 ps |
  | LEV2_DOM_X4 | 55.20 x 3.78 | 79 | GGP 154.4 ps | GGP 410.7 ps |
  | LEV3_DOM_X4 | 93.60 x 3.78 | 145 | c16 187.8 ps | PP 412.2 ps |
  | LEV3_CD_X4 | 104.64 x 3.78 | 198 | c16 156.1 ps | c16 397.3 ps |
  | CLKBUF_X4 | 15.36 x 3.78 | 40 | 4x into 16x inverter; the X4 drives' clock buffer in the benches; on the sized trees' heaviest spine 1.86 FO4 (`reports/clkbuf.md`) | |

  Entering the timing tables took two precharge fixes (both found by the bench's 1 ns precharge at
  ss): LEV1_DOM_X4's and LEV1_CD_X4's outputs were not low by the end of precharge (`PRE_FACTOR`
  above; LEV1_DOM_X4 159.36 -> 165.60 um, GG 363.9 -> 374.1 ps), and LEV3_DOM_X4's PP rose by
  charge sharing at 0.4 fF on P3 P2 /P1 P0: its inner nodes next to the heads (xPP_1, n1) got a
  precharge PMOS (`gates.inner_precharge`; PP 176.7 -> 199.0 ps worst vector; all three pairs
  would cost 46 %). LEV2_DOM_X4 passes every vector without.
  Wide devices are fingers (`gates.finger`; neighbouring fingers of one gate joined in poly,
  `Spec.strap`, one contact a run); the hand CDL of a drive is written by `python3 -m
  shapt.sizing --cdl LEAF_X4` (one line per finger) and held equal by `tests/test_sizing.py`.
  LEV1_DOM_X4's bit-sliced stack and chain nodes run a slice long: each has its own precharge
  PMOS (without, the extracted cell lost GP / GG to charge sharing on 5 of 256 vectors).
- **LEV1_CD_X4 on two rows** (`shapt/tall.py`). One row has no track assignment for it (over its
  fingered nG pull-downs seven nets, four operands, the foot, the inner node and the node, cross
  every column; the row has six tracks beside the clock spine). Two template rows, each routed
  alone by the same router, the upper one mirrored about the shared VDD rail (VSS, VDD, VSS):
  the lower row holds OAI21 (GG), bits 1..0 and NOR2 (GP), the upper row bits 3..2, each bit
  pair's pieces in an order that keeps the operands' tracks short (`lev1_cd.BIT_ORDER`; in node
  order the pair has no track assignment, `tests/test_tall.py`). The nets of both rows, nP32 and
  nG32, are pins of both rows' Specs, so the router lands them; one Metal4 strap each joins the
  two landings (a Metal5 jog where the landings do not overlap in x); the two clock spines meet
  on Metal2 risers across the band between them, which holds no other Metal2. The cell is flat,
  2 x 3.78 um high (`Built.height`): the frame has a TAP in each row on each side, the array puts
  two-row cells in a band of two rows above the others, `kit_abutment` puts them in all four
  orientations with the kit cell in both rows on each side, the LEF and the area reports read the
  height, and the tiler refuses them (the pitch-matched tiler, `docs/spec.md` §3.2, is not built). 548.0 um2 against LEV1_DOM_X4's 626.0 um2.
- **LEV3_CD's c12** is one OAI21(nG2; nP2, nG10) over two one-transistor dynamic nodes (was
  INV -> AOI21 -> INV): c12 672 -> 384 ps at tt 0.8 fF, BK32_MIX extracted 2304 -> 2144 ps.
- **The trees** are still built from the X1 leaves (the old floorplan); the X4 drives are for
  the pitch-matched trees (`docs/spec.md` §3.2). Planted faults in the drives: LEV2_DOM_X4 P1 <-> G1 and
  LEV3_DOM_X4's PP keeper drain cut, each caught (LVS, function check, keeper test).

## Leaf timing tables

- **The tree's input slew** (`shapt/sim/tree_slew.py`, `make tree-slew`): out/gds/BK32_MIX.gds with a
  Metal4 text label on the branch of every net that feeds a LEV2/LEV3 data input (so Magic names
  it; the geometry is the macro's), Magic C-only extraction as the tree bench's, the tree bench's
  stimulus on the critical vector and all ones; 10-90 % rise in evaluate. At tt the 18 nets rise
  in 92.5 ps (GG_1) to 1323.5 ps (c16, LEV3_CD -> LEV3_CD on its trunk), median 383 ps (PP15 979.7,
  GP_4 681.0, c4 510.1 ps); at ss 146.8 to 2079.1 ps (c16). `timing.TREE_SLEW` is the largest, per
  corner (1323.5 / 2079.1 ps); `tests/test_timing_slew.py` holds it equal to the committed JSON.
- **The driver** (`timing.tree_edge`): each 1-input of a footless leaf is one linear ramp with
  that 10-90 % time (0-100 % = slew / 0.8), an ideal source starting 200 ps after the ideal clock
  edge (the clock is high at the pin by then; checked per cycle). Ideal, because the slew was
  measured at the pin in the tree with the pin's own load; a finite driver's edge would change with
  each drive's input C. The bench measures the edge at the pins every cycle and stops if it is
  more than 10 % off (`check_slew`). Delay from the 1-inputs' 50 % rise. The fast edge is the old
  bench (each 1-input a copy of the clk pin: 126 to 132 ps 10-90 % there at tt, CLKBUF at its rated
  load). Footed leaves (LEV1_*) take their operands in precharge: their input edge is the clock's.
- **Tables**: every leaf drive (`timing.LEAVES`: the cells of `shapt.cells` whose `base` is a leaf;
  `CRITICAL`, `FOOTLESS` keyed by the base) on each output's worst vector at 0.8 fF, at 5, 10, 20,
  40 fF and its rated load (`shapt.sizing.rated_load_ff`), tt and ss, each input edge
  (`reports/cells_timing.md`, section "Leaf timing tables"). The X1 leaves' slowest output at the
  rated load, tt (FO4 = the kit inverter's, 78.2 ps):

  | leaf | rated load | fast edge | tree slew (1323.5 ps) |
  |---|---|---|---|
  | LEV1_DOM | 3.04 fF | clock (footed): GP 788.1 ps, 10.08 FO4 | - |
  | LEV1_DOM_X4 | 30 fF | clock (footed): GG 406.7 ps, 5.20 FO4 | - |
  | LEV1_CD | 3.26 fF | clock (footed): GG 728.8 ps, 9.32 FO4 | - |
  | LEV1_CD_X4 | 30 fF | clock (footed): GG 252.3 ps, 3.23 FO4 | - |
  | LEV2_DOM | 3.04 fF | GGP 459.7 ps, 5.88 FO4 | GGP 1057.8 ps, 13.52 FO4 |
  | LEV2_DOM_X4 | 30 fF | GGG 201.2 ps, 2.57 FO4 | GGG 544.0 ps, 6.95 FO4 |
  | LEV3_DOM | 3.04 fF | PP 468.0 ps, 5.98 FO4 | c16 1057.8 ps, 13.52 FO4 |
  | LEV3_DOM_X4 | 30 fF | PP 231.2 ps, 2.96 FO4 | PP 603.9 ps, 7.72 FO4 |
  | LEV3_CD | 3.26 fF | c16 446.6 ps, 5.71 FO4 | c16 1001.9 ps, 12.81 FO4 |
  | LEV3_CD_X4 | 30 fF | c16 199.3 ps, 2.55 FO4 | PP 435.1 ps, 5.56 FO4 |

  `leaf_rated_fo4` (goal <= 2.0 FO4, 156 ps) is in the unmet list at 13.52 FO4 (LEV2_DOM GGP,
  X1; the X4 drives at 30 fF: 2.55-3.23 FO4 with the fast edge or the clock, 5.56-7.72 with the
  tree's 1323.5 ps edge, most of it the edge itself: the delay runs from the inputs' 50 %).
  With the tree's slow edge the X1 footless leaves' slowest outputs take 540
  to 600 ps more than with the clock copy: the minimum pull-down stacks conduct little while their
  gates creep up, against the 0.15 um keepers (the two are not separated here). The tables run in a
  cycle twice the rated one (`timing.LEAF_STRETCH`): X1 leaves at 20-40 fF did not settle in
  1 + 2 ns at ss (LEV1 GP low at the end of evaluate, LEV3_CD c8 high at the end of precharge).
- **CI**: `make timing-ci` adds the 8 tt rated-load runs: 42.6 s of ngspice, about 25 s on 2 cores
  (here `make timing-ci` took 197 s with them and 204 s with `--leaf-tables none`: within the
  machine's noise), and `tests/test_timing_slew.py` (24 tests, about 6 s): the rated-load tree-slew entry of LEV2_DOM
  against an independent deck (agrees within 0.1 %; tolerance 2 %, twice, half or the fast-edge
  entry fail), the driver's edge at the pins within 10 % (9 % passes, 11 % stops the run), its step test, the
  committed table complete and rising with the load, every rated row measured in CI,
  `leaf_rated.json` equal to the CI table. A row of the full table that CI does not measure is
  printed with `-` and not compared (`timing.agree`); a row CI does not print is still flagged.

## Data buffers and the row cells against the kit

- BUF_X1/X2/X4/X8 (`shapt/cells/buf.py`): OpenROAD's resizer takes a cell whose name says
  clock buffer (CLKBUF) for a clock buffer only; a block with the kit's buffers in DONT_USE
  buffered its ports and fanouts with the kit's delay cells, and with those in DONT_USE too
  stopped (`[ERROR RSZ-0022] no buffers found`). Two inverter stages of the INV_X1 pair, no
  clock net (CLKBUF's Metal2 spine is the only full-width bar). Stage ratio, on the Liberty
  bench (`shapt.views.liberty._run_group` on each variant's extracted frame, tt, 0.04 ns,
  8 fF; a scratch script at commit 0968104, not kept): 1 -> 4 (CLKBUF's, clkbuf.STAGE) made
  BUF_X4 109 ps against the kit's buf_4 88 ps; 2 -> 4 gives 80 ps for 4.6 fF more on A
  (about 13 ps on an INV_X1 driver), so the rule is at most 3 output fingers per input
  finger (BUF_X8 3 -> 8: 85 ps; 2 -> 8 was 103 ps).
- BUF_X1/X2's A is one gate (column 1) between nA's drain (column 0) and nA's gate (column
  3), so nA's Metal2 track runs over it. As a row-cell pin (a Metal1 pad of T.pin_pad, wider
  than the 0.16 stub) it failed M1.b by 25 nm against nA's Via1 pad at the same height (the
  router checks the gate's stub, not the pad drawn after routing; `make drc`, commit
  0968104's first BUF_X1/X2), and with the pad moved off it OpenROAD found no access point
  under the track (`[ERROR DRT-0073]`, `make rowblock`). They are landed as CLKBUF is
  (Spec.land_pins, a Metal3 landing per pin; commit 25645c1); BUF_X4/X8 (A on two and three
  gates, tracked) keep the Metal1 pins. The generator still has the hole: a single-gate pin
  pad beside another net's Via1 pad at its height.
- `reports/row_vs_kit.md` (`make rowvskit`, the specification §2.8; commit 2396c5f): at tt,
  0.04 ns, 8 fF XOR2_X1 163 ps against sg13g2_xor2_1's 124 ps (area 1.13x), FA_X1 336 ps
  against the best kit equivalent (two xor2_1 for S, nand2 + o21ai + nand2 for CO) 252 ps
  (area 0.76x). The kit's xor2_1 is the same NOR2 + AOI21 as XOR2_X1. On the Liberty bench
  above (XOR2_X1 variants of `xor2.SIZES[1]`, commit 25645c1) XOR2_X1 with the kit's sizes
  (NOR 0.55 / 1.0, AOI 0.74 / 1.12 um) takes 157 ps, with the NOR's and the AOI's N at 0.74
  148 ps, every device at the row's largest single finger (0.74 / 1.16) 145 ps (input C
  5.6 / 7.5 fF against 4.8 / 6.7): sizing alone does not reach 124 ps, the rest is the
  layout's wire C. XOR2_X1 is unchanged (its views, the compare block and the parasitics
  report with it).

- XOR2 and FA for speed (branch `xor-speed`, commits d525ebf, 5138ad2; `docs/rowcells_speed.md`
  holds the variants and their delays, `python3 scripts/rowsweep.py`). Merged: FA_X1 keeps the
  mirror adder with its carry stage in two fingers, a small CO inverter and Cob's track kept
  from the inputs' (Spec.apart): 244.8 ps, 0.97x the best kit equivalent (ss 0.99x, ff 0.97x),
  0.97x its area; FA_X2 has four carry fingers, two sum fingers and two S-inverter fingers,
  faster than FA_X1 at 8 and 32 fF (`reports/row_vs_kit.md`, Drives). Input C roughly doubled
  (FA_X1's A 13.7 -> 23.2 fF). Not merged: the branch's XOR2_X1 (the kit's NOR2 + AOI21 at the
  row height, B at both series tops: 142 ps, 1.15x sg13g2_xor2_1) and XOR2_X2 (two whole
  XOR2_X1). XOR2_X1 sits in the compare block (32 of them); with the branch's layout the CI
  compare run gave the SHAPT adder 4.128 ns against the committed full run's 4.257 ns
  (`reports/compare.md`), 3.0 % off, past the 2 % that `tests/test_regen.py` holds: the
  XOR2 change waits for a full `make compare` to be rerun and committed with it. XOR2_X1
  stays at 162.6 ps (1.31x, unmet `row_xor2_delay`) and XOR2_X2 is slower than XOR2_X1 at
  8 fF (`reports/row_vs_kit.md`, Drives: NO).
- XOR2 redrawn as a transmission-gate multiplexer (`shapt/cells/xor2.py`, `docs/rowcells_speed.md`,
  "The transmission-gate XOR2"): Y = B ? nA : bA from A's inverter pair, B's inverter and two
  gate pairs, ten devices on the same nine sites; Y is driven from a rail through an inverter and
  one conducting pair, never from an input (NLDM models it as the static cells). XOR2_X1 123.3 ps
  at tt, 0.04 ns, 8 fF against sg13g2_xor2_1's 123.8 (0.996x: `row_xor2_delay` met; ss 1.01x,
  ff 1.00x), area 1.13x; XOR2_X2 (two whole copies) 110.0 ps at 8 fF, 158.7 ps at 32 fF against
  X1's 235.3. What the generator needed: `Spec.joined`, a second track for a net (the pairs'
  control B and its complement nB each pass below the other in one split column and above it
  in the next; the second track joins the first in the column where the net is alone);
  `Router.pad_ok`, other nets' Via1 pads kept M1_b from a one-gate pin pad (the hole BUF_X1
  met, above: the first drawing had nA's via 0.155 um from A's pad); and a one-gate pin that
  another net's track crosses (the XOR's A under B's two tracks) tracked and landed as a pin
  that spans columns. Every other cell's GDS is the same. The device_width fault's Liberty case
  follows the gates on Y to the inverters behind them (halving the gates alone moves the
  re-simulated delay 7 %). Not rerun with it (OpenROAD blocks, hours): `make compare`
  (`reports/compare.md`: 32 XOR2_X1 in the adder's sum stage; `tests/test_regen.py` holds the
  CI compare run within 2 % of it), `make rowblock` / `make rowreport` (`reports/rowcells.md`),
  `make gcd` (README's gcd figures), `make parasitics` and `make unmet`.

## CI budget (`make test` on 2 cores)

`.ci/run` has 60 minutes (`docs/spec.md` §9.2). The run before the bench time steps were capped
(`bench.tran`, "Honest numbers" above) took 5294 s on the CI machine; with the 10 ps time steps
the tree and adder benches cost 2 to 5 times more. A clean clone pinned to 2 cores here
(`taskset -c 0,1`, HOME an empty folder) took 42.5 min before the wiring change (9e10305),
all 449 tests passed: setup 0.3, products 28.1 (gds 1, func 0.7, lvs 2.7, drc 3.1; then
timing-ci, docs, rowblock, report, rowreport and trees side by side for 10.9; compare-ci, after
trees, 9.8), pytest 14.2. The wiring change added the larger kit abutment DRC (about 3 min of one job),
`make parasitics-ci` (about 1 min) and three CP-SAT passes for CSEL4 (the lazy cut exclusion;
`make gds` 2.6 min). On that code, clean clones pinned to 2 cores here, each beside
another long run on other cores: 55.0 min, all 498 tests passed (products 38.6, pytest 16.5;
none skipped); the run before it, beside the last `make compare`, 59.9 min. The longest tests: the CI Liberty regeneration 382 s, the 25-sample leaf
Monte Carlo 329 s, the BK32_DOM pre-layout check 181 s, the swapped-carries tree check 168 s,
the adder step test 159 s. That is near the budget; what comes next (sizing, the pitch-matched
trees, the Liberty sign-off) must pay for what it adds. The leaf timing tables add
about 25 s to `make timing-ci` and 6 s of tests (measured on their own; the whole `make test`
was not rerun on a clean clone for them).
CI time work (branch h5-ci-time; this machine, `taskset -c 2,3`, `make -j 2 -O ci-products` from
`rm -rf out`, then the CI's pytest line): products 1912 -> 1688 s (idle core time 218 -> 28 s:
`compare-ci-run` no longer ends alone; DRC in 4 KLayout runs instead of 29, 752 -> 247 s of
run time; `make func` 294 -> 205 s, its longest checks first and a sized drive's identical
fingers as one device; the tree and adder benches without the extracted netlists' 0 F
capacitors, the tree runs 868 -> 723 s, every figure of `out/results/trees.json` the same);
pytest 910 -> 911 s (649 -> 675 passed; the new tests take 17 s). In all 2822 -> 2599 s.
The drive sizing as a whole (the five X4 drives in every check, their timing tables in `make timing-ci`,
`tests/test_precharge.py`, `make spine-ci`), with that work: a clean clone pinned to 2 cores
here (`taskset -c 0,1`, empty HOME, nothing else running, main at 214b90c) took 2960 s = 49.3 min, 730 tests
passed (setup 3.2, products 29.3, pytest 16.8 min). The longest tests: the 25-sample leaf Monte
Carlo's setup 234 s, the CI Liberty regeneration 225 s, the adder step test 118 s, the
swapped-carries tree check 96 s.
What keeps `make test` inside the budget:

- the products are built `make -j $(J)` (`make ci-products`) and every step takes its extra
  jobs from make's jobserver (`shapt/jobs.py`): at most J jobs run, and the steps' serial
  stretches (ORFS, a tree's last ngspice run, KLayout) are filled by other steps;
- pytest runs in J workers, one test file per worker (`pytest-xdist --dist loadfile`: a
  file's session caches stay in one process), one job each; no two test files write one
  scratch folder; `--durations=15` names the longest tests in every run;
- the cell router's CP-SAT answers are kept in `out/cache/cpsat/` (a hash of the model):
  CSEL4's 55 s solve happens once per `make clean`, not in every process that builds it;
- `make timing-ci` instead of `make timing` (every vector at tt 0.8 fF only), held within 2 %
  against the committed `reports/cells_timing.md`; the pre-layout function test reads the
  verdicts `make func` wrote;
- reduced runs checked against the committed full runs: `make trees` (the 32-bit trees on
  12 vectors at tt and the critical vector and all zeros at ss and ff, the 64-bit and
  Han-Carlson trees at tt, a 4-sample tree Monte Carlo) against `make trees-full`; the leaf
  Monte Carlo on 25 samples against `make mc N=1000`; `make compare-ci` against `make compare`;
- the row block is 16 bits (every row cell); the kit adder's own flow is a committed fixture.

## Adder map (`views/yosys/shapt_adders.v`)

The flow's `ADDER_MAP_FILE` (the specification §2.6): `scripts/synth.tcl` runs `extract_fa;
techmap -map $ADDER_MAP_FILE; techmap`. What Yosys 0.69 (this machine) gives the map, from
`extract_fa` on an 8-bit `a + b` in the flow's order: `$fa` cells of WIDTH 1 only, Y the sum
and X the carry, both true (inverted uses get `$_NOT_` gates outside the cell); a half adder is
a `$fa` with C = 1'0. This Yosys has no `$_FA_` gate cell (`help $_FA_`: no such cell type), so
the map has one module, for `$fa`, looping over WIDTH as the ORFS form does.

- **FA_X1, not FA_X2.** FA_X1 is the smaller (39.92 against 45.36 um^2, 10.56 against 12.00 um
  wide); in a ripple chain each CO drives one CI. OpenROAD's `report_equiv_cells` lists FA_X2
  beside FA_X1, with and without `-match_cell_footprint` (neither Liberty cell has a
  `cell_footprint`; the kit's cells have family footprints such as `AND2`), so the resizer can
  upsize where timing needs it (`tests/test_adder_map.py` holds this).
- **Half adders stay generic.** SHAPT has no half-adder cell; FA_X1 with a tied input (28
  devices) is larger than the kit's XOR2 + AND2 (14.52 + 9.07 um^2) abc maps it to. The map
  sends any bit with a constant input (`_TECHMAP_CONSTMSK_`) to `Y = A^B^C`, `X = maj(A,B,C)`
  as generic logic, which `opt` folds.
- **Sense.** FA_X1's Liberty functions are `A^B^CI` (S) and `(A*B)+(CI*(A+B))` (CO): its CDL's
  inverting carry and sum stages each drive an output inverter, so Y -> S and X -> CO, nothing
  inverted. With S and CO exchanged in the map the 8-bit netlist is not proved equal to `a + b`
  (planted fault net_swap, `tests/test_adder_map.py`).
- **Where it finds full adders.** `extract_fa` matches a majority and an XOR3 of the same
  three signals, which a ripple has and a prefix tree does not. Runs here (`synth -run :fine`,
  `synth -run fine:`, `opt -purge`, `extract_fa`, the map, `techmap`, `opt -fast -purge`;
  FA_X1 counted with `stat`), `a + b` with N + 1 sum bits:

  | N | flow default `-extra-map lcu_kogge_stone.v` | no `-extra-map` (Yosys's own `$lcu`) |
  |---|---|---|
  | 8 | 7 | 7 |
  | 16 | 6 | 15 |
  | 32 | 3 | 31 |

  With N sum bits (carry out dropped) the 8-bit adder keeps 6: its top bit is an XOR3 only. The
  flow passes no `-extra-map` when `SYNTH_OPERATIONS_ARGS` is set (synth.tcl replaces the
  default with it). The test's 8-bit adder (7 = N - 1: bit 0 has no carry in) is in the first
  column.
- **gcd.** `make -C $FLOW_HOME DESIGN_CONFIG=.../designs/ihp-sg13g2/gcd/config.mk synth` with
  `ADDER_MAP_FILE` and the row cells' LEF and Liberty (`ADDITIONAL_LEFS`, `ADDITIONAL_*_LIBS`),
  `WORK_HOME=out/gcd_adder_map`, one core: `extract_fa` and the map ran although gcd sets
  `SWAP_ARITH_OPERATORS = 1` and its 16-bit subtraction was wrapped
  (`ALU_16_0_16_0_16_unused_CO[14:0]_X_*`, `implements_operator` set on its cells). By its
  text synth.tcl skips the map then; it does not because `design_has_extracted_operators`
  reads `[yosys select -count a:implements_operator]`, and in this Yosys that call returns an
  empty Tcl result (a `yosys -c` script: `select -count` after setting the attribute on every
  cell gives ""), which `expr {"" > 0}` takes as false. The netlist holds FA_X1 in every
  architecture copy (Han-Carlson, the default, 9; Brent-Kung 9; Sklansky 5; Kogge-Stone 2) and
  passes the flow's `check -assert`. Only synthesis was run, not the rest of gcd's flow.

## The flow's gcd on the row cells (`make gcd`, branch gcd-block)

What was run, on this machine, `taskset -c 4,5,6`:

- A first trial (uncommitted code of this branch, the platform's fill cells in the kit run,
  CLKBUF allowed in the SHAPT run): the shipped gcd with the kit's cells had one M1.b error in
  the kit's full deck (a `sg13g2_decap_4` at x 100.80 beside a `sg13g2_and2_1` at x 102.72,
  row y 64.26) and its LVS did not match (the 1299 decaps have devices, and the flow's
  `write_cdl` leaves them out of `6_final.cdl`). The kit variant (`blocks/gcd/kit.mk`) therefore
  fills with `sg13g2_fill_1 sg13g2_fill_2`, as `blocks/kitadder` does. The SHAPT run was DRC
  clean, but its LVS did not match: CTS used CLKBUF for every clock buffer and for its dummy
  load `clkload0`, placed against `clkbuf_1_0_0_clk`, and the two Metal2 output bars joined
  (unmet item `row_abutment_no_short`). CLKBUF went into the SHAPT run's `DONT_USE_CELLS`;
  with CLKBUF in the clock tree that trial's SHAPT block drew 1.642 mW at typ against the kit
  block's 1.754 mW (its achieved period at typ 2.578 ns against 2.3005 ns), so the figure
  `gcd_power` is to be measured again once the bar is fixed and CLKBUF is back in use.
- `make -o gds gcd J=3` at c3978d0 (5.9 min wall, 12.8 CPU-minutes; the two flows side by
  side 4.5 min, NUM_CORES 2 each; the SHAPT flow took 270 s against the kit flow's 142 s, 190 s
  of it the detailed route (pin access, then past iteration 30 before its last violation
  cleared; the kit flow's cleared within 5 iterations)): both blocks DRC 0 and LVS match; figures in the README
  ("The flow's gcd on the row cells"). The SHAPT block's std-cell area is 1.2 % larger
  (XOR2_X1 16.33 um2 against the kit's `sg13g2_xor2_1`, 14.5 um2), and its die 0.8 % larger
  (the die follows the synthesized area at gcd's `CORE_UTILIZATION = 20`).

Not done: STA at each corner uses the one parasitics file the flow extracts (OpenRCX with the
platform's `rcx_patterns.rules`, one RC corner); the platform has no per-corner RC rules, and
the pairing of RC with corner is the specification's unmet item `block_constraints`. The
row cells' Liberty has no `cell_footprint`, and the platform sets `MATCH_CELL_FOOTPRINT = 1`:
whether the resizer would swap INV_X1 for INV_X2/X4 in a design that needs it was not tried
here (gcd had no setup violation at typ to repair).

## No signal shape at a cell's edge (`make abutnets`)

Before commit 1fb4612 every clocked cell (CLKBUF, CLKBUF_X4, DOM_AND2, DOM_OR2, every tree
leaf) drew its Metal2 clock spine from its left edge to its right, so that a row of clocked
cells shared one clock by abutment. In a placed block two such cells side by side join two
nets: in the flow's gcd, CTS put its dummy-load CLKBUF against a CLKBUF of the tree, the
dummy's output drove the tree's clock net, and only the block's LVS saw it (DRC and the
router take touching shapes of one layer as one shape). The kit's DRC of `kit_abutment`
could not see it either.

- `shapt/stack.py`: the spine's Metal2 runs `R.Mn_b`/2 (0.105 um) inside each edge, so two
  spines that meet across an edge are `R.Mn_b` apart (the M2.b spacing; kit DRC 0 on the
  frames, the array, `kit_abutment` and the six macros, LVS match in both tools, with
  `make drc lvs` after the change).
- `shapt/macro.py` `draw_spines`: the tiler draws each row's spine from its first clocked
  cell to its last, `R.Mn_b`/2 inside their outer edges, over the gaps and the TAPs between
  them; the macros' Metal2 is the same union of shapes as before (their LEF did not change).
- `shapt/tile.py` `array`: each cell's clock is a net of its own in the array's CDL, so the
  array's LVS fails where two abutting cells join a net.
- `shapt/verify/abutnets.py` (`make abutnets`, in CI): every ordered pair of cells (5812
  pairs with the kit neighbours at 204bf57: 0 joins, 11628 rail nets), extracted by KLayout's
  LayoutToNetlist with the kit's connectivity from diffusion to Metal5. The planted fault
  `spine_to_edge` (tests/test_abutnets.py) draws CLKBUF's spine out to both edges (joins:
  caught) and to one grid step short of them (no join: passes), on each side.

## Trees on the bit pitch (`shapt/tall.py` `on_pitch`, `shapt/macro.py`)

The tiler before this change put every leaf in one of two rows, a CLKBUF before each, and
routed over them (BK32_MIX 263.04 x 7.56 um, worst carry 2144 ps = 27.4 FO4 at tt,
79894e5). The pitch-matched tiler of an earlier session (branch `pitch-trees`, e70f39f)
never reached main and was not in this checkout; this one was written again from its
closing note, keeping its choices where the note gives them:

- **The bit pitch** is 10 sites, 4.80 um (`T.bit_pitch`): LEV1_DOM's first row needs 40 sites
  (bits 0 and 1), so 9 sites a bit does not fit it (`docs/template.md`, "The bit pitch").
- **Leaves on the pitch.** `shapt/tall.py` stacks any number of rows (row 2 on the shared VSS
  rail, its clock spine joined to row 1's by a Metal4 line with a Via2 / Via3 stack on each
  spine; the VDD rails of a cell of three rows, which sit in NWells of their own, joined by a
  Metal4 line with a via stack on each). `on_pitch` builds every row at the leaf's width with
  one tap pair and raises, naming the pitch, when a row needs more. LEV1_CD: bits 1..0 |
  bits 3..2 and the output gates (nP10, nG10 on straps), 25 | 35 sites; LEV1_DOM: bits 0-1 |
  bit 2 | bit 3 and the heads (xGP_2, n2, xGP_1, n1 on straps), 40 | 21 | 26 sites; LEV2_DOM,
  LEV3_DOM, LEV3_CD one row each, 3, 5 and 6 pitches (`tall.fit_pitch`: the fewest pitches
  that hold the row). The straps and links of a leaf on the pitch leave every pin's Metal3
  landing a clear Metal4 column down to the leaf's bottom edge (an input) or up to its top
  (an output); without that rule a strap of LEV1_CD lay over its GP landing and the tiler
  found no branch for it.
- **The floorplan.** Band 0: LEV1 group g at core + 4g pitches; band 1, one row above: each
  upper leaf centred over the LEV1 groups it reads (or, reading none, over the leaves it reads),
  on the pitch grid, pushed aside only by a neighbour; TAPs fill the gaps; a clock column at
  the left end (TAP | CLKBUF_X4 | TAP per row, TAPs where a row has no buffer) and a TAP column
  at the right end carry the VSS and VDD straps. MIX is 3 rows high (11.34 um), DOM 4
  (15.12 um); both 171.84 um wide at 32 bits (17.28 + 32 x 4.80 + 0.96).
- **The clock**: one spine per band, driven by ceil(load / 164.3 fF) CLKBUF_X4s, load = the
  band's leaves' C_clk at tt (`reports/cells_timing.md`) + the track over one row of the core
  (`reports/clkbuf.json`, 0.087 fF/um); 164.3 fF is CLKBUF_X4's load at 2 FO4 at ss, the
  lower of tt and ss (`reports/clkbuf.md`). BK32_MIX: 1 + 1 buffers, BK32_DOM and HC32_DOM:
  2 + 1, BK64_DOM 3 + 1, BK64_MIX 2 + 1.
- **Routing.** Operand ports a_i / b_i at core + i pitch + one offset pair per tree (the
  offsets whose Metal4 columns clear the LEV1 leaf's own Metal4 over its lowest row and pass
  the fewest other landings there: MIX +2.305 / +1.180 um, DOM +1.955 / +2.430 um). Each
  net is routed alone, carries first, then the other nets, the operands last: one straight
  Metal4 line where its pins share an x, else a Metal5 trunk on the free track of least
  branch length on which every branch finds room (the pins with the fewest free x first).
  A net that finds no room takes up the nets whose Metal4 crosses its landings (each at
  most `RIPUPS` times) and they are routed again after it. Two lines of one net closer than
  Mn_b are a notch (M4.b), and two cuts of one net closer than Vn_b break V4.b: the board
  holds a net's own shapes to the rules too (the first DRC of BK32_DOM had 9 M4.b and 9 V4.b
  markers from two branches of one net 0.385 um apart on one trunk).
- **Figures** (`make trees-full` on the macros of 353b2ad, `reports/trees.md` as committed at 30c6383; before: 79894e5's report):

  | figure | before (one-row tiler) | on the pitch | limit |
  |---|---|---|---|
  | BK32_MIX worst carry, tt | 2144 ps = 27.4 FO4 | 1708 ps = 21.8 FO4 | 8 FO4 |
  | BK32_MIX worst carry, ss | 3490 ps = 28.8 FO4 | 2804 ps = 23.1 FO4 | 8 FO4 |
  | BK32_DOM worst carry, tt | 2410 ps = 30.8 FO4 | 1908 ps = 24.4 FO4 | 10 FO4 |
  | BK32_DOM worst carry, ss | 3655 ps = 30.1 FO4 | 2951 ps = 24.3 FO4 | 10 FO4 |
  | BK32_MIX energy per cycle, tt | 1704 fJ | 1467 fJ | 3.0 pJ |
  | MIX / DOM delay, energy, area | 0.89, 0.73, 0.72 | 0.90, 0.69, 0.75 | 0.75, 0.65, 0.55 |
  | BK64_MIX worst carry, tt | 7882 ps | 2906 ps | |
  | highest evaluate noise | 0.23 V | 0.09 V (c16, ff) | 0.1 VDD |
  | sized BK32_MIX schematic, the macro's wire loads (`make sized-tree`) | 9.05 FO4 | 7.56 FO4 tt, 7.75 ss | 10 FO4 |

  The tree slew the leaf tables use (`make tree-slew`) fell from 1323.5 to 512.6 ps at tt (the
  slowest net now GP_4, over groups 4..7; c16's trunk is 74 um). LEV1_DOM's clock pin grew from
  27.4 to 30.4 fF (three rows of spine): BK64_DOM's LEV1 band needs four CLKBUF_X4s, two a row
  in its clock column.

