# ixlib: SG13G2 Schmitt-trigger and TMR cells
SHELL := /bin/bash
.DELETE_ON_ERROR:

PYTHON ?= python3.11
VENV := build/venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
STAGE := scripts/stage

CELLS := ixst_inv_1
GDS := $(CELLS:%=build/gds/%.gds)

# The machine points PDK at another kit, and the kit's .spiceinit and magicrc read it.
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)
export OMP_NUM_THREADS := 1

.PHONY: all test venv layout lef lef-update extract pytest signoff pending clean

all: layout lef signoff

test: layout lef pytest signoff

# PYTHON ENVIRONMENT
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# LAYOUT
layout: $(GDS)

.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/layout.py cells/$$*/$$*.cdl sizing/ixlib.csv $$(wildcard ixlib/layout/*.py) | $(VENV)/.done
	@$(STAGE) layout-$* $(PY) -m ixlib.layout $*

# LEF
lef: build/lef/ixlib.lef

build/lef/ixlib.lef: $(GDS) ixlib/layout/lef.py ixlib/layout/template.py ixlib/cdl.py $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl) | $(VENV)/.done
	@mkdir -p $(@D)
	@$(STAGE) lef $(PY) -m ixlib.layout.lef -o $@ $(GDS)

lef-update: build/lef/ixlib.lef
	cp $< lef/ixlib.lef

# EXTRACTION
extract: layout
	@$(STAGE) extract $(SIGNOFF) extract signoff/ixlib.toml $(CELLS)

# TESTS AND SIGN-OFF
pytest: | $(VENV)/.done
	@$(STAGE) pytest $(PY) -m pytest -q tests

signoff: layout lef
	@$(STAGE) signoff $(SIGNOFF) run signoff/ixlib.toml

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending || true

clean:
	rm -rf build/gds build/magic build/lef build/signoff build/extracted
