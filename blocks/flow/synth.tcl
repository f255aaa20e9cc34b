# RTL of a synthesized block onto a template's gates: Yosys's NAND, NOR and NOT, each replaced by
# a cell of the library through a techmap file
proc setting {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "\[ERROR SYNTH\] $name is not set"
    exit 1
  }
  return $::env($name)
}

set top [setting TOP]
set out [setting MAPPED]

# cell models as black boxes, so that every instance is checked against its ports
foreach model [setting CELL_MODELS] {
  yosys read_verilog -lib $model
}
foreach file [setting RTL] {
  yosys read_verilog $file
}
yosys hierarchy -check -top $top

yosys synth -top $top -noabc
yosys abc -g cmos2
yosys opt_clean

# maps of single modules go first, and the block's map takes the rest
if {[info exists ::env(MODULE_MAPS)]} {
  foreach entry $::env(MODULE_MAPS) {
    lassign [split $entry :] module map
    yosys techmap -map $map $module
  }
}
yosys techmap -map [setting MAP]
yosys flatten
yosys opt_clean -purge

# every constant comes from a tie cell of its own, so that no input is joined straight to a rail
if {[info exists ::env(TIE)] && $::env(TIE) ne ""} {
  lassign $::env(TIE) tie high low
  yosys hilomap -hicell $tie $high -locell $tie $low
}
yosys rename -enumerate -pattern gate_% t:*
yosys hierarchy -check -top $top

# every cell left must be a library cell
yosys select -assert-none {t:$*}
yosys tee -o [file join [file dirname $out] synth_stat.txt] stat
yosys write_verilog -noattr -noexpr -nohex -nodec $out
