// SHAPT cell library: logic models of the hand netlists (shapt/cells/*.cdl).
// Written by hand from eqs. 1-5 of "Design of high-speed low-power parallel-prefix
// adder trees in nanometer technologies" (eqs. 1-4 in Section 2, eq. 5 in Section 3.2).
// Port names and order follow each .SUBCKT line; VDD/VSS are inout, unused.
// Domino cells: clk = 0 precharges (every dynamic node high, every output 0);
// clk = 1 evaluates (output = function of the inputs).  Dynamic nodes are
// modelled as  X = ~(clk & pulldown)  and named as in the CDL comments.
`timescale 1ns/1ps
`default_nettype none

// ------------------------------------------------------------ static cells
module INV_X1 (input wire A, output wire Y, inout wire VDD, inout wire VSS);
  assign Y = ~A;
endmodule

module INV_X2 (input wire A, output wire Y, inout wire VDD, inout wire VSS);
  assign Y = ~A;
endmodule

module INV_X4 (input wire A, output wire Y, inout wire VDD, inout wire VSS);
  assign Y = ~A;
endmodule

// non-inverting clock buffer: A -> nA -> CK
module CLKBUF (input wire A, output wire CK, inout wire VDD, inout wire VSS);
  wire nA = ~A;
  assign CK = ~nA;
endmodule

// well / substrate ties only
module TAP (inout wire VDD, inout wire VSS);
endmodule

// ------------------------------------------------------------ domino gates
// footed domino OR2 (the paper's Fig. 2a, Section 3.1): X precharged high, Z = ~X
module DOM_OR2 (input wire A, input wire B, input wire clk, output wire Z,
                inout wire VDD, inout wire VSS);
  wire X = ~(clk & (A | B));
  assign Z = ~X;
endmodule

// footed domino AND2 (the paper's Fig. 2b, Section 3.1)
module DOM_AND2 (input wire A, input wire B, input wire clk, output wire Z,
                 inout wire VDD, inout wire VSS);
  wire X = ~(clk & (A & B));
  assign Z = ~X;
endmodule

// ------------------------------------------------------------ LEV1 (the paper's eq. 1, Section 2)
// conventional domino: p_i = a_i | b_i, g_i = a_i & b_i (footed, low in
// precharge), GP = p3 p2 p1 p0, GG = g3 + p3 (g2 + p2 (g1 + p1 g0)) (footless)
module LEV1_DOM (input wire a0, input wire a1, input wire a2, input wire a3,
                 input wire b0, input wire b1, input wire b2, input wire b3,
                 input wire clk, output wire GP, output wire GG,
                 inout wire VDD, inout wire VSS);
  wire p0 = clk & (a0 | b0);
  wire p1 = clk & (a1 | b1);
  wire p2 = clk & (a2 | b2);
  wire p3 = clk & (a3 | b3);
  wire g0 = clk & (a0 & b0);
  wire g1 = clk & (a1 & b1);
  wire g2 = clk & (a2 & b2);
  wire g3 = clk & (a3 & b3);
  assign GP = clk & (p3 & p2 & p1 & p0);
  assign GG = clk & (g3 | (p3 & (g2 | (p2 & (g1 | (p1 & g0))))));
endmodule

// New_CD LEV1 (the paper's eq. 5, Section 3.2): four footed active-low dynamic nodes, then NOR2 / OAI21
module LEV1_CD (input wire a0, input wire a1, input wire a2, input wire a3,
                input wire b0, input wire b1, input wire b2, input wire b3,
                input wire clk, output wire GP, output wire GG,
                inout wire VDD, inout wire VSS);
  wire nP10 = ~(clk & ((a1 | b1) & (a0 | b0)));
  wire nG10 = ~(clk & ((a1 & b1) | ((a1 | b1) & a0 & b0)));
  wire nP32 = ~(clk & ((a3 | b3) & (a2 | b2)));
  wire nG32 = ~(clk & ((a3 & b3) | ((a3 | b3) & a2 & b2)));
  assign GP = ~(nP32 | nP10);                 // NOR2
  assign GG = ~(nG32 & (nP32 | nG10));        // OAI21
endmodule

// ------------------------------------------------------------ LEV2 (the paper's eq. 2, Section 2)
module LEV2_DOM (input wire P0, input wire P1, input wire P2, input wire P3,
                 input wire G0, input wire G1, input wire G2, input wire G3,
                 input wire clk, output wire GGP, output wire GGG,
                 inout wire VDD, inout wire VSS);
  assign GGP = clk & (P3 & P2 & P1 & P0);
  assign GGG = clk & (G3 | (P3 & (G2 | (P2 & (G1 | (P1 & G0))))));
endmodule

