// One gs_buf_1 for the power report
module one_buf (in_p, in_n, en, out_p, out_n);
	input in_p, in_n, en;
	output out_p, out_n;

	gs_buf_1 only (.A_P(in_p), .A_N(in_n), .EN(en), .Y_P(out_p), .Y_N(out_n));
endmodule
