// SHAPT static row cells: one module per cell of shapt/cells/{XOR2_X1,XOR2_X2,FA_X1,FA_X2,CSEL4,BUF_X*}.cdl,
// same name and ports in the .SUBCKT order.  Written by hand from the cells' equations
// (shapt/model.py ROW_MODEL); checked in Icarus on every input vector by
// python3 -m shapt.views.verilog_check.  INV_X1/X2/X4, CLKBUF and TAP are in shapt_cells.v.
`timescale 1ns/1ps

// sum-stage XOR slice: Y = A xor B (NOR2 + AOI21 in the layout)
module XOR2_X1 (input wire A, input wire B, output wire Y, inout wire VDD, inout wire VSS);
  wire nx = ~(A | B);
  assign Y = ~(nx | (A & B));
endmodule

module XOR2_X2 (input wire A, input wire B, output wire Y, inout wire VDD, inout wire VSS);
  wire nx = ~(A | B);
  assign Y = ~(nx | (A & B));
endmodule

// mirror full adder: Cob = not(maj), Sb = not(sum), inverted to CO and S
module FA_X1 (input wire A, input wire B, input wire CI, output wire S, output wire CO,
              inout wire VDD, inout wire VSS);
  wire Cob = ~((A & B) | (CI & (A | B)));
  wire Sb = ~((A & B & CI) | (Cob & (A | B | CI)));
  assign CO = ~Cob;
  assign S = ~Sb;
endmodule

module FA_X2 (input wire A, input wire B, input wire CI, output wire S, output wire CO,
              inout wire VDD, inout wire VSS);
  wire Cob = ~((A & B) | (CI & (A | B)));
  wire Sb = ~((A & B & CI) | (Cob & (A | B | CI)));
  assign CO = ~Cob;
  assign S = ~Sb;
endmodule

// carry-select sum block of a 4-bit group: sums for carry-in 0 and 1, selected by cin
module CSEL4 (input wire p0, input wire p1, input wire p2, input wire p3,
              input wire g0, input wire g1, input wire g2, input wire cin,
              output wire s0, output wire s1, output wire s2, output wire s3,
              inout wire VDD, inout wire VSS);
  // local carries for carry-in 0 and 1
  wire c1_0 = g0;              wire c1_1 = g0 | p0;
  wire c2_0 = g1 | (p1 & c1_0); wire c2_1 = g1 | (p1 & c1_1);
  wire c3_0 = g2 | (p2 & c2_0); wire c3_1 = g2 | (p2 & c2_1);
  // candidate sums and the select
  assign s0 = p0 ^ cin;
  assign s1 = cin ? (p1 ^ c1_1) : (p1 ^ c1_0);
  assign s2 = cin ? (p2 ^ c2_1) : (p2 ^ c2_0);
  assign s3 = cin ? (p3 ^ c3_1) : (p3 ^ c3_0);
endmodule

// data buffers: Y = A (two inverter stages in the layout); not clock cells (CLKBUF is)
module BUF_X1 (input wire A, output wire Y, inout wire VDD, inout wire VSS);
  wire nA = ~A;
  assign Y = ~nA;
endmodule

module BUF_X2 (input wire A, output wire Y, inout wire VDD, inout wire VSS);
  wire nA = ~A;
  assign Y = ~nA;
endmodule

module BUF_X4 (input wire A, output wire Y, inout wire VDD, inout wire VSS);
  wire nA = ~A;
  assign Y = ~nA;
endmodule

module BUF_X8 (input wire A, output wire Y, inout wire VDD, inout wire VSS);
  wire nA = ~A;
  assign Y = ~nA;
endmodule
