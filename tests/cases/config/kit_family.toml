# ============================================================================
#  kit_family.toml  Project family named kit, must be refused
# ============================================================================
base = "../../../config/default.toml"

[liberty]
families = ["svt", "kit"]

[families.kit]
nfet  = "sky130_fd_pr__nfet_01v8"
pfet  = "sky130_fd_pr__pfet_01v8_hvt"
cells = ["uftex__inv_svt"]
areas = [3.7536]
