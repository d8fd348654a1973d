// compare: the SHAPT 32-bit adder (BK32_MIX macro + row-cell sum stage,
// views/verilog/SHAPT_ADD32_MIX.v) beside the kit's adder (blocks/kitadder/kitadder.v,
// a + b from sg13g2_stdcell), one block, separate operands so that each adder is
// driven and measured on its own.  Built by python3 -m shapt.compare.block.
module compare (
  input  wire        clk,      // SHAPT: domino clock (low precharge, high evaluate)
  input  wire [31:0] a,
  input  wire [31:0] b,
  output wire [31:0] s,
  output wire        cout,
  input  wire [31:0] ka,       // kit adder
  input  wire [31:0] kb,
  output wire [31:0] ks,
  output wire        kcout
);
  SHAPT_ADD32_MIX u_shapt (.clk(clk), .a(a), .b(b), .s(s), .cout(cout));
  kitadder u_kit (.a(ka), .b(kb), .s(ks), .cout(kcout));
endmodule
