# included from the top Makefile, which gives CELLS_A_NAMES, CELLS_B_NAMES and PYTHON
BUILD ?= build
FLOW := blocks/flow
# scripts of placement and routing; synthesis and timing have rules of their own
FLOW_SCRIPTS := $(filter-out $(FLOW)/synth.tcl $(FLOW)/parasitics.tcl $(FLOW)/timing.tcl,$(wildcard $(FLOW)/*.tcl))
BLOCKS := A B dense_b design_a

include $(foreach block,$(BLOCKS),blocks/$(block)/config.mk)
include $(sort $(foreach block,$(BLOCKS),platforms/$(BLOCK_$(block)_PLATFORM)/config.mk))

# netlist and placement list of block $(1)
define generate_block
	@test -n "$(FLOW_HOME)" || { echo "block $(1): FLOW_HOME is not set"; exit 1; }
	@test -n "$(BLOCK_$(1)_CELLS)" || { echo "block $(1): no cells to place"; exit 1; }
	$(PYTHON) $(FLOW)/generate.py --template $(BLOCK_$(1)_TEMPLATE) \
	  --lef $($(BLOCK_$(1)_PLATFORM)_LEFS) $(BLOCK_$(1)_LEFS) \
	  --left $(BLOCK_$(1)_LEFT) --right $(BLOCK_$(1)_RIGHT) \
	  --module $(BLOCK_$(1)_TOP) --out $(BLOCK_$(1)_DIR) $(BLOCK_$(1)_CELLS)
endef

# netlist of a synthesized block $(1), with every sleep pin on a port, and its core
define synthesize_block
	mkdir -p $(BLOCK_$(1)_DIR)
	TOP=$(BLOCK_$(1)_TOP) RTL="$(BLOCK_$(1)_RTL)" MAP=$(BLOCK_$(1)_MAP) MODULE_MAPS="$(BLOCK_$(1)_MODULE_MAPS)" TIE="$(BLOCK_$(1)_TIE)" \
	  LIBERTY="$(BLOCK_$(1)_LIBERTY)" LIBERTY_MAPS="$(BLOCK_$(1)_LIBERTY_MAPS)" TMPDIR=/tmp \
	  CELL_MODELS="$(foreach name,$(BLOCK_$(1)_VIEWS),$(BUILD)/verilog/$(name).v)" \
	  MAPPED=$(BLOCK_$(1)_DIR)/mapped.v yosys -c $(FLOW)/synth.tcl > $(BLOCK_$(1)_DIR)/synth.log 2>&1 \
	  || { tail -n 20 $(BLOCK_$(1)_DIR)/synth.log; echo "block $(1): synthesis failed, see $(BLOCK_$(1)_DIR)/synth.log"; exit 1; }
	$(PYTHON) -m georelax.sleepjoin $(BLOCK_$(1)_DIR)/mapped.v --out $(BLOCK_$(1)_DIR)/$(BLOCK_$(1)_TOP).v
	$(PYTHON) $(FLOW)/core.py $(BLOCK_$(1)_DIR)/$(BLOCK_$(1)_TOP).v --template $(BLOCK_$(1)_TEMPLATE) \
	  --lef $($(BLOCK_$(1)_PLATFORM)_LEFS) $(BLOCK_$(1)_LEFS) --utilisation $(BLOCK_$(1)_UTILISATION) \
	  --density $(BLOCK_$(1)_DENSITY) $(if $(BLOCK_$(1)_SWITCHED),--switched $(BLOCK_$(1)_SWITCHED)) --out $(BLOCK_$(1)_DIR)
endef

# 6_final.odb is written with the DEF, and only when routing is clean
define route_block
	rm -f $(BLOCK_$(1)_DIR)/6_final.def $(BLOCK_$(1)_DIR)/6_final.odb
	BLOCK_DIR=$(BLOCK_$(1)_DIR) TOP=$(BLOCK_$(1)_TOP) \
	  PLATFORM_CONFIG=platforms/$(BLOCK_$(1)_PLATFORM)/config.tcl \
	  TEMPLATE_SETTINGS=$(BLOCK_$(1)_SETTINGS) CELL_LEFS="$(BLOCK_$(1)_LEFS)" THREADS=$$(nproc) \
	  openroad -no_init -exit $(FLOW)/flow.tcl > $(BLOCK_$(1)_DIR)/flow.log 2>&1 \
	  || { tail -n 20 $(BLOCK_$(1)_DIR)/flow.log; echo "block $(1): flow failed, see $(BLOCK_$(1)_DIR)/flow.log"; exit 1; }
endef

define layer_table
	mkdir -p $(BLOCK_$(1)_DIR)
	$(PYTHON) $(FLOW_HOME)/util/generate_klayout_tech.py --template $($(BLOCK_$(1)_PLATFORM)_LAYERS) \
	  --output $(BLOCK_$(1)_DIR)/klayout.lyt --reference-dir $(BLOCK_$(1)_DIR) \
	  --lef-files $($(BLOCK_$(1)_PLATFORM)_LEFS) $(BLOCK_$(1)_LEFS)
endef

# the routed DEF merged with the platform's and the cells' GDS
define merge_gds
	rm -f $(BLOCK_$(1)_DIR)/6_final.gds
	klayout -zz -rd design_name=$(BLOCK_$(1)_TOP) -rd in_def=$(BLOCK_$(1)_DIR)/6_final.def \
	  -rd in_files="$(strip $($(BLOCK_$(1)_PLATFORM)_GDS) $(BLOCK_$(1)_GDS))" \
	  -rd seal_file= -rd layer_map= -rd tech_file=$(BLOCK_$(1)_DIR)/klayout.lyt \
	  -rd out_file=$(BLOCK_$(1)_DIR)/6_final.gds -r $(FLOW_HOME)/util/def2stream.py > $(BLOCK_$(1)_DIR)/merge.log 2>&1 \
	  || { cat $(BLOCK_$(1)_DIR)/merge.log; rm -f $(BLOCK_$(1)_DIR)/6_final.gds; exit 1; }
	@test -s $(BLOCK_$(1)_DIR)/6_final.gds || { echo "block $(1): no GDS written, see $(BLOCK_$(1)_DIR)/merge.log"; exit 1; }
endef

# The pictures in doc/ are committed, so they are drawn on request and not with the block.
define picture
	klayout -zz -rd gds=$(BLOCK_$(1)_DIR)/6_final.gds -rd lyp=$($(BLOCK_$(1)_PLATFORM)_COLOURS) \
	  -rd png=doc/$(BLOCK_$(1)_TOP).png -r $(FLOW)/picture.py
endef

# sleep-domain check $(2) of block $(1) on the netlist or DEF $(3), with more options $(4)
define check_domain
	$(PYTHON) -m georelax.domaincheck $(3) --lef $($(BLOCK_$(1)_PLATFORM)_LEFS) $(BLOCK_$(1)_LEFS) \
	  $(if $(BLOCK_$(1)_ISOLATION),--isolation $(BLOCK_$(1)_ISOLATION)) $(4) > $(2).new \
	  || { cat $(2).new; echo "block $(1): the sleep-domain check failed on $(3)"; exit 1; }
	mv $(2).new $(2)
endef

# the block's testbench on its mapped netlist, in active mode
define simulate_block
	mkdir -p $(BLOCK_$(1)_DIR)/gatesim
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(BLOCK_$(1)_DIR)/gatesim/testbench.vvp $(BLOCK_$(1)_TESTBENCH) \
	  $(BLOCK_$(1)_DIR)/$(BLOCK_$(1)_TOP).v $(foreach name,$(BLOCK_$(1)_VIEWS),$(BUILD)/verilog/$(name).v) $(BLOCK_$(1)_MODELS)
	vvp -n $(BLOCK_$(1)_DIR)/gatesim/testbench.vvp > $(BLOCK_$(1)_DIR)/gatesim.log.new
	grep -q '^CHECKED [1-9][0-9]* cycles, 0 wrong$$' $(BLOCK_$(1)_DIR)/gatesim.log.new \
	  || { tail -n 20 $(BLOCK_$(1)_DIR)/gatesim.log.new; echo "block $(1): the gate-level simulation failed"; exit 1; }
	mv $(BLOCK_$(1)_DIR)/gatesim.log.new $(BLOCK_$(1)_DIR)/gatesim.log
endef

# parasitics of the routed block, then OpenSTA at every corner in active mode
define time_block
	rm -f $(BLOCK_$(1)_DIR)/6_final.spef $(BLOCK_$(1)_DIR)/timing.txt
	BLOCK_DIR=$(BLOCK_$(1)_DIR) RCX_RULES=$(BLOCK_$(1)_RCX) \
	  openroad -no_init -exit $(FLOW)/parasitics.tcl > $(BLOCK_$(1)_DIR)/parasitics.log 2>&1 \
	  && test -s $(BLOCK_$(1)_DIR)/6_final.spef \
	  || { tail -n 20 $(BLOCK_$(1)_DIR)/parasitics.log; echo "block $(1): extraction failed"; exit 1; }
	BLOCK_DIR=$(BLOCK_$(1)_DIR) TOP=$(BLOCK_$(1)_TOP) CORNERS="$(BLOCK_$(1)_CORNERS)" \
	  $(foreach corner,$(BLOCK_$(1)_CORNERS),LIBERTY_$(corner)="$(BLOCK_$(1)_LIBERTY_$(corner))") \
	  CLOCK=$(BLOCK_$(1)_CLOCK) PERIOD=$(BLOCK_$(1)_PERIOD) CASE="$(BLOCK_$(1)_CASE)" \
	  INPUT_SLEW=$(BLOCK_$(1)_INPUT_SLEW) OUTPUT_LOAD=$(BLOCK_$(1)_OUTPUT_LOAD) \
	  sta -no_init -exit $(FLOW)/timing.tcl > $(BLOCK_$(1)_DIR)/timing.log 2>&1; \
	  grep -q '^TIMING_DONE$$' $(BLOCK_$(1)_DIR)/timing.log \
	  || { tail -n 20 $(BLOCK_$(1)_DIR)/timing.log; echo "block $(1): timing failed, see $(BLOCK_$(1)_DIR)/timing.log"; exit 1; }
	grep '^TIMING ' $(BLOCK_$(1)_DIR)/timing.log > $(BLOCK_$(1)_DIR)/timing.txt
	cat $(BLOCK_$(1)_DIR)/timing.txt
endef

# rules of block $(1), made with the target $(2)
define block_rules
BLOCK_$(1)_DIR := $(BUILD)/block/$(1)
BLOCK_$(1)_LIBRARY := $(BUILD)/$(basename $(notdir $(BLOCK_$(1)_TEMPLATE))).stamp
BLOCK_$(1)_LEFS := $(BLOCK_$(1)_SITE_LEF) $(foreach name,$(BLOCK_$(1)_VIEWS),$(BUILD)/lef/$(name).lef)
BLOCK_$(1)_GDS := $(foreach name,$(BLOCK_$(1)_VIEWS),$(BUILD)/gds/$(name).gds)
BLOCK_$(1)_SETTINGS := $(BUILD)/block/$(1)/template.tcl

.PHONY: $(2) $(2)-picture

# the netlist's own checks come before routing, so that make stops early on them
$(2): $$(if $$(BLOCK_$(1)_RTL),$$(BLOCK_$(1)_DIR)/domain_synth.txt) $$(if $$(BLOCK_$(1)_TESTBENCH),$$(BLOCK_$(1)_DIR)/gatesim.log) \
	$$(BLOCK_$(1)_DIR)/6_final.gds $$(if $$(BLOCK_$(1)_RTL),$$(BLOCK_$(1)_DIR)/domain_routed.txt) \
	$$(if $$(BLOCK_$(1)_PERIOD),$$(BLOCK_$(1)_DIR)/timing.txt) $$(if $$(BLOCK_$(1)_EXTRACT),$$(BLOCK_$(1)_DIR)/extracted.stamp)

# The cell views come from the library build, whose stamp is touched after every view is
# written, so the rules below depend on the stamp: a rule for the view files themselves would
# remake them on every run and route every block twice in make check.
$$(BLOCK_$(1)_SETTINGS): $(VENV)/ready $$(BLOCK_$(1)_TEMPLATE) $(SOURCES)
	$(PYTHON) -m georelax.settings $$(BLOCK_$(1)_TEMPLATE) --out $$@

# an every-cell block is generated, and a block with RTL is synthesized
ifeq ($$(BLOCK_$(1)_RTL),)
$$(BLOCK_$(1)_DIR)/$$(BLOCK_$(1)_TOP).v: $(FLOW)/generate.py $$(BLOCK_$(1)_TEMPLATE) $$(BLOCK_$(1)_LIBRARY)
	$$(call generate_block,$(1))
else
$$(BLOCK_$(1)_DIR)/$$(BLOCK_$(1)_TOP).v: $$(BLOCK_$(1)_RTL) $$(BLOCK_$(1)_MAP) \
		$$(foreach entry,$$(BLOCK_$(1)_MODULE_MAPS) $$(BLOCK_$(1)_LIBERTY_MAPS),$$(lastword $$(subst :, ,$$(entry)))) \
		$(FLOW)/synth.tcl $(FLOW)/core.py $(FLOW)/generate.py georelax/sleepjoin.py $$(BLOCK_$(1)_TEMPLATE) \
		$$(BLOCK_$(1)_LIBRARY) blocks/$(1)/config.mk
	$$(call synthesize_block,$(1))
endif

$$(BLOCK_$(1)_DIR)/6_final.def: $$(BLOCK_$(1)_DIR)/$$(BLOCK_$(1)_TOP).v $$(BLOCK_$(1)_SETTINGS) $(FLOW_SCRIPTS) \
		$$(wildcard platforms/$$(BLOCK_$(1)_PLATFORM)/*.tcl)
	$$(call route_block,$(1))

$$(BLOCK_$(1)_DIR)/klayout.lyt: $$(BLOCK_$(1)_LIBRARY)
	$$(call layer_table,$(1))

$$(BLOCK_$(1)_DIR)/6_final.gds: $$(BLOCK_$(1)_DIR)/6_final.def $$(BLOCK_$(1)_DIR)/klayout.lyt $$(BLOCK_$(1)_LIBRARY)
	$$(call merge_gds,$(1))

$$(BLOCK_$(1)_DIR)/domain_synth.txt: $$(BLOCK_$(1)_DIR)/$$(BLOCK_$(1)_TOP).v georelax/domaincheck.py
	$$(call check_domain,$(1),$$@,$$<)

# the routed block must keep every sleep instance of the joined netlist
$$(BLOCK_$(1)_DIR)/domain_routed.txt: $$(BLOCK_$(1)_DIR)/6_final.def $$(BLOCK_$(1)_DIR)/$$(BLOCK_$(1)_TOP).v georelax/domaincheck.py
	$$(call check_domain,$(1),$$@,$$<,--reference $$(BLOCK_$(1)_DIR)/$$(BLOCK_$(1)_TOP).v)

$$(BLOCK_$(1)_DIR)/gatesim.log: $$(BLOCK_$(1)_DIR)/$$(BLOCK_$(1)_TOP).v $$(BLOCK_$(1)_TESTBENCH)
	$$(call simulate_block,$(1))

$$(BLOCK_$(1)_DIR)/timing.txt: $$(BLOCK_$(1)_DIR)/6_final.def $(FLOW)/parasitics.tcl $(FLOW)/timing.tcl blocks/$(1)/config.mk \
		$$(foreach corner,$$(BLOCK_$(1)_CORNERS),$$(BLOCK_$(1)_LIBERTY_$$(corner)))
	$$(call time_block,$(1))

# kit cells that the path test simulates, extracted as the characterisation's cells are
$$(BLOCK_$(1)_DIR)/extracted.stamp: $$(BLOCK_$(1)_LIBRARY) blocks/$(1)/config.mk
	mkdir -p $$(BLOCK_$(1)_DIR)
	signoff extract $$(BLOCK_$(1)_SIGNOFF) $$(BLOCK_$(1)_EXTRACT)
	touch $$@

$(2)-picture: $$(BLOCK_$(1)_DIR)/6_final.gds
	$$(call picture,$(1))
endef

$(eval $(call block_rules,A,block-a))
$(eval $(call block_rules,B,block-b))
$(eval $(call block_rules,dense_b,block-dense-b))
$(eval $(call block_rules,design_a,block-design-a))
