# cnt73_mv

This folder holds the sources of cnt73_mv: the schematic (cnt73_mv.cdl), which places scl_bias, mv_sum7, mv_ref3, scl_cmp_msb, three scl_cmp_level, scl_ao21n and three scl_buf_x1, and the Verilog model (cnt73_mv.v). The block has no stick source yet, so it is not drawn, and the sign-off holds its schematic to the specification rows. `make model-test`, part of `make unit`, checks the model against all 128 input patterns and every equal input pair. The block's page, with its design, pins and measured figures, is doc/cells/cnt73_mv.md.
