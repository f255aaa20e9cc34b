set kit [file join [required FLOW_HOME] platforms sky130hd]
set own [file dirname [file normalize [info script]]]

# site, tap, fills and rail width from the template table
source [required TEMPLATE_SETTINGS]

# The kit's technology LEF is read as it is, for its layers, vias and rules. The georelax_b site
# (0.46 by 4.08 um) comes with the cell LEFs in georelax_b_site.lef, which must be read first.
set platform(lefs) [list [file join $kit lef sky130_fd_sc_hd.tlef]]
set platform(site) $template(site)

# the kit's tracks, because a 4.08 um row is 12 met1 pitches and the cells' pads sit on them
set platform(tracks) [file join $kit make_tracks.tcl]

# own tap and grid scripts, because the tap cell and the rail width differ from the kit's
set ::env(TAP_CELL_NAME) $template(tap)
set ::env(TAP_DISTANCE) $template(tap_distance)
set ::env(RAIL_WIDTH) $template(rail_width)
set platform(tapcell) [file join $own tapcell.tcl]
set platform(pdn) [file join $own pdn.tcl]

set platform(fills) $template(fills)

# the kit's layer adjustment and routing layers, for the same technology LEF
set platform(fastroute) [file join $kit fastroute.tcl]
