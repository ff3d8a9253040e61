package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    namespace export read_raw vector f0 bandwidth q ripple at psrr resample harmonic thd lowest highest abs_error_pct figure

    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable pi [expr {acos(-1.0)}]
}

# RAW FILES

proc measure::read_raw {path} {
    if {![file isfile $path]} {
        error "$path: no such raw file"
    }
    set handle [open $path r]
    fconfigure $handle -encoding iso8859-1
    set lines [split [read $handle] \n]
    close $handle

    set plots {}
    set index 0
    while {[set index [next_line $lines $index]] < [llength $lines]} {
        lassign [read_plot $path $lines $index] plot index
        lappend plots $plot
    }
    if {![llength $plots]} {
        error "$path: empty raw file"
    }
    return $plots
}

proc measure::next_line {lines index} {
    while {$index < [llength $lines] && [string trim [lindex $lines $index]] eq ""} {
        incr index
    }
    return $index
}

proc measure::read_plot {path lines index} {
    set header {}
    set names {}
    set first 1
    while 1 {
        if {$index >= [llength $lines]} {
            error "$path: header ends before Values"
        }
        set line [string trimright [lindex $lines $index] \r]
        set where "$path:[expr {$index + 1}]"
        incr index
        if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            error "$where: unparsable header line \"$line\""
        }
        if {$first && $key ne "Title"} {
            error "$where: plot does not start with Title"
        }
        set first 0

        switch -- $key {
            Binary {
                error "$where: binary raw file, only ASCII is read"
            }
            Values {
                break
            }
            Variables {
                if {![dict exists $header {No. Variables}]} {
                    error "$where: Variables before No. Variables"
                }
                for {set i 0} {$i < [dict get $header {No. Variables}]} {incr i} {
                    set fields [regexp -all -inline {\S+} [lindex $lines $index]]
                    if {[llength $fields] < 3 || [lindex $fields 0] ne $i} {
                        error "$path:[expr {$index + 1}]: variable $i expected"
                    }
                    set name [lindex $fields 1]
                    if {$name in $names} {
                        error "$path:[expr {$index + 1}]: variable $name given twice"
                    }
                    lappend names $name
                    incr index
                }
            }
            {No. Variables} - {No. Points} {
                if {![string is digit -strict $value] || $value == 0} {
                    error "$where: unparsable $key \"$value\""
                }
                dict set header $key [scan $value %d]
            }
            Flags {
                set flags [string tolower [lindex $value 0]]
                if {$flags ni {real complex}} {
                    error "$where: unparsable Flags \"$value\""
                }
                dict set header $key $flags
            }
            default {
                dict set header $key $value
            }
        }
    }
    foreach key {Title Plotname Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            error "$path: header field $key missing"
        }
    }
    if {![llength $names]} {
        error "$path: header field Variables missing"
    }

    set complex [expr {[dict get $header Flags] eq "complex"}]
    set points [dict get $header {No. Points}]
    set columns [lrepeat [llength $names] {}]
    for {set point 0} {$point < $points} {incr point} {
        for {set column 0} {$column < [llength $names]} {incr column} {
            set index [next_line $lines $index]
            if {$index >= [llength $lines]} {
                error "$path: file ends at point $point of $points"
            }
            set where "$path:[expr {$index + 1}]"
            set fields [regexp -all -inline {\S+} [lindex $lines $index]]
            incr index
            if {$column == 0} {
                if {[llength $fields] != 2 && $point > 0} {
                    error "$where: point [expr {$point - 1}] has too many values"
                }
                if {[llength $fields] != 2} {
                    error "$where: point 0 has no index"
                }
                if {[lindex $fields 0] ne $point} {
                    error "$where: point $point expected, found \"[lindex $fields 0]\""
                }
                set fields [lrange $fields 1 end]
            } elseif {[llength $fields] != 1} {
                error "$where: point $point has too few values"
            }
            lset columns $column end+1 [parse_value $where [lindex $fields 0] $complex]
        }
    }

    set data [dict create]
    foreach name $names values $columns {
        dict set data $name $values
    }
    set plot [dict create \
        title [dict get $header Title] \
        plotname [dict get $header Plotname] \
        flags [dict get $header Flags] \
        names $names \
        data $data]

    set index [next_line $lines $index]
    if {$index < [llength $lines] && ![string match Title:* [lindex $lines $index]]} {
        error "$path:[expr {$index + 1}]: point $points has too many values or the file has more than $points points"
    }
    return [list $plot $index]
}

