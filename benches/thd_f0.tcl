source [file join [file dirname [info script]] .. tools measure.tcl]

set frequency 1e5
set start 30e-6
set stop 130e-6

# Ten whole periods after the settling time
proc window {times values start} {
    set kept_times {}
    set kept_values {}
    foreach t $times v $values {
        if {$t >= $start - 1e-12} {
            lappend kept_times $t
            lappend kept_values $v
        }
    }
    return [list $kept_times $kept_values]
}

foreach mode {bp hp ap} {
    set plot [lindex [measure::read_raw [file join $::env(SIGNOFF_DIR) thd_f0_$mode.raw]] end]
    set times [measure::vector $plot time]
    if {[lindex $times end] < $stop * (1 - 1e-6)} {
        error "$mode transient stopped at [lindex $times end] s"
    }
    lassign [window $times [measure::vector $plot v(out)] $start] out_times out_values
    measure::figure thd_${mode}_dbc [measure::thd $out_times $out_values $frequency]
    measure::figure out_${mode}_vpp [expr {[measure::highest $out_values] - [measure::lowest $out_values]}]
}
