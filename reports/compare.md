# The SHAPT 32-bit adder beside the kit's (the specification §6.5)

Written by `make compare` (full run; 4 cores, 5894 s). Every figure below is from this one run except the kit's own blocks (`make kitadder`: `tests/fixtures/kitadder/kitadder.json`, ci mode), which this run reads.

## What is compared

- **SHAPT MIX**: the `BK32_MIX` carry-tree macro (domino / domino-compound, `shapt/macro.py`) + the sum stage: 32 `XOR2_X1` (p = a xor b), 24 kit `sg13g2_and2_1` (g = a and b for the CSEL4 inputs; the row library has no AND2), 8 `CSEL4` (4-bit carry-select sums; cin = the tree's c4k through a row-library `CLKBUF` (7 of them: CSEL4's cin is 36 fF, too much for the tree's small output inverters), group 0 cin = 0 from a kit tie cell), 1 kit `sg13g2_a21o_1` (cout = GG16 | GP16 & c16). Verilog: `views/verilog/SHAPT_ADD32_MIX.v` (`shapt/compare/adder.py`).
- **SHAPT DOM** (full run only): the same with the `BK32_DOM` macro.
- **kit TIGHT**: `assign {cout, s} = a + b` synthesized from sg13g2_stdcell with the flow's Kogge-Stone wrapped-adder synthesis at a 0.4 ns budget (`blocks/kitadder/README.md`); **kit RELAXED**: ripple carry, area script, 20 ns budget (the smallest).

## The shared block (`blocks/compare`)

One OpenROAD block (platform ihp-sg13g2) holds the SHAPT MIX adder (the macro as a hard macro from its GDS and LEF, placed at x 84.48, y 71.82 um; the sum-stage cells placed and routed by the flow) and the kit TIGHT adder, each with its own ports. Die 340.8 x 158.76 um. The macro's power: its Metal4 straps carry TopMetal1 pads (Via4 / Metal5 / TopVia1 stacks inside the macro, `shapt/macro.py` top_power_pads); one VDD and one VSS TopMetal2 stripe of the block cross the macro and land on the pads (`blocks/compare/pdn.tcl`).

| check | result |
|---|---|
| kit DRC `run_drc.py --no_density` (every other rule) on the merged 6_final.gds | **0 errors**  (277 s) |
| kit LVS `run_lvs.py --run_mode=deep` against the flow's CDL + kit, row and macro CDL | **match** (43 s) |
| flow (synthesis to 6_final.gds + CDL) | 234 s on 4 cores |

## Figures

Corners: tt = mos_tt 1.2 V 27 C (Liberty typ 25 C), ss = mos_ss 1.08 V 125 C (Liberty slow). FO4 = the kit's sg13g2_inv_1 in a five-stage FO4 chain (kit CDL, each stage driving four copies, middle stage, mean of rise and fall; shapt/sim/fo4.py): 78.2 ps at tt, 121.3 ps at ss; FO4x = the same cell extracted with our Magic flow: 88.1 ps at tt, 137.4 ps at ss. FO4x is given for the Magic-extracted SHAPT adders only (the kit adders are timed by OpenSTA on the kit Liberty). Every output loaded with 0.4 fF; inputs 50 ps ramps.

| adder | delay tt (ns) | FO4 | FO4x | delay ss (ns) | FO4 | FO4x | energy / addition tt (fJ) | ss (fJ) | leakage tt (nW) | ss (nW) | area (um2) | cells | transistors |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| SHAPT MIX | 3.116 | 39.8 | 35.4 | 5.045 | 41.6 | 36.7 | 3559 | 2857 | 157.9 | 288.2 | 4761 | 73 | 2281 |
| SHAPT DOM | 3.036 | 38.8 | 34.5 | 4.689 | 38.7 | 34.1 | 4239 | 3374 | 153.6 | 295.0 | 5411 | 73 | 2487 |
| kit TIGHT (in the shared block) | 1.330 | 17.0 | - | 2.094 | 17.3 | - | 3948 | 3098 | 75.1 | 330.1 | 5412 | 568 | 3204 |
| kit TIGHT (blocks/kitadder) | 1.260 | 16.1 | - | 1.981 | 16.3 | - | 3905 | - | 72.2 | 327.3 | 5269 | 548 | 3124 |

Delay sources: SHAPT = ngspice on the extracted netlist (below), the critical vector of *Design of high-speed low-power parallel-prefix adder trees in nanometer technologies* ("the paper"; Section 4, Fig. 9); kit = OpenSTA with the kit Liberty and the routed OpenRCX parasitics (worst path), cross-checked in ngspice below.

### Ratios SHAPT / kit

| SHAPT | kit | delay tt | delay ss | energy tt | energy ss | leakage tt | leakage ss | area | transistors |
|---|---|---|---|---|---|---|---|---|---|
| SHAPT MIX | kit TIGHT (in the shared block) | 2.34 | 2.41 | 0.90 | 0.92 | 2.10 | 0.87 | 0.88 | 0.71 |
| SHAPT MIX | kit TIGHT (blocks/kitadder) | 2.47 | 2.55 | 0.91 | - | 2.19 | 0.88 | 0.90 | 0.73 |
| SHAPT DOM | kit TIGHT (in the shared block) | 2.28 | 2.24 | 1.07 | 1.09 | 2.05 | 0.89 | 1.00 | 0.78 |
| SHAPT DOM | kit TIGHT (blocks/kitadder) | 2.41 | 2.37 | 1.09 | - | 2.13 | 0.90 | 1.03 | 0.80 |

## SHAPT: proof that it adds (extracted ngspice)

Netlist (`shapt/compare/shapt_sim.py`): the macro as Magic extracts it (C, cthresh 0, its own Metal4/Metal5 wiring inside); XOR2_X1 and CSEL4 as Magic extracts their tap frames (the netlists the row Liberty is characterized on); the kit cells of the sum stage from the kit CDL (schematic). **Wiring between them (MIX)**: the routed shared block: connectivity from its routed database (checked to equal `SHAPT_ADD32_MIX.v` instance by instance and pin by pin: no buffer, no resizing) and every SHAPT net's R and C from OpenRCX with the flow's rules, coupling to other nets taken to ground. Antenna diodes the flow put on SHAPT nets are not simulated. **DOM**: the block does not hold it; the same cells with each net's total wire C from the MIX block lumped on the net (its macro is 39 % wider: an estimate).

Stimulus: one addition per clock cycle at the macro's rated cycle (tt 10 ns, ss 16 ns; `shapt/sim/tree_post.py` CYCLE): operands change in precharge (clk low, 10 % into the cycle), clk rises at half cycle; every s_i and cout sampled at the end of evaluate and compared with integer a + b; vectors: the paper's critical vector (a = 1, b = 2^32-1), zeros, ones, then random pairs (the kit benches' generator and seed).

| adder | corner | wiring | vectors | all sums = a + b | delay, critical vector (ns) | worst over the vectors (ns) | energy / addition (fJ, random) | min..max (fJ) | leakage precharge / evaluate (nW) | ngspice (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| SHAPT MIX | tt | spef | 23 | yes | 3.116 | 3.116 (critical) | 3559 | 2536..5368 | 205.4 / 110.3 | 2022 |
| SHAPT MIX | ss | spef | 23 | yes | 5.045 | 5.045 (critical) | 2857 | 2036..4302 | 345.4 / 231.1 | 3100 |
| SHAPT DOM | tt | lumped | 23 | yes | 3.036 | 3.036 (critical) | 4239 | 3225..6008 | 167.4 / 139.8 | 2211 |
| SHAPT DOM | ss | lumped | 23 | yes | 4.689 | 4.689 (critical) | 3374 | 2573..4783 | 318.7 / 271.3 | 3197 |

ngspice solver per run: MIX tt: method=gear klu; MIX ss: method=gear klu; DOM tt: method=gear klu; DOM ss: method=gear klu (the adder benches' one setting, `shapt/compare/shapt_sim.py` SOLVER).


Icarus (the Verilog models: the adder over `shapt_cells.v`, `shapt_row.v`, `BK32_*.v` and the kit's cell models): SHAPT_ADD32_MIX 568 vectors, 0 mismatches, SHAPT_ADD32_DOM 568 vectors, 0 mismatches.

- SHAPT MIX contents: BK32_MIX x1, XOR2_X1 x32, sg13g2_and2_1 x24, CLKBUF x7, CSEL4 x8, sg13g2_a21o_1 x1; transistors macro 603, XOR2_X1 320, sg13g2_and2_1 144, CLKBUF 70, CSEL4 1136, sg13g2_a21o_1 8; area (um2) macro 1948.67, XOR2_X1 522.55, sg13g2_and2_1 217.73, CLKBUF 114.31, CSEL4 1945.04, sg13g2_a21o_1 12.7.
- SHAPT DOM contents: BK32_DOM x1, XOR2_X1 x32, sg13g2_and2_1 x24, CLKBUF x7, CSEL4 x8, sg13g2_a21o_1 x1; transistors macro 809, XOR2_X1 320, sg13g2_and2_1 144, CLKBUF 70, CSEL4 1136, sg13g2_a21o_1 8; area (um2) macro 2598.22, XOR2_X1 522.55, sg13g2_and2_1 217.73, CLKBUF 114.31, CSEL4 1945.04, sg13g2_a21o_1 12.7.

## Kit adder: STA and the ngspice cross-check

| adder | corner | STA worst path (ns) | ngspice, STA's critical transitions (ns) | STA / ngspice | energy (fJ, vectors) | leakage ngspice / STA (nW) |
|---|---|---|---|---|---|---|
| TIGHT in the shared block | tt | 1.3303 | 1.2504 | 1.064 | 3948 (20) | 75.1 / 75.8 |
| TIGHT in the shared block | ss | 2.0936 | 1.9597 | 1.068 | 3098 (20) | 330.1 / 338.5 |
| TIGHT (blocks/kitadder) | tt | 1.2595 | 1.2123 | 1.039 | 3905 (20) | 72.2 / 73.5 |
| TIGHT (blocks/kitadder) | ss | 1.9806 | - | - | - (20) | - / 327.3 |

## Beside the paper's Table III (Section 4)

The paper's figures are for the **tree alone** (carries, no sum stage), its 45 nm 1 V CMOS process (Section 3.3), post-layout, 75 C, Monte Carlo mean (Section 4); ours here are the **whole adder** at tt 27 C (tree alone: `reports/trees.md`). The paper states no FO4 of its process: its delays are shown in FO4 for an assumed 15..25 ps (a band, not a figure of the paper). Energy and area are not FO4-scalable across 45 nm 1 V and 130 nm 1.2 V and are listed as they are.

| design | delay | in FO4 | in FO4x | energy TT (fJ) | area (um2) |
|---|---|---|---|---|---|
| paper CONV_DOM (tree) | 228 ps | 9.1..15.2 | - | 249.4 | 286 |
| paper NEW_CD+CONV_CD (tree) | 162 ps | 6.5..10.8 | - | 144.3 | 139 |
| SHAPT MIX (adder) | 3116 ps | 39.8 | 35.4 | 3559 | 4761 |
| SHAPT DOM (adder) | 3036 ps | 38.8 | 34.5 | 4239 | 5411 |
| SHAPT BK32_DOM (tree alone, `make trees`, carries) | 1908 ps | 24.4 | 21.7 | 2162 | 2598 |
| SHAPT BK32_MIX (tree alone, `make trees`, carries) | 1707 ps | 21.8 | 19.4 | 1520 | 1949 |
| kit TIGHT (in the shared block) | 1330 ps | 17.0 | - | 3948 | 5412 |
| kit TIGHT (blocks/kitadder) | 1260 ps | 16.1 | - | 3905 | 5269 |

The fair comparison with the paper is tree against tree in FO4: the paper's trees take about 6.5-15 FO4 (for the assumed FO4 band), ours 24 FO4 = 22 FO4x (BK32_DOM), 22 FO4 = 19 FO4x (BK32_MIX) at tt 27 C. Our leaves drive long Metal4/Metal5 trunks from small output inverters (reports/trees.md); the paper does not say how its wires were driven.


## What differs (read before the ratios)

- **What the delay measures.** SHAPT: clk 50 % (evaluate starts) to the last s / cout 50 % crossing, on the paper's critical vector (and the worst over all simulated vectors); the operands are already stable (they change in precharge), so p = a xor b and g = a and b are not on this path. Kit: operand change to the last output (OpenSTA worst path; ngspice on the STA's critical transitions agrees within a few %). A domino adder also needs the operands before evaluate and a precharge phase: in a pipeline its cycle is evaluate + precharge (here rated 10 ns at tt), the static adder's is its delay plus register overhead.
- **Energy**: SHAPT per clock cycle (precharge + evaluate, clock buffers inside the macro included, the ideal clock source's own charge not), mean over the random vectors; kit per addition (one operand change per cycle, from the previous operands), the same operand pairs. Domino switches its dynamic nodes every cycle whatever the data; static logic only on toggles.
- **Leakage**: SHAPT with the inputs held, clk low and clk high (the supply current averaged over the last 5 ns of a 20 ns hold: the domino nodes' DC solution does not converge from scratch; the table gives the mean of the two phases); kit at DC (ngspice operating points), OpenSTA's Liberty figure beside it.
- **Area**: SHAPT = macro outline + the sum-stage cells' outlines (the block's fill TAPs not counted; our row cells are tapless and need them); kit = the placed logic cells' outlines (fill cells not counted).
- **Netlists**: SHAPT cells Magic-extracted (C only, no R inside the cells); kit cells are schematic CDL (no cell-internal parasitics) with routed R and C; SHAPT wiring from the same block's OpenRCX (DOM: lumped estimate).
- **Corners**: ngspice at 27 C / 125 C; the kit Liberty at 25 C / 125 C.

## Runtimes (s)

| step | s |
|---|---|
| verilog | 0 |
| block_flow | 234 |
| block_lvs | 44 |
| export | 2 |
| block_drc | 277 |
| shapt_MIX_tt | 2022 |
| shapt_DOM_tt | 2211 |
| shapt_MIX_ss | 3100 |
| kit_block | 3313 |
| shapt_DOM_ss | 3197 |
| fo4 | 19 |
| total | 5894 |
