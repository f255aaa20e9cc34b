# included from the top Makefile, which gives CELLS_B_NAMES and PYTHON
BUILD ?= build
BLOCK_B := $(BUILD)/block/B
BLOCK_B_PLATFORM := platforms/georelax_b
BLOCK_B_KIT = $(FLOW_HOME)/platforms/sky130hd
BLOCK_B_TAP := georelax_b__tap_1
# B has no inverter or buffer yet, so each cell sits between two one-site fills
BLOCK_B_NEIGHBOUR := georelax_b__fill_1
# the B library lists its tap and fills, so its names are every cell the block needs
BLOCK_B_NAMES := $(sort $(CELLS_B_NAMES))
BLOCK_B_LEFS := $(BUILD)/lef/georelax_b_site.lef $(foreach name,$(BLOCK_B_NAMES),$(BUILD)/lef/$(name).lef)
BLOCK_B_GDS := $(foreach name,$(BLOCK_B_NAMES),$(BUILD)/gds/$(name).gds)
BLOCK_B_SCRIPTS := $(wildcard blocks/A/*.tcl) $(wildcard $(BLOCK_B_PLATFORM)/*.tcl)

.PHONY: block-b block-b-picture

block-b: $(BLOCK_B)/6_final.gds

# the cell views come from the library build
$(BLOCK_B_LEFS) $(BLOCK_B_GDS): $(BUILD)/b.stamp ;

$(BLOCK_B)/block_b.v: blocks/A/generate.py $(BLOCK_B_LEFS)
	@test -n "$(FLOW_HOME)" || { echo "block B: FLOW_HOME is not set"; exit 1; }
	@test -n "$(CELLS_B_NAMES)" || { echo "block B: CELLS_B_NAMES is empty"; exit 1; }
	$(PYTHON) blocks/A/generate.py --lef $(BLOCK_B_LEFS) --site georelax_b \
	  --left $(BLOCK_B_NEIGHBOUR) --right $(BLOCK_B_NEIGHBOUR) --tap $(BLOCK_B_TAP) \
	  --prefix georelax_b__ --module block_b --out $(BLOCK_B) $(CELLS_B_NAMES)

# 6_final.odb is written with the DEF, and only when routing is clean
$(BLOCK_B)/6_final.def: $(BLOCK_B)/block_b.v $(BLOCK_B_SCRIPTS)
	rm -f $(BLOCK_B)/6_final.def $(BLOCK_B)/6_final.odb
	BLOCK_DIR=$(BLOCK_B) TOP=block_b PLATFORM_CONFIG=$(BLOCK_B_PLATFORM)/config.tcl \
	  CELL_LEFS="$(BLOCK_B_LEFS)" THREADS=$$(nproc) \
	  openroad -no_init -exit blocks/A/flow.tcl > $(BLOCK_B)/flow.log 2>&1 \
	  || { tail -n 20 $(BLOCK_B)/flow.log; echo "block B: flow failed, see $(BLOCK_B)/flow.log"; exit 1; }

# B is drawn on the kit's layers, so KLayout takes the kit's layer table and technology LEF
$(BLOCK_B)/klayout.lyt: $(BLOCK_B_LEFS)
	mkdir -p $(BLOCK_B)
	$(PYTHON) $(FLOW_HOME)/util/generate_klayout_tech.py --template $(BLOCK_B_KIT)/sky130hd.lyt \
	  --output $@ --reference-dir $(BLOCK_B) \
	  --lef-files $(BLOCK_B_KIT)/lef/sky130_fd_sc_hd.tlef $(BLOCK_B_LEFS)

# no kit cell is placed, so only the B cells are merged
$(BLOCK_B)/6_final.gds: $(BLOCK_B)/6_final.def $(BLOCK_B)/klayout.lyt $(BLOCK_B_GDS)
	$(call merge_gds,$(BLOCK_B),block_b,$(BLOCK_B_GDS))

# doc/block_b.png is committed, so it is drawn on request and not by block-b
block-b-picture: $(BLOCK_B)/6_final.gds
	klayout -zz -rd gds=$< -rd lyp=$(BLOCK_B_KIT)/sky130hd.lyp -rd png=doc/block_b.png -r blocks/A/picture.py
