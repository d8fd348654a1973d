// rowblock: a 16-bit adder built on the SHAPT row cells, for the OpenROAD flow.
//   bits 0..3   ripple carry through FA_X1 (bit 3: FA_X2, it drives the group carry)
//   bits 4..15  p = a ^ b in XOR2_X1 slices (XOR2_X2 for bits 12..15), g = a & b and
//               the group carries c8, c12, c16 from a behavioural stand-in (kit gates
//               after synthesis), sums in three CSEL4 carry-select blocks
//   cin buffered through INV_X1 -> INV_X2 -> CLKBUF; cout through INV_X4 -> INV_X1 and the
//   data buffers BUF_X1 -> BUF_X2 -> BUF_X4 -> BUF_X8.
// Every row cell is instantiated (TAP comes from the flow's tap/fill step).  16 bits,
// not 32: every cell and every kind of connection is there, and the flow's pin access
// and detailed routing take a third of the 32-bit block's time (CI budget).
// Supplies are not ports of the instances: the flow connects VDD/VSS by pin name.
module rowblock (
  input  wire [15:0] a,
  input  wire [15:0] b,
  input  wire        cin,
  output wire [15:0] s,
  output wire        cout
);
  wire [16:0] c;
  wire [15:0] p;
  wire [15:0] g;
  wire cin_n, cin_b;

  INV_X1 u_ci0 (.A(cin), .Y(cin_n));
  INV_X2 u_ci1 (.A(cin_n), .Y(cin_b));
  CLKBUF u_ci2 (.A(cin_b), .CK(c[0]));

  // ripple part
  genvar i;
  generate
    for (i = 0; i < 3; i = i + 1) begin : rip
      FA_X1 u_fa (.A(a[i]), .B(b[i]), .CI(c[i]), .S(s[i]), .CO(c[i + 1]));
    end
  endgenerate
  FA_X2 u_fa3 (.A(a[3]), .B(b[3]), .CI(c[3]), .S(s[3]), .CO(c[4]));

  // propagate slices and generates of the carry-select part
  generate
    for (i = 4; i < 12; i = i + 1) begin : px1
      XOR2_X1 u_p (.A(a[i]), .B(b[i]), .Y(p[i]));
    end
    for (i = 12; i < 16; i = i + 1) begin : px2
      XOR2_X2 u_p (.A(a[i]), .B(b[i]), .Y(p[i]));
    end
    for (i = 4; i < 16; i = i + 1) begin : gen
      assign g[i] = a[i] & b[i];
    end
  endgenerate
  assign p[3:0] = 4'b0;
  assign g[3:0] = 4'b0;

  // behavioural stand-in for the carry tree: carries into bits 8, 12, 16
  generate
    for (i = 4; i < 16; i = i + 1) begin : cy
      assign c[i + 1] = g[i] | (p[i] & c[i]);
    end
  endgenerate

  // carry-select sum blocks
  generate
    for (i = 1; i < 4; i = i + 1) begin : cs
      CSEL4 u_cs (.p0(p[4 * i]), .p1(p[4 * i + 1]), .p2(p[4 * i + 2]), .p3(p[4 * i + 3]),
                  .g0(g[4 * i]), .g1(g[4 * i + 1]), .g2(g[4 * i + 2]), .cin(c[4 * i]),
                  .s0(s[4 * i]), .s1(s[4 * i + 1]), .s2(s[4 * i + 2]), .s3(s[4 * i + 3]));
    end
  endgenerate

  wire co_n, co_b1, co_b2, co_b4, co_b8;
  INV_X4 u_co0 (.A(c[16]), .Y(co_n));
  INV_X1 u_co1 (.A(co_n), .Y(co_b1));
  BUF_X1 u_co2 (.A(co_b1), .Y(co_b2));
  BUF_X2 u_co3 (.A(co_b2), .Y(co_b4));
  BUF_X4 u_co4 (.A(co_b4), .Y(co_b8));
  BUF_X8 u_co5 (.A(co_b8), .Y(cout));
endmodule
