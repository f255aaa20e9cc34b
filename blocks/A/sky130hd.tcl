set kit [file join [required FLOW_HOME] platforms sky130hd]

# block A takes the kit's platform as it is
set platform(lefs) [list [file join $kit lef sky130_fd_sc_hd.tlef] [file join $kit lef sky130_fd_sc_hd_merged.lef]]
set platform(site) unithd
set platform(tracks) [file join $kit make_tracks.tcl]
set ::env(TAP_CELL_NAME) sky130_fd_sc_hd__tapvpwrvgnd_1
set platform(tapcell) [file join $kit tapcell.tcl]
set platform(pdn) [file join $kit pdn.tcl]
set platform(fills) sky130_fd_sc_hd__fill_*
set platform(fastroute) [file join $kit fastroute.tcl]
