# SHAPT row cells against the kit's

Written by `make rowvskit` (`shapt/views/kitcompare.py`; `make publish` copies it here) from SHAPT's committed Liberty files (`views/lib/`) and the kit's (`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/`), nothing simulated here; `tests/test_regen.py` holds it equal to its regeneration.

Table point: input slew 0.04 ns (20-80 %), load 8 fF on every output. It is a point of SHAPT's tables (read as they are); the two libraries share no table point, so the kit's tables are interpolated bilinearly between their neighbouring indices (slews 0.0186 / 0.0966 ns, loads 1 / 23.4 fF), as an STA tool interpolates them. Delay: the worst arc (largest cell_rise / cell_fall over every timing group); a kit composition's: its worst input-to-output path, each inner net loaded with the pins it drives (interpolated likewise). Area: the Liberty `area` (a composition: its cells' sum).

Goals (the specification §2.8, docs/goals.yaml): delay SHAPT / kit <= 1, area SHAPT / kit <= 1.2, for XOR2_X1 against sg13g2_xor2_1 and FA_X1 against the best kit full-adder equivalent (the fastest composition below; a tie, the smaller). SHAPT's Liberty tabulates one side vector per non-unate arc, the kit's each `when` and a default arc: the kit's worst is over all of them (unmet `liberty_signoff`).

## Delay and area

| SHAPT cell | kit equivalent | corner | SHAPT worst arc (ps) | kit worst (ps) | delay ratio | SHAPT area (um2) | kit area (um2) | area ratio |
|---|---|---|---|---|---|---|---|---|
| XOR2_X1 | sg13g2_xor2_1 | tt | 123.3 (A->Y cell_rise) | 123.8 (B->X cell_rise when !A) | 1.00 | 16.33 | 14.52 | 1.13 |
| XOR2_X2 | sg13g2_xor2_1 | tt | 110.0 (A->Y cell_fall) | 123.8 (B->X cell_rise when !A) | 0.89 | 30.84 | 14.52 | 2.12 |
| BUF_X1 | sg13g2_buf_1 | tt | 83.4 (A->Y cell_fall) | 79.4 (A->X cell_rise) | 1.05 | 9.07 | 7.26 | 1.25 |
| BUF_X2 | sg13g2_buf_2 | tt | 88.2 (A->Y cell_fall) | 80.5 (A->X cell_fall) | 1.10 | 10.89 | 9.07 | 1.20 |
| BUF_X4 | sg13g2_buf_4 | tt | 79.8 (A->Y cell_fall) | 88.0 (A->X cell_rise) | 0.91 | 19.96 | 14.52 | 1.38 |
| BUF_X8 | sg13g2_buf_8 | tt | 85.2 (A->Y cell_fall) | 75.7 (A->X cell_fall) | 1.13 | 32.66 | 23.59 | 1.38 |
| FA_X1 | best: xor2_nand | tt | 244.8 (B->S cell_rise) | 251.7 (S rise) | 0.97 | 50.80 | 52.62 | 0.97 |
| FA_X2 | best: xor2_nand | tt | 240.0 (B->S cell_rise) | 251.7 (S rise) | 0.95 | 97.98 | 52.62 | 1.86 |
| XOR2_X1 | sg13g2_xor2_1 | ss | 189.6 (A->Y cell_rise) | 187.3 (B->X cell_rise when !A) | 1.01 | 16.33 | 14.52 | 1.13 |
| XOR2_X2 | sg13g2_xor2_1 | ss | 168.7 (A->Y cell_fall) | 187.3 (B->X cell_rise when !A) | 0.90 | 30.84 | 14.52 | 2.12 |
| BUF_X1 | sg13g2_buf_1 | ss | 124.4 (A->Y cell_fall) | 117.6 (A->X cell_rise) | 1.06 | 9.07 | 7.26 | 1.25 |
| BUF_X2 | sg13g2_buf_2 | ss | 130.5 (A->Y cell_fall) | 116.8 (A->X cell_fall) | 1.12 | 10.89 | 9.07 | 1.20 |
| BUF_X4 | sg13g2_buf_4 | ss | 116.6 (A->Y cell_fall) | 129.9 (A->X cell_rise) | 0.90 | 19.96 | 14.52 | 1.38 |
| BUF_X8 | sg13g2_buf_8 | ss | 124.8 (A->Y cell_fall) | 108.3 (A->X cell_fall) | 1.15 | 32.66 | 23.59 | 1.38 |
| FA_X1 | best: xor2_nand | ss | 382.7 (B->S cell_rise) | 387.5 (S rise) | 0.99 | 50.80 | 52.62 | 0.97 |
| FA_X2 | best: xor2_nand | ss | 376.0 (B->S cell_rise) | 387.5 (S rise) | 0.97 | 97.98 | 52.62 | 1.86 |
| XOR2_X1 | sg13g2_xor2_1 | ff | 84.6 (A->Y cell_rise) | 84.7 (A->X cell_rise when !B) | 1.00 | 16.33 | 14.52 | 1.13 |
| XOR2_X2 | sg13g2_xor2_1 | ff | 76.1 (A->Y cell_fall) | 84.7 (A->X cell_rise when !B) | 0.90 | 30.84 | 14.52 | 2.12 |
| BUF_X1 | sg13g2_buf_1 | ff | 58.9 (A->Y cell_fall) | 55.8 (A->X cell_rise) | 1.06 | 9.07 | 7.26 | 1.25 |
| BUF_X2 | sg13g2_buf_2 | ff | 62.0 (A->Y cell_fall) | 56.9 (A->X cell_fall) | 1.09 | 10.89 | 9.07 | 1.20 |
| BUF_X4 | sg13g2_buf_4 | ff | 56.5 (A->Y cell_fall) | 64.0 (A->X cell_rise) | 0.88 | 19.96 | 14.52 | 1.38 |
| BUF_X8 | sg13g2_buf_8 | ff | 59.9 (A->Y cell_fall) | 53.9 (A->X cell_fall) | 1.11 | 32.66 | 23.59 | 1.38 |
| FA_X1 | best: xor2_nand | ff | 163.2 (B->S cell_rise) | 167.7 (S rise) | 0.97 | 50.80 | 52.62 | 0.97 |
| FA_X2 | best: xor2_nand | ff | 159.7 (B->S cell_rise) | 167.7 (S rise) | 0.95 | 97.98 | 52.62 | 1.86 |

