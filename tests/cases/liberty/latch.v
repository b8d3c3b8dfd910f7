// A gs_dlat_1 clocked through a gs_buf_1, its CK_N on the buffer's Y_N
module latch (d_p, d_n, ck_p, ck_n, en, q_p, q_n);
	input d_p, d_n, ck_p, ck_n, en;
	output q_p, q_n;
	wire c_p, c_n;

	gs_buf_1 clock_buffer (.A_P(ck_p), .A_N(ck_n), .EN(en), .Y_P(c_p), .Y_N(c_n));
	gs_dlat_1 store (.D_P(d_p), .D_N(d_n), .CK_P(c_p), .CK_N(c_n), .EN(en), .Q_P(q_p), .Q_N(q_n));
endmodule
