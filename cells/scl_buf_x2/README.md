# scl_buf_x2

This folder holds the sources of scl_buf_x2: the schematic (scl_buf_x2.cdl) and the Verilog model (scl_buf_x2.v). The cell has no stick source yet, so it is not drawn, and the sign-off holds its schematic to the specification rows. The cell's page, with its design, pins and measured figures, is doc/cells/scl_buf_x2.md.
