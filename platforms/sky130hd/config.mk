# kit files for the block generator, KLayout and the GDS merge
sky130hd_KIT = $(FLOW_HOME)/platforms/sky130hd
sky130hd_LEFS = $(sky130hd_KIT)/lef/sky130_fd_sc_hd.tlef $(sky130hd_KIT)/lef/sky130_fd_sc_hd_merged.lef
sky130hd_GDS = $(sky130hd_KIT)/gds/sky130_fd_sc_hd.gds
sky130hd_LAYERS = $(sky130hd_KIT)/sky130hd.lyt
sky130hd_COLOURS = $(sky130hd_KIT)/sky130hd.lyp
