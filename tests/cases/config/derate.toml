# ============================================================================
#  derate.toml  Test cells and temperatures of the derate check
# ============================================================================
base = "../../../config/default.toml"

[temperatures]
qualified = [-40, 25, 125]

[liberty]
families  = ["svt"]
reference = { slew = 0.1, load = 0.005 }

[families.svt]
cells = ["uftex__inv_svt", "uftex__nand2_svt"]
areas = [3.7536,           3.7536]
