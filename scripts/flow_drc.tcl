read_db $::env(FLOW_ODB)

# the router's own checker, run afresh on the finished layout
drt::check_drc -output_file $::env(FLOW_DRC_REPORT)

set nets [check_antennas -report_file $::env(FLOW_ANTENNA_REPORT)]
set report [open $::env(FLOW_ANTENNA_REPORT) a]
puts $report "antenna_nets $nets"
close $report
