# knitshift: cells, views and sign-off for IHP SG13G2

PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
BUILD := build

CELLS ?= kn_tspc_dff_1 kn_tspc_dff_2 kn_nstspc_dff_1 kn_nstspc_dff_2

# Layout tool of each cell, so that a rebuild never switches silently.
TOOL_kn_tspc_dff_1 := lclayout
TOOL_kn_tspc_dff_2 := lclayout
TOOL_kn_nstspc_dff_1 := lclayout
TOOL_kn_nstspc_dff_2 := lclayout

CORNERS := typ slow fast

SIGNOFF_CONFIG := signoff/knitshift.toml

# Demonstration block, placed and routed by OpenROAD-flow-scripts
BLOCK_WORK := $(abspath $(BUILD))/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/kn_link_blk/base
BLOCK_CORES ?= $(shell nproc)

APT_PACKAGES := make util-linux patch

.PHONY: help setup cells cells-build check-cells lib views block test clean

help:
	@echo "make setup                     install the Debian packages and the Python package into .venv"
	@echo "make cells CELLS=\"...\"         build each cell's GDS and LEF, then run the kit's DRC and LVS on each through signoff"
	@echo "make cells-build CELLS=\"...\"   build each cell's GDS and LEF only (CI and fault builds)"
	@echo "make check-cells               signoff's DRC, LVS, LEF and originality verdict on what was built"
	@echo "make lib CELLS=\"...\"           extract and characterise each cell at every corner into $(BUILD)/liberty, and write its Verilog model"
	@echo "make block                     place and route the demonstration block kn_link_blk into $(BUILD)/block, with a picture of it"
	@echo "make views                     copy the built LEF, Liberty and Verilog into lef/, liberty/ and verilog/ for a commit"
	@echo "make test                      build and characterise, place and route the block, run the whole sign-off, print signoff/pending and run pytest"

setup:
	@missing=""; for package in $(APT_PACKAGES); do dpkg -s $$package >/dev/null 2>&1 || missing="$$missing $$package"; done; \
	if [ -n "$$missing" ]; then apt-get update && apt-get install -y --no-install-recommends $$missing; fi
	@for tool in signoff klayout ngspice magic netgen iverilog; do \
	  command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH" >&2; exit 1; }; done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "setup: ihp-sg13g2 not found under PDK_ROOT" >&2; exit 1; }
	@test -n "$$FLOW_HOME" && test -d "$$FLOW_HOME/platforms/ihp-sg13g2" || { echo "setup: OpenROAD-flow-scripts with ihp-sg13g2 not found at FLOW_HOME" >&2; exit 1; }
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e .

cells: cells-build
	@status=0; for cell in $(CELLS); do \
	  signoff run signoff/cell.toml --only drc,lvs -D cell=$$cell -D build=$(BUILD) || status=1; done; \
	exit $$status

cells-build:
	@for cell in $(CELLS); do \
	  $(MAKE) --no-print-directory $(BUILD)/lef/$$cell.lef || exit 1; done

$(BUILD)/gds/%.gds: FORCE
	rm -f $(BUILD)/lef/$*.lef
	$(PYTHON) -m knitshift.layout --cell $* --tool "$(TOOL_$*)" --build $(BUILD)

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds
	$(PYTHON) -m knitshift.views lef --cell $* --gds $< --schematic cells/$*/$*.cdl --out $@

# Characterisation writes under build/ here; the command as a user types it writes liberty/.
lib: cells-build
	@for cell in $(CELLS); do \
	  for corner in $(CORNERS); do \
	    $(PYTHON) -m knitshift.char --cell $$cell --corner $$corner --out $(BUILD)/liberty --build $(BUILD) || exit 1; \
	  done; \
	  $(PYTHON) -m knitshift.views verilog --cell $$cell --liberty $(BUILD)/liberty/$${cell}__typ.lib \
	    --out $(BUILD)/verilog/$$cell.v || exit 1; \
	done

# The flow does not follow changes of our views, so every build starts afresh.
block:
	@for cell in $(CELLS); do \
	  test -f $(BUILD)/gds/$$cell.gds || $(MAKE) --no-print-directory $(BUILD)/lef/$$cell.lef || exit 1; done
	rm -rf $(BLOCK_WORK)
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	  KNITSHIFT_ROOT=$(CURDIR) KNITSHIFT_GDS=$(abspath $(BUILD))/gds WORK_HOME=$(BLOCK_WORK) NUM_CORES=$(BLOCK_CORES)
	$(PYTHON) block/picture.py --gds $(BLOCK_RESULTS)/6_final.gds \
	  --layers $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp --out $(BLOCK_WORK)/kn_link_blk.png

check-cells:
	signoff run $(SIGNOFF_CONFIG) --only drc,lvs,lef,original -D build=$(BUILD)

views:
	mkdir -p lef liberty verilog
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/liberty/*.lib liberty/
	cp $(BUILD)/verilog/*.v verilog/

# CI builds and characterises without checking, because the whole sign-off below runs DRC and LVS once.
test: lib
	$(MAKE) --no-print-directory block
	@status=0; \
	signoff run $(SIGNOFF_CONFIG) -D build=$(BUILD) || status=1; \
	echo "signoff/pending:"; grep -v '^#' signoff/pending | grep -v '^$$'; \
	$(PYTHON) -m pytest -q || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)

FORCE:

.PRECIOUS: $(BUILD)/gds/%.gds
