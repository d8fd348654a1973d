# rowblock (PRE_FLOORPLAN_TCL): every row-cell instance stays as instantiated.
# CLKBUF and BUF_X* are buffers by their function (CK = A, Y = A): without dont_touch the
# floorplan's remove_buffers / unbuffer move deletes them; no row cell is resized or swapped.
# A dont_touch instance takes no new connections, so VDD/VSS are connected first
# (pdn.tcl repeats the same global connection for every other cell).
source $::env(ROWBLOCK_DIR)/row_cells.tcl
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
foreach inst [[ord::get_db_block] getInsts] {
  if {[lsearch -exact $shapt_row_cells [[$inst getMaster] getName]] >= 0} {
    $inst setDoNotTouch 1
  }
}
