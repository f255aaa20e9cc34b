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
# the cells that cells/functions.toml describes; taps have no function and no Liberty
CELLS_A_TIMED := $(shell $(SYSTEM_PYTHON) -m georelax.names templates/a.toml --characterised)
CELLS_B_TIMED := $(shell $(SYSTEM_PYTHON) -m georelax.names templates/b.toml --characterised)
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

# characterisation on the netlists that signoff extract writes, one ngspice session per cell and
# corner; the kit gates run with template A, and every template is compared with them from those
# sessions. CHAR_WORKERS limits the sessions at a time (default: every core this make may use)
CHAR_CELLS := $(CELLS_A_TIMED) sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__inv_1
CHAR_CELLS_B := $(CELLS_B_TIMED)
LIMITS_A := signoff/georelax_a.limits.toml
CHAR_WORKERS ?=
KIT_PAIRS := lpsr_nand2_1=sky130_fd_sc_hd__nand2_1 keeper_nand2_1=sky130_fd_sc_hd__nand2_1 \
  lpsr_nor2_1=sky130_fd_sc_hd__nor2_1 lpsr_inv_1=sky130_fd_sc_hd__inv_1
# cells with a function in both templates, for the cost of template B
CELLS_BOTH_TIMED := $(filter $(patsubst georelax_a__%,%,$(CELLS_A_TIMED)),$(patsubst georelax_b__%,%,$(CELLS_B_TIMED)))

# sessions, timed cells and extracted cells of each template
char_cells_a = $(CHAR_CELLS)
char_cells_b = $(CHAR_CELLS_B)
timed_a = $(CELLS_A_TIMED)
timed_b = $(CELLS_B_TIMED)
extract_a = $(CHAR_CELLS)
extract_b = $(CHAR_CELLS_B)
CHAR_SOURCES := cells/functions.toml georelax/characterise.py georelax/liberty.py georelax/specify.py \
  georelax/leakage.py georelax/split.py georelax/swing.py

characterise: $(foreach t,$(LIBRARIES),$(BUILD)/char_$(t).stamp $(BUILD)/reports/comparison_georelax_$(t).md) \
  $(BUILD)/reports/cost_georelax_b.md

$(BUILD)/extracted_%.stamp: $(BUILD)/%.stamp signoff/georelax_%.toml
	signoff extract signoff/georelax_$*.toml $(extract_$*)
	touch $@

$(BUILD)/char_%.stamp: $(BUILD)/extracted_%.stamp signoff/georelax_%.limits.toml $(CHAR_SOURCES)
	$(PYTHON) -m georelax.characterise --limits signoff/georelax_$*.limits.toml --extracted $(BUILD)/extracted \
	  --out $(BUILD)/char $(if $(CHAR_WORKERS),--workers $(CHAR_WORKERS)) $(char_cells_$*)
	$(PYTHON) -m georelax.liberty --library georelax_$* --limits signoff/georelax_$*.limits.toml \
	  --char $(BUILD)/char --lef $(foreach n,$(timed_$*),$(BUILD)/lef/$(n).lef) --out $(BUILD)/lib $(timed_$*)
	$(PYTHON) -m georelax.specify --liberty $(BUILD)/lib/georelax_$*__tt_025C_1v80.lib \
	  --out $(BUILD)/verilog_timed
	$(PYTHON) -m georelax.leakage --out $(BUILD)/reports/leakage_georelax_$*.csv \
	  $(foreach c,$(char_cells_$*),$(BUILD)/char/*/$(c)/results.json)
	$(PYTHON) -m georelax.split --out $(BUILD)/reports/leakage_split_georelax_$*.csv \
	  $(foreach c,$(char_cells_$*),$(BUILD)/char/*/$(c)/results.json)
	$(PYTHON) -m georelax.swing --out $(BUILD)/reports/swing_georelax_$*.csv \
	  $(foreach c,$(filter georelax_$*__lpsr_%,$(timed_$*)),$(BUILD)/char/*/$(c)/results.json)
	touch $@

# the extraction stamps are kept, so that make does not extract again on the next run
.SECONDARY: $(foreach t,$(LIBRARIES),$(BUILD)/extracted_$(t).stamp)

# one template at a time, so that make -j runs no more than CHAR_WORKERS sessions
$(BUILD)/char_b.stamp: | $(BUILD)/char_a.stamp

# the sleep gates of a template against the kit gates, whose sessions are template A's
$(BUILD)/reports/comparison_georelax_%.md: $(BUILD)/char_a.stamp $(BUILD)/char_%.stamp georelax/compare.py
	$(PYTHON) -m georelax.compare --out $@ --pairs $(foreach p,$(KIT_PAIRS),georelax_$*__$(p))

$(BUILD)/reports/cost_georelax_b.md: $(BUILD)/char_a.stamp $(BUILD)/char_b.stamp georelax/compare.py
	$(PYTHON) -m georelax.compare --out $@ --title "template A" --wide \
	  --pairs $(foreach c,$(CELLS_BOTH_TIMED),georelax_b__$(c)=georelax_a__$(c))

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
	cp $(BUILD)/reports/optimum.csv reports/
	cp $(foreach t,$(LIBRARIES),$(BUILD)/reports/leakage_split_georelax_$(t).csv \
	  $(BUILD)/reports/comparison_georelax_$(t).md) $(BUILD)/reports/cost_georelax_b.md \
	  $(foreach t,$(LIBRARIES),$(BUILD)/reports/swing_georelax_$(t).csv) reports/
	cp $(foreach t,$(LIBRARIES),$(BUILD)/lib/georelax_$(t)__*.lib) lib/
	cp $(foreach t,$(LIBRARIES),$(BUILD)/verilog_timed/georelax_$(t)__*.v) verilog/

# one pytest worker per core that this process may use (nproc follows taskset)
TEST_WORKERS ?= $(shell nproc)

test: library characterise block-a block-b block-dense-b block-design-a
	$(PYTHON) -m pytest -q -p no:cacheprovider -n $(TEST_WORKERS) tests

# the tests of every report that names a worst vector (the leakage report, the split, the sweep and
# the study), which the planted fault least_vector must fail
test-leakage: $(VENV)/ready
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_leakage.py tests/test_split.py tests/test_sweep.py \
	  tests/test_study.py

# the yield rules gate template B. Template A is drawn to the kit minimums, so the kit table
# gates it, with the implant rows (nsd.5a, psd.5a, nsd.7, psd.7) that signoff's drc does not
# check, and its counts against the yield rules are printed as a report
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
	  $(PYTHON) -m georelax.yieldcheck --rules rules/sky130_min.toml \
	    --out $(BUILD)/reports/kit_$$cell.txt $(BUILD)/gds/$$cell.gds || status=1; \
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
