# scl_bias

This folder holds the sources of scl_bias: the stick source (scl_bias.stk), the schematic (scl_bias.cdl) and the Verilog model (scl_bias.v). The cell's page, with its design, pins and measured figures, is doc/cells/scl_bias.md.
