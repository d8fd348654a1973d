# compare, PRE_GLOBAL_ROUTE_TCL: the SHAPT nets stay do-not-touch through the global-route
# repairs (no buffers on them) and are released just before antenna repair, so that it
# may add its diodes to them (the long operand wires); repair_antennas is wrapped for
# that.  The cells stay do-not-touch; shapt/compare/shapt_sim.py checks the routed SHAPT
# netlist against views/verilog/SHAPT_ADD32_*.v (a buffer or resized cell is an error).
if {[info commands __compare_repair_antennas] eq ""} {
  rename repair_antennas __compare_repair_antennas
  proc repair_antennas {args} {
    foreach net [[ord::get_db_block] getNets] {
      if {[$net isDoNotTouch]} { $net setDoNotTouch 0 }
    }
    puts "compare: SHAPT nets released for antenna repair"
    uplevel 1 [list __compare_repair_antennas {*}$args]
  }
}