proc measure::parse_value {where text complex} {
    variable number_pattern
    set parts [split $text ,]
    if {[llength $parts] != ($complex ? 2 : 1)} {
        error "$where: \"$text\" is not a [expr {$complex ? {complex} : {real}}] value"
    }
    foreach part $parts {
        if {![regexp $number_pattern $part]} {
            error "$where: unparsable number \"$part\""
        }
    }
    if {$complex} {
        return [list [expr {double([lindex $parts 0])}] [expr {double([lindex $parts 1])}]]
    }
    return [expr {double($text)}]
}

proc measure::vector {plot name} {
    foreach candidate [dict get $plot names] {
        if {[string equal -nocase $candidate $name]} {
            return [dict get $plot data $candidate]
        }
    }
    error "no vector $name in plot \"[dict get $plot plotname]\" (has [join [dict get $plot names] {, }])"
}

# VALUE HELPERS

proc measure::number {value} {
    variable number_pattern
    if {![regexp $number_pattern $value]} {
        error "\"$value\" is not a number"
    }
    return [expr {double($value)}]
}

proc measure::parts {value} {
    switch -- [llength $value] {
        1 { return [list [number $value] 0.0] }
        2 { return [list [number [lindex $value 0]] [number [lindex $value 1]]] }
    }
    error "\"$value\" is neither a real nor a complex value"
}

proc measure::magnitude {value} {
    lassign [parts $value] re im
    return [expr {hypot($re, $im)}]
}

proc measure::db {value} {
    set magnitude [magnitude $value]
    if {$magnitude == 0} {
        error "zero magnitude has no dB value"
    }
    return [expr {20 * log10($magnitude)}]
}

# Frequencies may be given as numbers or, as ngspice writes them in a complex plot, as {f 0}.
proc measure::frequencies {freqs values} {
    if {[llength $freqs] != [llength $values]} {
        error "[llength $freqs] frequencies but [llength $values] values"
    }
    if {[llength $freqs] < 2} {
        error "fewer than 2 frequency points"
    }
    set result {}
    set previous 0
    foreach f $freqs {
        lassign [parts $f] f im
        if {$im != 0 || $f <= $previous} {
            error "frequencies must be real, positive and rising (at $f)"
        }
        lappend result $f
        set previous $f
    }
    return $result
}

proc measure::interpolate {x0 y0 x1 y1 x} {
    if {$x1 == $x0} {
        return $y0
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# level crossing, interpolated in log frequency
proc measure::crossing {f0 y0 f1 y1 level} {
    return [expr {exp([interpolate $y0 [expr {log($f0)}] $y1 [expr {log($f1)}] $level])}]
}

# FREQUENCY RESPONSE

proc measure::f0 {freqs values} {
    set freqs [frequencies $freqs $values]
    set phases [unwrapped_phase $values]

    # The response must start within 45 degrees of 0 at the lowest frequency, so an inverted low-pass is rejected.
    if {abs([lindex $phases 0]) > 45} {
        error "phase starts at [format %.1f [lindex $phases 0]] degrees, not near 0 as a low-pass does"
    }
    for {set i 1} {$i < [llength $phases]} {incr i} {
        set p0 [lindex $phases $i-1]
        set p1 [lindex $phases $i]
        if {$p0 >= -90 && $p1 < -90} {
            return [crossing [lindex $freqs $i-1] $p0 [lindex $freqs $i] $p1 -90.0]
        }
    }
    error "phase never crosses -90 degrees"
}

proc measure::unwrapped_phase {values} {
    variable pi
    set phases {}
    set previous ""
    foreach value $values {
        lassign [parts $value] re im
        set phase [expr {atan2($im, $re) * 180 / $pi}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360 * round(($phase - $previous) / 360.0)}]
        }
        lappend phases $phase
        set previous $phase
    }
    return $phases
}

