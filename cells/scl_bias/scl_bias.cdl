************************************************************************
* Library Name: zrs
* Cell Name:    scl_bias
* View Name:    schematic
************************************************************************

.SUBCKT scl_bias VBN VDD VSS
*.PININFO VBN:O VDD:B VSS:B
XR0 VDD DIV1 VDD rppd w=0.5u l=13.36u m=1
XR1 DIV1 VREF VDD rppd w=0.5u l=13.36u m=1
XR2 VREF DIV2 VDD rppd w=0.5u l=13.36u m=1
XR3 DIV2 DIV3 VDD rppd w=0.5u l=13.36u m=1
XR4 DIV3 DIV4 VDD rppd w=0.5u l=13.36u m=1
XR5 DIV4 DIV5 VDD rppd w=0.5u l=13.36u m=1
XR6 DIV5 DIV6 VDD rppd w=0.5u l=13.36u m=1
XR7 DIV6 VSS VSS rppd w=0.5u l=13.36u m=1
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
MN7A VDD DA START VSS sg13_lv_nmos m=1 w=300.00n l=5.860u ng=1
MN7B START DA VBN VSS sg13_lv_nmos m=1 w=300.00n l=5.860u ng=1
MN8 VSS VBN VSS VSS sg13_lv_nmos m=1 w=1.60u l=10.600u ng=1
.ENDS
