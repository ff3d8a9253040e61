source [file join [file dirname [info script]] .. tools measure.tcl]

proc response {mode} {
    set plot [lindex [measure::read_raw [file join $::env(SIGNOFF_DIR) modes_$mode.raw]] end]
    return [list [measure::vector $plot frequency] [measure::vector $plot v(out)]]
}

proc level {freqs values f} {
    return [measure::db [measure::at $freqs $values $f]]
}

proc phase {freqs values f} {
    lassign [measure::at $freqs $values $f] re im
    return [expr {atan2($im, $re) * 180 / acos(-1)}]
}

# SHAPE OF EACH MODE
# Loose bounds that tell the five responses apart. Their accuracy is held by f0, Q and ripple.
set ok 0

lassign [response lp] freqs values
set f0 [measure::f0 $freqs $values]
set lp_ok [expr {abs([level $freqs $values 1e3]) < 1 && [level $freqs $values 1e6] < -20 && abs($f0 / 1e5 - 1) < 0.3}]
measure::figure f0_khz [expr {$f0 / 1e3}]
measure::figure lp_ok $lp_ok
incr ok $lp_ok

lassign [response hp] freqs values
set hp_ok [expr {[level $freqs $values 1e3] < -30 && abs([level $freqs $values 1e6]) < 2}]
measure::figure hp_ok $hp_ok
incr ok $hp_ok

lassign [response bp] freqs values
lassign [measure::bandwidth $freqs $values] low high peak_frequency peak_db
set bp_phase [phase $freqs $values $peak_frequency]
set bp_ok [expr {$peak_frequency > 7e4 && $peak_frequency < 1.4e5 && [level $freqs $values 1e3] < -20
                 && [level $freqs $values 1e6] < -12 && abs($bp_phase) > 150}]
measure::figure bp_peak_db $peak_db
measure::figure bp_phase_deg $bp_phase
measure::figure bp_ok $bp_ok
incr ok $bp_ok

lassign [response notch] freqs values
set notch_ok [expr {[level $freqs $values $f0] < -15 && abs([level $freqs $values 1e3]) < 1
                    && abs([level $freqs $values 1e6]) < 2}]
measure::figure notch_depth_db [level $freqs $values $f0]
measure::figure notch_ok $notch_ok
incr ok $notch_ok

lassign [response ap] freqs values
set ripple [measure::ripple $freqs $values 1e3 5e5]
set ap_ok [expr {$ripple < 6 && abs([phase $freqs $values $f0]) > 120}]
measure::figure ap_ok $ap_ok
incr ok $ap_ok

measure::figure modes_ok $ok
