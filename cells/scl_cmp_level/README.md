# scl_cmp_level

This folder holds the sources of scl_cmp_level: the schematic (scl_cmp_level.cdl) and the Verilog model (scl_cmp_level.v). The cell has no stick source yet, so it is not drawn, and the sign-off holds its schematic to the specification rows. The cell's page, with its design, pins and measured figures, is doc/cells/scl_cmp_level.md.
