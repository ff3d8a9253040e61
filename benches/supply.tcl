source [file join [file dirname [info script]] .. tools measure.tcl]

# Mean over the last 5 us, trapezoidal in time.
proc mean {times values from to} {
    set area 0.0
    set t0 ""
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            if {$t0 ne ""} {
                set area [expr {$area + 0.5 * ($v + $v0) * ($t - $t0)}]
            }
            set t0 $t
            set v0 $v
            if {![info exists first]} {
                set first $t
            }
        }
    }
    if {![info exists first] || $t0 - $first < 0.9 * ($to - $from)} {
        error "record does not cover $from to $to s"
    }
    return [expr {$area / ($t0 - $first)}]
}

set plot [lindex [measure::read_raw [file join $::env(SIGNOFF_DIR) supply.raw]] end]
set times [measure::vector $plot time]
set end [lindex $times end]
if {$end < 39e-6} {
    error "transient stopped at $end s"
}

# Source currents flow into the + node, so the supply current is the negative.
measure::figure idd_ua [expr {-1e6 * [mean $times [measure::vector $plot i(vdd)] [expr {$end - 5e-6}] $end]}]
measure::figure iddl_ua [expr {-1e6 * [mean $times [measure::vector $plot i(vddl)] [expr {$end - 5e-6}] $end]}]
