# Routing violations and worst slacks of the routed dsm_digital at the slow and fast corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef -corner slow $::env(RESULTS)/6_final.spef
read_spef -corner fast $::env(RESULTS)/6_final.spef
set sta_recovery_removal_checks_enabled 1

# Detailed router's own count
# The route metrics give the count after the last iteration. The report lists
# each violation left, and is empty when none is, so the two must agree.
set stream [open $::env(LOGS)/5_2_route.json r]
set metrics [read $stream]
close $stream
if { ![regexp {"detailedroute__route__drc_errors":\s*([0-9]+)} $metrics -> violations] } {
  error "no final violation count in 5_2_route.json"
}
set drc_report $::env(REPORTS)/5_route_drc.rpt
if { ![file exists $drc_report] } {
  error "missing $drc_report"
}
set stream [open $drc_report r]
set listed [regexp -all -line {^\s*violation type:} [read $stream]]
close $stream
if { $listed != $violations } {
  error "route metrics give $violations violations, the report lists $listed"
}

# Worst slack at each corner
puts "router violations: $violations"
foreach corner {slow fast} {
  set setup [worst_slack -corner $corner -max]
  set hold [worst_slack -corner $corner -min]
  puts [format "%s setup %.3f ns, hold %.3f ns" $corner $setup $hold]
  report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
}

check_setup -verbose -unconstrained_endpoints
