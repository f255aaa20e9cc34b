# parasitics of the routed block for timing, and its netlist as routed
proc required {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "\[ERROR PARASITICS\] $name is not set"
    exit 1
  }
  return $::env($name)
}

set out [required BLOCK_DIR]
read_db [file join $out 6_final.odb]
define_process_corner -ext_model_index 0 typical
extract_parasitics -ext_model_file [required RCX_RULES]
write_spef [file join $out 6_final.spef]
write_verilog [file join $out 6_final.v]
