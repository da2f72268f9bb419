// type: scl_cmp
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : scl_cmp_level
//   cell_description : level comparator, Y = RLO > VI while S is 0 and Y = VI_N > RHI while S is 1
//*****************************************************************

module scl_cmp_level (Y, Y_N, VI, VI_N, RLO, RHI, S, S_N, VBN);

	output Y, Y_N;
	input VI, VI_N, RLO, RHI, S, S_N, VBN;

	// Function
	// The compared inputs are levels. Driven as logic levels, the higher input of the
	// selected pair is the one at 1, and equal inputs give no decision.
	wire int_fwire_0, int_fwire_1, int_fwire_2;

	xor (int_fwire_0, S, S_N);
	xor (int_fwire_1, VI, RLO);
	xor (int_fwire_2, VI_N, RHI);
	assign Y = !int_fwire_0 ? 1'bx : S ? (int_fwire_2 ? VI_N : 1'bx) : (int_fwire_1 ? RLO : 1'bx);
	assign Y_N = !int_fwire_0 ? 1'bx : S ? (int_fwire_2 ? RHI : 1'bx) : (int_fwire_1 ? VI : 1'bx);

endmodule
`endcelldefine
