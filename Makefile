# ixlib: SG13G2 Schmitt-trigger and TMR cells
SHELL := /bin/bash
.DELETE_ON_ERROR:

PYTHON ?= python3.11
VENV := build/venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
STAGE := scripts/stage

CELLS := ixst_inv_1 ixmaj3_1 ixstmaj3_1 ixdff_1
GDS := $(CELLS:%=build/gds/%.gds)
CORNERS := typ_1p20V_25C slow_1p08V_125C
KIT_CELLS := sg13g2_inv_1 sg13g2_dfrbp_1
KIT_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
RESULTS := $(foreach corner,$(CORNERS),$(CELLS:%=build/char/$(corner)/%/result.json))
LIBS := $(CORNERS:%=build/lib/ixlib_%.lib)

# The machine points PDK at another kit, and the kit's .spiceinit and magicrc read it.
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)
export OMP_NUM_THREADS := 1

.PHONY: all test venv layout lef lef-update extract char lib verilog views-update kit-char datasheets study pytest signoff pending clean thesis stmaj-sizing

all: layout lef lib verilog signoff

test: layout lef lib verilog pytest signoff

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
extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl) signoff/ixlib.toml
	@$(STAGE) extract $(SIGNOFF) extract signoff/ixlib.toml $(CELLS)

# CHARACTERISATION AND MODELS
char: $(RESULTS)

$(RESULTS) &: $(EXTRACTED) $(wildcard ixlib/char/*.py) ixlib/spice.py ixlib/study/nodes.py $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v) $(wildcard $(CELLS:%=cells/%/nodes.toml)) | $(VENV)/.done
	@$(STAGE) char $(PY) -m ixlib.char $(CELLS) $(CORNERS:%=--corner %)

lib: $(LIBS)

build/lib/ixlib_%.lib: $(RESULTS) build/lef/ixlib.lef ixlib/liberty.py
	@$(STAGE) lib-$* $(PY) -m ixlib.liberty $(CELLS) --corner $* --library ixlib_$* --lef build/lef/ixlib.lef -o $@

verilog: build/verilog/ixlib.v

build/verilog/ixlib.v: build/lib/ixlib_typ_1p20V_25C.lib ixlib/verilog.py $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v)
	@$(STAGE) verilog $(PY) -m ixlib.verilog $(CELLS) --liberty $< -o $@

# Copies the rebuilt Liberty and Verilog over the committed ones after a design change.
views-update: lib verilog
	cp $(LIBS) lib/
	cp build/verilog/ixlib.v verilog/ixlib.v

# STUDY
# Critical charge of both voters and the flop on their extracted netlists, and the flop beside the
# kit's sg13g2_dfrbp_1, into doc/study.md, outside CI. The flop comparison reads both cells'
# Liberty, so kit-char must have run first.
STUDY_CELLS := ixmaj3_1 ixstmaj3_1 ixdff_1
KIT_FLOP := sg13g2_dfrbp_1

study: kit-char $(STUDY_CELLS:%=build/extracted/%.spice) | $(VENV)/.done
	rm -f build/study/qcrit/*.json build/study/energy/result.json
	$(PY) -m ixlib.study --no-report $(STUDY_CELLS)
	$(SIGNOFF) extract signoff/ixlib.toml $(KIT_FLOP)
	$(PY) -m ixlib.study.energy
	$(PY) -m ixlib.study --report

# KIT CELLS
# Characterised by the same code for the study and the datasheets, never in CI.

kit-char: | $(VENV)/.done
	$(SIGNOFF) extract signoff/ixlib.toml $(KIT_CELLS)
	$(PY) -m ixlib.char $(KIT_CELLS) $(CORNERS:%=--corner %) --out build/study/char
	$(foreach corner,$(CORNERS),$(PY) -m ixlib.liberty $(KIT_CELLS) --corner $(corner) --library kit_$(corner) \
		--lef $(KIT_LEF) --results build/study/char -o build/study/lib/kit_$(corner).lib &&) true

# DATASHEETS
# Each cell beside sg13g2_inv_1, or a flop beside sg13g2_dfrbp_1, whose Liberty kit-char writes again first.
# DATASHEET_BESIDE_CELL names a second ixlib cell of the same pins for CELL's sheet.
DATASHEET_CELLS := ixst_inv_1 ixmaj3_1 ixstmaj3_1 ixdff_1
DATASHEET_BESIDE_ixstmaj3_1 := ixmaj3_1
DATASHEET_NETLISTS := $(sort $(foreach cell,$(DATASHEET_CELLS),$(cell) $(DATASHEET_BESIDE_$(cell))))

datasheets: kit-char $(DATASHEET_NETLISTS:%=build/extracted/%.spice) | $(VENV)/.done
	$(foreach cell,$(DATASHEET_CELLS),$(PY) -m ixlib.datasheet $(cell) \
		$(if $(DATASHEET_BESIDE_$(cell)),--beside $(DATASHEET_BESIDE_$(cell))) &&) true

# TESTS AND SIGN-OFF
pytest: | $(VENV)/.done
	@$(STAGE) pytest $(PY) -m pytest -q tests

LEAK_LOGS := $(CORNERS:%=build/signoff/ixlib/spec/leak/%/command.log)
STMAJ_LOGS := $(CORNERS:%=build/signoff/ixlib/spec/stmaj/%/post.log)

signoff: layout lef lib verilog
	@table=build/signoff/ixlib/spec/table.md; rm -f $$table; \
	$(STAGE) signoff $(SIGNOFF) run signoff/ixlib.toml; status=$$?; \
	if [ -f $$table ]; then echo; echo "spec rows ($$table):"; cat $$table; \
	else echo "signoff: no $$table, so the spec rows are not reported"; [ $$status != 0 ] || status=1; fi; \
	for log in $(LEAK_LOGS); do [ -f $$log ] || { echo "signoff: no $$log"; continue; }; \
		echo; echo "leak bench at $$(basename $$(dirname $$log)), each cell's largest supply current:"; \
		grep -E '^(\* |[a-z0-9_]+_nA = )' $$log; done; \
	for log in $(STMAJ_LOGS); do [ -f $$log ] || { echo "signoff: no $$log"; continue; }; \
		echo; echo "stmaj bench at $$(basename $$(dirname $$log)), the six hystereses of ixstmaj3_1 in V:"; \
		grep -E '^hysteresis_' $$log; done; \
	exit $$status

# THESIS RE-RUN
# The L and ratio steps of the ST thesis on SG13G2: writes doc/thesis_rerun.md and doc/thesis/*.png.
thesis: | $(VENV)/.done
	@$(STAGE) thesis $(PY) -m ixlib.thesis

# IXSTMAJ3_1 SIZING
# Energy, hysteresis and critical charge of ixstmaj3_1 over its four width groups on the schematic,
# into doc/stmaj_sizing.md, with the walk's limits of the committed run. The choice can be made
# again from the results with `$(PY) -m ixlib.stmaj_sizing --choose build/stmaj_sizing/results.json`.
stmaj-sizing: | $(VENV)/.done
	@$(STAGE) stmaj-sizing $(PY) -m ixlib.stmaj_sizing --qualifying 3 --searched 6

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending || true

clean:
	rm -rf build/gds build/magic build/lef build/signoff build/extracted build/char build/lib build/verilog build/study
