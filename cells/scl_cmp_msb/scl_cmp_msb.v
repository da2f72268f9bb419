// type: scl_cmp
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : scl_cmp_msb
//   cell_description : s2 comparator, Y = VI_N > VI, with S and S_N at the lower level
//*****************************************************************

module scl_cmp_msb (Y, Y_N, S, S_N, VI, VI_N, VBN);

	output Y, Y_N, S, S_N;
	input VI, VI_N, VBN;

	// Function
	// VI and VI_N are summing levels. Driven as logic levels, the higher input is the
	// one at 1, and equal inputs give no decision.
	wire int_fwire_0;

	xor (int_fwire_0, VI, VI_N);
	assign Y = int_fwire_0 ? VI_N : 1'bx;
	assign Y_N = int_fwire_0 ? VI : 1'bx;
	assign S = int_fwire_0 ? VI_N : 1'bx;
	assign S_N = int_fwire_0 ? VI : 1'bx;

endmodule
`endcelldefine
