# CLKBUF_X4 on a clock spine of sized leaves

Written by `python3 -m shapt.sim.spine` (`shapt/sim/spine.py`; its docstring gives the method), 328 s. Extracted (Magic, C only) buffers and leaves; FO4 = the kit `sg13g2_inv_1` FO4 at the same corner (`out/fo4/fo4.json`, fo4_ps, kit CDL).

## Summary

- **The spine**: BK32_MIX ck0 (band 0) with every leaf in its largest built drive: 8 x LEV1_CD_X4, driven by 5 CLKBUF_X4s in parallel (as many as its load needs, shapt.tree clock_bands), the spine 153.6 um long a row: of the sized trees' spines the one with the most load per buffer (table below).
- **The load CLKBUF_X4 is sized for**: 1.6 leaf per buffer (LEV1_CD_X4) on that spine, 154.6 fF per buffer at tt, 147.4 fF per buffer at ss (its clock pin and its share of the track over TAPs). There it takes 153.4 ps = 1.96 FO4 at tt, 238.7 ps = 1.97 FO4 at ss; goal <= 2 FO4: **met**; transition 87.9 ps = 0.80 x the FO4 stage's edge at tt, 131.7 ps = 0.79 x the FO4 stage's edge at ss (limit 1.5 x).
- **Its nominal rating**, 64 INV_X1 inputs (171 fF of gate C alone; 267 fF at tt as the charge the inputs draw, C_in(INV_X1) 4.17 fF, the way the leaves' clock pins are measured): 171.5 ps = 2.19 FO4 at tt, 266.9 ps = 2.20 FO4 at ss: **misses 2 FO4**. Measured, CLKBUF_X4 stays within 2 FO4 up to 176 fF at tt (42 INV_X1 inputs), 164 fF at ss (41 INV_X1 inputs).
- **Right size for the spine**: effort 4 in each stage (rated 16 k INV_X1 inputs by charge) wants CLKBUF_Xk with k = 2.31, but an extracted effort-4 stage takes more than one kit FO4 (at its rated load CLKBUF_X4 takes 1.95 FO4x, the kit inverter extracted by our flow), so such an X2 would miss 2 FO4 here. The smallest drive within 2 FO4 on this spine scales the load at 2 FO4: k >= 4 x load per buffer / load at 2 FO4 = 3.59 (a CLKBUF_X3, not in the library). CLKBUF_X4 is 1.11 x that: it meets the goal with margin, at some clock energy and area; the cell is unchanged.
- **The macro's own spine**: BK32_MIX ck0 (its X1 leaves, its `CLKBUF_X4`s): 116.9 fF per buffer at tt, 113.3 fF per buffer at ss, 145.6 ps = 1.86 FO4 at tt, 227.1 ps = 1.87 FO4 at ss.

## The spines of the sized trees

Every clocked cell carries the spine's Metal2 track over its width, so a leaf's extracted clock-pin C (`timing.pin_cap`: the charge a full rising ramp draws / VDD) holds its piece of the spine; only the part over TAPs is outside a cell. Track C = 0.0870 fF/um (Magic, the track over 10 and 20 TAPs: 0.870 / 1.705 fF); the whole track of the spine 13.4 fF at that rate.

| tree | spine | leaves | buffers | length (um) | over TAPs (um) | clock pins, tt (fF) | wire over TAPs (fF) | per buffer, tt (fF) |
|---|---|---|---|---|---|---|---|---|
| BK32_DOM | ck0 | 8 LEV1_DOM_X4 | 7 | 153.6 | 0.00 | 1051.2 | 0.00 | 150.2 |
| BK32_DOM | ck1 | 2 LEV3_DOM_X4, 1 LEV2_DOM_X4 | 1 | 153.6 | 0.00 | 51.9 | 0.00 | 51.9 |
| BK32_MIX | ck0 | 8 LEV1_CD_X4 | 5 | 153.6 | 0.00 | 772.8 | 0.00 | 154.6 |
| BK32_MIX | ck1 | 2 LEV3_CD_X4, 1 LEV2_DOM_X4 | 1 | 153.6 | 0.00 | 70.1 | 0.00 | 70.1 |

## Delay and transition

Input: a linear ramp whose 10-90 % time is the kit FO4 stage's own output edge. Delay: 50 % of A to 50 % of the spine, the slower edge; goal <= 2 FO4 (two stages). Transition: 10-90 % of the spine, the slower edge; limit <= 1.5 x the FO4 stage's edge (stage effort <= 6). Right drive: k of a CLKBUF_Xk rated for the load (16 k INV_X1 inputs).

| case | corner | buffer | load per buffer (fF) | input edge (ps) | delay rise / fall (ps) | delay [FO4] | transition rise / fall (ps) | transition [x FO4 edge] | verdict | right drive k |
|---|---|---|---|---|---|---|---|---|---|---|
| the spine (BK32_MIX ck0, all buffers and leaves) | tt | CLKBUF_X4 | 154.6 | 110.1 | 135.1 / 153.4 | 1.96 | 87.9 / 76.0 | 0.80 | met, met | 2.31 |
| the spine (BK32_MIX ck0, all buffers and leaves) | ss | CLKBUF_X4 | 147.4 | 166.6 | 213.5 / 238.7 | 1.97 | 131.7 / 117.7 | 0.79 | met, met | 2.31 |
| rated load (lumped) | tt | CLKBUF_X4 | 267.1 | 110.1 | 160.1 / 171.5 | 2.19 | 125.3 / 106.6 | 1.14 | **delay missed**, met | 4.00 |
| rated load (lumped) | ss | CLKBUF_X4 | 254.9 | 166.6 | 250.5 / 266.9 | 2.20 | 186.6 / 165.8 | 1.12 | **delay missed**, met | 4.00 |
| the macro's own spine (BK32_MIX ck0, X1 leaves) | tt | CLKBUF_X4 | 116.9 | 110.1 | 129.9 / 145.6 | 1.86 | 73.5 / 68.2 | 0.67 | met, met | 1.75 |
| the macro's own spine (BK32_MIX ck0, X1 leaves) | ss | CLKBUF_X4 | 113.3 | 166.6 | 206.1 / 227.1 | 1.87 | 111.7 / 106.2 | 0.67 | met, met | 1.78 |

Load at 2 FO4: 8 bisection steps on one lumped capacitor in [0, 2 x the rated load]: tt 175.3 to 177.4 fF, ss 163.3 to 165.3 fF.
