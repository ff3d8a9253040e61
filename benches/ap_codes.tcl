source [file join [file dirname [info script]] .. tools measure.tcl]

# ALL-PASS OVER CODES
set worst 0
foreach code {0 4 8 12 15} {
    set plot [lindex [measure::read_raw [file join $::env(SIGNOFF_DIR) ap_code$code.raw]] end]
    set ripple [measure::ripple [measure::vector $plot frequency] [measure::vector $plot v(out)] 1e3 5e5]
    measure::figure ap_ripple_code${code}_db $ripple
    set worst [expr {max($worst, $ripple)}]
}
measure::figure ap_ripple_codes_db $worst
