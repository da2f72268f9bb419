// cnt73_mv model check
`timescale 1ns/10ps
module cnt73_mv_tb;

	reg [6:0] x;
	reg [6:0] x_n;
	wire s0, s1, s2, s0_n, s1_n, s2_n;
	integer pattern, input_index, ones, errors;

	cnt73_mv dut (.S0(s0), .S1(s1), .S2(s2), .S0_N(s0_n), .S1_N(s1_n), .S2_N(s2_n),
		.X0(x[0]), .X1(x[1]), .X2(x[2]), .X3(x[3]), .X4(x[4]), .X5(x[5]), .X6(x[6]),
		.X0_N(x_n[0]), .X1_N(x_n[1]), .X2_N(x_n[2]), .X3_N(x_n[3]), .X4_N(x_n[4]), .X5_N(x_n[5]), .X6_N(x_n[6]));

	initial begin
		errors = 0;

		// check every legal pattern against its count of ones
		for (pattern = 0; pattern < 128; pattern = pattern + 1) begin
			x = pattern;
			x_n = ~x;
			#1;
			ones = 0;
			for (input_index = 0; input_index < 7; input_index = input_index + 1)
				ones = ones + x[input_index];
			if ({s2, s1, s0} !== ones[2:0] || {s2_n, s1_n, s0_n} !== ~ones[2:0]) begin
				$display("FAIL pattern %0d: outputs %b%b%b, complements %b%b%b, expected %0d", pattern, s2, s1, s0, s2_n, s1_n, s0_n, ones);
				errors = errors + 1;
			end
		end
		$display("checked 128 legal patterns");

		// check that each equal pair, at 0 and at 1, gives x on every output
		for (input_index = 0; input_index < 7; input_index = input_index + 1) begin
			x = 7'b0101010;
			x_n = ~x;
			x_n[input_index] = x[input_index];
			#1;
			if ({s2, s1, s0, s2_n, s1_n, s0_n} !== 6'bxxxxxx) begin
				$display("FAIL equal pair on input %0d: outputs %b%b%b %b%b%b", input_index, s2, s1, s0, s2_n, s1_n, s0_n);
				errors = errors + 1;
			end
			x_n[input_index] = ~x_n[input_index];
			x[input_index] = x_n[input_index];
			#1;
			if ({s2, s1, s0, s2_n, s1_n, s0_n} !== 6'bxxxxxx) begin
				$display("FAIL equal pair on input %0d: outputs %b%b%b %b%b%b", input_index, s2, s1, s0, s2_n, s1_n, s0_n);
				errors = errors + 1;
			end
		end
		$display("checked 14 illegal pairs");

		if (errors == 0)
			$display("cnt73_mv model: PASS");
		else
			$display("cnt73_mv model: FAIL, %0d errors", errors);
		$finish;
	end
endmodule
