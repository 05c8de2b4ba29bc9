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

.PHONY: all install build extract char energy energy-tt views flow flow-only report proofs lvs checks pitch kitqa kitqa-report signoff test bench clean

# Recipes run in bash, so a step piped into tee fails when the step does
SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

# A step that fails after writing its target leaves no target behind
.DELETE_ON_ERROR:

# ------------------------------------------------------------------------------
# Inputs of each step
# ------------------------------------------------------------------------------

# Each step is a file target, so make test reuses what make built in the same
# clone and a step runs again only when one of its inputs is newer.
STAMP    = $(BUILD)/stamp
PACKAGE  = pyproject.toml $(wildcard wilqa/*.py)
DRAWING  = $(PACKAGE) $(wildcard wilqa/draw/*.py cells/*/* slices/*.yaml) rules/sg13g2.yaml
CORNERS  = signoff/wilqa.limits.toml
CHARGING = $(wildcard wilqa/char/*.py lib/*.lib) $(CORNERS)
SWEEPING = $(wildcard wilqa/char/*.py wilqa/sim/*.py) $(CORNERS)

LIB_TT    = $(BUILD)/lib/wilqa_typ_1p20V_25C.lib
LIB_SS    = $(BUILD)/lib/wilqa_slow_1p08V_125C.lib
ENERGY_TT = $(BUILD)/energy/gdff_1_typ_1p20V_25C.log
ENERGY_SS = $(BUILD)/energy/gdff_1_slow_1p08V_125C.log
ROUTED    = $(BUILD)/flow/results/ihp-sg13g2/wilqa_block/base/6_final.gds

# One step in one shell, with its wall time printed for make bench
timed = @begin=$$(date +%s); $(2); code=$$?; echo "step: $(1) $$(( $$(date +%s) - begin )) s"; exit $$code

# ------------------------------------------------------------------------------
# Default flow
# ------------------------------------------------------------------------------

all: install build char energy flow report

install: $(STAMP)/install
build: $(STAMP)/build
extract: $(STAMP)/extract
char: $(LIB_TT) $(LIB_SS)
energy: $(ENERGY_TT) $(ENERGY_SS)
energy-tt: $(ENERGY_TT)
flow: $(ROUTED)

$(STAMP)/install: pyproject.toml
	$(call timed,install,$(PYTHON) -m pip install -q -e .)
	@mkdir -p $(@D) && touch $@

$(STAMP)/build: $(STAMP)/install $(DRAWING)
	$(call timed,build,$(WILQA) build slices/ --out $(BUILD))
	@touch $@

# Netlists with parasitics, the very ones that signoff simulates, and the kit's cells
# that the energy bench drives or compares, extracted by the same run into build/ only
KIT_CELLS ?= sg13g2_dfrbpq_1 sg13g2_dfrbp_1 sg13g2_buf_1 sg13g2_inv_1

$(STAMP)/extract: $(STAMP)/build signoff/wilqa.toml
	$(call timed,extract,$(SIGNOFF) extract $(CONFIG) && $(SIGNOFF) extract $(CONFIG) $(KIT_CELLS))
	@touch $@

# The searches start from the committed Liberty of the corner, so it is an input too
$(LIB_TT): $(STAMP)/extract $(CHARGING)
	$(call timed,char tt,$(WILQA) char --corner tt)

$(LIB_SS): $(STAMP)/extract $(CHARGING)
	$(call timed,char ss,$(WILQA) char --corner ss)

# Energy per cycle against D activity at both corners, against tgdff_1 and the kit's
# two flip-flops. The log is kept only when the sweep and its crossover checks pass.
ACTIVITIES ?= 0,0.05,0.1,0.2,0.3,0.4,0.5

$(BUILD)/energy/gdff_1_%.log: $(STAMP)/extract $(SWEEPING)
	@mkdir -p $(@D)
	$(call timed,energy $*,$(WILQA) sim energy gdff_1 --activity $(ACTIVITIES) --corner $* | tee $@.part)
	@mv $@.part $@

views: char
	mkdir -p lef lib verilog
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/verilog/*.v verilog/

# The routed block, from synthesis to the merged GDS, on the views just built.
# Each run starts from an empty folder, so no stage is taken from an older build.
$(ROUTED): $(LIB_TT) $(LIB_SS) $(STAMP)/build $(wildcard flow/*)
	rm -rf $(BUILD)/flow
	$(call timed,flow,$(FLOW_MAKE))

flow-only:
	rm -rf $(BUILD)/flow
	$(FLOW_MAKE)

report: $(STAMP)/install
	$(call timed,report,$(WILQA) report)
	@echo
	@echo "Not met yet (signoff/pending)"
	@cat signoff/pending

# Every rule of the table at and one grid step past its limit, in one run of the kit
# deck; the tests run the same proofs without rewriting the page
proofs:
	$(WILQA) proofs --out $(BUILD)/proofs --report doc/rule_proofs.rst

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

# Netlists of the netlist checks, from the kit's LVS deck in deep mode with no
# comparison, one run folder a cell. The flow's own lvs target fails as installed.
RUN_LVS   ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
LIBERTY   ?= lib/wilqa_typ_1p20V_25C.lib
LVS_CELLS ?= $(notdir $(patsubst %/layout.py,%,$(wildcard cells/*/layout.py)))

