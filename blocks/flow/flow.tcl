set here [file dirname [file normalize [info script]]]
source [file join $here floorplan.tcl]
source [file join $here opens.tcl]
set_thread_count [required THREADS]

source [file join $here straps.tcl]

# Taps go in before anything is fixed, because tapcell leaves out a tap that would overlap a fixed
# instance. The count is held against a core with nothing placed.
insert_taps
set taps [tap_count]
set reference_log [file join $out taps_reference.log]
if {[catch {exec openroad -no_init -exit [file join $here taps.tcl] > $reference_log 2>@1} message]} {
  fail "the reference tap run failed ($message), see $reference_log"
}
set channel [open $reference_log]
set found [regexp -line {^TAPS (\d+)$} [read $channel] -> reference]
close $channel
if {!$found} {
  fail "no tap count in $reference_log"
}
puts "taps: $taps placed, $reference in the reference core"
if {$taps < $reference} {
  fail "$taps taps placed, fewer than the $reference that tapcell gives the same core"
}

proc occupied {row} {
  set box [$row getBBox]
  set spans {}
  foreach inst [[ord::get_db_block] getInsts] {
    if {![$inst isPlaced]} {
      continue
    }
    set other [$inst getBBox]
    if {[$other yMin] < [$box yMax] && [$other yMax] > [$box yMin]} {
      lappend spans [list [$other xMin] [$other xMax]]
    }
  }
  return [lsort -integer -index 0 $spans]
}

# x of the free gap in a row nearest to x, or nothing
proc nearest_gap {box spans x width} {
  set best ""
  set left [$box xMin]
  foreach span [concat $spans [list [list [$box xMax] [$box xMax]]]] {
    set right [lindex $span 0]
    if {$right - $left >= $width} {
      set candidate [expr {min(max($x, $left), $right - $width)}]
      if {$best eq "" || abs($candidate - $x) < abs($best - $x)} {
        set best $candidate
      }
    }
    set left [expr {max($left, [lindex $span 1])}]
  }
  return $best
}

# row and instance of one placement entry
proc member {rows index name orientation} {
  set row [lindex $rows $index]
  if {$row eq ""} {
    fail "the placement list puts $name in row $index of [llength $rows]"
  }
  set inst [[ord::get_db_block] findInst $name]
  if {$inst eq "NULL"} {
    fail "$name is in the placement list and not in the netlist"
  }
  set allowed [expr {[$row getOrient] eq "R0" ? {R0 MY} : {MX R180}}]
  if {$orientation ni $allowed} {
    fail "$name cannot be $orientation in a [$row getOrient] row"
  }
  return [list $row $inst]
}

set rows [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]
set site_dbu [expr {round($site_width * $dbu)}]
set groups {}
set columns {}
set density 0.6
foreach line [lrange $placement 1 end] {
  if {[regexp {^group (\d+) (\d+) (.+)$} $line -> index start members]} {
    lappend groups [list $index $start $members]
  } elseif {[regexp {^density (0\.\d+)$} $line -> density]} {
    continue
  } elseif {[regexp {^column (.+)$} $line -> members]} {
    lappend columns $members
  } elseif {![regexp {^switched } $line]} {
    fail "cannot read placement line: $line"
  }
}

# strap columns
# The columns share the widest space between two tap columns and are placed after the taps for
# the reason above. Every instance of a column has the same x, so its straps line up row to row.
# Taps of two widths may start at one x, so each column keeps the wider.
set tap_spans [dict create]
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] eq "CORE_WELLTAP"} {
    set box [$inst getBBox]
    dict set tap_spans [$box xMin] [expr {max([$box xMax], [dict exists $tap_spans [$box xMin]] ? [dict get $tap_spans [$box xMin]] : 0)}]
  }
}
set tap_columns [lsort -integer -index 0 [lmap {left right} $tap_spans {list $left $right}]]
set window {}
for {set index 1} {$index < [llength $tap_columns]} {incr index} {
  set left [lindex $tap_columns $index-1 1]
  set right [lindex $tap_columns $index 0]
  if {$window eq "" || $right - $left > [lindex $window 1] - [lindex $window 0]} {
    set window [list $left $right]
  }
}
if {[llength $columns] > 0 && $window eq ""} {
  fail "the core has fewer than two tap columns, and the strap columns go between them"
}
set strap_columns {}
set origin [[[lindex $rows 0] getBBox] xMin]
foreach members $columns {
  lassign $window left right
  set centre [expr {$left + ([llength $strap_columns] + 1) * ($right - $left) / ([llength $columns] + 1)}]
  set insts {}
  foreach member $members {
    lassign [split $member :] index name orientation
    lassign [member $rows $index $name $orientation] row inst
    set width [[$inst getMaster] getWidth]
    set x [expr {$origin + round(double($centre - $width / 2 - $origin) / $site_dbu) * $site_dbu}]
    if {$x < $left || $x + $width > $right} {
      fail "$name does not fit between the tap columns at [expr {double($left) / $dbu}] and [expr {double($right) / $dbu}] um"
    }
    foreach span [occupied $row] {
      lassign $span low high
      if {$x < $high && $x + $width > $low} {
        fail "the column of $name at [expr {double($x) / $dbu}] um overlaps another instance in row $index"
      }
    }
    place_inst -name $name -location [list [expr {double($x) / $dbu}] [expr {double([[$row getBBox] yMin]) / $dbu}]] \
      -orientation $orientation -status FIRM
    lappend insts $inst
  }
  lappend strap_columns [list [check_column $insts] $insts]
}

