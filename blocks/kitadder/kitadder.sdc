# kitadder: a combinational path from every input to every output, timed against a
# virtual clock (no clock port). Period in ns from KITADDER_PERIOD (default 1.0):
# the input-to-output budget, all of it for the adder (input and output delays 0).
# Inputs: ideal drivers with a 50 ps 0-100 % ramp (30 ps between the Liberty's
# 20 % and 80 % slew points); outputs: 0.4 fF each. This is how the SHAPT trees are
# driven and loaded in ngspice (shapt/sim/tree.py); shapt/compare/kitadder.py uses
# the same in its ngspice runs of this block.
current_design kitadder

if {[info exists ::env(KITADDER_PERIOD)]} {
  set clk_period $::env(KITADDER_PERIOD)
} else {
  set clk_period 1.0
}
create_clock -name vclk -period $clk_period
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.03 [all_inputs]
set_load 0.0004 [all_outputs]
