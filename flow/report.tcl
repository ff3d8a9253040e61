# One corner a session, so that no clock latency mixes the two corners.
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SLACK
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack_ns = [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# VIOLATIONS
set report [file join [file dirname $::env(RESULTS)] .. .. .. reports ihp-sg13g2 ctrl base route_check.rpt]
drt::check_drc -output_file $report
set count 0
set in [open $report]
foreach line [split [read $in] \n] {
    if {[string match "violation type:*" [string trim $line]]} {
        incr count
    }
}
close $in
puts "route_violations = $count"
puts "antenna_violations = [check_antennas -verbose]"
