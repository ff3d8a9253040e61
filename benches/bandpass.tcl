source [file join [file dirname [info script]] .. tools measure.tcl]

set plot [lindex [measure::read_raw [file join $::env(SIGNOFF_DIR) bandpass.raw]] end]
set freqs [measure::vector $plot frequency]
set values [measure::vector $plot v(out)]

# Q AND CENTRE
lassign [measure::bandwidth $freqs $values] low high peak
measure::figure bp_q [measure::q $freqs $values]
measure::figure bp_peak_khz [expr {$peak / 1e3}]
