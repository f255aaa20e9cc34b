# B is drawn on the kit's layers, so KLayout takes the kit's layer tables and technology LEF. No
# kit cell is placed, so no kit GDS is merged.
georelax_b_KIT = $(FLOW_HOME)/platforms/sky130hd
georelax_b_LEFS = $(georelax_b_KIT)/lef/sky130_fd_sc_hd.tlef
georelax_b_GDS =
georelax_b_LAYERS = $(georelax_b_KIT)/sky130hd.lyt
georelax_b_COLOURS = $(georelax_b_KIT)/sky130hd.lyp
