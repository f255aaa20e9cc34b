# run by tests/pin_access_run.py, which writes the netlist and sets the PIN_ACCESS_* variables

proc required {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "\[ERROR PIN_ACCESS\] $name is not set"
    exit 1
  }
  return $::env($name)
}

set platform [file join [required FLOW_HOME] platforms sky130hd]
set cell_lef [required PIN_ACCESS_LEF]
set netlist [required PIN_ACCESS_NETLIST]
set orientation [required PIN_ACCESS_ORIENTATION]
set site [required PIN_ACCESS_SITE]
set height [required PIN_ACCESS_HEIGHT]

# orientation of the project cell and of the row it needs
set rows {R0 R0 MY R0 MX MX R180 MX}
if {![dict exists $rows $orientation]} {
  puts "\[ERROR PIN_ACCESS\] orientation $orientation is not one of R0 MX MY R180"
  exit 1
}
set row_orientation [dict get $rows $orientation]

set_thread_count 1

# design
read_lef [file join $platform lef sky130_fd_sc_hd.tlef]
read_lef [file join $platform lef sky130_fd_sc_hd_merged.lef]
if {[info exists ::env(PIN_ACCESS_LIBRARY)]} {
  foreach lef $::env(PIN_ACCESS_LIBRARY) {
    read_lef $lef
  }
}
read_lef $cell_lef
read_verilog $netlist
link_design pin_access_top

# two rows, N then FS
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set row_width 0.0
foreach name {left dut right} {
  set row_width [expr {$row_width + [[[$block findInst $name] getMaster] getWidth] / double($dbu)}]
}
set margin_x 2.76
set margin_y $height
set core [list $margin_x $margin_y [expr {$margin_x + $row_width}] [expr {$margin_y + 2 * $height}]]
set die [list 0 0 [expr {2 * $margin_x + $row_width}] [expr {2 * $margin_y + 2 * $height}]]
initialize_floorplan -die_area $die -core_area $core -site $site
source [file join $platform make_tracks.tcl]

# top ports are placed first because pin_access crashes (signal 11) on unplaced ones
place_pins -hor_layers met3 -ver_layers met2

# kit cell, project cell, kit cell, abutted and fixed (FIRM is DEF FIXED in odb)
set x $margin_x
set y [expr {$row_orientation eq "R0" ? $margin_y : $margin_y + $height}]
foreach name {left dut right} {
  set inst [$block findInst $name]
  set placed [expr {$name eq "dut" ? $orientation : $row_orientation}]
  place_inst -name $name -location [list $x $y] -orientation $placed -status FIRM
  set box [$inst getBBox]
  puts [format "placed %s %s %s at %.3f %.3f %.3f %.3f" $name [[$inst getMaster] getName] \
    [$inst getOrient] [expr {[$box xMin] / double($dbu)}] [expr {[$box yMin] / double($dbu)}] \
    [expr {[$box xMax] / double($dbu)}] [expr {[$box yMax] / double($dbu)}]]
  set x [expr {$x + [[$inst getMaster] getWidth] / double($dbu)}]
}

# pin access
set_routing_layers -signal met1-met5
pin_access
