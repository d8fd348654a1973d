# compare: the kit adder's ports (ka, kb -> ks, kcout) are timed exactly as in
# blocks/kitadder/kitadder.sdc (virtual clock, period = input-to-output budget,
# 30 ps input slew, 0.4 fF loads).  The SHAPT adder (clk, a, b -> s, cout) is a
# domino macro without timing arcs: false paths here, timed in ngspice on the
# extracted layout (shapt/compare/shapt_sim.py).
current_design compare
if {[info exists ::env(KITADDER_PERIOD)]} {
  set clk_period $::env(KITADDER_PERIOD)
} else {
  set clk_period 0.4
}
create_clock -name vclk -period $clk_period
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.03 [all_inputs]
set_load 0.0004 [all_outputs]
set_false_path -from [get_ports {clk a[*] b[*]}]
set_false_path -to [get_ports {s[*] cout}]
