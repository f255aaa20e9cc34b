# run by tests/pin_access_run.py, which writes the netlist and sets the PIN_ACCESS_* variables

proc required {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "\[ERROR PIN_ACCESS\] $name is not set"
    exit 1
  }
  return $::env($name)
}

proc fail {message} {
  puts "\[ERROR PIN_ACCESS\] $message"
  exit 1
}

proc optional {name} {
  return [expr {[info exists ::env($name)] ? $::env($name) : ""}]
}

set here [file dirname [file normalize [info script]]]
set cell_lef [required PIN_ACCESS_LEF]
set netlist [required PIN_ACCESS_NETLIST]
set members [required PIN_ACCESS_ROW]
set iterations [optional PIN_ACCESS_ITERATIONS]

# The kit's platform unless a platform script is named, which sets platform() as for a block.
set kit [file join [required FLOW_HOME] platforms sky130hd]
if {[set config [optional PIN_ACCESS_PLATFORM]] ne ""} {
  source $config
  foreach key {lefs site tracks fastroute} {
    if {![info exists platform($key)]} {
      fail "$config does not set platform($key)"
    }
  }
} else {
  set platform(lefs) [list [file join $kit lef sky130_fd_sc_hd.tlef] [file join $kit lef sky130_fd_sc_hd_merged.lef]]
  set platform(site) [required PIN_ACCESS_SITE]
  set platform(tracks) [file join $kit make_tracks.tcl]
  set platform(fastroute) [file join $kit fastroute.tcl]
}

# one row, N for R0 and MY, FS for MX and R180
set row_orientations {R0 R0 MY R0 MX MX R180 MX}
set row_orientation ""
foreach {name orientation} $members {
  if {![dict exists $row_orientations $orientation]} {
    fail "orientation $orientation of $name is not one of R0 MX MY R180"
  }
  if {$row_orientation eq ""} {
    set row_orientation [dict get $row_orientations $orientation]
  } elseif {[dict get $row_orientations $orientation] ne $row_orientation} {
    fail "$name cannot be $orientation in a $row_orientation row"
  }
}

set_thread_count 1

# design
foreach lef [concat $platform(lefs) [optional PIN_ACCESS_LIBRARY] [list $cell_lef]] {
  read_lef $lef
}
read_verilog $netlist
link_design pin_access_top
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

set site NULL
foreach lib [[ord::get_db] getLibs] {
  if {[set found [$lib findSite $platform(site)]] ne "NULL"} {
    set site $found
  }
}
if {$site eq "NULL"} {
  fail "no LEF defines the site $platform(site)"
}
set site_width [expr {[$site getWidth] / double($dbu)}]
set height [expr {[$site getHeight] / double($dbu)}]

# floorplan
set row_width 0.0
foreach {name orientation} $members {
  if {[set inst [$block findInst $name]] eq "NULL"} {
    fail "$name is in the row and not in the netlist"
  }
  set row_width [expr {$row_width + [[$inst getMaster] getWidth] / double($dbu)}]
}
set margin_x [expr {6 * $site_width}]
set margin_y $height
set core [list $margin_x $margin_y [expr {$margin_x + $row_width}] [expr {$margin_y + $height}]]
set die [list 0 0 [expr {2 * $margin_x + $row_width}] [expr {2 * $margin_y + $height}]]
initialize_floorplan -die_area $die -core_area $core -site $platform(site)
source $platform(tracks)

# initialize_floorplan starts with an N row, so a one-row core for FS cells gets its row again
if {$row_orientation eq "MX"} {
  set row [lindex [$block getRows] 0]
  set box [$row getBBox]
  set sites [$row getSiteCount]
  odb::dbRow_destroy $row
  odb::dbRow_create $block ROW_0 $site [$box xMin] [$box yMin] MX HORIZONTAL $sites [$site getWidth]
}

# abutted and fixed (FIRM is DEF FIXED in odb)
set x $margin_x
foreach {name orientation} $members {
  set inst [$block findInst $name]
  place_inst -name $name -location [list $x $margin_y] -orientation $orientation -status FIRM
  set box [$inst getBBox]
  puts [format "placed %s %s %s at %.3f %.3f %.3f %.3f" $name [[$inst getMaster] getName] \
    [$inst getOrient] [expr {[$box xMin] / double($dbu)}] [expr {[$box yMin] / double($dbu)}] \
    [expr {[$box xMax] / double($dbu)}] [expr {[$box yMax] / double($dbu)}]]
  set x [expr {$x + [[$inst getMaster] getWidth] / double($dbu)}]
}

# Top ports are placed before pin access, because it crashes (signal 11) on unplaced ones, and
# after the cells, so that each port lands near its pin.
place_pins -hor_layers met3 -ver_layers met2

if {$iterations eq ""} {
  set_routing_layers -signal met1-met5
  pin_access
} else {
  # routing, with pin access inside the detailed router
  set ::env(MIN_ROUTING_LAYER) met1
  set ::env(MIN_CLK_ROUTING_LAYER) met3
  set ::env(MAX_ROUTING_LAYER) met5
  source $platform(fastroute)
  global_route
  detailed_route -output_drc drc.rpt -droute_end_iter $iterations -or_seed 1 -verbose 1

  # the block flow's own trace of opens
  source [file join $here .. blocks flow opens.tcl]
  set opens [open_nets]
  puts "routed violations [detailed_route_num_drvs]"
  puts "routed complete [design_is_routed -verbose]"
  puts "routed opens [llength $opens] [join $opens]"
}
