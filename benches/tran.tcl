source [file join [file dirname [info script]] .. tools measure.tcl]

set frequency 1e4
set start 200e-6
set periods 5
set per_period 200

# Complex amplitude at one frequency over whole periods, from a record resampled on a uniform grid.
proc tone {times values frequency start periods per_period} {
    set pi [expr {acos(-1.0)}]
    set period [expr {1.0 / $frequency}]
    if {[lindex $times 0] > $start || [lindex $times end] < $start + $periods * $period * (1 - 1e-9)} {
        error "record from [lindex $times 0] to [lindex $times end] s does not cover $periods periods from $start s"
    }
    set count [expr {$periods * $per_period}]
    set re 0.0
    set im 0.0
    set i 1
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$start + $k * $period / $per_period}]
        while {$i < [llength $times] - 1 && [lindex $times $i] < $t} {
            incr i
        }
        set v [measure::interpolate [lindex $times $i-1] [lindex $values $i-1] [lindex $times $i] [lindex $values $i] $t]
        set angle [expr {2 * $pi * $k / $per_period}]
        set re [expr {$re + $v * cos($angle)}]
        set im [expr {$im - $v * sin($angle)}]
    }
    return [list [expr {2 * $re / $count}] [expr {2 * $im / $count}]]
}

set plot [lindex [measure::read_raw [file join $::env(SIGNOFF_DIR) tran.raw]] end]
set times [measure::vector $plot time]
set source [tone $times [measure::vector $plot v(sig)] $frequency $start $periods $per_period]
set output [tone $times [measure::vector $plot v(out)] $frequency $start $periods $per_period]
if {[measure::magnitude $source] < 1e-3} {
    error "no input tone at $frequency Hz"
}

# GAIN
# Ideal low-pass, f0 = 100 kHz and Q = 1, at 10 kHz
set x [expr {$frequency / 1e5}]
set ideal [expr {-20 * log10(hypot(1 - $x * $x, $x))}]

measure::figure in_mv [expr {1e3 * [measure::magnitude $source]}]
measure::figure out_mv [expr {1e3 * [measure::magnitude $output]}]
measure::figure lp_gain_db [expr {[measure::db $output] - [measure::db $source]}]
measure::figure lp_gain_ideal_db $ideal

# RESIDUAL
# Output less its DC and 10 kHz parts over the same periods, to show any oscillation left after start-up.
set pi [expr {acos(-1.0)}]
lassign $output re im
set values [measure::vector $plot v(out)]
set sum 0.0
set count 0
foreach t $times v $values {
    if {$t >= $start && $t <= $start + $periods / $frequency} {
        set sum [expr {$sum + $v}]
        incr count
    }
}
set mean [expr {$sum / $count}]
set residuals {}
foreach t $times v $values {
    if {$t >= $start && $t <= $start + $periods / $frequency} {
        set angle [expr {2 * $pi * $frequency * ($t - $start)}]
        lappend residuals [expr {$v - $mean - $re * cos($angle) + $im * sin($angle)}]
    }
}
measure::figure out_residual_mvpp [expr {1e3 * ([measure::highest $residuals] - [measure::lowest $residuals])}]
