# scl_bias_rppd

This folder holds the sources of scl_bias_rppd: the stick source (scl_bias_rppd.stk), the schematic (scl_bias_rppd.cdl), which LVS compares with the layout, and the Verilog model (scl_bias_rppd.v). The cell sets VBR, the tail bias of mv_sum7_rppd, and passes VBN through on the bias line. VBR is an analog bias with no logic level. The cell's page, with its design, pins and measured figures, is doc/cells/scl_bias_rppd.md.
