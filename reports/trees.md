# The 32-bit radix-4 Brent-Kung trees

Written by `make trees`. **Pre-layout**: the schematic netlist written from `shapt/tree.py` over the hand leaf CDLs, in ngspice (mos_tt 1.2 V 27 C; mos_ss 1.08 V 125 C), 0.4 fF on every carry. The tiled, extracted trees are the next step (issue 5); this report will gain their columns.

Vectors per run: the paper's critical vector (a0 = b0 = 1, a_i = 0, b_i = 1), all zeros, all ones, alternating, a carry killed in each group 1..7, and 20 random pairs; every carry compared with the reference adder (`shapt/refadd.py`, plain integer addition).

| tree | corner | vectors | carries = reference adder | worst carry (ps) | energy / cycle (fJ) |
|---|---|---|---|---|---|
| BK32_DOM | tt | 31 | yes | 858 | 536 |
| BK32_DOM | ss | 31 | yes | 1306 | 400 |
| BK32_MIX | tt | 31 | yes | 678 | 306 |
| BK32_MIX | ss | 31 | yes | 1006 | 243 |

Energy per cycle is the supply charge times VDD over all vectors of the run, clock input driven ideally (the clock buffers come with the tiled tree).

## Arrival of the carries on the critical vector (tt), beside the paper's Fig. 9

- **BK32_DOM**: c4 357 ps, c8 490 ps, c12 517 ps, c16 637 ps, c20 778 ps, c24 804 ps, c28 858 ps
- **BK32_MIX**: c4 222 ps, c8 396 ps, c16 437 ps, c12 482 ps, c20 600 ps, c28 606 ps, c24 678 ps

Paper, Fig. 9: the all-domino tree gives c4 .. c28 in order; the mixed tree gives c16 before c12 and c28 before c24.

## Beside the paper's Table III (ST 45 nm, 1 V, post-layout, 75 C)

| tree | paper | paper mu (ps) | paper energy TT (fJ) | paper area (um2) | ours worst carry tt (ps) | ours energy tt (fJ) |
|---|---|---|---|---|---|---|
| BK32_DOM | CONV_DOM | 228.14 | 249.4 | 286 | 858 | 536 |
| BK32_MIX | NEW_CD+CONV_CD | 162.01 | 144.3 | 139 | 678 | 306 |

Mixed / all-domino at tt: delay 0.79, energy 0.57 (paper: 0.71 and 0.58).