# cells under test and their neighbours
# A group that would overlap a tap, a column or an earlier group moves right to the next free
# site, or left to the nearest gap that holds it when the row has no room on the right.
foreach group $groups {
  lassign $group index start members
  set width 0
  foreach member $members {
    lassign [split $member :] name orientation
    lassign [member $rows $index $name $orientation] row inst
    incr width [[$inst getMaster] getWidth]
  }
  set box [$row getBBox]
  set x [expr {[$box xMin] + $start * $site_dbu}]
  set spans [occupied $row]
  foreach span $spans {
    lassign $span left right
    if {$x < $right && $x + $width > $left} {
      set x $right
    }
  }
  if {$x + $width > [$box xMax]} {
    set x [nearest_gap $box $spans [expr {[$box xMin] + $start * $site_dbu}] $width]
  }
  if {$x eq ""} {
    fail "no room in row $index for [join $members]"
  }
  foreach member $members {
    lassign [split $member :] name orientation
    set inst [$block findInst $name]
    place_inst -name $name -location [list [expr {double($x) / $dbu}] [expr {double([$box yMin]) / $dbu}]] \
      -orientation $orientation -status FIRM
    incr x [[$inst getMaster] getWidth]
  }
}

place_pins -hor_layers met3 -ver_layers met2

# the rest
# A blockage keeps global and detailed placement out of the switched region, whose rows hold the
# region's own strap cells alone. It goes again before the fills close the region's gaps.
set loose [llength [lsearch -all -not [lmap inst [$block getInsts] {$inst isPlaced}] 1]]
set region_blockage ""
if {$switched ne "" && $loose > 0} {
  set boxes [lmap row [switched_rows 1] {$row getBBox}]
  set region_blockage [odb::dbBlockage_create $block \
    [tcl::mathfunc::min {*}[lmap box $boxes {$box xMin}]] [tcl::mathfunc::min {*}[lmap box $boxes {$box yMin}]] \
    [tcl::mathfunc::max {*}[lmap box $boxes {$box xMax}]] [tcl::mathfunc::max {*}[lmap box $boxes {$box yMax}]]]
}
if {$loose > 0} {
  global_placement -density $density
}
# Fill neighbours (block B) are SPACER cells, for which detailed placement warns DPL-0037. They
# are FIRM and it does not move them.
detailed_placement
if {$region_blockage ne ""} {
  odb::dbBlockage_destroy $region_blockage
}
check_placement -verbose
report_utilisation

# power grid
# The kit platform's grid names its supplies VDD and VSS, and the cells use VPWR and VGND, so the
# nets are renamed as the file is read.
set channel [open $platform(pdn)]
set grid [string map [list "{VDD}" "{VPWR}" "{VSS}" "{VGND}"] [read $channel]]
close $channel
strap_connections $strap_columns
uplevel #0 $grid
pdngen
foreach column $strap_columns {
  strap_grid {*}$column
}
if {$switched ne ""} {
  switched_wells
  switched_grid $strap_columns
}

# fill
filler_placement $platform(fills)
check_placement -verbose

# Sleep cells are dont_touch from here on, because the mapping view states them as plain gates
# and a resizer would take the keeper or a kit gate for an equivalent. It is set after the grid,
# because global connections skip a dont_touch instance and would leave its supplies open.
set untouched 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master findMTerm SLP] ne "NULL" && [$master findMTerm SLPB] ne "NULL"} {
    $inst setDoNotTouch 1
    incr untouched
  }
}
puts "dont_touch: $untouched sleep instances"

# routing
set ::env(MIN_ROUTING_LAYER) met1
set ::env(MIN_CLK_ROUTING_LAYER) met3
set ::env(MAX_ROUTING_LAYER) met5
source $platform(fastroute)
global_route -congestion_report_file [file join $out congestion.rpt] -verbose
detailed_route -output_drc [file join $out 5_route_drc.rpt] -or_seed 1 -verbose 1
write_db [file join $out 5_route.odb]

# checks
set violations [detailed_route_num_drvs]
puts "router DRC violations: $violations"
if {$violations > 0} {
  fail "the router left $violations DRC violations, see [file join $out 5_route_drc.rpt]"
}
if {![design_is_routed -verbose]} {
  fail "the router left unrouted nets"
}
set opens [open_nets]
if {[llength $opens] > 0} {
  fail "[llength $opens] nets are open: [join $opens]"
}
set supplies {VPWR VGND}
foreach column $strap_columns {
  lappend supplies [check_strap_net {*}$column]
}
if {$switched ne ""} {
  lappend supplies [check_switched_net]
}
foreach net [lsort -unique $supplies] {
  check_power_grid -net $net
}

write_db [file join $out 6_final.odb]
write_def [file join $out 6_final.def]
