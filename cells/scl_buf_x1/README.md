# scl_buf_x1

This folder holds the sources of scl_buf_x1: the stick source (scl_buf_x1.stk), the schematic (scl_buf_x1.cdl) and the Verilog model (scl_buf_x1.v). The cell's page, with its design, pins and measured figures, is doc/cells/scl_buf_x1.md.
