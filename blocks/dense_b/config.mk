# a 16-bit adder and comparator on the template B logic cells, placed densely on the project's
# own platform
BLOCK_dense_b_TOP := dense_b
BLOCK_dense_b_TEMPLATE := templates/b.toml
BLOCK_dense_b_PLATFORM := georelax_b
BLOCK_dense_b_RTL := blocks/dense_b/dense_b.v
BLOCK_dense_b_MAP := blocks/dense_b/map.v

# the comparator's NAND2s are sleepy keepers, so every B logic cell is placed
BLOCK_dense_b_MODULE_MAPS := dense_b_compare:blocks/dense_b/keeper_map.v

# every constant from the tie cell, and a switched region for the always-on buffers
BLOCK_dense_b_TIE := georelax_b__tie_1 HI LO
BLOCK_dense_b_SWITCHED := georelax_b__tapkapwr_1

BLOCK_dense_b_UTILISATION := 0.65
BLOCK_dense_b_DENSITY := 0.80
BLOCK_dense_b_VIEWS = $(sort $(CELLS_B_NAMES))
BLOCK_dense_b_SITE_LEF = $(BUILD)/lef/georelax_b_site.lef
