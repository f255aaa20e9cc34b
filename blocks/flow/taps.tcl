source [file join [file dirname [info script]] floorplan.tcl]

# nothing may be placed when the reference taps go in
foreach inst [$block getInsts] {
  $inst setPlacementStatus UNPLACED
}
insert_taps
puts "TAPS [tap_count]"
