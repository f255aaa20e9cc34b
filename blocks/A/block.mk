# included from the top Makefile, which gives CELLS_A_NAMES and PYTHON
BUILD ?= build
BLOCK_A := $(BUILD)/block/A
BLOCK_A_PLATFORM = $(FLOW_HOME)/platforms/sky130hd
BLOCK_A_LEFS := $(foreach name,$(CELLS_A_NAMES),$(BUILD)/lef/$(name).lef)
BLOCK_A_GDS := $(foreach name,$(CELLS_A_NAMES),$(BUILD)/gds/$(name).gds)
BLOCK_A_SCRIPTS := $(wildcard blocks/A/*.tcl)

.PHONY: block-a block-a-picture

block-a: $(BLOCK_A)/6_final.gds

# the cell views come from the library build
$(BLOCK_A_LEFS) $(BLOCK_A_GDS): $(BUILD)/a.stamp ;

$(BLOCK_A)/block_a.v: blocks/A/generate.py $(BLOCK_A_LEFS)
	@test -n "$(FLOW_HOME)" || { echo "block A: FLOW_HOME is not set"; exit 1; }
	@test -n "$(CELLS_A_NAMES)" || { echo "block A: CELLS_A_NAMES is empty"; exit 1; }
	$(PYTHON) blocks/A/generate.py --lef $(BLOCK_A_PLATFORM)/lef/sky130_fd_sc_hd.tlef \
	  $(BLOCK_A_PLATFORM)/lef/sky130_fd_sc_hd_merged.lef $(BLOCK_A_LEFS) --site unithd \
	  --left sky130_fd_sc_hd__inv_1 --right sky130_fd_sc_hd__buf_1 --tap sky130_fd_sc_hd__tapvpwrvgnd_1 \
	  --prefix georelax_a__ --module block_a --out $(BLOCK_A) $(CELLS_A_NAMES)

# 6_final.odb is written with the DEF, and only when routing is clean
$(BLOCK_A)/6_final.def: $(BLOCK_A)/block_a.v $(BLOCK_A_SCRIPTS)
	rm -f $(BLOCK_A)/6_final.def $(BLOCK_A)/6_final.odb
	BLOCK_DIR=$(BLOCK_A) TOP=block_a PLATFORM_CONFIG=blocks/A/sky130hd.tcl \
	  CELL_LEFS="$(BLOCK_A_LEFS)" THREADS=$$(nproc) \
	  openroad -no_init -exit blocks/A/flow.tcl > $(BLOCK_A)/flow.log 2>&1 \
	  || { tail -n 20 $(BLOCK_A)/flow.log; echo "block A: flow failed, see $(BLOCK_A)/flow.log"; exit 1; }

$(BLOCK_A)/klayout.lyt: $(BLOCK_A_LEFS)
	mkdir -p $(BLOCK_A)
	$(PYTHON) $(FLOW_HOME)/util/generate_klayout_tech.py --template $(BLOCK_A_PLATFORM)/sky130hd.lyt \
	  --output $@ --reference-dir $(BLOCK_A) \
	  --lef-files $(BLOCK_A_PLATFORM)/lef/sky130_fd_sc_hd.tlef $(BLOCK_A_PLATFORM)/lef/sky130_fd_sc_hd_merged.lef $(BLOCK_A_LEFS)

# the DEF of a block folder merged with the cells' GDS: $(call merge_gds,FOLDER,DESIGN,GDS FILES)
define merge_gds
	rm -f $@
	klayout -zz -rd design_name=$(2) -rd in_def=$(1)/6_final.def -rd in_files="$(3)" \
	  -rd seal_file= -rd layer_map= -rd tech_file=$(1)/klayout.lyt -rd out_file=$@ \
	  -r $(FLOW_HOME)/util/def2stream.py > $(1)/merge.log 2>&1 \
	  || { cat $(1)/merge.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "$(2): no GDS written, see $(1)/merge.log"; exit 1; }
endef

$(BLOCK_A)/6_final.gds: $(BLOCK_A)/6_final.def $(BLOCK_A)/klayout.lyt $(BLOCK_A_GDS)
	$(call merge_gds,$(BLOCK_A),block_a,$(BLOCK_A_PLATFORM)/gds/sky130_fd_sc_hd.gds $(BLOCK_A_GDS))

# doc/block_a.png is committed, so it is drawn on request and not by block-a
block-a-picture: $(BLOCK_A)/6_final.gds
	klayout -zz -rd gds=$< -rd lyp=$(BLOCK_A_PLATFORM)/sky130hd.lyp -rd png=doc/block_a.png -r blocks/A/picture.py
