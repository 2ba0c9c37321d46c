# ============================================================================
#  garbled.toml  Configuration that cannot be read
# ============================================================================
# uftex diff runs make on it, whose first step stops on the unclosed table name.
base = "../../../config/ci.toml"

[ngspice
temperature = "temp"
