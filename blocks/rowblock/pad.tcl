# rowblock (PRE_DETAIL_PLACE_TCL, PRE_CTS_TCL, PRE_GLOBAL_ROUTE_TCL): two empty
# sites on each side of every row cell, for the fillers.  Our cells carry no pSD
# strip along the VSS rail; the kit's sg13g2_fill_1 carries a 0.62 x 0.36 one
# that meets pSD.k (0.25 um2) only by merging with a neighbour's.  A one-site gap
# between a row cell and a cell without such a strip got a lone fill_1 (pSD.k);
# with two sites of padding every gap beside a row cell takes a TAP (two sites,
# full-width pSD strip), and a fill_1 there always sits against that TAP.
source $::env(ROWBLOCK_DIR)/row_cells.tcl
set_placement_padding -masters $shapt_row_cells -left 2 -right 2
