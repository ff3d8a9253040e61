source [file join [file dirname [info script]] .. tools measure.tcl]

set plot [lindex [measure::read_raw [file join $::env(SIGNOFF_DIR) allpass.raw]] end]

# FLATNESS
measure::figure ap_ripple_db [measure::ripple [measure::vector $plot frequency] [measure::vector $plot v(out)] 1e3 5e5]
