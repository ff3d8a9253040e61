source [file join [file dirname [info script]] .. tools measure.tcl]

# PSRR AT 1 MHZ OVER CODES
set worst Inf
foreach code {table 0 15} {
    set plot [lindex [measure::read_raw [file join $::env(SIGNOFF_DIR) psrr_code_$code.raw]] end]
    set rejection [measure::psrr [measure::vector $plot frequency] [measure::vector $plot v(out)] 1e6]
    measure::figure psrr_1m_code_${code}_db $rejection
    set worst [expr {min($worst, $rejection)}]
}
measure::figure psrr_1m_codes_db $worst
