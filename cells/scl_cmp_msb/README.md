# scl_cmp_msb

This folder holds the sources of scl_cmp_msb: the stick source (scl_cmp_msb.stk), the schematic (scl_cmp_msb.cdl) and the Verilog model (scl_cmp_msb.v). The cell's page, with its design, pins, layout and measured figures, is doc/cells/scl_cmp_msb.md.
