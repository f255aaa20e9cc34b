# active-mode timing of a routed block with OpenSTA, one corner per Liberty set
proc required {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "\[ERROR TIMING\] $name is not set"
    exit 1
  }
  return $::env($name)
}

proc fail {message} {
  puts "\[ERROR TIMING\] $message"
  exit 1
}

set out [required BLOCK_DIR]
set top [required TOP]
set corners [required CORNERS]
set period [required PERIOD]

# The georelax view is read first in each corner, because OpenSTA takes a port's slew in the
# thresholds of the first library it reads (40 and 60% here).
define_corners {*}$corners
foreach corner $corners {
  foreach library [required LIBERTY_$corner] {
    read_liberty -corner $corner $library
  }
}
read_verilog [file join $out 6_final.v]
link_design $top
read_spef [file join $out 6_final.spef]

# active mode, isolation off
foreach {port level} [required CASE] {
  set_case_analysis $level [get_ports $port]
}

create_clock -name clock -period $period [get_ports [required CLOCK]]
set_propagated_clock [all_clocks]
set held [concat [required CLOCK] [dict keys [required CASE]]]
set data_inputs {}
foreach port [all_inputs] {
  if {[get_full_name $port] ni $held} {
    lappend data_inputs $port
  }
}
set_input_delay 0 -clock clock $data_inputs
set_output_delay 0 -clock clock [all_outputs]
set_input_transition [required INPUT_SLEW] [all_inputs]
set_load [required OUTPUT_LOAD] [all_outputs]

# every net extracted and every endpoint constrained
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
if {![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated]
    || ![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial]} {
  fail "cannot read the parasitic annotation report"
}
if {$unannotated + $partial > 0} {
  fail "$unannotated drivers have no parasitics and $partial have part of them"
}
sta::redirect_string_begin
check_setup -verbose
set setup [string trim [sta::redirect_string_end]]
if {$setup ne ""} {
  fail "check_setup: $setup"
}

# worst paths
set failed 0
foreach corner $corners {
  report_checks -path_delay max -corner $corner -fields {slew cap input_pins} -digits 3 \
    > [file join $out timing_$corner.rpt]
  report_checks -path_delay min -corner $corner -fields {slew cap input_pins} -digits 3 \
    >> [file join $out timing_$corner.rpt]
  foreach {kind delay} {setup max hold min} {
    set ends [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1]
    if {[llength $ends] != 1} {
      fail "no $kind path at $corner"
    }
    set path [lindex $ends 0]
    set points [get_property $path points]
    set start [get_full_name [get_property [lindex $points 0] pin]]
    set end [get_full_name [get_property [lindex $points end] pin]]
    set slack [get_property $path slack]
    puts [format "TIMING %s %s slack %.3f ns arrival %.3f ns from %s to %s" $corner $kind $slack \
      [get_property [lindex $points end] arrival] $start $end]
    if {$slack < 0} {
      set failed 1
    }
  }
}
if {$failed} {
  fail "negative slack against the period of $period ns"
}
puts TIMING_DONE