# Edges are the half-power points (-3.0103 dB) and the peak is refined by a parabola in log frequency.
proc measure::bandwidth {freqs values} {
    set freqs [frequencies $freqs $values]
    set levels [lmap value $values {db $value}]

    set top 0
    for {set i 1} {$i < [llength $levels]} {incr i} {
        if {[lindex $levels $i] > [lindex $levels $top]} {
            set top $i
        }
    }
    if {$top == 0 || $top == [llength $levels] - 1} {
        error "magnitude peak at the edge of the range"
    }
    lassign [peak [lrange $freqs $top-1 $top+1] [lrange $levels $top-1 $top+1]] fpeak peak_db
    set edge [expr {$peak_db + 10 * log10(0.5)}]

    set low [expr {$top - 1}]
    while {$low >= 0 && [lindex $levels $low] > $edge} {
        incr low -1
    }
    set high [expr {$top + 1}]
    while {$high < [llength $levels] && [lindex $levels $high] > $edge} {
        incr high
    }
    if {$low < 0} {
        error "lower -3 dB edge below [lindex $freqs 0] Hz"
    }
    if {$high >= [llength $levels]} {
        error "upper -3 dB edge above [lindex $freqs end] Hz"
    }
    set flow [crossing [lindex $freqs $low] [lindex $levels $low] \
        [lindex $freqs $low+1] [lindex $levels $low+1] $edge]
    set fhigh [crossing [lindex $freqs $high-1] [lindex $levels $high-1] \
        [lindex $freqs $high] [lindex $levels $high] $edge]
    return [list $flow $fhigh $fpeak $peak_db]
}

proc measure::peak {freqs levels} {
    lassign [lmap f $freqs {expr {log($f)}}] x0 x1 x2
    lassign $levels y0 y1 y2
    set curvature [expr {($y2 - $y1) / ($x2 - $x1) - ($y1 - $y0) / ($x1 - $x0)}]
    if {$curvature >= 0} {
        return [list [expr {exp($x1)}] $y1]
    }
    set a [expr {$curvature / ($x2 - $x0)}]
    set b [expr {($y1 - $y0) / ($x1 - $x0) - $a * ($x0 + $x1)}]
    set x [expr {-$b / (2 * $a)}]
    set y [expr {$y1 + $a * ($x * $x - $x1 * $x1) + $b * ($x - $x1)}]
    return [list [expr {exp($x)}] $y]
}

proc measure::q {freqs values} {
    lassign [bandwidth $freqs $values] flow fhigh
    return [expr {sqrt($flow * $fhigh) / ($fhigh - $flow)}]
}

# Points {f dB} of a response from fmin to fmax, both ends interpolated.
proc measure::band {freqs values fmin fmax what} {
    set freqs [frequencies $freqs $values]
    set fmin [number $fmin]
    set fmax [number $fmax]
    if {$fmin >= $fmax} {
        error "empty $what range $fmin to $fmax Hz"
    }
    if {$fmin < [lindex $freqs 0] || $fmax > [lindex $freqs end]} {
        error "$what range $fmin to $fmax Hz not covered by [lindex $freqs 0] to [lindex $freqs end] Hz"
    }
    set points [list [list $fmin [db [at $freqs $values $fmin]]]]
    foreach f $freqs value $values {
        if {$f > $fmin && $f < $fmax} {
            lappend points [list $f [db $value]]
        }
    }
    lappend points [list $fmax [db [at $freqs $values $fmax]]]
    return $points
}

