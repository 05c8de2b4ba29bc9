# ==============================================================================
# config.mk : OpenROAD flow settings of the routed block
# ==============================================================================

WILQA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
WILQA_BUILD ?= $(WILQA_ROOT)/build

export DESIGN_NAME     = wilqa_block
export DESIGN_NICKNAME = wilqa_block
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(WILQA_ROOT)/flow/wilqa_block.v
export SDC_FILE      = $(WILQA_ROOT)/flow/wilqa_block.sdc

# ------------------------------------------------------------------------------
# Library views from the build
# ------------------------------------------------------------------------------

WILQA_CELLS := tgdff_1 gdff_1 glatn_1 glatp_1 tapend_1 fill_1 fill_2

export ADDITIONAL_LEFS      = $(foreach cell,$(WILQA_CELLS),$(WILQA_BUILD)/lef/$(cell).lef)
export ADDITIONAL_GDS       = $(foreach cell,$(WILQA_CELLS),$(WILQA_BUILD)/gds/$(cell).gds)
export ADDITIONAL_LIBS      = $(WILQA_BUILD)/lib/wilqa_typ_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS  = $(WILQA_BUILD)/lib/wilqa_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(WILQA_BUILD)/lib/wilqa_slow_1p08V_125C.lib

# The RTL instantiates the library's cells by name, so synthesis and repair
# must never pick them for logic of their own.
export DONT_USE_CELLS += $(WILQA_CELLS)

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

export TAPCELL_TCL      = $(WILQA_ROOT)/flow/tap.tcl
export WILQA_TAP_CELL   = tapend_1
export WILQA_TAP_GAP_UM := $(shell python3 -c "import yaml; print(yaml.safe_load(open('$(WILQA_ROOT)/slices/pitch.yaml'))['tap_span']['gap'])")

# The library's own one- and two-site fill, the kit's wider fill, never the kit's decaps
export FILL_CELLS = fill_1 fill_2 sg13g2_fill_4 sg13g2_fill_8

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

# Every Metal1 rail climbs to the TopMetal1 ring on the left and right sides,
# and Metal3 pins among those via stacks kept the detailed router busy for
# more than twenty iterations, so the pins go on the top and bottom edges.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
