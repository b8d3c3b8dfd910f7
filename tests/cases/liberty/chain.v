// Two gs_buf_1 in a chain, the second's pair driven from the first's outputs
module chain (in_p, in_n, en, out_p, out_n);
	input in_p, in_n, en;
	output out_p, out_n;
	wire mid_p, mid_n;

	gs_buf_1 first (.A_P(in_p), .A_N(in_n), .EN(en), .Y_P(mid_p), .Y_N(mid_n));
	gs_buf_1 second (.A_P(mid_p), .A_N(mid_n), .EN(en), .Y_P(out_p), .Y_N(out_n));
endmodule
