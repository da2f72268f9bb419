# No [library] table
# expect: top level: library: missing

[[corner]]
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
