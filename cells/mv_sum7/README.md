# mv_sum7

This folder holds the schematic of mv_sum7 (mv_sum7.cdl). The cell has no stick source yet, so it is not drawn, and the sign-off holds its schematic to the specification rows. The cell's page, with its design, pins and measured figures, is doc/cells/mv_sum7.md.
