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

.PHONY: all cells gmid sizes netlist picture layout layout-check extraction lump-compare layout-picture ota-benches generated proofs signoff ota-signoff plots test pytest pending timing crossings cmfb-range op-probe cace crosscheck datasheet clean
.DELETE_ON_ERROR:

all: proofs signoff ota-signoff

# the project with its test and CACE extras, in a Python 3.11 venv
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -e '.[test,cace]'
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

# The OTA's netlists and picture, from the committed schematic. xschem needs lvs_netlist
# or top_is_subckt or it writes the top level's .subckt as a comment. The LVS reference
# carries W, L and nf only; the simulation netlist adds the junction areas and perimeters
# of every device, which cost the common-mode loop 5 degrees of phase margin at tt.
export PDK_ROOT ?= /opt/pdk
XSCHEM = cd xschem && xschem --rcfile xschemrc -q -x --tcl 'set lvs_netlist 1; set undo_type memory'
XSCHEM_SIM = cd xschem && xschem --rcfile xschemrc -q -x --tcl 'set top_is_subckt 1; set undo_type memory'

netlist: build/xschem/ota_fc.spice build/xschem/ota_fc_sim.spice

build/xschem/ota_fc.spice: xschem/ota_fc.sch xschem/ota_fc.sym xschem/xschemrc
	@mkdir -p $(@D)
	$(XSCHEM) -n -s -o $(abspath $(@D)) -N $(@F) ota_fc.sch
	@grep -q '^\.subckt ota_fc VDD VSS INP INN OUTP OUTN SENSEP SENSEN VCM IREF$$' $@ || \
		{ echo "$@ holds no .subckt ota_fc with the ten ports"; rm -f $@; exit 1; }

build/xschem/ota_fc_sim.spice: xschem/ota_fc.sch xschem/ota_fc.sym xschem/xschemrc
	@mkdir -p $(@D)
	$(XSCHEM_SIM) -n -s -o $(abspath $(@D)) -N $(@F) ota_fc.sch
	@grep -q '^\.subckt ota_fc VDD VSS INP INN OUTP OUTN SENSEP SENSEN VCM IREF$$' $@ || \
		{ echo "$@ holds no .subckt ota_fc with the ten ports"; rm -f $@; exit 1; }
	@grep -q '^+ pd=.* ps=' $@ || { echo "$@ holds no junction geometry"; rm -f $@; exit 1; }

picture: build/xschem/ota_fc.svg

build/xschem/ota_fc.svg: xschem/ota_fc.sch xschem/ota_fc.sym xschem/xschemrc
	@mkdir -p $(@D)
	$(XSCHEM) --svg --plotfile $(abspath $@) ota_fc.sch
	@test -s $@ || { echo "xschem wrote no $@"; exit 1; }

# The OTA's layout from its sizes and the primitives. CI holds it to DRC, LVS and
# extraction; its rows stay on the schematic until they move onto the extraction.
layout: build/layout/ota_fc.gds

build/layout/ota_fc.gds: design/ota_fc/layout.py design/ota_fc/sizes.toml $(SOURCES) $(VENV)/installed
	$(PYTHON) design/ota_fc/layout.py --out build/layout

layout-check: build/layout/ota_fc.gds netlist
	signoff run signoff/ota_layout.toml --only drc,lvs,pex

# The netlist that signoff/ota.toml simulates: Magic's RC extraction by signoff extract,
# with the supply nets lumped (rislay/lump.py)
extraction: build/extracted/ota_fc_lumped.spice

build/extracted/ota_fc_lumped.spice: build/layout/ota_fc.gds build/xschem/ota_fc.spice rislay/lump.py
	signoff extract signoff/ota_layout.toml ota_fc
	$(PYTHON) -m rislay.lump build/extracted/ota_fc.spice $@ --nets VDD,VSS

