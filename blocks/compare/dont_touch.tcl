# compare: the SHAPT adder's cells stay as written (no resizing, no removal), and after
# the floorplan's timing repair also its nets (no buffers): the netlist measured in
# ngspice is views/verilog/SHAPT_ADD32_*.v.  Sourced as PRE_FLOORPLAN_TCL (cells) and
# POST_FLOORPLAN_TCL (cells and nets; the floorplan's repair would reconnect them).
set block [ord::get_db_block]
set nets_too [expr {[llength [$block getRows]] > 0}]    ;# rows exist after initialize_floorplan
foreach inst [$block getInsts] {
  if {[string match "u_shapt/*" [$inst getName]] || [string match "u_shapt.*" [$inst getName]]} {
    $inst setDoNotTouch 1
    if {!$nets_too} { continue }
    foreach it [$inst getITerms] {
      set n [$it getNet]
      if {$n eq "NULL" || [$n isSpecial] || [$n getSigType] ne "SIGNAL"} { continue }
      # a constant (tie cell) net is shared with the kit adder's logic: left to the flow
      set tie 0
      foreach d [$n getITerms] {
        if {[$d isOutputSignal] && [string match "sg13g2_tie*" [[[$d getInst] getMaster] getName]]} { set tie 1 }
      }
      if {!$tie} { $n setDoNotTouch 1 }
    }
  }
}
