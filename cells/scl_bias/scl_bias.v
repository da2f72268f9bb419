// type: scl_bias
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : scl_bias
//   cell_description : SCL tail bias VBN, analog, no logic function
//*****************************************************************

module scl_bias (VBN);

	output VBN;

	// Function
	// VBN is an analog bias with no driver here, so it reads z in simulation.

endmodule
`endcelldefine
