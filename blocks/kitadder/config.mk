# kitadder: a 32-bit adder from sg13g2_stdcell alone (the kit side of the specification's §6.5).
# Driven by shapt/compare/kitadder.py, which sets per variant (TIGHT / RELAXED):
#   KITADDER_PERIOD  the combinational budget in ns (kitadder.sdc)
#   SYNTH_ARGS, ABC_AREA, SYNTH_WRAPPED_ADDERS, SWAP_ARITH_OPERATORS, WORK_HOME, FLOW_VARIANT
KITADDER_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = kitadder
export DESIGN_NICKNAME = kitadder
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(KITADDER_DIR)/kitadder.v
export SDC_FILE      = $(KITADDER_DIR)/kitadder.sdc

export KITADDER_PERIOD ?= 1.0
export ABC_CLOCK_PERIOD_IN_PS ?= $(shell echo $(KITADDER_PERIOD) | awk '{print $$1*1000}')

export CORE_UTILIZATION ?= 40
export PLACE_DENSITY ?= 0.70
export TNS_END_PERCENT = 100

# fill cells alone: the kit's decap cells break rule M1.b in the full DRC deck
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
