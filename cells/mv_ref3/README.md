# mv_ref3

This folder holds the schematic of mv_ref3 (mv_ref3.cdl). The cell has no stick source yet, so it is not drawn, and the sign-off holds its schematic to the specification rows. The cell's page, with its design, pins and measured figures, is doc/cells/mv_ref3.md.
