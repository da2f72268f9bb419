# Two SCL cells with different output levels, where the library has one scl level group
# expect: [[cell]] scl_buf_x2: output_levels:

[library]
name = "small"
netlist = "build/extracted/{cell}.spice"
lef = "build/lef/{cell}.lef"
slews_ns = [0.01, 0.1]
loads_pf = [0.001, 0.01]
settle_ns = 8

[[corner]]
name = "tt"
library = "small_tt"
mos = "mos_tt"
res = "res_typ"
vdd = 1.2
temp = 25

[[cell]]
name = "scl_buf_x1"
ports = ["A", "A_N", "Y", "Y_N", "VBN", "VDD", "VSS"]
input_levels = ["vdd - 0.3", "vdd"]
output_levels = ["vdd - 0.2", "vdd - 0.05"]
output_floor = 0.70
bias = ["VBN"]
inputs = [{ pin = "A", complement = "A_N" }, { pin = "A_N", complement = "A" }]
outputs = [{ pin = "Y", function = "A" }, { pin = "Y_N", function = "!A" }]

[[cell]]
name = "scl_buf_x2"
ports = ["A", "A_N", "Y", "Y_N", "VBN", "VDD", "VSS"]
input_levels = ["vdd - 0.3", "vdd"]
output_levels = ["vdd - 0.3", "vdd - 0.05"]
output_floor = 0.70
bias = ["VBN"]
inputs = [{ pin = "A", complement = "A_N" }, { pin = "A_N", complement = "A" }]
outputs = [{ pin = "Y", function = "A" }, { pin = "Y_N", function = "!A" }]
