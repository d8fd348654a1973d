# XOR2 and FA against the kit: the layouts tried

The specification §2.8 holds XOR2_X1 and FA_X1 to the kit's `sg13g2_xor2_1` and its best
full-adder equivalent (two `xor2_1` for S, `nand2_1` + `o21ai_1` + `nand2_1` for CO) at tt,
input slew 0.04 ns, 8 fF: delay ratio <= 1 within 1.2x the kit's area
(`reports/row_vs_kit.md`, `make rowvskit`). Before this work (commit f759c49) XOR2_X1 took
162.6 ps against 123.8 ps (1.31x) and FA_X1 336.3 ps against 251.7 ps (1.34x), and both X2
drives were slower than their X1 at 8 fF (XOR2_X2 193.7 ps, FA_X2 405.1 ps).

What is merged (commit of the merge into main, after fa-speed): FA_X1 and FA_X2 as below. XOR2_X1
and XOR2_X2 stayed as they were at f759c49 (`xor1_former`, `xor2_former`) until the XOR2 redraw
below ("The transmission-gate XOR2"): XOR2_X1 a transmission-gate multiplexer, 123.3 ps
(0.996x sg13g2_xor2_1), XOR2_X2 two whole copies of it (`xor1_tg`, `xor2_tg`). The NOR2 +
AOI21 variants of branch `xor-speed` (`xor1_full_btop`, 142 ps) were never merged.

## The variants

`python3 scripts/rowsweep.py -j 2` (commit 5138ad2; the cells as committed in d525ebf): each
variant's `Spec` drawn by `shapt.stack`, framed between two TAPs, Magic-extracted (C) as the
Liberty flow does, and timed on the Liberty bench (`shapt.views.liberty._run_group`) at tt,
0.04 ns, over every side vector of every input (the kit's worst is over every `when`; SHAPT's
Liberty tabulates one side vector per input, so its worst can be lower: the fifth column).
Input C: the largest over the side vectors (the Liberty's pin capacitance is their mean, so
the figures differ).

| variant | sites | area (um2) | worst, every side vector, 8 fF (ps) | worst, the Liberty's side vectors, 8 fF (ps) | worst, 32 fF (ps) | input C (fF) |
|---|---|---|---|---|---|---|
| xor1_former | 9 | 16.33 | 162.7 (A->Y cell_rise (!B)) | 162.7 | 297.0 | A 7.7 B 7.3 |
| xor1_kit_sizes | 9 | 16.33 | 157.2 (A->Y cell_rise (!B)) | 157.2 | 290.1 | A 7.8 B 7.5 |
| xor1_full | 9 | 16.33 | 144.9 (A->Y cell_rise (!B)) | 144.9 | 273.4 | A 8.4 B 8.0 |
| xor1_full_btop (XOR2_X1 of d525ebf) | 9 | 16.33 | 142.1 (A->Y cell_fall (!B)) | 142.1 | 270.5 | A 8.6 B 8.0 |
| xor1_kit_order | 10 | 18.14 | 138.4 (A->Y cell_fall (!B)) | 138.4 | 266.0 | A 7.7 B 8.1 |
| xor2_former | 14 | 25.40 | 193.8 (A->Y cell_fall (!B)) | 193.8 | 244.7 | A 13.4 B 12.6 |
| xor2_two_copies (XOR2_X2 of d525ebf) | 17 | 30.84 | 137.4 (A->Y cell_fall (!B)) | 137.4 | 189.3 | A 17.8 B 17.1 |
| fa1_former | 22 | 39.92 | 336.4 (A->S cell_rise (!B*CI)) | 336.4 | 403.6 | A 13.9 B 13.9 CI 11.7 |
| fa1_full | 22 | 39.92 | 301.6 (A->S cell_rise (!B*CI)) | 301.6 | 366.1 | A 16.3 B 16.2 CI 13.5 |
| fa1_carry2 | 28 | 50.80 | 256.0 (A->S cell_fall (B*!CI)) | 254.7 | 321.5 | A 25.6 B 24.4 CI 18.3 |
| fa1_carry2_co | 28 | 50.80 | 250.6 (A->S cell_fall (B*!CI)) | 246.6 | 314.5 | A 25.6 B 24.4 CI 18.3 |
| fa1_carry2_co_apart (FA_X1) | 28 | 50.80 | 245.3 (B->S cell_rise (!A*CI)) | 245.3 | 312.9 | A 23.2 B 24.3 CI 19.9 |
| fa1_sum2 | 32 | 58.06 | 357.0 (A->S cell_rise (!B*CI)) | 357.0 | 421.5 | A 26.4 B 25.1 CI 23.8 |
| fa1_carry3 | 37 | 67.13 | 248.2 (A->S cell_fall (B*!CI)) | 241.1 | 310.4 | A 36.2 B 33.2 CI 24.0 |
| fa1_xor_sum | 39 | 70.76 | 299.4 (A->S cell_rise (!B*!CI)) | 228.4 | 368.7 | A 25.2 B 25.6 CI 18.4 |
| fa2_former | 25 | 45.36 | 405.2 (A->S cell_rise (!B*CI)) | 405.2 | 441.2 | A 13.9 B 13.9 CI 11.7 |
| fa2_carry3_out2 | 38 | 68.95 | 254.1 (CI->S cell_fall (!A*!B)) | 247.2 | 303.8 | A 32.6 B 33.1 CI 26.4 |
| fa2_carry4_sum2 (FA_X2) | 54 | 97.98 | 240.2 (B->S cell_rise (!A*CI)) | 240.2 | 278.2 | A 48.0 B 49.2 CI 41.0 |

