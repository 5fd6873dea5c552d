# ORFS PRE_FLOORPLAN_TCL: mark every instance of an abrail cell dont_touch, so that the resizer
# (remove_buffers, unbuffer, sizing swaps) keeps the cells the block was written to place and route.
# A dont_touch instance is skipped by global_connect, so the supply pins are connected first, with the
# same patterns as the platform's pdn.tcl.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set abrail_kept 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match "abrail_*" [[$inst getMaster] getName]] } {
    $inst setDoNotTouch 1
    incr abrail_kept
  }
}
puts "abrail: dont_touch on $abrail_kept abrail cell instances"
