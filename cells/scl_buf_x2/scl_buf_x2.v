// type: scl_buf
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : scl_buf_x2
//   cell_description : SCL buffer, tail current 2 I_T
//*****************************************************************

module scl_buf_x2 (Y, Y_N, A, A_N, VBN);

	output Y, Y_N;
	input A, A_N, VBN;

	// Function
	wire int_fwire_0;

	xor (int_fwire_0, A, A_N);
	assign Y = int_fwire_0 ? A : 1'bx;
	assign Y_N = int_fwire_0 ? ~A : 1'bx;

endmodule
`endcelldefine
