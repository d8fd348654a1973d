// rowblock: a 32-bit adder built on the SHAPT row cells, for the OpenROAD flow.
//   bits 0..7   ripple carry through FA_X1 (bit 7: FA_X2, it drives the group carry)
//   bits 8..31  p = a ^ b in XOR2_X1 slices (XOR2_X2 for bits 28..31), g = a & b and
//               the group carries c8..c28 from a behavioural stand-in (kit gates after
//               synthesis), sums in six CSEL4 carry-select blocks
//   cin buffered through INV_X1 -> INV_X2 -> CLKBUF; cout through INV_X4 -> INV_X1.
// Every row cell is instantiated (TAP comes from the flow's tap/fill step).
// Supplies are not ports of the instances: the flow connects VDD/VSS by pin name.
module rowblock (
  input  wire [31:0] a,
  input  wire [31:0] b,
  input  wire        cin,
  output wire [31:0] s,
  output wire        cout
);
  wire [32:0] c;
  wire [31:0] p;
  wire [31:0] g;
  wire cin_n, cin_b;

  INV_X1 u_ci0 (.A(cin), .Y(cin_n));
  INV_X2 u_ci1 (.A(cin_n), .Y(cin_b));
  CLKBUF u_ci2 (.A(cin_b), .CK(c[0]));

  // ripple part
  genvar i;
  generate
    for (i = 0; i < 7; i = i + 1) begin : rip
      FA_X1 u_fa (.A(a[i]), .B(b[i]), .CI(c[i]), .S(s[i]), .CO(c[i + 1]));
    end
  endgenerate
  FA_X2 u_fa7 (.A(a[7]), .B(b[7]), .CI(c[7]), .S(s[7]), .CO(c[8]));

  // propagate slices and generates of the carry-select part
  generate
    for (i = 8; i < 28; i = i + 1) begin : px1
      XOR2_X1 u_p (.A(a[i]), .B(b[i]), .Y(p[i]));
    end
    for (i = 28; i < 32; i = i + 1) begin : px2
      XOR2_X2 u_p (.A(a[i]), .B(b[i]), .Y(p[i]));
    end
    for (i = 8; i < 32; i = i + 1) begin : gen
      assign g[i] = a[i] & b[i];
    end
  endgenerate
  assign p[7:0] = 8'b0;
  assign g[7:0] = 8'b0;

  // behavioural stand-in for the carry tree: carries into bits 12, 16, ..., 32
  generate
    for (i = 8; i < 32; i = i + 1) begin : cy
      assign c[i + 1] = g[i] | (p[i] & c[i]);
    end
  endgenerate

  // carry-select sum blocks
  generate
    for (i = 2; i < 8; i = i + 1) begin : cs
      CSEL4 u_cs (.p0(p[4 * i]), .p1(p[4 * i + 1]), .p2(p[4 * i + 2]), .p3(p[4 * i + 3]),
                  .g0(g[4 * i]), .g1(g[4 * i + 1]), .g2(g[4 * i + 2]), .cin(c[4 * i]),
                  .s0(s[4 * i]), .s1(s[4 * i + 1]), .s2(s[4 * i + 2]), .s3(s[4 * i + 3]));
    end
  endgenerate

  wire co_n;
  INV_X4 u_co0 (.A(c[32]), .Y(co_n));
  INV_X1 u_co1 (.A(co_n), .Y(cout));
endmodule
