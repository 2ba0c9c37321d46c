# ============================================================================
#  study_flag.toml  Study switch that is not a boolean, must be refused
# ============================================================================
base = "../../../config/default.toml"

[study]
enabled = "yes"
