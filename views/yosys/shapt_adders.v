// SHAPT adder map for Yosys: the ADDER_MAP_FILE of OpenROAD-flow-scripts (scripts/synth.tcl runs
// `extract_fa; techmap -map $ADDER_MAP_FILE; techmap`).  See views/yosys/README.md.
//
// extract_fa writes every full and half adder it finds as a `$fa` cell (WIDTH 1 each; this map
// takes any WIDTH, one bit at a time): Y = A ^ B ^ C (sum), X = maj(A, B, C) (carry), both
// true, not inverted (extract_fa puts the inverters it needs outside the cell).  FA_X1
// computes S = A ^ B ^ CI and CO = (A B) + (CI (A + B)) (its Liberty functions and the CDL's
// two inverting stages, each followed by an output inverter), so Y -> S and X -> CO.
//
// A bit with three live inputs becomes one FA_X1: the smallest FA (39.92 um^2, 10.56 um wide;
// FA_X2 45.36 um^2, 12.00 um wide).  The resizer can swap it for FA_X2 (the same function and
// pins; neither cell has a cell_footprint, so they also match under MATCH_CELL_FOOTPRINT)
// unless FA_X2 is in DONT_USE_CELLS.
//
// A bit with a constant input (extract_fa's half adders carry C = 0) stays generic logic: the
// following `techmap` and abc map it to XOR/AND gates.  SHAPT has no half-adder cell, and a
// 28-device FA_X1 with a tied input is larger than an XOR2 and an AND2.

(* techmap_celltype = "$fa" *)
module _shapt_fa (A, B, C, X, Y);
  parameter WIDTH = 1;

  (* force_downto *)
  input [WIDTH-1:0] A, B, C;
  (* force_downto *)
  output [WIDTH-1:0] X, Y;

  // set by techmap: 1 where the input bit is a constant
  parameter _TECHMAP_CONSTMSK_A_ = {WIDTH{1'b0}};
  parameter _TECHMAP_CONSTMSK_B_ = {WIDTH{1'b0}};
  parameter _TECHMAP_CONSTMSK_C_ = {WIDTH{1'b0}};

  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : slice
      if (_TECHMAP_CONSTMSK_A_[i] || _TECHMAP_CONSTMSK_B_[i] || _TECHMAP_CONSTMSK_C_[i]) begin : generic
        assign Y[i] = A[i] ^ B[i] ^ C[i];
        assign X[i] = (A[i] & B[i]) | (C[i] & (A[i] | B[i]));
      end else begin : fa
        FA_X1 fa (.A(A[i]), .B(B[i]), .CI(C[i]), .S(Y[i]), .CO(X[i]));
      end
    end
  endgenerate
endmodule
