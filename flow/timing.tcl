# ----------------------------------------------------------------------------
# timing.tcl -- routed sequencer slack at one Liberty corner
# ----------------------------------------------------------------------------

foreach name {LIBERTY ODB SDC SPEF} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts "error: $name is not set to a readable file"
    exit 1
  }
}

read_liberty $::env(LIBERTY)
read_db      $::env(ODB)
read_sdc     $::env(SDC)
read_spef    $::env(SPEF)

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Endpoint tables
puts "== setup"
report_checks -path_delay max -format end -group_path_count 1000 -digits 4
puts "== hold"
report_checks -path_delay min -format end -group_path_count 1000 -digits 4
puts "== worst"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "== unconstrained"
check_setup -unconstrained_endpoints
puts "== paths"
report_checks -path_delay max -fields {slew cap} -digits 4
report_checks -path_delay min -fields {slew cap} -digits 4
puts "== end"
exit 0
