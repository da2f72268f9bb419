************************************************************************
* Library Name: zrs
* Cell Name:    pair
* View Name:    schematic
************************************************************************

.SUBCKT pair A A_N Y Y_N TAIL VDD VSS
*.PININFO A:I A_N:I Y:O Y_N:O TAIL:B VDD:B VSS:B
MP0 Y VSS VDD Y sg13_lv_pmos m=1 w=820.00n l=1.000u ng=1
mn1 Y_N A TAIL VSS sg13_lv_nmos m=1 w=1.60u
+ l=130.00n ng=1
XR0 VDD Y_N VSS rppd w=0.5u l=14.8u m=1
.ENDS
