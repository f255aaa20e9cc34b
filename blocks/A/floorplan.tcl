proc required {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "\[ERROR BLOCK\] $name is not set"
    exit 1
  }
  return $::env($name)
}

proc fail {message} {
  puts "\[ERROR BLOCK\] $message"
  exit 1
}

set platform [file join [required FLOW_HOME] platforms sky130hd]
set out [required BLOCK_DIR]
set top block_a
set tap_master sky130_fd_sc_hd__tapvpwrvgnd_1

# design
read_lef [file join $platform lef sky130_fd_sc_hd.tlef]
read_lef [file join $platform lef sky130_fd_sc_hd_merged.lef]
foreach lef [required CELL_LEFS] {
  read_lef $lef
}
read_verilog [file join $out $top.v]
link_design $top
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

# core size from the placement list
set channel [open [file join $out placement.txt]]
set placement [split [string trim [read $channel]] "\n"]
close $channel
if {![regexp {^core (\d+) (\d+)$} [lindex $placement 0] -> sites rows]} {
  fail "placement.txt does not start with a core line"
}
set site_width 0.46
set row_height 2.72
set margin_x [expr {6 * $site_width}]
set margin_y $row_height
set core_x [expr {$sites * $site_width}]
set core_y [expr {$rows * $row_height}]
initialize_floorplan -site unithd \
  -die_area [list 0 0 [expr {$core_x + 2 * $margin_x}] [expr {$core_y + 2 * $margin_y}]] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_x}] [expr {$margin_y + $core_y}]]
source [file join $platform make_tracks.tcl]

# taps with the platform's settings
proc insert_taps {} {
  set ::env(TAP_CELL_NAME) $::tap_master
  source [file join $::platform tapcell.tcl]
}

proc tap_count {} {
  set count 0
  foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getName] eq $::tap_master} {
      incr count
    }
  }
  return $count
}
