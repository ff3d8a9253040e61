source [file join [file dirname [info script]] .. tools measure.tcl]

set plot [lindex [measure::read_raw [file join $::env(SIGNOFF_DIR) psrr.raw]] end]
set freqs [measure::vector $plot frequency]

# VDD TO OUT
# The supply carries a unit AC source, so v(out) is the supply-to-output gain.
set out [measure::vector $plot v(out)]
measure::figure psrr_10k_db [measure::psrr $freqs $out 10e3]
measure::figure psrr_1m_db [measure::psrr $freqs $out 1e6]

# VDD TO INNER NODES
foreach {name node} {w xdut.w x xdut.xf.x yp xdut.xf.yp ym xdut.xf.ym zp xdut.xf.zp zn xdut.xf.zn vddt xdut.xf.vddt} {
    set values [measure::vector $plot v($node)]
    measure::figure ${name}_1m_db [measure::db [measure::at $freqs $values 1e6]]
}
