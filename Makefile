# every python step runs in .venv, made from pyproject.toml the first time it is needed
SYSTEM_PYTHON ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
BUILD := build
LIBRARIES := a b
SOURCES := $(wildcard georelax/*.py) $(wildcard rules/*.toml) $(wildcard cells/*)
BENCHES := $(wildcard benches/*.sp)
CELLS_A_NAMES := $(shell $(SYSTEM_PYTHON) -m georelax.names templates/a.toml)
CELLS_B_NAMES := $(shell $(SYSTEM_PYTHON) -m georelax.names templates/b.toml)
# the A cells that cells/functions.toml describes; taps have no function and no Liberty
CELLS_A_TIMED := $(shell $(SYSTEM_PYTHON) -m georelax.names templates/a.toml --characterised)
# cells that the benches instantiate, renamed for each library
BENCH_CELLS := $(sort $(patsubst georelax_a__%,%,$(CELLS_A_NAMES)) $(patsubst georelax_b__%,%,$(CELLS_B_NAMES)))
space := $(subst ,, )

.PHONY: all library venv lef-commit bench-optimum characterise sweep test test-leakage yieldcheck yieldcheck-built signoff check clean distclean

all: library block-a block-b block-dense-b block-design-a characterise

include blocks/flow/flow.mk

venv: $(VENV)/ready

# no system site packages, so a missing dependency fails here and not on a developer's machine
$(VENV)/ready: pyproject.toml
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -e .
	touch $@

library: $(foreach t,$(LIBRARIES),$(BUILD)/$(t).stamp) $(BUILD)/doc/templates.md $(BUILD)/reports/optimum.csv

$(BUILD)/%.stamp: $(VENV)/ready templates/%.toml $(SOURCES) $(BENCHES)
	$(PYTHON) -m georelax.build --template templates/$*.toml --out $(BUILD)
	mkdir -p $(BUILD)/benches/$*
	for deck in $(BENCHES); do \
	  sed -E 's/(^| )($(subst $(space),|,$(BENCH_CELLS)))$$/\1georelax_$*__\2/' $$deck > $(BUILD)/benches/$*/$$(basename $$deck); \
	done
	touch $@

$(BUILD)/doc/templates.md: $(VENV)/ready georelax/templatedoc.py $(foreach t,$(LIBRARIES),templates/$(t).toml)
	mkdir -p $(BUILD)/doc
	$(PYTHON) -m georelax.templatedoc $(foreach t,$(LIBRARIES),templates/$(t).toml) --out $@

$(BUILD)/reports/optimum.csv: $(foreach t,$(LIBRARIES),$(BUILD)/$(t).stamp)
	$(PYTHON) -m georelax.optimum $(foreach t,$(LIBRARIES),templates/$(t).toml) --out $@

# compactor and ILP times per cell, measured in one run
bench-optimum: library
	$(PYTHON) -m georelax.optimum --bench $(foreach t,$(LIBRARIES),templates/$(t).toml)

# characterisation of template A and the kit gates it is compared with, on the netlists that
# signoff extract writes; one ngspice session per cell and corner
CHAR_CELLS := $(CELLS_A_TIMED) sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__inv_1
LIMITS_A := signoff/georelax_a.limits.toml

characterise: $(BUILD)/char.stamp

$(BUILD)/extracted.stamp: $(BUILD)/a.stamp signoff/georelax_a.toml
	signoff extract signoff/georelax_a.toml $(CHAR_CELLS)
	touch $@

$(BUILD)/char.stamp: $(BUILD)/extracted.stamp cells/functions.toml $(LIMITS_A) \
		georelax/characterise.py georelax/liberty.py georelax/specify.py georelax/leakage.py georelax/split.py georelax/compare.py
	$(PYTHON) -m georelax.characterise --limits $(LIMITS_A) --extracted $(BUILD)/extracted \
	  --out $(BUILD)/char $(CHAR_CELLS)
	$(PYTHON) -m georelax.liberty --library georelax_a --limits $(LIMITS_A) --char $(BUILD)/char \
	  --lef $(foreach n,$(CELLS_A_TIMED),$(BUILD)/lef/$(n).lef) --out $(BUILD)/lib $(CELLS_A_TIMED)
	$(PYTHON) -m georelax.specify --liberty $(BUILD)/lib/georelax_a__tt_025C_1v80.lib \
	  --out $(BUILD)/verilog_timed
	$(PYTHON) -m georelax.leakage --out $(BUILD)/reports/leakage_georelax_a.csv \
	  $(foreach c,$(CHAR_CELLS),$(BUILD)/char/*/$(c)/results.json)
	$(PYTHON) -m georelax.split --out $(BUILD)/reports/leakage_split_georelax_a.csv \
	  $(foreach c,$(CHAR_CELLS),$(BUILD)/char/*/$(c)/results.json)
	$(PYTHON) -m georelax.compare --out $(BUILD)/reports/comparison_georelax_a.md --pairs \
	  georelax_a__lpsr_nand2_1=sky130_fd_sc_hd__nand2_1 georelax_a__keeper_nand2_1=sky130_fd_sc_hd__nand2_1 \
	  georelax_a__lpsr_nor2_1=sky130_fd_sc_hd__nor2_1 georelax_a__lpsr_inv_1=sky130_fd_sc_hd__inv_1
	touch $@

# sizing sweep of the LPSR sleep devices, its check against a plain deck and doc/study.md; not part
# of make or make check. A cell joins by its stem, and its kit gate (nand2_1 for lpsr_nand2) must be
# among CHAR_CELLS. SWEEP_WORKERS sessions and extractions run at once (make sweep SWEEP_WORKERS=2)
SWEEP_CELLS := lpsr_nand2 lpsr_nor2 lpsr_inv
SWEEP_WORKERS ?= $(shell nproc)

sweep: library characterise
	rm -rf $(BUILD)/sweep
	$(PYTHON) -m georelax.sweep --template templates/a.toml --config signoff/georelax_a.toml \
	  --limits $(LIMITS_A) --char $(BUILD)/char --out $(BUILD)/sweep --workers $(SWEEP_WORKERS) $(SWEEP_CELLS)
	$(PYTHON) -m pytest -q -s -p no:cacheprovider tests/check_sweep.py
	$(PYTHON) -m georelax.study --sweep $(BUILD)/sweep/sweep.json --check $(BUILD)/sweep/plain_deck.json \
	  --out doc/study.md

# refresh the committed views from a build
lef-commit: library characterise
	cp $(BUILD)/lef/georelax_*.lef lef/
	cp $(BUILD)/doc/templates.md doc/
	cp $(BUILD)/reports/optimum.csv $(BUILD)/reports/leakage_split_georelax_a.csv \
	  $(BUILD)/reports/comparison_georelax_a.md reports/
	cp $(BUILD)/lib/georelax_a__*.lib lib/
	cp $(BUILD)/verilog_timed/georelax_a__*.v verilog/

# one pytest worker per core that this process may use (nproc follows taskset)
TEST_WORKERS ?= $(shell nproc)

test: library characterise block-dense-b block-design-a
	$(PYTHON) -m pytest -q -p no:cacheprovider -n $(TEST_WORKERS) tests

# the tests of every report that names a worst vector (the leakage report, the split, the sweep and
# the study), which the planted fault least_vector must fail
test-leakage: $(VENV)/ready
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_leakage.py tests/test_split.py tests/test_sweep.py \
	  tests/test_study.py

# the yield rules gate template B; template A is drawn to the kit minimums, so its counts are
# printed as a report
yieldcheck: library
	@$(MAKE) --no-print-directory yieldcheck-built

# the same check on the GDS already built, so a table with a row missing reaches the checker
# although the drawing would refuse it
yieldcheck-built:
	@mkdir -p $(BUILD)/reports
	@status=0; \
	for cell in $(CELLS_B_NAMES); do \
	  $(PYTHON) -m georelax.yieldcheck --rules rules/sky130_yield.toml \
	    --out $(BUILD)/reports/yield_$$cell.txt $(BUILD)/gds/$$cell.gds || status=1; \
	done; \
	for cell in $(CELLS_A_NAMES); do \
	  $(PYTHON) -m georelax.yieldcheck --report-only --rules rules/sky130_yield.toml \
	    --out $(BUILD)/reports/yield_$$cell.txt $(BUILD)/gds/$$cell.gds || status=1; \
	done; \
	exit $$status

signoff: library block-a block-b block-dense-b block-design-a characterise
	signoff run signoff/georelax_a.toml
	signoff run signoff/georelax_b.toml
	signoff run signoff/georelax_b_dense.toml
	signoff run signoff/georelax_a_design.toml

check: test yieldcheck signoff

clean:
	rm -rf $(BUILD)

distclean: clean
	rm -rf $(VENV) georelax.egg-info
