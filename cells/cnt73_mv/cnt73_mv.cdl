************************************************************************
* Library Name: zrs
* Cell Name:    cnt73_mv
* View Name:    schematic
************************************************************************

.SUBCKT cnt73_mv X0 X1 X2 X3 X4 X5 X6 X0_N X1_N X2_N X3_N X4_N X5_N X6_N S0 S1 S2 S0_N S1_N S2_N VDD VSS
*.PININFO X0:I X1:I X2:I X3:I X4:I X5:I X6:I X0_N:I X1_N:I X2_N:I X3_N:I X4_N:I X5_N:I X6_N:I S0:O S1:O S2:O S0_N:O S1_N:O S2_N:O VDD:B VSS:B
* bias of every tail in the block
XBIAS VBN VDD VSS scl_bias

* summing stage and references V(1) to V(3)
XSUM X0 X1 X2 X3 X4 X5 X6 X0_N X1_N X2_N X3_N X4_N X5_N X6_N VI VI_N VBN VDD VSS mv_sum7
XREF V1 V2 V3 VBN VDD VSS mv_ref3

* s2 comparator, with S and S_N at the lower level for the muxes
XMSB VI VI_N VO VO_N S S_N VBN VDD VSS scl_cmp_msb

* level comparators k = 1 to 3, RLO = V(k) and RHI = V(4 - k)
XLEVEL1 VI VI_N V1 V3 S S_N VOUT1 VOUT1_N VBN VDD VSS scl_cmp_level
XLEVEL2 VI VI_N V2 V2 S S_N VOUT2 VOUT2_N VBN VDD VSS scl_cmp_level
XLEVEL3 VI VI_N V3 V1 S S_N VOUT3 VOUT3_N VBN VDD VSS scl_cmp_level

* s0 = Vout3 + Vout1 !Vout2
XAO VOUT3 VOUT3_N VOUT1 VOUT1_N VOUT2 VOUT2_N F F_N VBN VDD VSS scl_ao21n

* output buffers
XOUT0 F F_N S0 S0_N VBN VDD VSS scl_buf_x1
XOUT1 VOUT2 VOUT2_N S1 S1_N VBN VDD VSS scl_buf_x1
XOUT2 VO VO_N S2 S2_N VBN VDD VSS scl_buf_x1
.ENDS
