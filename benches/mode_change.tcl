source [file join [file dirname [info script]] .. tools measure.tcl]

# WRITES
# Times of the loading clock edges in benches/mode_change.stim, the mode each one gives,
# and the output level expected above vmid for the 100 mV input step.
set step 0.1
set changes {
    4.99e-6   lp    0.1
    64.99e-6  bp    0.0
    124.99e-6 lp    0.1
    184.99e-6 trim4 0.1
}
set window 59e-6
set band 1e-3
set level_tolerance 5e-3

set plot [lindex [measure::read_raw [file join $::env(SIGNOFF_DIR) mode_change.raw]] end]
set times [lmap t [measure::vector $plot time] {measure::number $t}]
set out [lmap v [measure::vector $plot v(out)] {measure::number $v}]
set vmid [lmap v [measure::vector $plot v(vmid)] {measure::number $v}]
if {[lindex $times end] < [lindex $changes end-2] + $window} {
    error "record ends at [lindex $times end] s, before the last window closes"
}

# SETTLING
# Each window runs from a loading edge to the next write. Its level is the output at the window's
# end, and it has settled from the last time the output is more than 1 mV away from that level.
set worst 0.0
set levels_ok 0
foreach {edge name expected} $changes {
    set window_times {}
    set window_out {}
    foreach t $times v $out m $vmid {
        if {$t >= $edge && $t <= $edge + $window} {
            lappend window_times $t
            lappend window_out [expr {$v - $m}]
        }
    }
    if {[llength $window_times] < 10} {
        error "too few points after the write at $edge s"
    }
    set level [lindex $window_out end]
    set settled $edge
    set peak 0.0
    foreach t $window_times v $window_out {
        set error [expr {abs($v - $level)}]
        set peak [expr {max($peak, $error)}]
        if {$error > $band} {
            set settled $t
        }
    }
    set settle [expr {($settled - $edge) * 1e6}]
    set worst [expr {max($worst, $settle)}]
    if {abs($level - $expected) <= $level_tolerance} {
        incr levels_ok
    }
    measure::figure ${name}_[expr {round($edge * 1e6)}]_settle_us $settle
    measure::figure ${name}_[expr {round($edge * 1e6)}]_level_mv [expr {1e3 * $level}]
    measure::figure ${name}_[expr {round($edge * 1e6)}]_peak_mv [expr {1e3 * $peak}]
}
measure::figure settle_us $worst
measure::figure levels_ok $levels_ok
