// type: scl_cnt
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : cnt73_mv
//   cell_description : (7,3) counter in current mode, S2 S1 S0 = X0 + X1 + ... + X6
//*****************************************************************

module cnt73_mv (S0, S1, S2, S0_N, S1_N, S2_N, X0, X1, X2, X3, X4, X5, X6, X0_N, X1_N, X2_N, X3_N, X4_N, X5_N, X6_N);

	output S0, S1, S2, S0_N, S1_N, S2_N;
	input X0, X1, X2, X3, X4, X5, X6;
	input X0_N, X1_N, X2_N, X3_N, X4_N, X5_N, X6_N;

	// Function
	// Every input pair must be legal, or all outputs are x.
	wire [6:0] inputs = {X6, X5, X4, X3, X2, X1, X0};
	wire [6:0] complements = {X6_N, X5_N, X4_N, X3_N, X2_N, X1_N, X0_N};
	wire legal = &(inputs ^ complements);
	wire [2:0] count = X0 + X1 + X2 + X3 + X4 + X5 + X6;

	assign S0 = legal ? count[0] : 1'bx;
	assign S1 = legal ? count[1] : 1'bx;
	assign S2 = legal ? count[2] : 1'bx;
	assign S0_N = legal ? ~count[0] : 1'bx;
	assign S1_N = legal ? ~count[1] : 1'bx;
	assign S2_N = legal ? ~count[2] : 1'bx;

endmodule
`endcelldefine
