# compare power grid: the platform's (TopMetal1/TopMetal2 ring, Metal1 followpins,
# TopMetal1 stripes down to the followpins) plus, over the SHAPT macro, one VDD and one
# VSS TopMetal2 stripe (COMPARE_TM2_OFFSET, um from the core's bottom, the VDD stripe's
# centre; written by shapt/compare/block.py) that land on the macro's TopMetal1 power
# pads at its two ends (views: BK32_*.lef with the pads as VDD / VSS ports).
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
# the SHAPT cells are do-not-touch (dont_touch.tcl), which global_connect skips: lift it
# for the supply connections only
set held {}
foreach inst [[ord::get_db_block] getInsts] {
  if {[$inst isDoNotTouch]} { lappend held $inst; $inst setDoNotTouch 0 }
}
global_connect
foreach inst $held { $inst setDoNotTouch 1 }
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset $::env(COMPARE_TM1_OFFSET) \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -spacing {2.0} -pitch $::env(COMPARE_TM2_PITCH) \
  -offset $::env(COMPARE_TM2_OFFSET) -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
# the macro: its TopMetal1 pads to the TopMetal2 stripes over it
define_pdn_grid -name {macro} -voltage_domains {CORE} -macro -cells $::env(COMPARE_MACRO) \
  -halo {0 0 0 0} -grid_over_boundary
add_pdn_connect -grid {macro} -layers {TopMetal1 TopMetal2}
