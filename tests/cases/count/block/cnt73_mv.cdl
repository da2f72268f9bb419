* A stand-in for the cnt73_mv schematic, written for the count tests, with the
* instances that the block holds: 34 + 27 + 23 + 3 x 19 + 22 + 3 x 5 + 17 = 195.
.SUBCKT cnt73_mv X0 X1 X2 X3 X4 X5 X6 X0_N X1_N X2_N X3_N X4_N X5_N X6_N S0 S0_N S1 S1_N S2 S2_N VDD VSS
XSUM X0 X1 X2 X3 X4 X5 X6 X0_N X1_N X2_N X3_N X4_N X5_N X6_N VI VI_N VBN VDD VSS mv_sum7
XREF V1 V2 V3 VBN VDD VSS mv_ref3
XMSB VI VI_N O2 O2_N S S_N VBN VDD VSS scl_cmp_msb
XL1 VI VI_N V1 V3 S S_N O1 O1_N VBN VDD VSS scl_cmp_level
XL2 VI VI_N V2 V2 S S_N Q2 Q2_N VBN VDD VSS scl_cmp_level
XL3 VI VI_N V3 V1 S S_N O3 O3_N VBN VDD VSS scl_cmp_level
XAO O3 O3_N O1 O1_N Q2 Q2_N A0 A0_N VBN VDD VSS scl_ao21n
XB0 A0 A0_N S0 S0_N VBN VDD VSS scl_buf_x1
XB1 Q2 Q2_N S1 S1_N VBN VDD VSS scl_buf_x1
XB2 O2 O2_N S2 S2_N VBN VDD VSS scl_buf_x1
XBIAS VBN VDD VSS scl_bias
.ENDS
