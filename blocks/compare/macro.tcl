# compare: the SHAPT carry-tree macro at a fixed place (COMPARE_MACRO_X / _Y, um,
# on the row and site grid; written by shapt/compare/block.py), unflipped.
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getName] eq $::env(COMPARE_MACRO)} {
    place_macro -macro_name [$inst getName] -location [list $::env(COMPARE_MACRO_X) $::env(COMPARE_MACRO_Y)] \
      -orientation R0
  }
}
