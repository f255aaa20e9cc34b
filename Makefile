# every python step runs in .venv, made from pyproject.toml the first time it is needed
SYSTEM_PYTHON ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
BUILD := build
CELLS_A := cells/lpsr_nand2.cell
NAMES_A := $(patsubst cells/%.cell,georelax_a__%_1,$(CELLS_A))
SOURCES := $(wildcard georelax/*.py) rules/sky130_min.toml rules/sky130_yield.toml templates/a.toml

.PHONY: all library venv lef-commit test signoff check clean distclean

all: library

venv: $(VENV)/ready

# no system site packages, so a missing dependency fails here and not on a developer's machine
$(VENV)/ready: pyproject.toml
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -e .
	touch $@

library: $(BUILD)/a.stamp

$(BUILD)/a.stamp: $(VENV)/ready $(CELLS_A) $(CELLS_A:.cell=.spice) $(CELLS_A:.cell=.v) $(SOURCES)
	$(PYTHON) -m georelax.build --template templates/a.toml --out $(BUILD) $(CELLS_A)
	touch $@

# refresh the committed LEF from a build
lef-commit: library
	cp $(foreach n,$(NAMES_A),$(BUILD)/lef/$(n).lef) lef/

test: library
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: library
	signoff run signoff/georelax_a.toml

check: test signoff

clean:
	rm -rf $(BUILD)

distclean: clean
	rm -rf $(VENV) georelax.egg-info
