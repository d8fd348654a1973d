# Verilog views

`shapt_cells.v` has one module per cell of `shapt/cells/*.cdl`: the same name, and the same ports in the same order as the `.SUBCKT` line. `VDD` and `VSS` are `inout` and are not used. The modules are written by hand from eqs. 1-5 of *Design of high-speed low-power parallel-prefix adder trees in nanometer technologies* (eqs. 1-4 in its Section 2, eq. 5 in its Section 3.2).
Static cells (INV_X*, CLKBUF) are combinational. TAP is an empty module. The static row cells (XOR2, FA, CSEL4, the data buffers BUF_X*) are in `shapt_row.v`.
Domino cells: while `clk` = 0 (precharge), every dynamic node is high and every output is 0, whatever the inputs are. While `clk` = 1 (evaluate), each output equals the logic function of its inputs.
Dynamic nodes are modelled as `X = ~(clk & pulldown)` and use the names in the CDL comments (X*, nP10, nG32, ...).
Footless cells (LEV2/LEV3, LEV1 GP/GG) need inputs that are low in precharge. The model writes that assumption as a `clk` gate, so it does not describe the crowbar current a high input would cause in silicon.
Check: `python3 -m shapt.views.verilog_check [--verilog PATH] [CELL ...]` writes a testbench per cell to `out/verilog/`, drives every input combination (clocked cells: clk=0, then clk=1) through iverilog/vvp, and compares every output with `shapt/model.py`.
It also compares each module's port list with the CDL `.SUBCKT` line. It exits 1 on any mismatch.
`tests/test_verilog.py` runs the check on every cell. It also runs it on damaged copies in `out/verilog/damaged/` (an OR turned into an AND, an output that ignores clk, P2/G2 swapped, a missing module), and each one must fail.
The file must compile cleanly with `iverilog -Wall` (Icarus 13).
