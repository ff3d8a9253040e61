source [file join [file dirname [info script]] .. tools measure.tcl]

set frequency 1e5
set start 30e-6
set stop 130e-6

foreach mode {bp hp ap} {
    set plot [lindex [measure::read_raw [file join $::env(SIGNOFF_DIR) thd_f0_$mode.raw]] end]
    set times [measure::vector $plot time]
    if {[lindex $times end] < $stop * (1 - 1e-6)} {
        error "$mode transient stopped at [lindex $times end] s"
    }
    lassign [measure::window $times [measure::vector $plot v(out)] $start] out_times out_values
    measure::figure thd_${mode}_dbc [measure::thd $out_times $out_values $frequency]
    measure::figure out_${mode}_vpp [expr {[measure::highest $out_values] - [measure::lowest $out_values]}]
}
