# ============================================================================
#  derate.tcl  OpenSTA arc delays and slews under operating conditions
# ============================================================================
# Run as: sta -no_init -no_splash -exit sta/derate.tcl, with the UFTEX_STA_* variables set.
# Every line of the output is read back by uftex derate-check, which fails on any other line.

proc setting {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
  return $::env($name)
}

set library_file [setting UFTEX_STA_LIBRARY]
set netlist_file [setting UFTEX_STA_NETLIST]
set conditions   [setting UFTEX_STA_CONDITIONS]
set slew         [setting UFTEX_STA_SLEW]
set load         [setting UFTEX_STA_LOAD]

# ----------------------------------------------------------------------------
#  Library
# ----------------------------------------------------------------------------
read_liberty $library_file
set libraries [get_libs *]
if {[llength $libraries] != 1} { error "$library_file holds [llength $libraries] libraries" }
set library [get_name [lindex $libraries 0]]
puts "library $library"

# ----------------------------------------------------------------------------
#  Netlist: one instance of every cell, each pin on its own port
# ----------------------------------------------------------------------------
set ports     {}
set instances {}
set cells     {}
foreach lib_cell [get_lib_cells $library/*] {
  set cell [get_name $lib_cell]
  set inputs  {}
  set outputs {}
  set connections {}
  foreach lib_pin [get_lib_pins $library/$cell/*] {
    set pin  [get_name $lib_pin]
    set port "${cell}_$pin"
    switch [get_property $lib_pin direction] {
      input   { lappend inputs $pin;  lappend ports "  input $port;" }
      output  { lappend outputs $pin; lappend ports "  output $port;" }
      default { error "$cell pin $pin is neither input nor output" }
    }
    lappend connections ".$pin\($port\)"
  }
  if {$inputs eq {} || $outputs eq {}} { error "$cell has no input or no output pin" }
  lappend cells [list $cell $inputs $outputs]
  lappend instances "  $cell u_$cell ([join $connections {, }]);"
}

set names {}
foreach line $ports { lappend names [string trimright [lindex $line 1] ";"] }
set netlist [open $netlist_file w]
puts $netlist "module uftex_derate ([join $names {, }]);"
puts $netlist [join $ports "\n"]
puts $netlist [join $instances "\n"]
puts $netlist "endmodule"
close $netlist

read_verilog $netlist_file
link_design uftex_derate
set_input_transition $slew [all_inputs]
set_load $load [all_outputs]

# ----------------------------------------------------------------------------
#  Delay and slew of every arc under each operating condition
# ----------------------------------------------------------------------------
# The output slew is taken with every other arc into the pin disabled, because the vertex
# holds the worst slew over all of its arcs.
proc report_cell {condition cell inputs outputs} {
  set count 0
  set instance [get_cells u_$cell]
  foreach output $outputs {
    foreach input $inputs {
      set edges [get_timing_edges -from u_$cell/$input -to u_$cell/$output]
      if {[llength $edges] == 0} continue
      foreach other $inputs {
        if {$other ne $input} { set_disable_timing -from $other -to $output $instance }
      }
      foreach edge $edges {
        foreach arc [$edge timing_arcs] {
          set rise_fall [$arc to_edge_name]
          set delay [expr {[tcl::mathfunc::max {*}[$edge arc_delays $arc]] * 1e9}]
          set slew  [expr {[[$edge to] slew $rise_fall max] * 1e9}]
          set name  "$condition $cell $input->$output"
          puts [format "value %s cell_%s %.9g" $name $rise_fall $delay]
          puts [format "value %s %s_transition %.9g" $name $rise_fall $slew]
          incr count 2
        }
      }
      foreach other $inputs {
        if {$other ne $input} { unset_disable_timing -from $other -to $output $instance }
      }
    }
  }
  return $count
}

# "default" keeps the library's own conditions and may only come first, because
# set_operating_conditions cannot be undone.
set values 0
set first  1
foreach condition $conditions {
  if {$condition eq "default"} {
    if {!$first} { error "default conditions must come first" }
  } else {
    set_operating_conditions $condition
  }
  set first 0
  foreach entry $cells {
    incr values [report_cell $condition {*}$entry]
  }
}
puts "end $values"
