// Yosys techmap for $lcu as a ripple carry chain: the RELAXED (smallest) kitadder
// variant passes it with SYNTH_OPERATIONS_ARGS="-extra-map .../lcu_ripple.v" in place
// of the flow's default Kogge-Stone map (platforms/common/lcu_kogge_stone.v).
(* techmap_celltype = "$lcu" *)
module _80_lcu_ripple (P, G, CI, CO);
	parameter WIDTH = 2;

	(* force_downto *)
	input [WIDTH-1:0] P, G;
	input CI;

	(* force_downto *)
	output [WIDTH-1:0] CO;

	integer i;
	(* force_downto *)
	reg [WIDTH-1:0] c;

	wire [1023:0] _TECHMAP_DO_ = "proc; opt -fast";

	always @* begin
		c[0] = G[0] | (P[0] & CI);
		for (i = 1; i < WIDTH; i = i + 1)
			c[i] = G[i] | (P[i] & c[i - 1]);
	end

	assign CO = c;
endmodule