proc measure::ripple {freqs values fmin fmax} {
    set levels [lmap point [band $freqs $values $fmin $fmax ripple] {lindex $point 1}]
    return [expr {[tcl::mathfunc::max {*}$levels] - [tcl::mathfunc::min {*}$levels]}]
}

proc measure::at {freqs values f} {
    set freqs [frequencies $freqs $values]
    set f [number $f]
    if {$f < [lindex $freqs 0] || $f > [lindex $freqs end]} {
        error "$f Hz outside [lindex $freqs 0] to [lindex $freqs end] Hz"
    }
    set i 1
    while {[lindex $freqs $i] < $f} {
        incr i
    }
    set x0 [expr {log([lindex $freqs $i-1])}]
    set x1 [expr {log([lindex $freqs $i])}]
    set x [expr {log($f)}]
    lassign [parts [lindex $values $i-1]] re0 im0
    lassign [parts [lindex $values $i]] re1 im1
    return [list [interpolate $x0 $re0 $x1 $re1 $x] [interpolate $x0 $im0 $x1 $im1 $x]]
}

proc measure::psrr {freqs supply_to_out f} {
    return [expr {-[db [at $freqs $supply_to_out $f]]}]
}

# Worst rejection over fmin to fmax and its frequency. An inner worst point is refined
# by a parabola through its neighbours on log frequency, as the band-pass peak is.
proc measure::psrr_worst {freqs supply_to_out fmin fmax} {
    set points [band $freqs $supply_to_out $fmin $fmax PSRR]

    set worst 0
    for {set i 1} {$i < [llength $points]} {incr i} {
        if {[lindex $points $i 1] > [lindex $points $worst 1]} {
            set worst $i
        }
    }
    lassign [lindex $points $worst] fworst gain
    if {$worst > 0 && $worst < [llength $points] - 1} {
        set around [lrange $points $worst-1 $worst+1]
        lassign [peak [lmap point $around {lindex $point 0}] [lmap point $around {lindex $point 1}]] fworst gain
    }
    return [list [expr {-$gain}] $fworst]
}

# DISTORTION

# The part of a record from start on, as {times values}.
proc measure::window {times values start} {
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times but [llength $values] values"
    }
    set kept_times {}
    set kept_values {}
    foreach t $times v $values {
        if {$t >= $start - 1e-12} {
            lappend kept_times $t
            lappend kept_values $v
        }
    }
    if {![llength $kept_times]} {
        error "record ends before $start s"
    }
    return [list $kept_times $kept_values]
}

# Whole periods from start, interpolated on a uniform grid of per_period points a period.
proc measure::resample {times values start period periods per_period} {
    set samples {}
    set i 1
    for {set k 0} {$k < $periods * $per_period} {incr k} {
        set t [expr {$start + $k * $period / $per_period}]
        while {$i < [llength $times] - 1 && [lindex $times $i] < $t} {
            incr i
        }
        lappend samples [interpolate [lindex $times $i-1] [lindex $values $i-1] \
            [lindex $times $i] [lindex $values $i] $t]
    }
    return $samples
}

# Complex amplitude {re im} of harmonic h in samples of whole periods, phase taken from the first sample.
proc measure::harmonic {samples per_period h} {
    variable pi
    set re 0.0
    set im 0.0
    set k 0
    foreach sample $samples {
        set angle [expr {2 * $pi * $h * $k / $per_period}]
        set re [expr {$re + $sample * cos($angle)}]
        set im [expr {$im - $sample * sin($angle)}]
        incr k
    }
    set count [llength $samples]
    return [list [expr {2 * $re / $count}] [expr {2 * $im / $count}]]
}

