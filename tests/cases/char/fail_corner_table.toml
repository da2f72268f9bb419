# A corner written as one table, not as a list of [[corner]] tables
# expect: top level: corner:

[library]
name = "small"
netlist = "build/extracted/{cell}.spice"
lef = "build/lef/{cell}.lef"
slews_ns = [0.01, 0.1]
loads_pf = [0.001, 0.01]
settle_ns = 8

[corner]
name = "tt"
library = "small_tt"
mos = "mos_tt"
res = "res_typ"
vdd = 1.2
temp = 25

[[cell]]
name = "scl_bias"
ports = ["VBN", "VDD", "VSS"]
bias_outputs = ["VBN"]
