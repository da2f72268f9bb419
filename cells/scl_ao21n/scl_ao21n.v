// type: scl_ao
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : scl_ao21n
//   cell_description : SCL and-or, Y = A + B !C, in two stages
//*****************************************************************

module scl_ao21n (Y, Y_N, A, A_N, B, B_N, C, C_N, VBN);

	output Y, Y_N;
	input A, A_N, B, B_N, C, C_N, VBN;

	// Function
	wire int_fwire_0, int_fwire_1, int_fwire_2, int_fwire_3;

	xor (int_fwire_0, A, A_N);
	xor (int_fwire_1, B, B_N);
	xor (int_fwire_2, C, C_N);
	and (int_fwire_3, int_fwire_0, int_fwire_1, int_fwire_2);
	assign Y = int_fwire_3 ? (A | (B & ~C)) : 1'bx;
	assign Y_N = int_fwire_3 ? ~(A | (B & ~C)) : 1'bx;

endmodule
`endcelldefine
