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

set out [required BLOCK_DIR]
set top [required TOP]
source [required PLATFORM_CONFIG]
foreach key {lefs site tracks tapcell pdn fills fastroute} {
  if {![info exists platform($key)]} {
    fail "[required PLATFORM_CONFIG] does not set platform($key)"
  }
}

# design
foreach lef [concat $platform(lefs) [required CELL_LEFS]] {
  read_lef $lef
}
read_verilog [file join $out $top.v]
link_design $top
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

# site size from the LEF
set site_master NULL
foreach lib [[ord::get_db] getLibs] {
  if {[set found [$lib findSite $platform(site)]] ne "NULL"} {
    set site_master $found
  }
}
if {$site_master eq "NULL"} {
  fail "no LEF defines the site $platform(site)"
}
set site_width [expr {double([$site_master getWidth]) / $dbu}]
set row_height [expr {double([$site_master getHeight]) / $dbu}]

# core size from the placement list
set channel [open [file join $out placement.txt]]
set placement [split [string trim [read $channel]] "\n"]
close $channel
if {![regexp {^core (\d+) (\d+)$} [lindex $placement 0] -> sites rows]} {
  fail "placement.txt does not start with a core line"
}
set margin_x [expr {6 * $site_width}]
set margin_y $row_height
set core_x [expr {$sites * $site_width}]
set core_y [expr {$rows * $row_height}]
initialize_floorplan -site $platform(site) \
  -die_area [list 0 0 [expr {$core_x + 2 * $margin_x}] [expr {$core_y + 2 * $margin_y}]] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_x}] [expr {$margin_y + $core_y}]]
source $platform(tracks)

source [file join [file dirname [info script]] switched.tcl]

# taps with the platform's settings
proc insert_taps {} {
  if {$::switched ne ""} {
    switched_taps
  } else {
    source $::platform(tapcell)
  }
}

proc tap_count {} {
  set count 0
  foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getType] eq "CORE_WELLTAP"} {
      incr count
    }
  }
  return $count
}

# cell area over core area, without and with the taps
proc report_utilisation {} {
  set block [ord::get_db_block]
  set core [$block getCoreArea]
  set total [expr {double([$core dx]) * [$core dy]}]
  set cells 0.0
  set taps 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set area [expr {double([$master getWidth]) * [$master getHeight]}]
    switch [$master getType] {
      CORE_WELLTAP { set taps [expr {$taps + $area}] }
      CORE_SPACER {}
      default { set cells [expr {$cells + $area}] }
    }
  }
  puts [format "utilisation: %.1f%% of the core in cells, %.1f%% with taps" \
    [expr {100 * $cells / $total}] [expr {100 * ($cells + $taps) / $total}]]
}
