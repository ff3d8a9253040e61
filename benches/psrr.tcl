source [file join [file dirname [info script]] .. tools measure.tcl]

# The supply carries a unit AC source, so v(out) is the supply-to-output gain.
proc transfer {name node} {
    set plot [lindex [measure::read_raw [file join $::env(SIGNOFF_DIR) $name]] end]
    return [list [measure::vector $plot frequency] [measure::vector $plot $node] $plot]
}

# LOW-PASS
lassign [transfer psrr.raw v(out)] freqs out plot
measure::figure psrr_10k_db [measure::psrr $freqs $out 10e3]
measure::figure psrr_f0_db [measure::psrr $freqs $out 100e3]
measure::figure psrr_1m_db [measure::psrr $freqs $out 1e6]
lassign [measure::psrr_worst $freqs $out 1e3 50e6] worst at
measure::figure psrr_band_lp_db $worst
measure::figure psrr_band_lp_mhz [expr {$at / 1e6}]

# VDD TO INNER NODES
foreach {name node} {w xdut.w x xdut.xf.x yp xdut.xf.yp ym xdut.xf.ym zp xdut.xf.zp zn xdut.xf.zn vddt xdut.xf.vddt} {
    set values [measure::vector $plot v($node)]
    measure::figure ${name}_1m_db [measure::db [measure::at $freqs $values 1e6]]
}

# ALL-PASS
lassign [transfer psrr_ap.raw v(out)] freqs out
measure::figure psrr_ap_1m_db [measure::psrr $freqs $out 1e6]
lassign [measure::psrr_worst $freqs $out 1e3 50e6] worst at
measure::figure psrr_band_ap_db $worst
measure::figure psrr_band_ap_mhz [expr {$at / 1e6}]
