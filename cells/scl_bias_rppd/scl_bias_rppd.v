// type: scl_bias_rppd
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : scl_bias_rppd
//   cell_description : rppd tail bias VBR, analog, no logic function; VBN passes through
//*****************************************************************

module scl_bias_rppd (VBR, VBN);

	output VBR;
	input VBN;

	// Function
	// VBR is an analog bias with no driver here, so it reads z in simulation.
	// VBN only passes through the cell on the bias line.

endmodule
`endcelldefine