# Only the cells named are drawn again, so a cell patched on its own need not fit the slices
lvs:
	$(WILQA) build slices/ --out $(BUILD) $(addprefix --cell ,$(LVS_CELLS))
	@rm -rf $(BUILD)/lvs && mkdir -p $(BUILD)/lvs
	@for cell in $(LVS_CELLS); do \
	  $(PYTHON) $(RUN_LVS) --layout=$(BUILD)/gds/$$cell.gds --topcell=$$cell --net_only \
	    --run_mode=deep --run_dir=$(BUILD)/lvs/$$cell > $(BUILD)/lvs/$$cell.log 2>&1 \
	    || { echo "lvs: run_lvs.py failed on $$cell, see $(BUILD)/lvs/$$cell.log"; exit 1; }; \
	  cp $(BUILD)/lvs/$$cell/$${cell}_extracted.cir $(BUILD)/lvs/$$cell.cir || exit 1; \
	  echo "lvs: wrote $(BUILD)/lvs/$$cell.cir"; \
	done

# The decks over the kit's sg13g2_stdcell: findings are printed and never fail, while
# an outcome that is neither a finding nor a clean verdict does
kitqa:
	$(WILQA) kitqa --out $(BUILD)/kitqa --report $(BUILD)/kitqa/kit_findings.rst

# The same run, rewriting the committed page
kitqa-report:
	$(WILQA) kitqa --out $(BUILD)/kitqa --report doc/kit_findings.rst

# Every slice against the slice contract, drawn with every cell. It draws for itself,
# as lvs does, so that a fault's copy never runs the install.
SLICES ?= $(filter-out pitch,$(basename $(notdir $(wildcard slices/*.yaml))))

pitch:
	$(WILQA) build slices/ --out $(BUILD)
	@status=0; \
	for slice in $(SLICES); do \
	  $(WILQA) check pitch $(BUILD)/$$slice.gds --pitch slices/pitch.yaml || status=1; \
	done; \
	exit $$status

# Both netlist checks run whole, each over every netlist, even when the first fails
checks: lvs
	@status=0; \
	$(WILQA) check clockload $(addprefix $(BUILD)/lvs/,$(addsuffix .cir,$(LVS_CELLS))) --liberty $(LIBERTY) || status=1; \
	$(WILQA) check storage $(addprefix $(BUILD)/lvs/,$(addsuffix .cir,$(LVS_CELLS))) --liberty $(LIBERTY) || status=1; \
	exit $$status

signoff: $(ROUTED) $(ENERGY_TT)
	$(SIGNOFF) run $(CONFIG)

# Every step runs even when one before it fails, so one CI run shows every verdict.
# A failed step's name is kept in FAILED and ends the target with exit 1.
FAILED = $(BUILD)/test.failed
test_step = -$(call timed,$(1),$(2) || { echo "$(1)" >> $(FAILED); false; })
test_make = -@$(MAKE) $(1) || { echo "$(1)" >> $(FAILED); false; }

test:
	@rm -f $(FAILED)
	$(call test_make,flow)
	$(call test_make,energy-tt)
	$(call test_step,netlist checks,$(MAKE) checks)
	$(call test_step,pitch,$(MAKE) pitch)
	$(call test_step,kit decks,$(MAKE) kitqa)
	$(call test_step,pytest,$(PYTHON) -m pytest -q tests)
	$(call test_step,signoff run,$(SIGNOFF) run $(CONFIG))
	@if [ -s $(FAILED) ]; then echo "test: failed: $$(paste -sd, $(FAILED))"; exit 1; fi

# make and make test, whole, in a fresh clone of HEAD on 2 cores
bench:
	$(PYTHON) tests/bench.py

# ------------------------------------------------------------------------------
# Housekeeping
# ------------------------------------------------------------------------------

clean:
	rm -rf $(BUILD) .pytest_cache
