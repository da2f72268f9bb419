# mv_sum7_rppd

This folder holds the stick source of mv_sum7_rppd (mv_sum7_rppd.stk), from which slicegen draws the cell, and its schematic (mv_sum7_rppd.cdl), which LVS compares with the layout. The cell has no Verilog model, because VI and VI_N are multi-valued levels with no logic function. The cell's page, with its design, pins, layout and measured figures, is doc/cells/mv_sum7_rppd.md.
