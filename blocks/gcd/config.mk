# gcd on the SHAPT row cells: the flow's own design for this platform (config, SDC and
# Verilog read from $(FLOW_HOME) at run time, as shipped), with the SHAPT row views added
# and the kit cells that SHAPT replaces in DONT_USE_CELLS.  Only our settings are here.
# Run through `make gcd` (shapt/gcdblock.py), which sets SHAPT_ROOT, SHAPT_GDS and WORK_HOME;
# the kit-only variant runs the shipped config.mk itself.
include $(FLOW_HOME)/designs/ihp-sg13g2/gcd/config.mk

# SHAPT's row views: LEF, GDS (every row cell, written by shapt.gcdblock), Liberty per corner
export ADDITIONAL_LEFS      += $(SHAPT_ROOT)/views/lef/shapt_row.lef
export ADDITIONAL_GDS       += $(SHAPT_GDS)
export ADDITIONAL_TYP_LIBS  += $(SHAPT_ROOT)/views/lib/shapt_row_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(SHAPT_ROOT)/views/lib/shapt_row_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS += $(SHAPT_ROOT)/views/lib/shapt_row_fast_1p32V_m40C.lib

# the kit cells SHAPT replaces: its inverters (INV_X1/X2/X4 and, by chaining, the larger
# drives) and its XOR2 (XOR2_X1/X2)
export DONT_USE_CELLS += sg13g2_inv_1 sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16 \
                         sg13g2_xor2_1
# full adders to FA_X1 (views/yosys/shapt_adders.v; README "Adder map")
export ADDER_MAP_FILE = $(SHAPT_ROOT)/views/yosys/shapt_adders.v
# SHAPT's data buffers, smallest first, pins A -> Y: the one setting of the buffer list.
# They replace the kit's buffers and its delay cells (which the resizer takes as buffers
# otherwise), synthesis's pass-through buffer and ABC's driver (override: the platform's
# config, read after this one, sets those two with =).  Empty: the kit's buffers stay in use
export SHAPT_BUFFERS ?= BUF_X1 BUF_X2 BUF_X4 BUF_X8
ifneq ($(strip $(SHAPT_BUFFERS)),)
export DONT_USE_CELLS += sg13g2_buf_1 sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8 sg13g2_buf_16 \
                         sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1
override export MIN_BUF_CELL_AND_PORTS = $(firstword $(SHAPT_BUFFERS)) A Y
override export ABC_DRIVER_CELL = $(lastword $(SHAPT_BUFFERS))
endif

# our cells are tapless: TAP (two sites) fills the row gaps, so ties sit all along every
# row; a one-site gap takes a sg13g2_fill_1
export FILL_CELLS = TAP sg13g2_fill_1

# the detailed router takes the access points that global routing's pin_access stored in
# 5_1_grt.odb instead of computing them a second time (as blocks/rowblock/config.mk); the
# same setting in both variants (ORFS's default -droute_end_iter 64 kept)
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5
