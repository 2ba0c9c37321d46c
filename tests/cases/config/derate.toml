# ============================================================================
#  derate.toml  Qualified temperatures of the derate check's test libraries
# ============================================================================
base = "../../../config/default.toml"

[temperatures]
qualified = [-40, 25, 125]

[liberty]
reference = { slew = 0.1, load = 0.005 }
