* two devices
.SUBCKT pair A Y VDD VSS
MP0 Y VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
XR0 Y VSS VSS rppd w=0.5u l=14.8u m=1
.ENDS