// ------------------------------------------------------------ LEV3 (the paper's eqs. 3-4, Section 2)
// all-domino: dynamic nodes X1 (c8), X2 (c12), X3 (c16), each with an inverter
module LEV3_DOM (input wire P0, input wire P1, input wire P2, input wire P3,
                 input wire G0, input wire G1, input wire G2, input wire G3,
                 input wire clk, output wire PP, output wire c8,
                 output wire c12, output wire c16,
                 inout wire VDD, inout wire VSS);
  wire XP = ~(clk & (P3 & P2 & P1 & P0));
  wire X1 = ~(clk & (G1 | (P1 & G0)));
  wire X2 = ~(clk & (G2 | (P2 & (G1 | (P1 & G0)))));
  wire X3 = ~(clk & (G3 | (P3 & (G2 | (P2 & (G1 | (P1 & G0)))))));
  assign PP  = ~XP;
  assign c8  = ~X1;
  assign c12 = ~X2;
  assign c16 = ~X3;
endmodule

// domino-compound LEV3: footless active-low dynamic nodes, static NOR2/OAI21/
// INV after them
module LEV3_CD (input wire P0, input wire P1, input wire P2, input wire P3,
                input wire G0, input wire G1, input wire G2, input wire G3,
                input wire clk, output wire PP, output wire c8,
                output wire c12, output wire c16,
                inout wire VDD, inout wire VSS);
  wire nP10 = ~(clk & (P1 & P0));
  wire nG10 = ~(clk & (G1 | (P1 & G0)));
  wire nP32 = ~(clk & (P3 & P2));
  wire nG32 = ~(clk & (G3 | (P3 & G2)));
  wire nP2  = ~(clk & P2);
  wire nG2  = ~(clk & G2);
  assign PP  = ~(nP32 | nP10);               // NOR2
  assign c16 = ~(nG32 & (nP32 | nG10));      // OAI21
  assign c8  = ~nG10;                        // INV
  assign c12 = ~(nG2 & (nP2 | nG10));        // OAI21
endmodule

`default_nettype wire

// ------------------------------------------------------------ sized drives (shapt/sizing.py)
// each its X1 drive's logic (the widths differ only): an instance of the X1 module

module CLKBUF_X4 (input wire A, output wire CK, inout wire VDD, inout wire VSS);
  CLKBUF x1 (.A(A), .CK(CK), .VDD(VDD), .VSS(VSS));
endmodule

module LEV1_DOM_X4 (input wire a0, input wire a1, input wire a2, input wire a3,
                    input wire b0, input wire b1, input wire b2, input wire b3,
                    input wire clk, output wire GP, output wire GG,
                    inout wire VDD, inout wire VSS);
  LEV1_DOM x1 (.a0(a0), .a1(a1), .a2(a2), .a3(a3), .b0(b0), .b1(b1), .b2(b2), .b3(b3),
        .clk(clk), .GP(GP), .GG(GG), .VDD(VDD), .VSS(VSS));
endmodule

module LEV1_CD_X4 (input wire a0, input wire a1, input wire a2, input wire a3,
                   input wire b0, input wire b1, input wire b2, input wire b3,
                   input wire clk, output wire GP, output wire GG,
                   inout wire VDD, inout wire VSS);
  LEV1_CD x1 (.a0(a0), .a1(a1), .a2(a2), .a3(a3), .b0(b0), .b1(b1), .b2(b2), .b3(b3),
        .clk(clk), .GP(GP), .GG(GG), .VDD(VDD), .VSS(VSS));
endmodule

module LEV2_DOM_X4 (input wire P0, input wire P1, input wire P2, input wire P3,
                    input wire G0, input wire G1, input wire G2, input wire G3,
                    input wire clk, output wire GGP, output wire GGG,
                    inout wire VDD, inout wire VSS);
  LEV2_DOM x1 (.P0(P0), .P1(P1), .P2(P2), .P3(P3), .G0(G0), .G1(G1), .G2(G2), .G3(G3),
        .clk(clk), .GGP(GGP), .GGG(GGG), .VDD(VDD), .VSS(VSS));
endmodule

module LEV3_DOM_X4 (input wire P0, input wire P1, input wire P2, input wire P3,
                    input wire G0, input wire G1, input wire G2, input wire G3,
                    input wire clk, output wire PP, output wire c8,
                    output wire c12, output wire c16,
                    inout wire VDD, inout wire VSS);
  LEV3_DOM x1 (.P0(P0), .P1(P1), .P2(P2), .P3(P3), .G0(G0), .G1(G1), .G2(G2), .G3(G3),
        .clk(clk), .PP(PP), .c8(c8), .c12(c12), .c16(c16), .VDD(VDD), .VSS(VSS));
endmodule

module LEV3_CD_X4 (input wire P0, input wire P1, input wire P2, input wire P3,
                   input wire G0, input wire G1, input wire G2, input wire G3,
                   input wire clk, output wire PP, output wire c8,
                   output wire c12, output wire c16,
                   inout wire VDD, inout wire VSS);
  LEV3_CD x1 (.P0(P0), .P1(P1), .P2(P2), .P3(P3), .G0(G0), .G1(G1), .G2(G2), .G3(G3), .clk(clk),
        .PP(PP), .c8(c8), .c12(c12), .c16(c16), .VDD(VDD), .VSS(VSS));
endmodule
