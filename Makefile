# Rislay: every layout, netlist and sign-off from source
PYTHON ?= python3
RISLAY = $(PYTHON) -m rislay
SOURCES := $(shell find rislay -name '*.py') cells/sweep.toml
CELLS := $(shell $(PYTHON) -c 'import tomllib; print(" ".join(e["name"] for k in tomllib.load(open("cells/sweep.toml", "rb")).values() for e in k))')
BUILT := $(foreach cell,$(CELLS),build/cells/$(cell)/built)
STAGE = scripts/stage

.PHONY: all cells generated signoff test pytest pending timing clean
.DELETE_ON_ERROR:

all: signoff

cells: $(BUILT)

build/cells/%/built: $(SOURCES)
	$(RISLAY) build $*
	touch $@

generated:
	$(RISLAY) config --check
	$(RISLAY) bench --check

signoff: generated cells
	signoff run signoff/primitives.toml

pytest:
	$(PYTHON) -m pytest -q

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

timing:
	$(RISLAY) timing

test:
	$(STAGE) generated $(MAKE) --no-print-directory generated
	$(STAGE) cells $(MAKE) --no-print-directory -j$$(nproc) cells
	$(STAGE) pytest $(MAKE) --no-print-directory pytest
	$(STAGE) signoff signoff run signoff/primitives.toml
	$(STAGE) timing $(MAKE) --no-print-directory timing
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build spec
