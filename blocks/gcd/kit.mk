# gcd with the kit's cells only: the flow's own design for this platform, its config.mk,
# SDC and Verilog read from $(FLOW_HOME) at run time, as shipped but for one setting.
# Run through `make gcd` (shapt/gcdblock.py) beside blocks/gcd/config.mk.
include $(FLOW_HOME)/designs/ihp-sg13g2/gcd/config.mk

# the platform's fill cells without its decaps: a sg13g2_decap_4 beside a sg13g2_and2_1 is
# an M1.b error in the kit's full DRC deck (measured on the shipped gcd), and write_cdl
# leaves the decaps out of the netlist, so the kit LVS does not match either (the same
# setting as blocks/kitadder; the SHAPT variant has no decap fill either)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
