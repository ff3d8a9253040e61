source [file join [file dirname [info script]] .. tools measure.tcl]

set frequency 1e4
set start 200e-6

set plot [lindex [measure::read_raw [file join $::env(SIGNOFF_DIR) thd.raw]] end]
set times [measure::vector $plot time]
if {[lindex $times end] < 1.2e-3 * (1 - 1e-6)} {
    error "transient stopped at [lindex $times end] s"
}

lassign [measure::window $times [measure::vector $plot v(out)] $start] out_times out_values
measure::figure thd_dbc [measure::thd $out_times $out_values $frequency]
measure::figure out_vpp [expr {[measure::highest $out_values] - [measure::lowest $out_values]}]
