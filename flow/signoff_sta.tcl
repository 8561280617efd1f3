# Sign-off timing of the routed logic at one corner

set corner $::env(STA_CORNER)
set report $::env(REPORTS_DIR)/7_sta_$corner.rpt

# Load one corner's Liberty, the routed design and its extracted parasitics
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# Constrain as in the flow, with the SDC's 5% derate
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# Report the worst slack of each check, then the paths behind them
sta::with_output_to_variable units { report_units }
set out [open $report w]
puts $out "corner $corner"
puts -nonewline $out $units
close $out
report_worst_slack -max -digits 2 >> $report
report_worst_slack -min -digits 2 >> $report
report_tns -digits 2 >> $report
check_setup -verbose >> $report
report_checks -path_delay max -format full_clock_expanded -digits 2 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 2 >> $report
report_parasitic_annotation >> $report

# Mark the report complete
set out [open $report a]
puts $out "end of report"
close $out
