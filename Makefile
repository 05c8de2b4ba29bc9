# ==============================================================================
# Makefile : install, build, sign-off and test targets
# ==============================================================================

PYTHON  ?= python3
WILQA   ?= wilqa
SIGNOFF ?= signoff
CONFIG  ?= signoff/wilqa.toml
BUILD   ?= build

MAKEFLAGS += --no-print-directory

.PHONY: all install build views report lvs signoff test bench clean

# ------------------------------------------------------------------------------
# Default flow
# ------------------------------------------------------------------------------

# Steps run one after another, also under make -j, because build needs the
# package that install puts in place.
all:
	$(MAKE) install
	$(MAKE) build
	$(MAKE) report

install:
	$(PYTHON) -m pip install -q -e .

build:
	$(WILQA) build slices/ --out $(BUILD)

views: build
	mkdir -p lef
	cp $(BUILD)/lef/*.lef lef/

report:
	@echo "Built cells"
	@found=0; for gds in $(BUILD)/gds/*.gds; do \
		[ -f "$$gds" ] || continue; \
		found=1; echo "  $$(basename "$$gds" .gds)"; \
	done; \
	[ $$found = 1 ] || echo "  none"
	@echo
	@echo "Not met yet (signoff/pending)"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

# The kit flow's own lvs target is broken as installed, so the netlists come
# from signoff extract alone.
lvs: build
	$(SIGNOFF) extract $(CONFIG)

signoff: build
	$(SIGNOFF) run $(CONFIG)

# Both steps run even when pytest fails, so one CI run shows both verdicts.
test: build
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

bench: build
	$(PYTHON) tests/bench.py

# ------------------------------------------------------------------------------
# Housekeeping
# ------------------------------------------------------------------------------

clean:
	rm -rf $(BUILD) .pytest_cache