# Amplitudes of harmonics 1 to harmonics over the last whole periods of the record.
proc measure::harmonics {times values fundamental {harmonics 9}} {
    set fundamental [number $fundamental]
    if {$fundamental <= 0} {
        error "fundamental must be a positive frequency"
    }
    if {![string is integer -strict $harmonics] || $harmonics < 2} {
        error "harmonics must be an integer of at least 2"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "[llength $times] times but [llength $values] values"
    }
    set times [lmap t $times {number $t}]
    set values [lmap v $values {number $v}]
    for {set i 1} {$i < [llength $times]} {incr i} {
        if {[lindex $times $i] < [lindex $times $i-1]} {
            error "times must not fall (at [lindex $times $i])"
        }
    }

    set period [expr {1.0 / $fundamental}]
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    set periods [expr {int(floor($span / $period + 1e-9))}]
    if {$periods < 2} {
        error "record holds [format %.3g [expr {$span / $period}]] periods, at least 2 needed"
    }
    set start [expr {[lindex $times end] - $periods * $period}]

    set inside 0
    foreach t $times {
        if {$t >= $start} {
            incr inside
        }
    }
    set per_period [expr {max(64, int(round(double($inside) / $periods)))}]
    if {$harmonics >= $per_period / 2} {
        error "$harmonics harmonics need more than $per_period points a period"
    }

    set samples [resample $times $values $start $period $periods $per_period]
    set amplitudes {}
    for {set h 1} {$h <= $harmonics} {incr h} {
        lappend amplitudes [magnitude [harmonic $samples $per_period $h]]
    }

    set largest [tcl::mathfunc::max {*}[lmap v $values {expr {abs($v)}}]]
    if {[lindex $amplitudes 0] == 0 || [lindex $amplitudes 0] <= 1e-9 * $largest} {
        error "no fundamental at $fundamental Hz"
    }
    return $amplitudes
}

proc measure::thd {times values fundamental {harmonics 9}} {
    set amplitudes [harmonics $times $values $fundamental $harmonics]
    set power 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set power [expr {$power + $amplitude * $amplitude}]
    }
    if {$power == 0} {
        error "no harmonic content, THD is minus infinity"
    }
    return [expr {20 * log10(sqrt($power) / [lindex $amplitudes 0])}]
}

# The lowest level at which a figure that grows with level reaches limit, interpolated on
# log level between the sweep's points, or "" where the sweep never reaches it.
proc measure::level_for {levels values limit} {
    if {[llength $levels] != [llength $values] || [llength $levels] < 2} {
        error "[llength $levels] levels but [llength $values] values"
    }
    set levels [lmap level $levels {number $level}]
    set values [lmap value $values {number $value}]
    set limit [number $limit]
    for {set i 1} {$i < [llength $levels]} {incr i} {
        if {[lindex $levels $i] <= [lindex $levels $i-1] || [lindex $levels $i-1] <= 0} {
            error "levels must be positive and rising (at [lindex $levels $i])"
        }
    }
    if {[lindex $values 0] >= $limit} {
        error "limit $limit already reached at the lowest level [lindex $levels 0]"
    }
    for {set i 1} {$i < [llength $levels]} {incr i} {
        if {[lindex $values $i] >= $limit} {
            return [crossing [lindex $levels $i-1] [lindex $values $i-1] \
                [lindex $levels $i] [lindex $values $i] $limit]
        }
    }
    return ""
}

# FIGURES

proc measure::lowest {values} {
    if {![llength $values]} {
        error "no values"
    }
    return [tcl::mathfunc::min {*}[lmap value $values {number $value}]]
}

proc measure::highest {values} {
    if {![llength $values]} {
        error "no values"
    }
    return [tcl::mathfunc::max {*}[lmap value $values {number $value}]]
}

proc measure::abs_error_pct {value target} {
    set value [number $value]
    set target [number $target]
    if {$target == 0} {
        error "target is zero"
    }
    return [expr {100 * abs($value / $target - 1)}]
}

proc measure::figure {name value} {
    puts "$name = [format %.6g [number $value]]"
}
