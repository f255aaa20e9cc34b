set kit [file join [required FLOW_HOME] platforms sky130hd]

# site, tap and fills from the template table
source [required TEMPLATE_SETTINGS]

# the kit's platform as it is
set platform(lefs) [list [file join $kit lef sky130_fd_sc_hd.tlef] [file join $kit lef sky130_fd_sc_hd_merged.lef]]
set platform(site) $template(site)
set platform(tracks) [file join $kit make_tracks.tcl]
set ::env(TAP_CELL_NAME) $template(tap)
set platform(tapcell) [file join $kit tapcell.tcl]
set platform(pdn) [file join $kit pdn.tcl]
set platform(fills) $template(fills)
set platform(fastroute) [file join $kit fastroute.tcl]

# The kit's tapcell.tcl states its own distance, and the block generator leaves room for taps at
# the table's, so the two are held equal here.
set channel [open $platform(tapcell)]
set found [regexp -- {-distance\s+([0-9.]+)} [read $channel] -> distance]
close $channel
if {!$found} {
  fail "$platform(tapcell) states no tap distance"
}
if {$distance != $template(tap_distance)} {
  fail "$platform(tapcell) places taps every $distance um, and the template table every $template(tap_distance) um"
}
