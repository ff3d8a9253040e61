source [file join [file dirname [info script]] .. tools measure.tcl]

set frequency 1e4
set start 200e-6
set periods 5
set per_period 200

# Complex amplitude at the tone over whole periods from start.
proc tone {times values frequency start periods per_period} {
    set period [expr {1.0 / $frequency}]
    if {[lindex $times 0] > $start || [lindex $times end] < $start + $periods * $period * (1 - 1e-9)} {
        error "record from [lindex $times 0] to [lindex $times end] s does not cover $periods periods from $start s"
    }
    set samples [measure::resample $times $values $start $period $periods $per_period]
    return [measure::harmonic $samples $per_period 1]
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
set window_times {}
set window_values {}
foreach t $times v [measure::vector $plot v(out)] {
    if {$t >= $start && $t <= $start + $periods / $frequency} {
        lappend window_times $t
        lappend window_values $v
    }
}
set mean [expr {[tcl::mathop::+ {*}$window_values] / [llength $window_values]}]
set residuals [lmap t $window_times v $window_values {
    set angle [expr {2 * $pi * $frequency * ($t - $start)}]
    expr {$v - $mean - $re * cos($angle) + $im * sin($angle)}
}]
measure::figure out_residual_mvpp [expr {1e3 * ([measure::highest $residuals] - [measure::lowest $residuals])}]
