# Rislay: every layout, netlist and sign-off from source
VENV = .venv
PYTHON ?= $(VENV)/bin/python
RISLAY = $(PYTHON) -m rislay
SOURCES := $(shell find rislay -name '*.py') cells/sweep.toml
CELLS := $(shell python3 -m rislay names)
BUILT := $(foreach cell,$(CELLS),build/cells/$(cell)/built)
STAGE = scripts/stage
GMID_DEVICES = nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt
GMID_CORNERS = tt sf_cold ss_cold ff_hot fs_hot
GMID := $(foreach device,$(GMID_DEVICES),$(foreach corner,$(GMID_CORNERS),build/gmid/$(device)_$(corner)/dc.pkl))

.PHONY: all cells gmid sizes generated proofs signoff test pytest pending timing crossings clean
.DELETE_ON_ERROR:

all: proofs signoff

# the project and its test extras, in a Python 3.11 venv
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -e '.[test]'
	touch $@

cells: $(BUILT)
	@test -n "$(CELLS)" || { echo "no cells: cells/sweep.toml did not load"; exit 1; }

build/cells/%/built: $(SOURCES) $(VENV)/installed
	$(RISLAY) build $*
	touch $@

# gm/ID tables, one ngspice run and folder per device and corner
gmid: $(GMID)

build/gmid/%/dc.pkl: rislay/gmid/sweep.py $(VENV)/installed
	@mkdir -p $(@D)
	$(PYTHON) -m rislay.gmid.sweep $*

# the OTA's sizes from the tables; fails when the committed sizes.toml differs
sizes: gmid
	$(PYTHON) design/ota_fc/size.py --check

generated: $(VENV)/installed
	$(RISLAY) config --check
	$(RISLAY) bench --check

# layout proofs of every cell, read from its GDS and the sweep
proofs: cells
	$(PYTHON) -m rislay.proofs

signoff: generated cells
	signoff run signoff/primitives.toml

# one worker a core, each in its own temporary folders
pytest: $(VENV)/installed
	$(PYTHON) -m pytest -q -n $$(nproc)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

timing: $(VENV)/installed
	$(RISLAY) timing

# the crossings study, outside CI; it rewrites doc/crossings.md
crossings: generated cells
	$(PYTHON) scripts/crossings.py

test:
	$(STAGE) generated $(MAKE) --no-print-directory generated
	$(STAGE) cells $(MAKE) --no-print-directory -j$$(nproc) cells
	$(STAGE) gmid $(MAKE) --no-print-directory -j$$(nproc) gmid
	$(STAGE) sizes $(MAKE) --no-print-directory sizes
	$(STAGE) pytest $(MAKE) --no-print-directory pytest
	$(STAGE) proofs $(MAKE) --no-print-directory proofs
	$(STAGE) signoff $(MAKE) --no-print-directory signoff
	$(STAGE) timing $(MAKE) --no-print-directory timing
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build spec
