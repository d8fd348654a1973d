# Transistor sizing of the SHAPT leaves (SG13G2, sg13_lv, 1.2 V)

The paper's sizes are for ST 45 nm (minimum width 0.12 um); they do not carry
over. The sizes below are in `shapt/cells/gates.py` and in every hand CDL; the
layout generator and LVS keep the two equal.

## Limits from the template

| what | value | why |
|---|---|---|
| minimum contactable width | 0.30 um | Cnt_a + 2 Cnt_c: a source/drain contact column |
| minimum device width | 0.15 um | Act_a; the contact column beside it widens to 0.30 |
| widest N finger | 0.74 um | N row height (`T.yn_top - T.yn_bot`) |
| widest P finger | 1.16 um | P row height |
| gate length | 0.13 um | Gat_a; every device is minimum length |

## Static gates: minimum

Static gates (NOR2, OAI21 and the inverters of the compound cells) take
the minimum contactable NMOS, 0.30 um, and PMOS 0.45 um (x1.5 for the hole
mobility of sg13_lv_pmos), as the paper applies the minimum-size criterion to
its static gates. LEV3_CD's c12 = G2 + P2 c8 is one such OAI21, over nG2 and
nP2 (footless dynamic nodes with one 0.30 um pull-down each) and nG10: one
static stage after the dynamic nodes, as c16, instead of the inverter -> AOI21
-> inverter chain it was.

## Dynamic gates

* **Output inverter** of a domino node: N 0.30 / P 0.40 um, the paper's 4/3
  aspect ratio; the P side drives the monotonic rising output.
* **Precharge PMOS**: 0.40 um. Precharge is off the critical path; 0.40 um
  restores a node of a few fF within the precharge half-cycle at ss.
* **Pull-down stacks** taper by 1.5 from the dynamic node toward VSS: 0.30,
  0.45, 0.68 um, and 0.74 um (1.01 capped at the N row) for a fourth level
  (the foot of a 3-deep stack, or the bottom of a 4-deep one). The device
  nearest ground carries the charge of every node above it.
* **Foot**: one level below the deepest pull-down device it serves (OR2 foot
  0.45, AND2 foot 0.68, New_CD foot 0.68/0.74). Feet are used only where the
  inputs are not low in precharge: the LEV1 gates, whose inputs are the
  operands. LEV2 and LEV3 are footless; their inputs are domino outputs.
* **Keeper**: 0.15 um PMOS at minimum length, the weakest device the rules
  allow. Against the weakest pull-down path (0.30 um NMOS, up to four in
  series), the keeper is about 1/4 of the pull-down's strength at the top of
  a 2-stack. The pre-layout function check passes at mos_ss, 1.08 V, 125 C
  (`python3 -m shapt.sim.func CELL --corner ss`), so evaluation wins at the
  slow corner; the keeper holds the node against leakage in a long evaluate
  (the keeper test of the extraction issue).
* **Keeper feedback** of a domino-compound node: its own inverter, N 0.15 /
  P 0.15 um, except nG10 of LEV3_CD whose keeper is driven by the c8 output
  inverter that exists anyway.

## Operand load

In LEV1_DOM each operand bit drives one OR2 input (0.30 um) and one AND2 input
(0.45 or 0.30 um). In LEV1_CD a0/b0 drive the P pair (0.45 um) and the G
network (0.45 + 0.68 um); a1/b1 drive 0.30 + 0.30 + 0.45 um. As in the paper,
the compound cell's input load stays of the same order as the conventional one.
