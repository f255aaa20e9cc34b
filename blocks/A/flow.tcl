set here [file dirname [file normalize [info script]]]
source [file join $here floorplan.tcl]
source [file join $here opens.tcl]
set_thread_count [required THREADS]

# The generator ties strap pins (VIRTPWR, KAPWR) to block ports, and the router refuses a supply
# pin on a signal net. They stop the run until the grid serves them.
set straps {}
foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    if {[$iterm getNet] ne "NULL" && [[$iterm getMTerm] getSigType] in {POWER GROUND}} {
      lappend straps "[$inst getName]/[[$iterm getMTerm] getName]"
    }
  }
}
if {[llength $straps] > 0} {
  fail "the power grid does not serve the strap pins [join $straps {, }] yet"
}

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

# cells under test and their neighbours
# A group that would overlap a tap or an earlier group moves right to the next free site.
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

set rows [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]
set site_dbu [expr {round($site_width * $dbu)}]
foreach line [lrange $placement 1 end] {
  if {![regexp {^group (\d+) (\d+) (.+)$} $line -> index start members]} {
    fail "cannot read placement line: $line"
  }
  set row [lindex $rows $index]
  if {$row eq ""} {
    fail "placement line names row $index of [llength $rows]: $line"
  }
  set width 0
  foreach member $members {
    lassign [split $member :] name orientation
    set inst [$block findInst $name]
    if {$inst eq "NULL"} {
      fail "$name is in the placement list and not in the netlist"
    }
    set allowed [expr {[$row getOrient] eq "R0" ? {R0 MY} : {MX R180}}]
    if {$orientation ni $allowed} {
      fail "$name cannot be $orientation in a [$row getOrient] row"
    }
    incr width [[$inst getMaster] getWidth]
  }
  set box [$row getBBox]
  set x [expr {[$box xMin] + $start * $site_dbu}]
  foreach span [occupied $row] {
    lassign $span left right
    if {$x < $right && $x + $width > $left} {
      set x $right
    }
  }
  if {$x + $width > [$box xMax]} {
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
set loose [llength [lsearch -all -not [lmap inst [$block getInsts] {$inst isPlaced}] 1]]
if {$loose > 0} {
  global_placement -density 0.6
}
# Fill neighbours (block B) are SPACER cells, for which detailed placement warns DPL-0037. They
# are FIRM and it does not move them.
detailed_placement
check_placement -verbose

# power grid
# The kit platform's grid names its supplies VDD and VSS, and the cells use VPWR and VGND, so the
# nets are renamed as the file is read.
set channel [open $platform(pdn)]
set grid [string map [list "{VDD}" "{VPWR}" "{VSS}" "{VGND}"] [read $channel]]
close $channel
uplevel #0 $grid
pdngen

# fill
filler_placement $platform(fills)
check_placement -verbose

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
foreach net {VPWR VGND} {
  check_power_grid -net $net
}

write_db [file join $out 6_final.odb]
write_def [file join $out 6_final.def]
