// type: scl_buf
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : scl_buf_x1
//   cell_description : SCL buffer, tail current I_T
//*****************************************************************

module scl_buf_x1 (Y, Y_N, A, A_N, VBN);

	output Y, Y_N;
	input A, A_N, VBN;

	// Function
	wire int_fwire_0;

	xor (int_fwire_0, A, A_N);
	assign Y = int_fwire_0 ? A : 1'bx;
	assign Y_N = int_fwire_0 ? ~A : 1'bx;

	// Timing

	specify
		(posedge A => (Y : A)) = (0.0,0.0);
		(negedge A => (Y : A)) = (0.0,0.0);
		(posedge A_N => (Y : A_N)) = (0.0,0.0);
		(negedge A_N => (Y : A_N)) = (0.0,0.0);
		(posedge A => (Y_N : A)) = (0.0,0.0);
		(negedge A => (Y_N : A)) = (0.0,0.0);
		(posedge A_N => (Y_N : A_N)) = (0.0,0.0);
		(negedge A_N => (Y_N : A_N)) = (0.0,0.0);
	endspecify

endmodule
`endcelldefine
