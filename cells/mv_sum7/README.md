# mv_sum7

This folder holds the stick source of mv_sum7 (mv_sum7.stk), from which slicegen draws the cell, and its schematic (mv_sum7.cdl), which LVS compares with the layout. The cell has no Verilog model, because VI and VI_N are multi-valued levels with no logic function. The cell's page, with its design, pins, layout and measured figures, is doc/cells/mv_sum7.md.
