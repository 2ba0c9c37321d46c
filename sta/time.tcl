# ============================================================================
#  time.tcl  Timed paths of a mapped design, SDF written or read back
# ============================================================================
# Settings from the caller
foreach name {library netlist top sdc sdf sdf_mode group_path_count endpoint_path_count} {
  if {![info exists $name]} {
    error "time.tcl: $name is not set"
  }
}
if {$sdf_mode != "write" && $sdf_mode != "read"} {
  error "time.tcl: sdf_mode must be write or read, not $sdf_mode"
}

read_liberty $library
read_verilog $netlist
link_design $top
read_sdc $sdc
if {$sdf_mode == "read"} {
  read_sdf $sdf
}

# Every distinct path, worst slack first. The limits are set by the caller far above the path
# count of the design, and a report that reaches either is rejected there as cut. One path per
# pin sequence is listed, with its worst edges.
# Six digits, so that each arc of the report matches its SDF value to 1 fs
report_checks -path_delay max -group_path_count $group_path_count -endpoint_path_count $endpoint_path_count \
  -unique_paths_to_endpoint -format full -digits 6 -fields {fanout cap slew input_pins net}

if {$sdf_mode == "write"} {
  write_sdf -digits 6 $sdf
}
