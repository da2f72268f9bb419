# scl_bias_rppd

This folder holds the schematic of scl_bias_rppd (scl_bias_rppd.cdl), which LVS compares with the layout. The cell sets VBR, the tail bias of mv_sum7_rppd. VBR is an analog bias with no logic level. The cell's page, with its design, pins and measured figures, is doc/cells/scl_bias_rppd.md.
