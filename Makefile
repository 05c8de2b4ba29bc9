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

.PHONY: all install build extract char views energy energy-ci flow flow-only report proofs lvs checks pitch kitqa kitqa-report signoff test bench clean

# ------------------------------------------------------------------------------
# Default flow
# ------------------------------------------------------------------------------

# Steps run one after another, also under make -j, because build needs the
# package that install puts in place.
all:
	$(MAKE) install
	$(MAKE) build
	$(MAKE) char
	$(MAKE) energy
	$(MAKE) flow-only
	$(MAKE) report

install:
	$(PYTHON) -m pip install -q -e .

build:
	$(WILQA) build slices/ --out $(BUILD)

# Netlists with parasitics, the very ones that signoff simulates, and the kit's cells
# that the energy bench drives or compares, extracted by the same run into build/ only
KIT_CELLS ?= sg13g2_dfrbpq_1 sg13g2_dfrbp_1 sg13g2_buf_1 sg13g2_inv_1

extract: build
	$(SIGNOFF) extract $(CONFIG)
	$(SIGNOFF) extract $(CONFIG) $(KIT_CELLS)

char: extract
	$(WILQA) char --corner tt
	$(WILQA) char --corner ss

# Energy per cycle against D activity: the whole sweep at both corners here, and in
# CI the typical corner against tgdff_1 and sg13g2_dfrbpq_1 alone
# A crossover between 0.2 and 0.5 interpolated 0.364 against tgdff_1 before the
# re-sizing, where a run at 0.375 lay 2.15 % off, so the sweep holds 0.3 and 0.4 as well.
ACTIVITIES ?= 0,0.05,0.1,0.2,0.3,0.4,0.5

energy: extract
	$(WILQA) sim energy gdff_1 --activity $(ACTIVITIES) --corner tt
	$(WILQA) sim energy gdff_1 --activity $(ACTIVITIES) --corner ss

ENERGY_CI = $(WILQA) sim energy gdff_1 --activity $(ACTIVITIES) --corner tt \
            --reference tgdff_1 --reference sg13g2_dfrbpq_1

# A sweep that ran and missed a crossover check (exit 1) passes here only while
# signoff/pending lists the miss; one that could not run (exit 2) always fails.
energy-ci: extract
	@$(ENERGY_CI); energy=$$?; \
	if [ $$energy -eq 1 ] && grep -q '^plan:miss:energy_crossover_check ' signoff/pending; then \
	  echo "energy: the missed crossover check is listed in signoff/pending"; exit 0; fi; \
	exit $$energy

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

# Every slice against the slice contract, drawn with every cell
SLICES ?= $(filter-out pitch,$(basename $(notdir $(wildcard slices/*.yaml))))

pitch: build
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

signoff: flow
	$(SIGNOFF) run $(CONFIG)

# Every step runs even when one before it fails, so one CI run shows every verdict.
test: flow
	@status=0; \
	$(MAKE) energy-ci || status=1; \
	$(MAKE) checks || status=1; \
	$(MAKE) pitch || status=1; \
	$(MAKE) kitqa || status=1; \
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
