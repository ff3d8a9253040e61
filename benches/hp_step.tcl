source [file join [file dirname [info script]] .. tools measure.tcl]

set plot [lindex [measure::read_raw [file join $::env(SIGNOFF_DIR) hp_step.raw]] end]
set times [lmap t [measure::vector $plot time] {measure::number $t}]
set sig [lmap v [measure::vector $plot v(sig)] {measure::number $v}]

# EDGE AND STEP
set low [lindex $sig 0]
set step [expr {[lindex $sig end] - $low}]
if {$step <= 0} {
    error "no rising step at the source"
}
set edge -1
foreach t $times v $sig {
    if {$v > $low + $step / 2} {
        set edge $t
        break
    }
}
if {$edge < 1e-6} {
    error "edge at $edge s leaves no settled output before it"
}

# RESPONSE OF ONE NODE
# An ideal second-order high-pass (f0 100 kHz, Q 1) falls without a turn for over 3 us after its step,
# so any rise against that fall within 2 us of the peak is ringing above about 1 MHz.
# Turns are counted with a hysteresis of 0.1 % of the step.
proc response {times values edge step} {
    set before {}
    foreach t $times v $values {
        if {$t > $edge - 0.5e-6 && $t < $edge - 0.05e-6} {
            lappend before $v
        }
    }
    if {[llength $before] < 10} {
        error "too few points before the edge"
    }
    set start [expr {([tcl::mathfunc::min {*}$before] + [tcl::mathfunc::max {*}$before]) / 2}]

    set peak -1e9
    set peak_time ""
    foreach t $times v $values {
        if {$t > $edge && $t < $edge + 1e-6 && $v > $peak} {
            set peak $v
            set peak_time $t
        }
    }
    if {$peak_time eq "" || $peak_time >= $edge + 0.99e-6} {
        error "no peak in the first microsecond after the edge"
    }

    set lowest $peak
    set highest $peak
    set rebound 0.0
    set turns 0
    set falling 1
    set points 0
    foreach t $times v $values {
        if {$t <= $peak_time || $t > $peak_time + 2e-6} {
            continue
        }
        incr points
        set lowest [expr {min($lowest, $v)}]
        set rebound [expr {max($rebound, $v - $lowest)}]
        if {$falling && $v - $lowest > 1e-3 * $step} {
            set falling 0
            set highest $v
            incr turns
        } elseif {!$falling} {
            set highest [expr {max($highest, $v)}]
            if {$highest - $v > 1e-3 * $step} {
                set falling 1
                set lowest $v
            }
        }
    }
    if {$points < 100} {
        error "only $points points in the 2 us after the peak, too coarse for ringing"
    }
    return [list [expr {100 * ($peak - $start) / $step}] [expr {($peak_time - $edge) * 1e9}] \
        [expr {100 * $rebound / $step}] $turns]
}

measure::figure hp_step_mv [expr {$step * 1e3}]

lassign [response $times [lmap v [measure::vector $plot v(out)] {measure::number $v}] $edge $step] peak peak_ns rebound turns
measure::figure hp_peak_pct $peak
measure::figure hp_peak_ns $peak_ns
measure::figure hp_ring_pct $rebound
measure::figure hp_ring_turns $turns

lassign [response $times [lmap v [measure::vector $plot v(xdut.w)] {measure::number $v}] $edge $step] peak peak_ns rebound turns
measure::figure hp_w_peak_pct $peak
measure::figure hp_w_ring_pct $rebound
measure::figure hp_w_ring_turns $turns