What the variants are (`scripts/rowsweep.py` VARIANTS):

- `xor1_former`, `xor2_former`: the cells at f759c49 (NOR N 0.42 / P 1.10, the AOI's nx N 0.42;
  X2: one NOR, N 0.60 / P 1.16, driving two AOI fingers). `xor1_kit_sizes`: the kit xor2_1's
  sizes (its CDL, read for comparison: NOR N 0.55 / P 1.00, AOI N 0.74 / P 1.12). `xor1_full`:
  every device at the row height (N 0.74, P 1.16). `xor1_full_btop`: the same with B at the
  output end of both series pairs, as the kit's cell has it (XOR2_X1). `xor1_kit_order`: the
  kit's P order too (nx's P at Y, A || B at VDD): the P row needs two diffusion pieces, 10 sites
  (1.25x the kit's area, over the limit). `xor2_two_copies`: two whole XOR2_X1 side by side,
  nx and m shared (XOR2_X2).
- `fa1_former`, `fa2_former`: the mirror adder at f759c49 (stages N 0.60 / P 0.90, inverters
  0.74 / 1.10; X2 with two-finger inverters). `fa1_full`: every device at the row height.
  `fa1_carry2`: the carry stage in two fingers. `fa1_carry2_co`: and the CO inverter 0.42 /
  0.64. `fa1_carry2_co_apart`: and Cob's track kept from A's, B's and CI's (Spec.apart; FA_X1).
  `fa1_sum2`: the sum stage in two fingers instead (Cob carries twice the sum-stage gates).
  `fa1_carry3`: three carry fingers (37 sites: over the 34 that 1.2x the kit's 52.62 um2 allows).
  `fa1_xor_sum`: S = not AOI22(p, not CI, pb, CI) from an XOR2 and an XNOR2 of A, B (44 devices,
  39 sites): fast on the Liberty's side vectors (CI = 1, the XOR2 path) but 299 ps with CI = 0
  (the XNOR2 path), and too wide. `fa2_carry3_out2`: three carry fingers, one sum stage, two
  S-inverter fingers (its sum stage alone drives them: slower than FA_X1 at 8 fF).
  `fa2_carry4_sum2`: four carry fingers, two sum fingers, two S-inverter fingers, the CO
  inverter 0.74 / 1.16 (FA_X2).

A transmission-gate mux for S (S = not(CI ? p : pb), the gates driven by CI and its
complement, p and pb from static gates) was tried and cannot be drawn by the generator: in
each column the N-row net's Metal2 track lies below the P-row net's, and the two
transmission gates need p below pb in one column and pb below p in the other (the router finds
no assignment, `INFEASIBLE`).
(The generator has second tracks now, `Spec.joined`, which the XOR2 below needs for B and nB;
the FA's mux was not tried again.)

## The transmission-gate XOR2 (XOR2_X1 / XOR2_X2 as committed)

`python3 scripts/rowsweep.py -j 3` at the commit that set the small pair to 0.46 / 0.72 (the
same bench as above; the NOR2 + AOI21 rows of the table above come out the same):

| variant | sites | area (um2) | worst, every side vector, 8 fF (ps) | worst, the Liberty's side vectors, 8 fF (ps) | worst, 32 fF (ps) | input C (fF) |
|---|---|---|---|---|---|---|
| xor1_tg (XOR2_X1) | 9 | 16.33 | 123.3 (A->Y cell_rise (!B)) | 123.3 | 246.4 | A 5.1 B 10.0 |
| xor1_tg_tg1_full | 9 | 16.33 | 126.8 (A->Y cell_rise (!B)) | 126.8 | 226.2 | A 5.1 B 10.6 |
| xor1_tg_small_042 | 9 | 16.33 | 125.2 (B->Y cell_rise (!A)) | 125.2 | 257.6 | A 5.1 B 9.6 |
| xor1_tg_nb_full | 9 | 16.33 | 123.3 (A->Y cell_rise (!B)) | 123.3 | 246.4 | A 5.1 B 11.4 |
| xor1_tg_a_narrow | 9 | 16.33 | 133.7 (A->Y cell_rise (B)) | 129.4 | 272.4 | A 4.4 B 10.0 |
| xor2_tg (XOR2_X2) | 17 | 30.84 | 110.1 (A->Y cell_fall (!B)) | 110.1 | 164.8 | A 11.1 B 21.6 |

Y = B ? nA : bA: A's inverter pair (nA = not A, bA = not nA), B's inverter (nB), and two
transmission gates onto Y, TG1 (nA, on when B = 1: N gate B, P gate nB) and TG2 (bA, on when
B = 0: N gate nB, P gate B); ten devices on five gate columns, nine sites as before. Y is
driven from a rail through one inverter and one conducting pair, never from an input pin, so
the output's delay and slew do not depend on the input's driver (NLDM models it as it does the
static cells; `shapt/cells/fa.py` rejects a transmission-gate adder because that one passes
its inputs through). Why it is faster than the NOR2 + AOI21 in the same nine sites: the
NOR2's series P pair charging nx and the AOI21's series P pair charging Y were each a wired
inner node behind two series devices; here A's slowest path (B = 0) is two inverters at the
row height and one gate pair, and every diffusion column holds one net in both rows, so Y, nA,
bA and nB are each one Metal1 stub from the N contacts to the P ones (Y and bA have no track).

Drawing it: the two gate columns of the pairs are split (N and P gates on different nets), B
on TG1's N gate and TG2's P gate, nB the reverse. One track each cannot serve: in one column
B's track must lie below nB's (B's pad is the column's lower one), in the next above it (as
for the FA's mux above). `Spec.joined` gives each a second track (B_2, nB_2, the gates of
TG2), joined to the first in the column where the net is alone (B's inverter gate, nB's drain
column), whose Metal1 runs from one track to the other. A is one gate under B's two tracks:
the router tracks and lands it as a pin that spans columns (a Metal1 pad there would have no
Via1 room, as BUF_X1's A had none, DRT-0073); `Router.pad_ok` keeps other nets' Via1 pads
M1_b from a one-gate pin pad beside them (the first drawing of this cell had nA's via 0.155 um
from A's pad: M1.b).

Sizes: A's inverters and TG2 at the row height (A with B = 0 runs through all three). B's
inverter and TG1 are the small pair 0.46 / 0.72 (`xor2.WN_S`, `WP_S`, P/N as the row's):
TG1 is the one-inverter path (A with B = 1), and a narrow TG1 loads nA and Y less, so the
two-inverter path gains what it gives up: every side vector's arcs within 5 ps (A with B = 0
123.3 ps, A with B = 1 120.6, B with A = 0 118.8). `xor1_tg_tg1_full` is TG1 at the row
height (A with B = 0 alone the worst; 20 ps better at 32 fF, where XOR2_X2 is the cell);
`xor1_tg_small_042` the pair at 0.42 / 0.64 (B with A = 0 the worst); `xor1_tg_nb_full` B's
inverter at the row height (B's arcs only, 1.4 fF more on B); `xor1_tg_a_narrow` A's inverter
at 0.60 / 0.94 (10 ps slower). XOR2_X2 is two whole copies, each copy's inner nets its own
(they switch together; joined, their tracks would only add wire).

## Where the NOR2 + AOI21 XOR2_X1's time went (d525ebf's layout)

XOR2_X1 is the kit's own topology at sizes at least the kit's, so the 15 % it lacks is the
layout. A scratch run on the Liberty bench (not kept; the chosen rows drawn before d525ebf with
their inner nets named nx and m, 142.1 ps as XOR2_X1): that extracted netlist with Magic's C
lines dropped (junction areas kept) gives 126.7 ps; the kit xor2_1's schematic (its CDL, no junction or wire C) gives 122.3 ps
against its Liberty's 123.8 ps. Every contacted column of this generator has its Metal1 stub
and every net on more than one column a Metal2 track across the cell: about 1.5 fF on nx
(0.6 fF of it to B, which switches against it) and 1 fF on Y. Within 9 sites (1.2x the kit's
8) there are five gate columns and one diffusion piece per row, so no device can be wider and
the kit's P order does not fit; keeping nx's track apart from A's and B's (Spec.apart) changed
the worst arc by less than 1 ps. That layout would have left the goal `row_xor2_delay` on the
unmet list (1.15 at tt, 1.17 at ss, 1.12 at ff); the transmission-gate XOR2 above meets it.

## The cells as committed (Liberty, `make rowvskit`)

XOR2_X1 123.3 ps against sg13g2_xor2_1's 123.8 ps (0.996x; ss 189.6 ps, 1.01x; ff 84.6 ps,
1.00x), area 1.13x; XOR2_X2 110.0 ps at 8 fF and 158.7 ps at 32 fF against X1's 123.3 and
235.3 ps (Drives: holds at tt, ss and ff). Input C (Liberty tt): XOR2_X1 A 5.1, B 7.2 fF (the
NOR2 + AOI21 at f759c49: 4.8 / 6.7; the kit's xor2_1 5.7 / 5.1), XOR2_X2 A 11.0, B 15.7 fF.
Branch xor-speed's figures (d525ebf; its XOR2 was never merged, its FA's are today's):
XOR2_X1 142.0 ps (1.15x), FA_X1 244.8 ps (0.97x; ss 0.99x, ff 0.97x), area 1.13x and 0.97x;
XOR2_X2 137.4 ps and FA_X2 240.0 ps at 8 fF, 189.2 ps and 278.0 ps at 32 fF against X1's
270.5 ps and 312.6 ps (`reports/row_vs_kit.md`, its Drives section). The price is input
capacitance (Liberty tt, `capacitance`, f759c49 -> d525ebf): XOR2_X1 A 4.8 -> 6.5 fF, B 6.7 ->
6.6 fF; XOR2_X2 A / B 8.3 / 8.4 -> 13.3 / 15.0 fF; FA_X1 A / B / CI 13.7 / 13.6 / 10.9 -> 23.2 /
24.3 / 19.9 fF; FA_X2 13.7 / 13.6 / 10.9 -> 47.0 / 49.2 / 41.0 fF. A driver of these pins sees
it in its own delay (the kit's xor2_nand composition loads A with 12.0 fF: xor2_1 5.7,
nand2_1 2.9, o21ai_1 3.4, from its Liberty); a block's timing reads it from the Liberty.
