* Written in the style of the sign-off's Magic extraction: drain and source
* swapped at random, lower-case inner nets, wire capacitors, floating-node
* resistors and a MOS capacitor. x_mux has 2 levels and x_bias 1.
.subckt x_mux A A_N C C_N Y Y_N VBN VDD VSS
X0 VSS VBN t VSS sg13_lv_nmos ad=0.592p pd=3.94u as=0.592p ps=3.94u w=1.6u l=1u pre_layout=0
X1 t C l VSS sg13_lv_nmos ad=0.664p pd=2.43u as=0.904p ps=4.33u w=4u l=0.13u pre_layout=0
X2 Y_N C_N t VSS sg13_lv_nmos ad=0.904p pd=4.33u as=0.664p ps=2.43u w=4u l=0.13u pre_layout=0
X3 l A Y_N VSS sg13_lv_nmos ad=0.664p pd=2.43u as=0.904p ps=4.33u w=1.6u l=0.13u pre_layout=0
X4 Y A_N l VSS sg13_lv_nmos ad=0.904p pd=4.33u as=0.664p ps=2.43u w=1.6u l=0.13u pre_layout=0
X5 VDD VSS Y_N VDD sg13_lv_pmos ad=0.1196p pd=0.98u as=0.1976p ps=1.8u w=0.52u l=0.5u pre_layout=0
X6 Y VSS VDD VDD sg13_lv_pmos ad=0.1976p pd=1.8u as=0.1196p ps=0.98u w=0.52u l=0.5u pre_layout=0
Cw0 A A_N 5.026e-17
Cw1 Y t 1.979e-16
Cw2 VDD VSS 1.18901e-15
.ends x_mux

.subckt x_bias VBN VDD VSS
X0 VDD VSS rep VDD sg13_lv_pmos ad=0.1976p pd=1.8u as=0.1976p ps=1.8u w=0.52u l=0.5u pre_layout=0
X1 tail VDD rep VSS sg13_lv_nmos ad=0.904p pd=4.33u as=0.904p ps=4.33u w=1.6u l=0.13u pre_layout=0
X2 VSS VBN tail VSS sg13_lv_nmos ad=0.592p pd=3.94u as=0.592p ps=3.94u w=1.6u l=1u pre_layout=0
X3 VSS VBN VSS VSS sg13_lv_nmos ad=0.592p pd=3.94u as=35.89p ps=0.2m w=1.6u l=10.6u pre_layout=0
X4 VSS dm VBN VSS sg13_lv_nmos ad=0.126p pd=1.14u as=0.171p ps=1.74u w=0.3u l=3u pre_layout=0
X5 net_0_81_4_79 VSS VSS rppd l=13.36u w=0.5u
Rfloat0 net_15_64_4_79 0 1e15
.ends x_bias
