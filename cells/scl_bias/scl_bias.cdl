************************************************************************
* Library Name: zrs
* Cell Name:    scl_bias
* View Name:    schematic
************************************************************************

.SUBCKT scl_bias VBN VDD VSS
*.PININFO VBN:O VDD:B VSS:B
XR0 VDD VREF VSS rppd w=0.5u l=26.8u m=1
XR1 VREF DIV1 VSS rppd w=0.5u l=26.8u m=1
XR2 DIV1 DIV2 VSS rppd w=0.5u l=26.8u m=1
XR3 DIV2 VSS VSS rppd w=0.5u l=26.8u m=1
MP0 REP VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MN0 REP VDD TAIL VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN1 TAIL VBN VSS VSS sg13_lv_nmos m=1 w=1.60u l=1.000u ng=1
MN2 DA REP COM VSS sg13_lv_nmos m=1 w=1.60u l=1.500u ng=1
MN3 DB VREF COM VSS sg13_lv_nmos m=1 w=1.60u l=1.500u ng=1
MN4 COM VBN VSS VSS sg13_lv_nmos m=1 w=300.00n l=3.000u ng=1
MP1 DA DA VDD VDD sg13_lv_pmos m=2 w=500.00n l=1.000u ng=1
MP2 DB DB VDD VDD sg13_lv_pmos m=2 w=500.00n l=1.000u ng=1
MP3 VBN DA VDD VDD sg13_lv_pmos m=1 w=500.00n l=1.000u ng=1
MP4 DM DB VDD VDD sg13_lv_pmos m=1 w=500.00n l=1.000u ng=1
MN5 DM DM VSS VSS sg13_lv_nmos m=1 w=300.00n l=3.000u ng=1
MN6 VBN DM VSS VSS sg13_lv_nmos m=1 w=300.00n l=3.000u ng=1
MN7 VDD DA VBN VSS sg13_lv_nmos m=1 w=300.00n l=12.000u ng=1
MN8 VSS VBN VSS VSS sg13_lv_nmos m=1 w=1.60u l=10.600u ng=1
.ENDS
