# kitadder: the kit side of the adder comparison (the specification §6.5)

A 32-bit adder (`assign {cout, s} = a + b;`, no carry-in, combinational) built from
`sg13g2_stdcell` alone with OpenROAD-flow-scripts on platform ihp-sg13g2, to set
beside the SHAPT macro.  Driven and measured by `shapt/compare/kitadder.py`
(`make kitadder`; `make kitadder KITADDER_ARGS=--ci` for the reduced run); every
figure lands in `out/compare/kitadder.json`, builds under `out/kitadder/`.

| file | what |
|---|---|
| `kitadder.v` | the plain adder |
| `kitadder.sdc` | virtual clock `vclk`, period `KITADDER_PERIOD` (ns) = the input-to-output budget; input/output delay 0; inputs ideal, 30 ps Liberty slew (50 ps 0-100 % ramp); 0.4 fF on every output |
| `config.mk` | ORFS design config; variant settings come from the environment |
| `lcu_ripple.v` | Yosys `$lcu` map as a ripple chain (RELAXED only) |

Variants (set by `shapt/compare/kitadder.py`):

- **TIGHT**: `SWAP_ARITH_OPERATORS=1 OPENROAD_HIERARCHICAL=1 SYNTH_WRAPPED_ADDERS=KOGGE_STONE`
  (the flow's wrapped-operator synthesis, abc9 `&dch;&nf` on the adder box), the budget swept
  0.4-1.2 ns and the fastest routed run kept.  The flat flow (ABC speed script, with or without
  `SYNTH_ARGS=-noabc`) gave 1.4-1.5 ns before placement; `-noabc` makes no difference with the
  wrapped operators.
- **RELAXED**: `SYNTH_OPERATIONS_ARGS="-extra-map lcu_ripple.v" ABC_AREA=1`, 20 ns budget:
  a ripple-carry adder, the smallest the flow gave (Brent-Kung with the area script: 2430 um2
  after synthesis; ripple: 1825 um2).

Both: `DONT_BUFFER_PORTS=1` (the macro has no port buffers), `FILL_CELLS` = fill cells only
(the kit's decap cells break M1.b), `CORE_UTILIZATION=40`, `PLACE_DENSITY=0.70`.