## The kit's full-adder equivalents

| composition | cells | tt worst path (ps) | ss (ps) | ff (ps) | area (um2) |
|---|---|---|---|---|---|
| abc | inv_1(A=CI Y=nci), nor2_1(A=A B=B Y=nor_ab), a21oi_1(A1=A A2=B B1=CI Y=aoi), nor2_1(A=nor_ab B=aoi Y=CO), nand3_1(A=A B=B C=CI Y=nand3), a22oi_1(A1=nci A2=nor_ab B1=CO B2=nand3 Y=S) | 264.7 (S fall) | 418.0 (S fall) | 175.4 (S fall) | 48.95 |
| xor2_nand | xor2_1(A=A B=B X=p), xor2_1(A=p B=CI X=S), nand2_1(A=A B=B Y=nab), o21ai_1(A1=A A2=B B1=CI Y=noc), nand2_1(A=nab B=noc Y=CO) | 251.7 (S rise) | 387.5 (S rise) | 167.7 (S rise) | 52.62 |
| xor2_mux | xor2_1(A=A B=B X=p), xor2_1(A=p B=CI X=S), mux2_1(S=p A0=A A1=CI X=CO) | 338.7 (CO fall) | 520.9 (CO fall) | 225.5 (CO fall) | 47.17 |
| xnor2_mux | xnor2_1(A=A B=B Y=e), xnor2_1(A=e B=CI Y=S), mux2_1(S=e A0=CI A1=A X=CO) | 318.4 (CO fall) | 488.7 (CO fall) | 210.0 (CO fall) | 47.17 |

`abc`: what Yosys + ABC map a 1-bit full adder to with the kit's typical Liberty (`synth -top fa; abc -liberty ...`; the same with `-D 1` and `-D 100`); the others: S from two XOR / XNOR cells, CO from NAND2 + OAI21 + NAND2 or a MUX2 on the propagate.

## Drives

Each higher drive against its X1 from SHAPT's Liberty at input slew 0.04 ns: no slower at 8 fF and faster at 32 fF (worst arcs; not a goal of §2.8).

| cells | corner | X1 at 8 fF (ps) | higher drive at 8 fF (ps) | X1 at 32 fF (ps) | higher drive at 32 fF (ps) | holds |
|---|---|---|---|---|---|---|
| XOR2_X1 / XOR2_X2 | tt | 123.3 | 110.0 | 235.3 | 158.7 | yes |
| FA_X1 / FA_X2 | tt | 244.8 | 240.0 | 312.6 | 278.0 | yes |
| XOR2_X1 / XOR2_X2 | ss | 189.6 | 168.7 | 372.4 | 249.4 | yes |
| FA_X1 / FA_X2 | ss | 382.7 | 376.0 | 488.7 | 435.4 | yes |
| XOR2_X1 / XOR2_X2 | ff | 84.6 | 76.1 | 153.0 | 106.6 | yes |
| FA_X1 / FA_X2 | ff | 163.2 | 159.7 | 207.3 | 185.1 | yes |

## Judged (tt)

| figure | SHAPT / kit | goal | met | from |
|---|---|---|---|---|
| xor2_delay | 0.996 | <= 1 | yes | XOR2_X1 123.3 ps (A->Y cell_rise) / sg13g2_xor2_1 123.8 ps (B->X cell_rise when !A) |
| xor2_area | 1.125 | <= 1.2 | yes | 16.33 / 14.52 um2 |
| fa_delay | 0.972 | <= 1 | yes | FA_X1 244.8 ps (B->S cell_rise) / kit 'xor2_nand' 251.7 ps (S rise) |
| fa_area | 0.965 | <= 1.2 | yes | FA_X1 50.8 / kit 'xor2_nand' 52.62 um2 |
