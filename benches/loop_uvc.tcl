source [file join [file dirname [info script]] .. tools measure.tcl]

# The return ratio T is taken with negative feedback positive, so the critical point is T = -1.
# A phase crossing is any point above 1 MHz where T is real and negative, whatever the unwrapping.
proc crossings {freqs values fmin} {
    set found {}
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set f1 [lindex $freqs $i]
        if {$f1 <= $fmin} {
            continue
        }
        set f0 [lindex $freqs $i-1]
        lassign [lindex $values $i-1] re0 im0
        lassign [lindex $values $i] re1 im1
        if {($im0 < 0) == ($im1 < 0) || $im0 == $im1} {
            continue
        }
        set share [expr {$im0 / ($im0 - $im1)}]
        set re [expr {$re0 + $share * ($re1 - $re0)}]
        if {$re >= 0} {
            continue
        }
        set f [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
        if {$f <= $fmin} {
            continue
        }
        lappend found [list $f [expr {-20 * log10(-$re)}]]
    }
    return $found
}

# HIGHEST LEVEL ABOVE FMIN
proc highest_above {freqs levels fmin} {
    set best ""
    foreach f $freqs level $levels {
        if {$f > $fmin && ($best eq "" || $level > [lindex $best 1])} {
            set best [list $f $level]
        }
    }
    if {$best eq ""} {
        error "no points above $fmin Hz"
    }
    return $best
}

set fmin 1e6
set worst ""
foreach mode {lp hp bp notch ap} {
    set plot [lindex [measure::read_raw [file join $::env(SIGNOFF_DIR) loop_uvc_$mode.raw]] end]
    set freqs [measure::frequencies [measure::vector $plot frequency] [measure::vector $plot t]]
    set values [lmap value [measure::vector $plot t] {measure::parts $value}]
    if {[lindex $freqs end] < 1e9} {
        error "$mode: sweep ends at [lindex $freqs end] Hz, below 1 GHz"
    }

    lassign [highest_above $freqs [lmap value $values {measure::db $value}] $fmin] fpeak peak_db
    measure::figure loop_${mode}_peak_db $peak_db
    measure::figure loop_${mode}_peak_mhz [expr {$fpeak / 1e6}]
    # Closed-loop peaking is the largest 1/|1 + T|, the inverse of the loop's closest approach to -1.
    set closed [lmap value $values {lassign $value re im; expr {-20 * log10(hypot(1 + $re, $im))}}]
    lassign [highest_above $freqs $closed $fmin] fpeak peak_db
    measure::figure peaking_${mode}_db $peak_db
    measure::figure peaking_${mode}_mhz [expr {$fpeak / 1e6}]

    # A mode whose phase never reaches -180 degrees above 1 MHz has no finite gain margin there and is
    # left out of gm_db. Its highest loop gain, printed above, still bounds the margin from below.
    set found [crossings $freqs $values $fmin]
    if {![llength $found]} {
        puts "$mode: the loop phase never reaches -180 degrees above 1 MHz, so no gain margin is printed"
        continue
    }
    set mode_worst [lindex [lsort -real -index 1 $found] 0]
    lassign $mode_worst f180 gm
    measure::figure gm_${mode}_db $gm
    measure::figure gm_${mode}_f180_mhz [expr {$f180 / 1e6}]
    if {$worst eq "" || $gm < [lindex $worst 0]} {
        set worst [list $gm $mode]
    }
}

if {$worst eq ""} {
    error "no mode's loop phase reaches -180 degrees above 1 MHz, gm_db has no value"
}
measure::figure gm_db [lindex $worst 0]
