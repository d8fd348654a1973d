# SHAPT specification

What the library must provide and the limits it is held to. Every pass/fail limit of the
project comes from here; `docs/goals.yaml` holds the figures of this file as numbers (each
entry names its section, `spec: "§n.m"`), and `reports/unmet.md` (written by `make unmet`,
printed at the end of every CI run) lists every figure below that is not yet met and every
cell, check, view or fault below that is not yet built, each with its id. Nothing is
released while that list holds a row.

The reference is the paper *Design of high-speed low-power parallel-prefix adder trees in
nanometer technologies* ("the paper"); its table values live in one fixture,
`tests/fixtures/paper_tables.yaml`. The paper's figures are for its 45 nm 1 V CMOS process
(Section 3.3); they are compared here as ratios and in FO4, never as absolute ps, fJ or um2.

## §1 Kit, devices and corners

- §1.1 Process: the IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2` (0.3.0), nothing else. A missing
  kit or an unknown cell stops a run with one line naming it.
- §1.2 Devices: `sg13_lv_nmos`, `sg13_lv_pmos`, 1.2 V. Geometry from the kit's rule values by
  rule name (`shapt/rules.py`), template fields (`shapt/template.py`) or the sizing table
  (`shapt/sizing.py`); a rule that cannot be met raises, naming it.
- §1.3 Corners (the kit's `cornerMOSlv.lib`):

  | corner | models | VDD | temperature | rated cycle (half precharge, half evaluate) | Liberty file |
  |---|---|---|---|---|---|
  | tt | mos_tt | 1.20 V | 27 C | 2 ns | `shapt_row_typ_1p20V_25C.lib` (25 C) |
  | ss | mos_ss | 1.08 V | 125 C | 4 ns | `shapt_row_slow_1p08V_125C.lib` |
  | ff | mos_ff | 1.32 V | -40 C | 2 ns | `shapt_row_fast_1p32V_m40C.lib` |

  The keeper test adds ff at 125 C (the most leakage); the tree Monte Carlo runs at 75 C as
  the paper's Section 4 does; mismatch Monte Carlo uses `mos_tt_mismatch`.
- §1.4 The unit of speed is FO4 = the kit's `sg13g2_inv_1` in a five-stage chain, each stage
  driving four copies, from the kit CDL, middle stage, mean of rise and fall, per corner
  (`shapt/sim/fo4.py`, `make fo4`); FO4x is the same cell extracted with the project's Magic
  flow. Every figure printed in FO4 uses this unit at the same corner.

## §2 Cells and drives

- §2.1 Template: the kit's `CoreSite` (0.48 x 3.78 um), Metal1 rails 0.44 um on the cell edges,
  every cell a whole number of sites wide and one or more rows high, tapless but for TAP. Every
  cell abuts every kit cell (fillers, decaps, antenna diode, ties, logic) and every SHAPT cell
  in all four row orientations, DRC clean. No signal shape of a cell reaches the cell's edge
  (a clock spine stops `R.Mn_b`/2 inside it; a tiler that wants one clock along a row draws
  the spine over the run), so two abutting cells never join two nets: every ordered pair of
  cells, and each beside every kit neighbour, in the four orientation pairs of a row, is
  extracted and joins nothing but its rails (`make abutnets`, `shapt/verify/abutnets.py`),
  and the LVS of the abutment array keeps every cell's nets its own.
- §2.2 Domino gates of the paper's Section 3.1 (Figure 2a-b): DOM_OR2, DOM_AND2, footed, with
  keeper.
- §2.3 Tree leaves, each from its equation of the paper:

  | leaf | what | paper |
  |---|---|---|
  | LEV1_DOM | conventional domino LEV1 | Section 2, equation (1); Section 3.1, Figure 2 |
  | LEV1_CD | the paper's New_CD LEV1, domino-compound | Section 3.2, equation (5), Figure 5 |
  | LEV2_DOM | domino LEV2 | Section 2, equation (2) |
  | LEV3_DOM | domino LEV3 | Section 2, equations (3)-(4) |
  | LEV3_CD | domino-compound LEV3 with the c8/c12 branch | Section 2, equations (3)-(4); Section 3.1, Figure 4 |

  Every dynamic node has a keeper; inputs that are not low in precharge (the operands) meet a
  foot.
- §2.4 Drives: every leaf in X1 (minimum devices) and X4 (sized by logical effort for 30 fF on
  every output, `shapt/sizing.py`; wide devices in fingers; a leaf may span rows). Each drive's
  slowest output at its rated load and the tree's input slew takes at most 2 FO4 at tt
  (unmet `leaf_rated_fo4`). Precharge restores a drive's slowest output by 0.85 of the timing
  bench's 1 ns precharge at ss.
- §2.5 Clock buffers: CLKBUF (1x into 4x) and CLKBUF_X4 (4x into 16x); CLKBUF_X4 on the sized
  trees' heaviest clock spine takes at most 2 FO4 at tt and ss (`clkbuf_drive`).
- §2.6 Row cells for placed-and-routed rows: TAP, INV_X1, INV_X2, INV_X4, CLKBUF, XOR2_X1,
  XOR2_X2, FA_X1, FA_X2, CSEL4, and data buffers BUF_X1, BUF_X2, BUF_X4, BUF_X8 (Y = A, two
  inverter stages, no clock net: no signal shape at the cell's edge) so a block's resizer
  has a SHAPT buffer while CLKBUF stays the clock cell. XOR2 and FA no slower than the kit's
  `sg13g2_xor2_1` and its best full-adder equivalent at the same load and input slew, and no
  larger than 1.2x their area (§2.8). An adder map file makes synthesis map full adders to
  FA_X1 (`views/yosys/shapt_adders.v`, the flow's `ADDER_MAP_FILE` form; `make adder-map`:
  an 8-bit `a + b` holds an FA cell per bit with a carry in and is proved equal to `a + b`).
- §2.7 Every cell has a schematic (CDL) written by hand beside its generator
  (`shapt/cells/NAME.cdl`), not derived from the layout's own source: one line per logical
  device, nets named as in the paper's figure it draws from, sizes the sizing table's
  (unmet `drive_cdl_by_hand`: the X4 drives' CDLs are written today from the same `Spec`
  that draws them).

- §2.8 Row cells against the kit, from the two Liberty files alone (`make rowvskit`,
  `shapt/views/kitcompare.py`, `reports/row_vs_kit.md`) at one table point: tt, input slew
  0.04 ns (20-80 %), 8 fF on every output. The point is on SHAPT's table grid; the two
  libraries share none, so the kit's tables are interpolated bilinearly there, as an STA tool
  does. A cell's delay is its worst arc (the largest `cell_rise` / `cell_fall` over every
  timing group). The kit has no full-adder cell: its equivalents are what Yosys + ABC map a
  1-bit full adder to with the kit's Liberty and three compositions of its XOR2 / XNOR2 cells
  (NAND2 + OAI21 + NAND2 or MUX2 for the carry); each one's delay is its worst input-to-output
  path (inner nets loaded with the pins they drive), its area its cells' sum, and the best is
  the fastest (a tie: the smaller). Goals, SHAPT / kit:

  | id | figure | limit |
  |---|---|---|
  | `row_xor2_delay` | XOR2_X1 worst arc / `sg13g2_xor2_1` worst arc | <= 1.0 |
  | `row_xor2_area` | XOR2_X1 area / `sg13g2_xor2_1` area | <= 1.2 |
  | `row_fa_delay` | FA_X1 worst arc / the best equivalent's worst path | <= 1.0 |
  | `row_fa_area` | FA_X1 area / the best equivalent's area | <= 1.2 |

  The report also sets XOR2_X2, FA_X2 and BUF_X1 / X2 / X4 / X8 beside the kit's xor2_1, the
  best equivalent and buf_1 / 2 / 4 / 8, at tt, ss and ff.

## §3 Tree macros

- §3.1 Six macros, each from one description (`shapt/tree.py`) that gives every view:
  BK32_DOM, BK32_MIX, BK64_DOM, BK64_MIX (radix-4 Brent-Kung, the paper's Figure 1b),
  HC32_DOM, HC32_MIX (radix-4 Han-Carlson, Figure 1a). `_DOM`: every leaf domino; `_MIX`:
  LEV1_CD and LEV3_CD with LEV2_DOM, the paper's Section 4 tree.
- §3.2 Tiled from pitch-matched slices: every leaf drawn to a whole number of bit pitches of
  the template (`T.bit_pitch`), operand pins of bit i at x = i x pitch (+ a fixed offset), the
  same pitch in every tree, each upper leaf over the bits it reads, trunks as short as the
  tree allows, carry trunks that run side by side shielded or spaced, taps within the kit's
  LU rules (`leaves_pitch_matched`: no leaf of the six macros off the pitch, no row past
  LU_a; tests/test_pitch.py holds each term, the tie reach and the carry spacing just at and
  just past their limits).  Each band of leaves (the LEV1 ones, the upper ones) has one clock
  spine, driven by as many CLKBUF_X4s as its clock load needs (each at most the load at
  which it takes 2 FO4, §2.5).
- §3.3 Figures, extracted (Magic C) with 0.4 fF on every carry, the worst carry over the
  vectors of §6.3, in FO4 at the same corner:

  | id | figure | limit |
  |---|---|---|
  | `bk32_mix_delay_tt`, `bk32_mix_delay_ss` | BK32_MIX worst carry, tt and ss | <= 8 FO4 |
  | `bk32_dom_delay_tt`, `bk32_dom_delay_ss` | BK32_DOM worst carry, tt and ss | <= 10 FO4 |
  | `bk32_mix_energy` | BK32_MIX energy per cycle, tt | <= 3.0 pJ |
  | `mix_dom_delay` | BK32_MIX / BK32_DOM worst carry, tt (paper 0.71) | <= 0.75 |
  | `mix_dom_energy` | BK32_MIX / BK32_DOM energy per cycle, tt (paper 0.58) | <= 0.65 |
  | `mix_dom_area` | BK32_MIX / BK32_DOM macro area (paper 0.49) | <= 0.55 |
  | `bk32_mix_sized_pre` | BK32_MIX schematic with today's extracted wire loads, each leaf in the drive its load needs, tt | <= 10 FO4 |

- §3.4 Evaluate noise on a carry that must stay low: at most 0.1 VDD at every corner
  (unmet `tree_noise` while a run exceeds it).
- §3.5 Views of every macro: GDS, flat CDL for LVS, LEF (`CLASS BLOCK`), Verilog, and
  Liberty (unmet `tree_liberty`).

## §4 Views

| view | cells | where |
|---|---|---|
| GDS | every cell, frame, macro (built into `out/`, never committed) | `make gds` |
| CDL | every cell, by hand (§2.7); macros' flat LVS netlists from the tree description | `shapt/cells/*.cdl`, `out/cdl/` |
| LEF | row cells (`CLASS CORE`, pins on Metal1, SITE CoreSite), macros (`CLASS BLOCK`) | `views/lef/` |
| Liberty | row cells at tt, ss, ff (NLDM 7 x 7, timing, internal power, leakage, pin capacitance) | `views/lib/` |
| Verilog | every cell (the logic model's function), macros, the SHAPT adder | `views/verilog/` |

- §4.1 Every committed view equals its regeneration from source; CI regenerates every view
  whole, the Liberty files of every cell at every corner included (unmet `liberty_ci_whole`).
- §4.2 Liberty a sign-off STA can trust: a non-unate arc gives the worst over the side
  vectors that sensitize it (and the fastest as `min`), input capacitance the largest over
  the states; internal power excludes every loaded output's C x V^2; transitions on the last
  monotonic 20 %/80 % crossings, never on a glitch; `max_capacitance` such that the slow
  corner's transition stays within `max_transition`; leakage from the supply and every
  input (unmet `liberty_signoff`). Every entry type of every cell at every corner is checked
  by an independent bench (unmet `liberty_independent_bench`).

## §5 Sign-off checks

- §5.1 DRC: the kit's `run_drc.py --no_density` with every other rule (no `--drc_json`, no
  `--disable_extra_rules`, no category filtered): 0 markers on every cell frame (the cell
  between two TAPs), the abutment array, the kit-abutment layout, every macro and every
  routed block.
- §5.2 LVS in both tools against the hand schematics of §2.7: the kit's KLayout deck
  (`run_lvs.py --run_mode=deep`, the log read, not the exit code) and netgen on the Magic
  extraction (`Circuits match uniquely` and no property error): every frame, the array, every
  macro and every routed block. LVS alone fails a damaged copy of each design kind (a
  one-row frame, the two-row frame, a tree macro, a routed block) with one device's W or L
  just past the setup's tolerance, and with two ports swapped in the `.SUBCKT` line of a
  subcircuit that its parent instantiates by position (unmet `lvs_size_port_faults`).
- §5.3 Function: every hand CDL before layout and every Magic-extracted frame after it, at tt
  and ss, every data vector, against the one logic model (`shapt/model.py`); every macro
  against the reference adder (§6.3).
- §5.4 Keeper test: every clocked cell, hand and extracted, at ff 125 C and ss 125 C, holds
  every dynamic node above 0.8 VDD and every output below 0.2 VDD through a 200 ns evaluate
  with noise on the inputs.
- §5.5 OpenSTA reads every Liberty file and reports a path through every row cell at every
  corner.
- §5.6 OpenROAD blocks: the row block (every row cell), the compare block (the SHAPT adder
  beside the kit's), and a block nobody here wrote (the flow's `gcd` for this platform, from
  `$FLOW_HOME` at run time) with SHAPT's row views and the kit cells SHAPT replaces in
  `DONT_USE`, compared in one run with the kit-only block: area, achieved period at the
  three corners, power, no worse than the kit's (§5.7). Each block is DRC 0 and
  LVS match (§5.1, §5.2). Every block's constraints (period, input and output delays,
  driving cell and load, derates, max transition, capacitance, fanout, and the RC setting
  paired with each corner) are stated here and a test holds the SDC and scripts to them
  (unmet `block_constraints`).
- §5.7 The gcd block (`make gcd`, in CI): the flow's `gcd` for ihp-sg13g2 as shipped (its
  config.mk, SDC with the 2.8 ns clock, and Verilog read from `$FLOW_HOME` at run time),
  built twice: with the kit's cells only (the shipped config untouched; made once per kit and
  tool version by `make gcd-kit` into the committed `tests/cases/gcd/kit.json`, which `make gcd`
  takes only while every version it names equals the installed one), and with
  SHAPT's row views added and the kit cells SHAPT replaces in `DONT_USE_CELLS` (the kit's
  inverters, `sg13g2_xor2_1`, its buffers and the delay cells its resizer would take as
  buffers), SHAPT's adder map as `ADDER_MAP_FILE`; the SHAPT block carries no flow setting
  beyond the views, `DONT_USE_CELLS` and what the README's "using the cells in a flow"
  lists (no padding, no `dont_touch`, CLKBUF and BUF_X* free for CTS and the resizer). Both blocks DRC 0 (§5.1) and LVS
  match (§5.2, deep, the SHAPT cells expanded into their devices); every SHAPT cell kind
  counted in the routed netlist. SHAPT's block no worse than the kit's on each of:
  standard-cell area, fillers and TAPs not counted (`gcd_area`); achieved period = clock
  period - worst setup slack, OpenSTA on the flow's OpenRCX parasitics with each corner's
  Liberty (kit + SHAPT) at typ, slow and fast, every corner (`gcd_period`); total power at
  typ, OpenSTA `report_power` (`gcd_power`).

## §6 Proof runs

- §6.1 The cells' timing and energy: every output of every cell on its worst vector, tt and
  ss, 0.8 and 0.4 fF, extracted (`make timing`; CI `make timing-ci`); the leaf tables at
  5-40 fF and the rated load with the fast edge and the tree's input slew.
  INV_X1's extracted FO4 within 10 % of FO4x (`inv_x1_fo4`).
- §6.2 Layout that does not load the nodes: every tree leaf's critical delays faster than
  before the wiring change at commit 9e10305 (`leaf_delay_before`), the leaves' dynamic-node
  wire C at most half of it (`leaf_dyn_wire`).
- §6.3 The trees (`make trees`): schematic and extracted macro at tt, ss and ff against the
  reference adder (`shapt/refadd.py`) on the paper's critical vector (Section 4: a carry
  generated at bit 0 and propagated through every position, Figure 9), all zeros, all ones,
  alternating, a kill per group and random vectors; 0.4 fF per carry; each carry's arrival
  on the critical vector and their order reported beside the paper's Figure 9; energy per
  cycle; evaluate noise per run.
- §6.4 Monte Carlo (mismatch, `mos_tt_mismatch`, fixed seeds): every extracted leaf and
  drive, X1 and X4, at tt (and at ss for the five X1 leaves and LEV1_CD_X4): per cell and
  output mu, sigma and mu + 3 sigma of delay and of energy per cycle, the failing samples,
  the seed and the command. 1000 samples by `make mc N=1000` (the committed
  `reports/mc.md`; unmet `mc_full_samples`, `mc_energy_w`); 50 samples of every leaf and
  drive in CI with the same code, held to the committed run within its statistical
  tolerance (unmet `mc_ci_samples`). No failing sample in 1000 (`lev1_cd_mc`,
  `leaf_drives_mc`). The 32-bit trees at 75 C as the paper's Figure 10 (`make mc-trees`).
- §6.5 The SHAPT 32-bit adder (BK32_MIX + a sum stage of row cells) beside the kit's fastest
  static adder in the same run, both extracted and routed: at least 1.6 times as fast at tt
  (`adder_speed`) for at most the kit adder's energy per addition (`adder_energy`). A domino
  adder slower than the kit's static adder has no user.

## §7 Planted faults

A planted fault is a patch that a test applies to a copy of a product (CDL, GDS, LEF,
Liberty, Verilog, netlist); nothing in `shapt/` can plant one (no switch, flag or code path).
The fixed list lives in `tests/faults/` (its `__init__.py` names every fault in order); each
fault's first lines say that it is a deliberate test bug and name it; every damaged copy
written to disk starts with a comment saying so where its format has comments. CI runs the
same list on every run, on every design kind each fault applies to (one-row frame, two-row
frame, tree macro, routed block, the views), and each must fail the check named for it while
the clean copy passes. The list and the kinds each fault runs on: `tests/faults/__init__.py`.
The list grows to a Metal1 or Metal2 cut, a removed Via1, a rail cut and a width one step
under the rule, each on a frame and on a macro, run through both LVS tools, with Magic's
extraction keeping same-named pieces apart (unmet `fault_opens`).

## §8 How the checks are held

- §8.1 A check that can't run fails: a missing tool, file or report section, an unparsed
  line, a crash, a time-out or an undecided proof is never a pass, a zero or a silent skip;
  each gate has a test that removes or garbles its input and must fail (unmet
  `checks_fail_closed`). One solver setting per bench, stated in its module: a run that does
  not converge is an error naming the run, never a rerun with other settings or a sample
  left out (unmet `one_solver_setting`).
- §8.2 Every gate has a case just past its limit, on each side and of each kind, that must
  fail, and one just inside that passes; a check over several corners, ports, clocks or layers
  also gets, per side and per term of its verdict, a case where one item alone is just past
  (unmet `gates_just_past`).
- §8.3 Each worst, least or greatest value that is judged, reported or written to Liberty has
  a test on unequal inputs, in both orders, that fails when min and max change places (unmet
  `minmax_both_orders`).
- §8.4 Each reported figure and each Liberty entry type is compared with an independent bench
  (its own decks and measurement code; it may share netlists and the kit models), tightly
  enough to catch a factor of 2, a swapped edge or sense, and min for max (unmet
  `independent_bench`, `liberty_independent_bench`).
- §8.5 Limits by count, never by seconds: a timeout only stops a run with an error. Fixed
  seeds; one ngspice thread a run; one run folder a worker.

## §9 CI and its budget

- §9.1 Two commands on a fresh machine (the README's): `make setup && make` (install, then
  every product) and `make test` (the CI-sized products from source, then the tests).
  `.ci/run` runs `make setup`, `make clean` and `make test J=<the machine's cores>`, capped
  by memory; it installs all it uses that the machine does not have (pip; an apt package only
  after `apt-get update`), writes nothing under `$HOME`, rebuilds every cell from source, and
  prints the unmet list and its own wall time at its end, every run.
- §9.2 `.ci/run` ends within 60 minutes on the machine it runs on, and within 60 minutes on 2
  cores (`ci_time_2core`: measured only by a run whose machine has 2 cores).
- §9.3 `.ci/run` ends within 20 minutes on an 8-core machine (`ci_time_8core`: measured only by
  a run whose machine has 8 cores); `make reports` regenerates every committed report within
  90 minutes on 8 cores (`reports_time`: measured by `make reports` itself). Where the time goes
  is in `docs/ci_time.md`. A saving never drops a check, corner, vector, fault or sample; one that
  can move a figure is held to the run before it by a test (`tests/test_savings.py`).

## §10 The unmet list

`make unmet` (`shapt/unmet.py`) judges every entry of `docs/goals.yaml` against this run's
products and the committed reports CI checks, and writes `reports/unmet.md`; CI prints its
own (`make unmet-ci`). A figure leaves the list only when it is read and meets its limit; a
missing product keeps it as "not measured"; an item not built always stays. A test case
that fails stays as a listed miss, never swapped for one that passes.
