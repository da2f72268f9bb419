# scl_ao21n

This folder holds the sources of scl_ao21n: the stick source (scl_ao21n.stk), the schematic (scl_ao21n.cdl) and the Verilog model (scl_ao21n.v). `make views` draws the cell from the stick source, and the characteriser writes its Liberty and a copy of the model with specify delays. The cell's page, with its design, pins, layout and measured figures, is doc/cells/scl_ao21n.md.
