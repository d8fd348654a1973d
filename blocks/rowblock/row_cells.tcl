# the SHAPT row cells that rowblock instantiates (TAP is a filler)
set shapt_row_cells {INV_X1 INV_X2 INV_X4 CLKBUF XOR2_X1 XOR2_X2 FA_X1 FA_X2 CSEL4 BUF_X1 BUF_X2 BUF_X4 BUF_X8}
