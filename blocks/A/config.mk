# every template A cell between kit cells, on the kit's own platform
BLOCK_A_TOP := block_a
BLOCK_A_TEMPLATE := templates/a.toml
BLOCK_A_PLATFORM := sky130hd
BLOCK_A_CELLS = $(CELLS_A_NAMES)
BLOCK_A_VIEWS = $(CELLS_A_NAMES)
BLOCK_A_LEFT := sky130_fd_sc_hd__inv_1
BLOCK_A_RIGHT := sky130_fd_sc_hd__buf_1
