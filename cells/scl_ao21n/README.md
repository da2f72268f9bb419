# scl_ao21n

This folder holds the sources of scl_ao21n: the schematic (scl_ao21n.cdl) and the Verilog model (scl_ao21n.v). The cell has no stick source yet, so it is not drawn, and the sign-off holds its schematic to the specification rows. The cell's page, with its design, pins and measured figures, is doc/cells/scl_ao21n.md.
