# ORFS PRE_FLOORPLAN_TCL: mark every instance of an abrail cell dont_touch, so that the resizer
# (remove_buffers, unbuffer, sizing swaps) keeps the cells the block was written to place and route.
# A dont_touch instance is skipped by global_connect, so the supply pins are connected first, with the
# same patterns as the platform's pdn.tcl.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set abrail_kept 0
set abrail_insts {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match "abrail_*" [[$inst getMaster] getName]] } {
    $inst setDoNotTouch 1
    lappend abrail_insts $inst
    incr abrail_kept
  }
}
puts "abrail: dont_touch on $abrail_kept abrail cell instances"

# The driver of every net that reaches an inout signal pin of an abrail cell is kept too. The floorplan's
# eliminate_dead_logic walks back from what it keeps to the one pin it takes as each net's driver, and an
# inout pin can be taken: on the
# ADLBL's first-stage rails it took the cell's own AT/AF (listed first on the net) and removed the register
# behind them, while a tri-state driver listed first survived. Which pin comes first is no design decision;
# without this rule the real driver can be removed and the pin float, which LVS does not see (both sides float).
set abrail_drivers 0
foreach inst $abrail_insts {
  foreach iterm [$inst getITerms] {
    if { [$iterm getIoType] ne "INOUT" || [$iterm getSigType] ne "SIGNAL" } {
      continue
    }
    set net [$iterm getNet]
    if { $net eq "NULL" } {
      continue
    }
    foreach other [$net getITerms] {
      set driver [$other getInst]
      if { [$other getIoType] eq "OUTPUT" && ![$driver isDoNotTouch] } {
        $driver setDoNotTouch 1
        incr abrail_drivers
      }
    }
  }
}
puts "abrail: dont_touch on $abrail_drivers drivers of abrail inout pins"
