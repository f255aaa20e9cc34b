# RTL of a synthesized block onto a template's gates. A block either maps Yosys's NAND, NOR and NOT
# through techmap files (MAP, MODULE_MAPS), or maps named modules with ABC onto a Liberty view
# (LIBERTY_MAPS) and the rest onto an always-on library (LIBERTY)
proc setting {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "\[ERROR SYNTH\] $name is not set"
    exit 1
  }
  return $::env($name)
}

proc optional {name} {
  if {[info exists ::env($name)]} {
    return $::env($name)
  }
  return ""
}

set top [setting TOP]
set out [setting MAPPED]
set library [optional LIBERTY]
set liberty_maps [optional LIBERTY_MAPS]

# cell models as black boxes, so that every instance is checked against its ports
foreach model [setting CELL_MODELS] {
  yosys read_verilog -lib $model
}
if {$library ne ""} {
  yosys read_liberty -lib $library
}
foreach file [setting RTL] {
  yosys read_verilog $file
}
yosys hierarchy -check -top $top
yosys synth -top $top -noabc

# sleep-domain modules onto a Liberty view of their own
# A module name stands for every derived module too, because a module with parameters is
# renamed by hierarchy. ABC's default mapper &nf aborts on a library without a buffer, and the
# only buffer of a mapping view (the always-on buffer) is dont_use, so the script ends in the
# genlib mapper instead.
set domain_script "+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;&get,-n;&dch,-f;&put;map,-a;topo"
foreach entry $liberty_maps {
  lassign [split $entry :] module view
  set modules [list $module "\$paramod\\$module\\*"]
  yosys abc -script $domain_script -liberty $view {*}$modules
  yosys opt_clean
  yosys select -assert-none {*}[lmap name $modules {string cat $name "/t:\$*"}]
}

if {$library ne ""} {
  yosys dfflibmap -liberty $library
  yosys abc -liberty $library
  yosys opt_clean
} else {
  yosys abc -g cmos2
  yosys opt_clean
}

# maps of single modules go first, and the block's map takes the rest
foreach entry [optional MODULE_MAPS] {
  lassign [split $entry :] module map
  yosys techmap -map $map $module
}
if {[optional MAP] ne ""} {
  yosys techmap -map [optional MAP]
}
yosys flatten
yosys opt_clean -purge

# every constant comes from a tie cell of its own, so that no input is joined straight to a rail
if {[optional TIE] ne ""} {
  lassign $::env(TIE) tie high low
  yosys hilomap -hicell $tie $high -locell $tie $low
}
yosys rename -enumerate -pattern gate_% t:*
yosys hierarchy -check -top $top

# every cell left must be a library cell
yosys select -assert-none {t:$*}
yosys tee -o [file join [file dirname $out] synth_stat.txt] stat
yosys write_verilog -noattr -noexpr -nohex -nodec $out
