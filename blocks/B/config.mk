# every template B row cell, on the project's own platform
BLOCK_B_TOP := block_b
BLOCK_B_TEMPLATE := templates/b.toml
BLOCK_B_PLATFORM := georelax_b
BLOCK_B_CELLS = $(CELLS_B_NAMES)

# the B library lists its tap and fills, so its names are every cell the block needs
BLOCK_B_VIEWS = $(sort $(CELLS_B_NAMES))

# the site comes with the library and must be read before the cells
BLOCK_B_SITE_LEF = $(BUILD)/lef/georelax_b_site.lef

# each cell sits between two one-site fills, which abut every B cell
BLOCK_B_LEFT := georelax_b__fill_1
BLOCK_B_RIGHT := georelax_b__fill_1