layout-picture: build/layout/ota_fc.gds
	$(PYTHON) scripts/layout_picture.py build/layout/ota_fc.gds doc/ota_fc_layout.png --width 800 --height 830

generated: $(VENV)/installed
	$(RISLAY) config --check
	$(RISLAY) bench --check
	$(PYTHON) design/ota_fc/schematic.py --check
	$(PYTHON) design/ota_fc/benches.py --check
	$(PYTHON) cace/testbenches.py --check

# layout proofs of every cell, read from its GDS and the sweep
proofs: cells
	$(PYTHON) -m rislay.proofs

signoff: generated cells
	signoff run signoff/primitives.toml

# the OTA on its layout, its rows on the extraction
ota-signoff: generated netlist extraction
	signoff run signoff/ota.toml

# Bode, loop-gain and noise figures from the last ota-signoff run, outside CI; the copies
# in doc/ are committed
plots: $(VENV)/installed
	$(PYTHON) scripts/ota_plots.py --copy doc

# one worker a core, each in its own temporary folders; the OTA's own ngspice runs are
# a stage of their own
pytest: $(VENV)/installed
	$(PYTHON) -m pytest -q -n $$(nproc) -m "not ota_bench"

# a file a worker, so the module fixtures (the export, the tt loop runs) run once
ota-benches: $(VENV)/installed netlist
	$(PYTHON) -m pytest -q -n $$(nproc) --dist loadfile -m ota_bench -rA

# CACE on the schematic at the typical point, its runs, netlist and documentation in
# build/cace/; one run folder at a time, so the crosscheck reads the run just made
cace: $(VENV)/installed netlist
	rm -rf build/cace/runs
	$(VENV)/bin/cace cace/ota_fc.yaml -s schematic -j $$(nproc) --no-progress-bar --no-plot

# every CACE figure against the plain ngspice bench at the same point
crosscheck: cace
	$(PYTHON) scripts/crosscheck.py

# doc/ota_fc_datasheet.md from the CACE run and a fresh ota-signoff run, outside CI
datasheet: cace ota-signoff
	$(PYTHON) scripts/datasheet.py

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

timing: $(VENV)/installed
	$(RISLAY) timing

# the crossings study, outside CI; it rewrites doc/crossings.md, one run a core that
# this process may use (taskset narrows it)
crossings: generated cells netlist
	$(PYTHON) scripts/crossings.py

# the OTA's benches at tt on the full and the lumped extraction, outside CI; it rewrites
# doc/reports/lump_compare.md
lump-compare: netlist extraction
	$(PYTHON) scripts/lump_compare.py

# the CMFB range copies of the OTA export, outside CI; it rewrites doc/reports/cmfb_range.md
cmfb-range: netlist
	$(PYTHON) scripts/cmfb_range.py

# a plain operating point of the OTA with no nodeset, now and at 1722261, outside CI; it
# rewrites doc/reports/op_probe.md
op-probe: netlist
	$(PYTHON) scripts/op_probe.py

test:
	$(STAGE) generated $(MAKE) --no-print-directory generated
	$(STAGE) cells $(MAKE) --no-print-directory -j$$(nproc) cells
	$(STAGE) gmid $(MAKE) --no-print-directory -j$$(nproc) gmid
	$(STAGE) sizes $(MAKE) --no-print-directory sizes
	$(STAGE) xschem $(MAKE) --no-print-directory netlist picture
	$(STAGE) pytest $(MAKE) --no-print-directory pytest
	$(STAGE) ota-benches $(MAKE) --no-print-directory ota-benches
	$(STAGE) proofs $(MAKE) --no-print-directory proofs
	$(STAGE) signoff $(MAKE) --no-print-directory signoff
	$(STAGE) ota-signoff $(MAKE) --no-print-directory ota-signoff
	$(STAGE) crosscheck $(MAKE) --no-print-directory crosscheck
	$(STAGE) timing $(MAKE) --no-print-directory timing
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build spec
