# scl_ao21n in the characteriser's settings
#
# The characteriser stops on scl_ao21n, because at tt its output transition at the lightest
# load is over the library's default_max_transition and at ss its runs do not settle within
# settle_ns. char/zrs.toml therefore leaves the cell out, and the side-state tests append
# this table to it.

# Y = A + B !C. Each arc is taken in the side states that let its input switch Y, and every
# table point keeps the slowest of them, since the Liberty arcs carry no when.
[[cell]]
name = "scl_ao21n"
ports = ["A", "A_N", "B", "B_N", "C", "C_N", "Y", "Y_N", "VBN", "VDD", "VSS"]
fixture = ["xbias VBN VDD VSS scl_bias"]
netlists = ["scl_bias"]
output_floor = 0.70
bias = ["VBN"]
inputs = [
    { pin = "A", complement = "A_N" }, { pin = "A_N", complement = "A" },
    { pin = "B", complement = "B_N" }, { pin = "B_N", complement = "B" },
    { pin = "C", complement = "C_N" }, { pin = "C_N", complement = "C" },
]
outputs = [
    { pin = "Y", function = "A | (B & !C)", complement = "Y_N" },
    { pin = "Y_N", function = "!(A | (B & !C))", complement = "Y" },
]
arcs = [
    { from = "A", to = "Y", sense = "positive", sides = [{ B = 0, C = 0 }, { B = 0, C = 1 }, { B = 1, C = 1 }] },
    { from = "A", to = "Y_N", sense = "negative", sides = [{ B = 0, C = 0 }, { B = 0, C = 1 }, { B = 1, C = 1 }] },
    { from = "B", to = "Y", sense = "positive", sides = [{ A = 0, C = 0 }] },
    { from = "B", to = "Y_N", sense = "negative", sides = [{ A = 0, C = 0 }] },
    { from = "C", to = "Y", sense = "negative", sides = [{ A = 0, B = 1 }] },
    { from = "C", to = "Y_N", sense = "positive", sides = [{ A = 0, B = 1 }] },
]
