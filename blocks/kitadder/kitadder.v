// KIT side of the adder comparison (the specification §6.5): the plain 32-bit adder,
// built from sg13g2_stdcell alone by the flow (blocks/kitadder/config.mk). Combinational: no clock, no carry-in.
module kitadder (
    input  wire [31:0] a,
    input  wire [31:0] b,
    output wire [31:0] s,
    output wire        cout
);
  assign {cout, s} = a + b;
endmodule
