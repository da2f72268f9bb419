.SUBCKT pair A Y VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
Q1 Y A VSS npn13G2
.ENDS
