source [file join [file dirname [info script]] .. tools measure.tcl]

set density_plot [lindex [measure::read_raw [file join $::env(SIGNOFF_DIR) noise_density.raw]] end]

# INTEGRALS
# Lines of `print all` in the integrated noise plot, name = value.
set path [file join $::env(SIGNOFF_DIR) noise_total.txt]
if {![file isfile $path]} {
    error "$path: no such file"
}
set handle [open $path]
set integrals {}
foreach line [split [read $handle] \n] {
    if {[string trim $line] eq ""} {
        continue
    }
    if {![regexp {^(\S.*\S)\s*=\s*(\S+)\s*$} $line -> name value]} {
        error "$path: unparsable line \"$line\""
    }
    lappend integrals [string tolower $name] $value
}
close $handle
if {![dict exists $integrals onoise_total]} {
    error "$path: no onoise_total"
}
# BLOCK OF A NOISE SOURCE
# Source names carry the instance path, for example onoise_total_n.xdut.xf.xr1.xrb1.nr1_body thermal noise.
# rppd sources follow .nr1, everything else in a block is a transistor.
proc block {name} {
    set device [regsub {^onoise_total_} $name {}]
    set resistor [regexp {\.nr1_} $device]
    switch -regexp -- $device {
        {xdut\.xbias\.} {return bias}
        {xdut\.xf\.xuvc\.xf[pm]\.} {return followers}
        {xdut\.xf\.xuvc\.xcd\.} {return cdiff}
        {xdut\.xf\.xuvc\.xzb\.} {return zbuf}
        {xdut\.xf\.xuvc\.xzi\.} {return zinv}
        {xdut\.xob\.} {return outbuf}
        {xdut\.xf\.xs[123]\.} {return insel}
        {xdut\.xf\.xtrim\.} {return trim}
        {xdut\.xf\.xr(1|2a|2b|ba|bb|ca|cb)\.} {return [expr {$resistor ? "rtrim_res" : "rtrim_sw"}]}
        {xdut\.xf\.xrn[ab]\.} {return rn}
        {xdut\.xf\.xr2s\.} {return rs2}
        {xdut\.xf\.xrz\.} {return rz}
        {^rsig} {return rsig}
    }
    return other
}

# TOTAL
set total [measure::number [dict get $integrals onoise_total]]
measure::figure noise_uvrms [expr {1e6 * $total}]

# Integral of the density on the simulated points, as a check of the total.
set freqs [measure::vector $density_plot frequency]
set density [measure::vector $density_plot onoise_spectrum]
set power 0.0
for {set i 1} {$i < [llength $freqs]} {incr i} {
    set f0 [lindex [lindex $freqs $i-1] 0]
    set f1 [lindex [lindex $freqs $i] 0]
    set d0 [lindex $density $i-1]
    set d1 [lindex $density $i]
    set power [expr {$power + 0.5 * ($d0 * $d0 + $d1 * $d1) * ($f1 - $f0)}]
}
measure::figure noise_check_uvrms [expr {1e6 * sqrt($power)}]

# BLOCKS
# Each source's integral is an rms voltage, so a block is the root of the summed squares.
# A negative integral (a fully-on switch with negative thermal noise) is kept with its sign.
set groups {bias followers cdiff zbuf zinv outbuf insel trim rtrim_res rtrim_sw rn rs2 rz rsig other}
foreach group $groups {
    dict set power_of $group 0.0
    dict set count_of $group 0
}
# A device's own total is the prefix of its sources' names. It is skipped, because for the kit's
# compiled models it is not the sum of its sources.
# Names may repeat (two flicker sources of one transistor), so the pairs are kept in a list.
set pairs {}
foreach {name value} $integrals {
    if {[string match onoise_total_* $name]} {
        lappend pairs [list $name $value]
    }
}
set pairs [lsort -index 0 $pairs]
set sources {}
for {set i 0} {$i < [llength $pairs]} {incr i} {
    set name [lindex $pairs $i 0]
    set next [lindex $pairs $i+1 0]
    if {![string match "${name}_*" $next]} {
        lappend sources [lindex $pairs $i]
    }
}
set negative 0
set device_power 0.0
foreach pair $sources {
    lassign $pair name v
    if {![string is double -strict $v] || $v < 0} {
        incr negative
        puts stderr "negative or invalid noise integral: $name = $v"
        if {![string is double -strict $v]} {
            continue
        }
    }
    set group [block $name]
    set p [expr {$v < 0 ? -$v * $v : $v * $v}]
    dict set power_of $group [expr {[dict get $power_of $group] + $p}]
    dict incr count_of $group
    set device_power [expr {$device_power + $p}]
}
if {$device_power == 0} {
    error "no per-device noise vectors in noise2"
}
foreach group $groups {
    set p [dict get $power_of $group]
    measure::figure noise_${group}_uvrms [expr {($p < 0 ? -1 : 1) * 1e6 * sqrt(abs($p))}]
    measure::figure noise_${group}_sources [dict get $count_of $group]
}
measure::figure noise_sources_uvrms [expr {1e6 * sqrt(abs($device_power))}]
measure::figure noise_negative_sources $negative

# HAND ESTIMATE OF THE NETWORK RESISTORS
# R1 (Ru) acts as the low-pass input, over a noise bandwidth of pi/2 f0 Q. R2, Rb and Rc (2 Ru each)
# put their current noise into x or y-, which reaches out at about 61 uVrms per pA/rtHz.
set kt [expr {1.380649e-23 * 300.15}]
set ru 159e3
set r1 [expr {sqrt(4 * $kt * $ru * acos(-1) / 2 * 1e5)}]
set x_current [expr {sqrt(4 * $kt / (2 * $ru)) / 1e-12}]
measure::figure noise_network_hand_uvrms [expr {1e6 * sqrt($r1 * $r1 + 3 * pow(61e-6 * $x_current, 2))}]
