# rowblock: OpenROAD-flow-scripts design on the SHAPT row cells (platform ihp-sg13g2).
# Run through `make rowblock` (shapt/rowblock.py), which sets SHAPT_ROOT and WORK_HOME=out/rowblock.
export DESIGN_NAME     = rowblock
export DESIGN_NICKNAME = rowblock
export PLATFORM        = ihp-sg13g2

export ROWBLOCK_DIR = $(SHAPT_ROOT)/blocks/rowblock
export VERILOG_FILES = $(ROWBLOCK_DIR)/rowblock.v
export SDC_FILE      = $(ROWBLOCK_DIR)/rowblock.sdc

# our cells: LEF, GDS (written by shapt.rowblock from the generators), Liberty per corner
export ADDITIONAL_LEFS      = $(SHAPT_ROOT)/views/lef/shapt_row.lef
export ADDITIONAL_GDS       = $(SHAPT_ROOT)/out/rowblock/shapt_row.gds
export ROW_LIB_DIR ?= $(SHAPT_ROOT)/views/lib
export ADDITIONAL_TYP_LIBS  = $(ROW_LIB_DIR)/shapt_row_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(ROW_LIB_DIR)/shapt_row_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(ROW_LIB_DIR)/shapt_row_fast_1p32V_m40C.lib

# our cells are placed as instantiated, never picked by synthesis or the resizer
# and dont_touch (PRE_FLOORPLAN_TCL) keeps the buffers (CLKBUF, BUF_X*) from being removed
export PRE_FLOORPLAN_TCL = $(ROWBLOCK_DIR)/dont_touch.tcl
export DONT_USE_CELLS += INV_X1 INV_X2 INV_X4 CLKBUF TAP XOR2_X1 XOR2_X2 FA_X1 FA_X2 CSEL4 BUF_X1 BUF_X2 BUF_X4 BUF_X8

# our cells are tapless: TAP (two sites) fills the row gaps first, so ties sit all
# along every row; the kit cells carry their own.  A one-site gap takes a sg13g2_fill_1,
# beside one of our cells too: every cell draws the kit's VSS pSD band, which the
# fill_1's piece merges with (no padding; tests/test_abutment.py, shapt/tile.py kit_abutment)
export FILL_CELLS = TAP sg13g2_fill_1
# power: Metal1 followpins to a TopMetal ring only (no stripe via stacks over our
# cells' Metal2/Metal3)
export PDN_TCL = $(ROWBLOCK_DIR)/pdn.tcl

# wide and low: CSEL4 (64.32 um) must fit a row
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 0.5
export PLACE_DENSITY    = 0.62
export USE_FILL         = 0
export SKIP_LAST_GASP   = 1
# the detailed router takes the access points that global routing's pin_access
# stored in 5_1_grt.odb instead of computing them a second time (half its runtime)
export DETAILED_ROUTE_ARGS = -no_pin_access -verbose 1 -drc_report_iter_step 5
