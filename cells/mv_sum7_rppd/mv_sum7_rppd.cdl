************************************************************************
* Library Name: zrs
* Cell Name:    mv_sum7_rppd
* View Name:    schematic
************************************************************************

.SUBCKT mv_sum7_rppd X0 X1 X2 X3 X4 X5 X6 X0_N X1_N X2_N X3_N X4_N X5_N X6_N VI VI_N VBR VBN VDD VSS
*.PININFO X0:I X1:I X2:I X3:I X4:I X5:I X6:I X0_N:I X1_N:I X2_N:I X3_N:I X4_N:I X5_N:I X6_N:I VBR:I VBN:I VI:O VI_N:O VDD:B VSS:B
XR0 VDD VI VDD rppd w=0.5u l=11.92u m=1
XR1 VDD VI_N VDD rppd w=0.5u l=11.92u m=1
MN0 VI X0 TAIL0 VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN1 VI_N X0_N TAIL0 VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN2 VI X1 TAIL1 VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN3 VI_N X1_N TAIL1 VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN4 VI X2 TAIL2 VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN5 VI_N X2_N TAIL2 VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN6 VI X3 TAIL3 VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN7 VI_N X3_N TAIL3 VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN8 VI X4 TAIL4 VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN9 VI_N X4_N TAIL4 VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN10 VI X5 TAIL5 VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN11 VI_N X5_N TAIL5 VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN12 VI X6 TAIL6 VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN13 VI_N X6_N TAIL6 VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN14 TAIL0 VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN15 TAIL0 VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN16 TAIL1 VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN17 TAIL1 VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN18 TAIL2 VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN19 TAIL2 VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN20 TAIL3 VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN21 TAIL3 VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN22 TAIL4 VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN23 TAIL4 VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN24 TAIL5 VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN25 TAIL5 VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN26 TAIL6 VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN27 TAIL6 VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
.ENDS
