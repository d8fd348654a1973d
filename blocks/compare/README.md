# compare: the SHAPT adder beside the kit's adder, one block (the specification §6.5)

Driven by `shapt/compare/block.py` (inputs, flow, kit DRC + LVS) from `shapt/compare/run.py`
(`make compare`, `make compare-ci`); products under `out/compare/block/`.

| file | what |
|---|---|
| `compare.v` | top: `SHAPT_ADD32_MIX` (views/verilog, the BK32_MIX macro + row-cell sum stage) and `kitadder` (a + b), separate ports (a, b, clk -> s, cout; ka, kb -> ks, kcout) |
| `compare.sdc` | the kit ports timed as blocks/kitadder/kitadder.sdc (virtual clock = input-to-output budget, 0.4 ns: the TIGHT setting); the SHAPT ports false paths (domino macro, timed in ngspice) |
| `config.mk` | ORFS config: the kit adder's TIGHT synthesis settings; fixed die; the macro as a hard macro (`ADDITIONAL_LEFS/GDS`, a pin-only Liberty from block.py); `UNSET_ABC9_BOX_CELLS` for the macro (no logic function for abc9) |
| `macro.tcl` | `place_macro` at the place block.py computes (centred, on the row grid) |
| `dont_touch.tcl` | PRE/POST_FLOORPLAN: the SHAPT cells (and after the floorplan's repair, their nets) do-not-touch: no buffer, no resizing |
| `release_nets.tcl` | PRE_GLOBAL_ROUTE: wraps `repair_antennas` so the SHAPT nets are released just before antenna repair (diodes on the long operand wires) |
| `pdn.tcl` | the platform grid plus a VDD / VSS TopMetal2 stripe pair across the macro, landing (macro grid, TopVia2) on the macro's TopMetal1 power pads; the TopMetal1 stripes placed clear of the pads; global connections made with do-not-touch lifted |

The macro's power: `shapt/macro.py` draws a TopMetal1 pad over each Metal4 power strap at the
macro's ends (Via4 / Metal5 / TopVia1 stacks), DRC 0 / LVS match with every macro; the committed
`views/lef/BK*.lef` list the pads as obstructions, the block's view (`block_lef`) as VDD / VSS ports.

LVS: the reference is the flow's CDL with our row cells held flat (their layout cells are
tapless or also cells of the macro, whose schematic is flat) + the kit CDL + the macro's flat schematic.
