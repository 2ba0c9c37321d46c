# ============================================================================
#  adder4.sdc  Constraints of adder4 at the Liberty reference condition
# ============================================================================
# Virtual clock, so that every port-to-port path is timed
create_clock -name virtual_clock -period 10
set_input_delay  0 -clock virtual_clock [all_inputs]
set_output_delay 0 -clock virtual_clock [all_outputs]

# Reference slew (ns) and load (pF) of [liberty] reference in config/default.toml
set_input_transition 0.1   [all_inputs]
set_load             0.005 [all_outputs]
