# one corner a session, so that no clock latency mixes two libraries
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# extract_parasitics feeds OpenRCX's own database, and timing sees the wires only through a SPEF
extract_parasitics -ext_model_file $::env(FLOW_RC_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

set out $::env(FLOW_REPORT)
set report [open $out w]
puts $report "corner $::env(FLOW_CORNER)"
puts $report "liberty [file tail $::env(FLOW_LIBERTY)]"
puts $report "rc [file tail $::env(FLOW_RC_RULES)]"

# outputs left open (a tie cell's spare pin, the tree's dummy load) have no wire to annotate
set open 0
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    if { [$iterm isOutputSignal] && [$iterm getNet] eq "NULL" } {
      incr open
    }
  }
}
puts $report "open drivers $open"
close $report

report_parasitic_annotation >> $out
report_worst_slack -max -digits 3 >> $out
report_worst_slack -min -digits 3 >> $out
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $out
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3 >> $out
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3 >> $out
