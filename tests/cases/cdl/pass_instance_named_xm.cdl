* Block whose instance name begins with XM, beside one device line
.SUBCKT blk A Y VDD VSS
XMSB A Y VDD VSS inv
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
.ENDS
