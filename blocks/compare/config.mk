# compare: the SHAPT adder (carry-tree macro + row-cell sum stage) and the kit adder
# (sg13g2_stdcell, TIGHT settings of blocks/kitadder) in one OpenROAD block, platform
# ihp-sg13g2.  Run by python3 -m shapt.compare.block, which writes the inputs under
# COMPARE_IN (out/compare/block/in) and sets SHAPT_ROOT, COMPARE_* and WORK_HOME.
export DESIGN_NAME     = compare
export DESIGN_NICKNAME = compare
export PLATFORM        = ihp-sg13g2

export COMPARE_DIR = $(SHAPT_ROOT)/blocks/compare
export COMPARE_MACRO ?= BK32_MIX
export VERILOG_FILES = $(COMPARE_DIR)/compare.v \
                       $(SHAPT_ROOT)/views/verilog/SHAPT_ADD32_MIX.v \
                       $(SHAPT_ROOT)/blocks/kitadder/kitadder.v
export SDC_FILE      = $(COMPARE_DIR)/compare.sdc
export KITADDER_PERIOD ?= 0.4
export ABC_CLOCK_PERIOD_IN_PS ?= $(shell echo $(KITADDER_PERIOD) | awk '{print $$1*1000}')

# the macro (GDS with the row cells it is built from, LEF with the TopMetal1 power
# pads as ports, a pin-only Liberty) and our row cells (LEF, Liberty per corner)
export ADDITIONAL_LEFS      = $(COMPARE_IN)/$(COMPARE_MACRO).lef $(SHAPT_ROOT)/views/lef/shapt_row.lef
export ADDITIONAL_GDS       = $(COMPARE_IN)/shapt.gds
export ADDITIONAL_TYP_LIBS  = $(SHAPT_ROOT)/views/lib/shapt_row_typ_1p20V_25C.lib $(COMPARE_IN)/$(COMPARE_MACRO)_typ.lib
export ADDITIONAL_SLOW_LIBS = $(SHAPT_ROOT)/views/lib/shapt_row_slow_1p08V_125C.lib $(COMPARE_IN)/$(COMPARE_MACRO)_slow.lib
export ADDITIONAL_FAST_LIBS = $(SHAPT_ROOT)/views/lib/shapt_row_fast_1p32V_m40C.lib $(COMPARE_IN)/$(COMPARE_MACRO)_fast.lib
export DONT_USE_CELLS += INV_X1 INV_X2 INV_X4 CLKBUF TAP XOR2_X1 XOR2_X2 FA_X1 FA_X2 CSEL4 BUF_X1 BUF_X2 BUF_X4 BUF_X8

# the kit adder's TIGHT settings (shapt/compare/kitadder.py TIGHT_FLOW, COMMON_FLOW)
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1
export SYNTH_WRAPPED_ADDERS = KOGGE_STONE
export DONT_BUFFER_PORTS = 1
export TNS_END_PERCENT = 100

# floorplan: fixed die; the macro placed by macro.tcl; SHAPT cells untouched
export DIE_AREA  = $(COMPARE_DIE)
export CORE_AREA = $(COMPARE_CORE)
export PLACE_DENSITY ?= 0.60
export MACRO_PLACEMENT_TCL = $(COMPARE_DIR)/macro.tcl
export MACRO_PLACE_HALO = $(COMPARE_HALO) $(COMPARE_HALO)
export PRE_FLOORPLAN_TCL = $(COMPARE_DIR)/dont_touch.tcl
export POST_FLOORPLAN_TCL = $(COMPARE_DIR)/dont_touch.tcl
export PRE_GLOBAL_ROUTE_TCL = $(COMPARE_DIR)/release_nets.tcl
export PDN_TCL = $(COMPARE_DIR)/pdn.tcl
export SKIP_REPAIR_TIE_FANOUT = 1
# the macro has no logic function: not a box for abc9 (the wrapped-adder synthesis)
export UNSET_ABC9_BOX_CELLS = =$(COMPARE_MACRO)

# our cells are tapless: TAP first in the fillers (ties all along the rows), then the
# kit's fill cells (its decaps break M1.b in the full deck)
export FILL_CELLS = TAP sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 0
export SKIP_LAST_GASP = 1
# the detailed router takes the access points that global routing's pin_access stored in
# 5_1_grt.odb instead of computing them a second time (as blocks/rowblock/config.mk; the
# CI run of 489f0bc on 2 cores spent 325 s on the second pass; ORFS's own default
# -droute_end_iter 64 kept)
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5
