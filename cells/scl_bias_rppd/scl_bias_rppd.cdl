************************************************************************
* Library Name: zrs
* Cell Name:    scl_bias_rppd
* View Name:    schematic
************************************************************************

.SUBCKT scl_bias_rppd VBR VBN VDD VSS
*.PININFO VBR:O VBN:I VDD:B VSS:B
XR0 VDD DIV1 VDD rppd w=0.5u l=5.20u m=1
XR1 DIV1 DIV2 VDD rppd w=0.5u l=5.20u m=1
XR2 DIV2 DIV3 VDD rppd w=0.5u l=5.20u m=1
XR3 DIV3 DIV4 VDD rppd w=0.5u l=5.20u m=1
XR4 DIV4 DIV5 VDD rppd w=0.5u l=5.20u m=1
XR5 DIV5 DIV6 VDD rppd w=0.5u l=5.20u m=1
XR6 DIV6 VREF VDD rppd w=0.5u l=5.20u m=1
XR7 VREF DIV8 VDD rppd w=0.5u l=5.20u m=1
XR8 DIV8 DIV9 VDD rppd w=0.5u l=5.20u m=1
XR9 DIV9 DIV10 VDD rppd w=0.5u l=5.20u m=1
XR10 DIV10 DIV11 VDD rppd w=0.5u l=5.20u m=1
XR11 DIV11 DIV12 VDD rppd w=0.5u l=5.20u m=1
XR12 DIV12 DIV13 VDD rppd w=0.5u l=5.20u m=1
XR13 DIV13 DIV14 VDD rppd w=0.5u l=5.20u m=1
XR14 DIV14 DIV15 VDD rppd w=0.5u l=5.20u m=1
XR15 DIV15 DIV16 VDD rppd w=0.5u l=5.20u m=1
XR16 DIV16 DIV17 VDD rppd w=0.5u l=5.20u m=1
XR17 DIV17 DIV18 VDD rppd w=0.5u l=5.20u m=1
XR18 DIV18 DIV19 VDD rppd w=0.5u l=5.20u m=1
XR19 DIV19 VSS VDD rppd w=0.5u l=5.20u m=1
XR20 VDD REP VDD rppd w=0.5u l=11.92u m=1
MN0P REP VDD TAIL VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN1P REP VDD TAIL VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN2P REP VDD TAIL VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN3P REP VDD TAIL VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN4P REP VDD TAIL VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN5P REP VDD TAIL VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN6P REP VDD TAIL VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN0T TAIL VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN1T TAIL VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN2T TAIL VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN3T TAIL VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN4T TAIL VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN5T TAIL VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN6T TAIL VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN7T TAIL VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN8T TAIL VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN9T TAIL VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN10T TAIL VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN11T TAIL VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN12T TAIL VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN13T TAIL VBR VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN2 DA REP COM VSS sg13_lv_nmos m=1 w=1.60u l=1.500u ng=1
MN3 DB VREF COM VSS sg13_lv_nmos m=1 w=1.60u l=1.500u ng=1
MN4 COM VBR VSS VSS sg13_lv_nmos m=1 w=300.00n l=3.000u ng=1
MP1 DA DA VDD VDD sg13_lv_pmos m=2 w=500.00n l=1.000u ng=1
MP2 DB DB VDD VDD sg13_lv_pmos m=2 w=500.00n l=1.000u ng=1
MP3 VBR DA VDD VDD sg13_lv_pmos m=1 w=500.00n l=1.000u ng=1
MP4 DM DB VDD VDD sg13_lv_pmos m=1 w=500.00n l=1.000u ng=1
MN5 DM DM VSS VSS sg13_lv_nmos m=1 w=300.00n l=3.000u ng=1
MN6 VBR DM VSS VSS sg13_lv_nmos m=1 w=300.00n l=3.000u ng=1
MN7A VDD DA START VSS sg13_lv_nmos m=1 w=300.00n l=5.860u ng=1
MN7B START DA VBR VSS sg13_lv_nmos m=1 w=300.00n l=5.860u ng=1
MN8 VSS VBR VSS VSS sg13_lv_nmos m=1 w=1.60u l=10.600u ng=1
.ENDS
