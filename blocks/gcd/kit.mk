# gcd with the kit's cells only: the flow's own design for this platform, its config.mk,
# SDC and Verilog read from $(FLOW_HOME) at run time, as shipped but for two settings
# (the fill cells, and the detailed router's pin access, as blocks/gcd/config.mk).
# Run through `make gcd` (shapt/gcdblock.py) beside blocks/gcd/config.mk.
include $(FLOW_HOME)/designs/ihp-sg13g2/gcd/config.mk

# the platform's fill cells without its decaps: a sg13g2_decap_4 beside a sg13g2_and2_1 is
# an M1.b error in the kit's full DRC deck (measured on the shipped gcd), and write_cdl
# leaves the decaps out of the netlist, so the kit LVS does not match either (the same
# setting as blocks/kitadder; the SHAPT variant has no decap fill either)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the detailed router takes the access points that global routing's pin_access stored in
# 5_1_grt.odb instead of computing them a second time (as blocks/rowblock/config.mk); the
# same setting in both variants (ORFS's default -droute_end_iter 64 kept)
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5
