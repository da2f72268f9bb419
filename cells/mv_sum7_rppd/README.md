# mv_sum7_rppd

This folder holds the schematic of mv_sum7_rppd (mv_sum7_rppd.cdl), which LVS compares with the layout. The cell has no Verilog model, because VI and VI_N are multi-valued levels with no logic function. The cell's page, with its design, pins and measured figures, is doc/cells/mv_sum7_rppd.md.
