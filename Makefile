# ==============================================================================
# Makefile : install, build, sign-off and test targets
# ==============================================================================

PYTHON  ?= python3
WILQA   ?= wilqa
SIGNOFF ?= signoff
CONFIG  ?= signoff/wilqa.toml
BUILD   ?= build

FLOW_HOME ?= /opt/orfs/flow
FLOW_MAKE  = $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
             WILQA_BUILD=$(CURDIR)/$(BUILD) WORK_HOME=$(CURDIR)/$(BUILD)/flow

MAKEFLAGS += --no-print-directory

.PHONY: all install build extract char views flow flow-only report lvs signoff test bench clean

# ------------------------------------------------------------------------------
# Default flow
# ------------------------------------------------------------------------------

# Steps run one after another, also under make -j, because build needs the
# package that install puts in place.
all:
	$(MAKE) install
	$(MAKE) build
	$(MAKE) char
	$(MAKE) flow-only
	$(MAKE) report

install:
	$(PYTHON) -m pip install -q -e .

build:
	$(WILQA) build slices/ --out $(BUILD)

# Netlists with parasitics, the very ones that signoff simulates
extract: build
	$(SIGNOFF) extract $(CONFIG)

char: extract
	$(WILQA) char --corner tt
	$(WILQA) char --corner ss

views: char
	mkdir -p lef lib verilog
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/verilog/*.v verilog/

# The routed block, from synthesis to the merged GDS, on the views just built.
# Each run starts from an empty folder, so no stage is taken from an older build.
flow: char
	$(MAKE) flow-only

flow-only:
	rm -rf $(BUILD)/flow
	$(FLOW_MAKE)

report:
	$(WILQA) report
	@echo
	@echo "Not met yet (signoff/pending)"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

# The kit flow's own lvs target is broken as installed, so the netlists come
# from signoff extract alone.
lvs: extract

signoff: flow
	$(SIGNOFF) run $(CONFIG)

# Both steps run even when pytest fails, so one CI run shows both verdicts.
test: flow
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

# The bench's pytest step reads the netlists in build/extracted, as make test does
bench: extract
	$(PYTHON) tests/bench.py

# ------------------------------------------------------------------------------
# Housekeeping
# ------------------------------------------------------------------------------

clean:
	rm -rf $(BUILD) .pytest_cache
