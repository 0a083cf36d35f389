# ----------------------------------------------------------------------
# Makefile  Build every leaf, primitive view and test cell; sign off
# ----------------------------------------------------------------------

PYTHON  ?= python3
DESIGN  ?= designs/allpass.toml
BUILD   := build
VENV    := .venv
PY      := $(VENV)/bin/python
SIGNOFF ?= signoff

VENV_DONE       := $(VENV)/.installed
LEAF_SOURCES    := sercaplayout/leaves/__init__.py sercaplayout/leaves/pcell.py sercaplayout/tech.py
LIBRARY_SOURCES := $(filter-out $(LEAF_SOURCES),$(wildcard sercaplayout/*.py sercaplayout/*/*.py))

.PHONY: FORCE all venv cells floorplan coefficients schematics test pytest rules klvs characterise tables signoff pending clean
.DELETE_ON_ERROR:

all: cells floorplan coefficients schematics

venv: $(VENV_DONE)

$(VENV_DONE): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# The stamp holds the design's path and a hash of its text. It is checked on
# every run and rewritten only when either differs, so that naming another
# design file remakes the rules and the cells whatever the file's age.
DESIGN_STAMP := $(BUILD)/design.stamp

$(DESIGN_STAMP): FORCE
	@mkdir -p $(@D)
	@{ echo "$(DESIGN)" && sha256sum < "$(DESIGN)"; } > $@.new
	@if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

FORCE:

# leaf and cell rules follow the design file
$(BUILD)/design.mk: $(DESIGN_STAMP) $(LIBRARY_SOURCES) $(LEAF_SOURCES) | $(VENV_DONE)
	$(PY) -m sercaplayout.cli makefile $(DESIGN) --out $@

ifeq ($(filter clean,$(MAKECMDGOALS)),)
include $(BUILD)/design.mk
endif

# the section's n/m is held against the coefficient step's window
cells: $(CELLS) $(BUILD)/coefficients.json

# section rectangle against the main unit side, from arrays built in memory
floorplan: $(FLOORPLAN)

# the design's lowpass, its all-pass branches, the ratio n/m and its window,
# and the section's n/m held against that window
coefficients: $(BUILD)/coefficients.json

$(BUILD)/coefficients.json: $(DESIGN_STAMP) $(LIBRARY_SOURCES) $(LEAF_SOURCES) tests/fixtures/printed_coefficients.toml | $(VENV_DONE)
	$(PY) -m sercaplayout.coefficients $(DESIGN) --json $@

# OTA and section netlists, sizes substituted from the design file
SCHEMATICS := $(BUILD)/spice/ota.spice $(BUILD)/spice/allpass_section.spice

schematics: $(SCHEMATICS)

$(SCHEMATICS) &: $(wildcard schematics/*.spice) $(DESIGN_STAMP) $(LIBRARY_SOURCES) | $(VENV_DONE)
	$(PY) -m sercaplayout.schematic $(DESIGN) --out $(BUILD)/spice

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------

test: pytest rules klvs characterise signoff pending

pytest: cells floorplan coefficients schematics
	@start=$$(date +%s); status=0; $(PY) -m pytest -q tests || status=$$?; \
	echo "==== stage pytest: $$(( $$(date +%s) - start )) s"; exit $$status

# the library's own layout rules, on every test cell
rules: cells
	@start=$$(date +%s); status=0; $(PY) -m sercaplayout.rules $(CELL_NAMES) --build $(BUILD) || status=$$?; \
	echo "==== stage rules: $$(( $$(date +%s) - start )) s"; exit $$status

# second LVS with the kit's KLayout deck, on every test cell
klvs: cells | pytest
	@start=$$(date +%s); status=0; $(PY) -m sercaplayout.klvs $(CELL_NAMES) --build $(BUILD) || status=$$?; \
	echo "==== stage klvs: $$(( $$(date +%s) - start )) s"; exit $$status

# switch on-resistance, pair split and mirror ratio over corners, schematic
# against extracted; TABLES=1 also rewrites the generated tables in doc/
characterise: cells | pytest
	@start=$$(date +%s); status=0; \
	$(SIGNOFF) extract signoff/allpass.toml $(TGATE_CELLS) $(MATCHED_CELLS) || status=$$?; \
	for cell in $(TGATE_CELLS); do \
	    $(PY) -m sercaplayout.characterise $$cell --build $(BUILD) \
	        $(if $(TABLES),--table doc/generated/$${cell}_ron.rst) || status=1; \
	done; \
	$(PY) -m sercaplayout.measure.matched $(DESIGN) $(MATCHED_CELLS) --build $(BUILD) \
	    $(if $(TABLES),--table doc/generated/matched_dc.rst) || status=1; \
	echo "==== stage characterise: $$(( $$(date +%s) - start )) s"; exit $$status

tables:
	$(MAKE) characterise TABLES=1
	rm -f $(FLOORPLAN)
	$(MAKE) floorplan TABLES=1
	$(PY) -m sercaplayout.cli placement $(DESIGN) main cmfb --out doc/generated/array_placement.rst
	$(PY) -m sercaplayout.insets --table doc/generated/cmim_insets.rst
	$(PY) -m sercaplayout.cli gradients $(DESIGN) main cmfb unit6 unit16 inset_least inset_greatest \
	    --out doc/generated/array_gradients.rst
	$(PY) -m sercaplayout.cellsizes $(DESIGN) --build $(BUILD) --table doc/generated/cell_sizes.rst

signoff: cells schematics | pytest
	@start=$$(date +%s); status=0; $(SIGNOFF) run signoff/allpass.toml || status=$$?; \
	echo "==== stage signoff: $$(( $$(date +%s) - start )) s"; exit $$status

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
