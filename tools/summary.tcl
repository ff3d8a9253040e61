source [file join [file dirname [info script]] measure.tcl]

lassign $argv path mode
if {![file exists $path]} {
    puts stderr "no raw file $path"
    exit 1
}
set plot [lindex [measure::read_raw $path] end]
set freqs [measure::vector $plot frequency]
set values [measure::vector $plot v(out)]

# LEVELS
foreach f {1e3 1e4 1e5 1e6} {
    measure::figure level_[expr {int($f / 1e3)}]k_db [measure::db [measure::at $freqs $values $f]]
}

# MODE FIGURES
switch -- $mode {
    lp {
        measure::figure f0_khz [expr {[measure::f0 $freqs $values] / 1e3}]
    }
    bp {
        lassign [measure::bandwidth $freqs $values] low high peak peak_db
        measure::figure peak_khz [expr {$peak / 1e3}]
        measure::figure peak_db $peak_db
        measure::figure q [measure::q $freqs $values]
    }
    ap {
        measure::figure ripple_db [measure::ripple $freqs $values 1e3 5e5]
    }
    notch - hp {}
    default {
        puts stderr "unknown mode $mode"
        exit 1
    }
}
