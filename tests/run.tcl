#!/usr/bin/env tclsh
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set cases_dir [file join $root build tests cases]
source [file join $root tools measure.tcl]

# CASES
# The raw files are generated here on every run, never committed: make_cases.tcl types the
# analytic and broken ones, and ngspice writes the RC low-pass from its deck.
file delete -force $cases_dir
file mkdir $cases_dir
if {[catch {exec tclsh [file join $root tests cases make_cases.tcl] $cases_dir 2>@1} message]} {
    puts stderr "make_cases.tcl failed: $message"
    exit 1
}
file copy [file join $root tests cases rc_lowpass.sp] $cases_dir
if {[catch {exec sh -c "cd '$cases_dir' && ngspice -b rc_lowpass.sp -o rc_lowpass.log" 2>@1} message]
        || ![file exists [file join $cases_dir rc_lowpass.raw]]} {
    puts stderr "ngspice did not write rc_lowpass.raw: $message"
    exit 1
}

# The layout cases are written with KLayout's Python module.
if {![info exists env(PYTHON_EXE)]} {
    puts stderr "PYTHON_EXE is not set, so the layout cases can't be written"
    exit 1
}
set gds_dir [file join $cases_dir gds]
if {[catch {exec $env(PYTHON_EXE) [file join $root tests cases make_gds.py] $gds_dir 2>@1} message]} {
    puts stderr "make_gds.py failed: $message"
    exit 1
}

# HELPERS

proc case {name body} {
    lappend ::cases $name $body
}

proc raw {name} {
    return [measure::read_raw [file join $::cases_dir $name]]
}

proc near {what got want tolerance} {
    if {!(abs($got - $want) <= $tolerance)} {
        error "$what = $got, expected $want within $tolerance"
    }
}

proc near_pct {what got want percent} {
    near $what $got $want [expr {abs($want) * $percent / 100.0}]
}

proc below {what got limit} {
    if {!($got < $limit)} {
        error "$what = $got, expected below $limit"
    }
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error from: $script"
    }
    if {![string match -nocase $pattern $message]} {
        error "wrong error \"$message\" from: $script"
    }
}

proc phase_deg {value} {
    lassign $value re im
    return [expr {atan2($im, $re) * 180 / acos(-1)}]
}

proc biquad {name} {
    set plot [lindex [raw $name] 0]
    return [list [measure::vector $plot frequency] [measure::vector $plot v(lp)] \
        [measure::vector $plot v(bp)] [measure::vector $plot v(ap)]]
}

# Notch magnitude in dB, the analytic form of 0.5 * (1 + H_ap)
proc notch_db {f f0 q} {
    set x [expr {$f / $f0}]
    return [expr {20 * log10(abs(1 - $x * $x) / hypot(1 - $x * $x, $x / $q))}]
}

# READING RAW FILES

case package_version {
    if {[package present measure] ne "1.0"} {
        error "measure [package present measure] loaded"
    }
}

case read_ngspice_two_plots {
    set plots [raw rc_lowpass.raw]
    if {[llength $plots] != 2} {
        error "[llength $plots] plots, expected 2"
    }
    lassign $plots ac tran
    foreach {plot plotname flags names points} [list \
            $ac {AC Analysis} complex {frequency v(out)} 201 \
            $tran {Transient Analysis} real {time v(out)} 0] {
        foreach key {plotname flags names} {
            if {[dict get $plot $key] ne [set $key]} {
                error "$key \"[dict get $plot $key]\", expected \"[set $key]\""
            }
        }
        if {![string match rc_lowpass* [dict get $plot title]]} {
            error "title \"[dict get $plot title]\""
        }
        if {$points && [llength [measure::vector $plot v(out)]] != $points} {
            error "[llength [measure::vector $plot v(out)]] points, expected $points"
        }
    }
    set first [lindex [measure::vector $ac v(out)] 0]
    if {[llength $first] != 2} {
        error "AC value \"$first\" is not a complex pair"
    }
    set sample [lindex [measure::vector $tran v(out)] end]
    if {[llength $sample] != 1 || ![string is double -strict $sample]} {
        error "transient value \"$sample\" is not a real number"
    }
}

case read_generated_biquad {
    set plots [raw biquad_100k_q1.raw]
    if {[llength $plots] != 1} {
        error "[llength $plots] plots, expected 1"
    }
    set plot [lindex $plots 0]
    if {[dict get $plot names] ne {frequency v(lp) v(bp) v(ap)}} {
        error "names [dict get $plot names]"
    }
    foreach name [dict get $plot names] {
        if {[llength [dict get $plot data $name]] != 201} {
            error "$name has [llength [dict get $plot data $name]] points"
        }
    }
    near "first frequency" [lindex [measure::vector $plot frequency] 0 0] 1e3 1e-9
    near "last frequency" [lindex [measure::vector $plot frequency] end 0] 1e8 1e-3
}

case vector_case_insensitive {
    set plot [lindex [raw rc_lowpass.raw] 0]
    if {[measure::vector $plot V(OUT)] ne [measure::vector $plot v(out)]} {
        error "V(OUT) and v(out) differ"
    }
    fails {measure::vector $plot v(in)} "no vector v(in)*"
}

case read_rejects_truncated {
    fails {raw bad_truncated.raw} "*\"1.0000000000000\" is not a complex value"
}

case read_rejects_too_few_points {
    fails {raw bad_short_run.raw} "*file ends at point 120 of 201"
}

case read_rejects_garbled {
    fails {raw bad_garbled.raw} "*unparsable number \"not-a-number\""
}

case read_rejects_binary {
    fails {raw bad_binary.raw} "*binary raw file*"
}

case read_rejects_empty {
    fails {raw bad_empty.raw} "*empty raw file"
}

case read_rejects_missing {
    if {[file exists [file join $::cases_dir bad_missing.raw]]} {
        error "bad_missing.raw exists"
    }
    fails {raw bad_missing.raw} "*no such raw file"
}

case read_rejects_missing_header_field {
    fails {raw bad_no_points.raw} "*header field No. Points missing"
}

case read_rejects_short_point {
    fails {raw bad_short_point.raw} "*point 33 has too few values"
}

# LOW-PASS CENTRE FREQUENCY

case f0_biquad_100k {
    lassign [biquad biquad_100k_q1.raw] freqs lp
    near_pct f0 [measure::f0 $freqs $lp] 100e3 0.5
}

case f0_biquad_47k {
    lassign [biquad biquad_47k_q2p2.raw] freqs lp
    near_pct f0 [measure::f0 $freqs $lp] 47e3 0.5
}

case f0_rejects_inverted_lowpass {
    set plot [lindex [raw lowpass_inverted.raw] 0]
    fails {measure::f0 [measure::vector $plot frequency] [measure::vector $plot v(out)]} \
        "phase starts at 179.* degrees*"
}

case f0_rejects_first_order {
    set plot [lindex [raw rc_lowpass.raw] 0]
    fails {measure::f0 [measure::vector $plot frequency] [measure::vector $plot v(out)]} \
        "phase never crosses -90 degrees"
}

# BAND-PASS

case q_biquad_100k {
    lassign [biquad biquad_100k_q1.raw] freqs lp bp
    near_pct Q [measure::q $freqs $bp] 1.0 1
    lassign [measure::bandwidth $freqs $bp] flow fhigh fpeak peak_db
    near_pct "centre frequency" [expr {sqrt($flow * $fhigh)}] 100e3 0.5
    near_pct "peak frequency" $fpeak 100e3 0.5
    near "peak" $peak_db 0.0 0.01
}

case q_biquad_47k {
    lassign [biquad biquad_47k_q2p2.raw] freqs lp bp
    near_pct Q [measure::q $freqs $bp] 2.2 1
    lassign [measure::bandwidth $freqs $bp] flow fhigh fpeak peak_db
    near_pct "centre frequency" [expr {sqrt($flow * $fhigh)}] 47e3 0.5
    near_pct "peak frequency" $fpeak 47e3 0.5
    near "peak" $peak_db 0.0 0.01
}

case bandwidth_edges_out_of_range {
    lassign [biquad biquad_100k_q1.raw] freqs lp bp
    set last [lsearch -bisect -real [lmap f $freqs {lindex $f 0}] 120e3]
    fails {measure::bandwidth [lrange $freqs 0 $last] [lrange $bp 0 $last]} "upper -3 dB edge*"
    set first [lsearch -bisect -real [lmap f $freqs {lindex $f 0}] 80e3]
    fails {measure::bandwidth [lrange $freqs $first end] [lrange $bp $first end]} "lower -3 dB edge*"
}

# RIPPLE

case ripple_allpass_flat {
    foreach name {biquad_100k_q1.raw biquad_47k_q2p2.raw} {
        lassign [biquad $name] freqs lp bp ap
        below "$name all-pass ripple" [measure::ripple $freqs $ap 1e3 1e8] 0.01
    }
}

case ripple_notch_analytic {
    foreach {name f0 q fmax} {biquad_100k_q1.raw 100e3 1.0 30e3 biquad_47k_q2p2.raw 47e3 2.2 30e3} {
        lassign [biquad $name] freqs lp bp ap
        set notch [lmap value $ap {
            lassign $value re im
            list [expr {0.5 * (1 + $re)}] [expr {0.5 * $im}]
        }]
        set want [expr {[notch_db 1e3 $f0 $q] - [notch_db $fmax $f0 $q]}]
        near "$name notch ripple" [measure::ripple $freqs $notch 1e3 $fmax] $want 0.05
    }
}

case ripple_range_not_covered {
    lassign [biquad biquad_100k_q1.raw] freqs lp
    fails {measure::ripple $freqs $lp 500 10e3} "ripple range * not covered*"
    fails {measure::ripple $freqs $lp 10e3 200e6} "ripple range * not covered*"
}

# INTERPOLATION AND PSRR

case rc_minus_45_at_corner {
    set plot [lindex [raw rc_lowpass.raw] 0]
    set freqs [measure::vector $plot frequency]
    set out [measure::vector $plot v(out)]
    set corner [expr {1 / (2 * acos(-1) * 1e3 * 1e-9)}]
    set below_phase [phase_deg [measure::at $freqs $out [expr {0.99 * $corner}]]]
    set above_phase [phase_deg [measure::at $freqs $out [expr {1.01 * $corner}]]]
    if {!($below_phase > -45 && $above_phase < -45)} {
        error "phase $below_phase at -1% and $above_phase at +1% of $corner Hz do not bracket -45"
    }
}

case at_out_of_range {
    lassign [biquad biquad_100k_q1.raw] freqs lp
    fails {measure::at $freqs $lp 999} "999.0 Hz outside*"
}

case psrr_20_and_40_db {
    set plot [lindex [raw psrr.raw] 0]
    set freqs [measure::vector $plot frequency]
    near "PSRR of 0.1" [measure::psrr $freqs [measure::vector $plot v(out_a)] 1e6] 20.0 0.01
    near "PSRR of 0.01" [measure::psrr $freqs [measure::vector $plot v(out_b)] 1e6] 40.0 0.01
}

# The analytic low-pass peaks at 1/sqrt(0.75) near 70.7 kHz and the band-pass at 1 at f0.
case psrr_worst_inside_band {
    lassign [biquad biquad_100k_q1.raw] freqs lp bp
    lassign [measure::psrr_worst $freqs $lp 1e3 50e6] psrr f
    near "low-pass worst PSRR" $psrr [expr {20 * log10(sqrt(0.75))}] 0.01
    near_pct "low-pass worst frequency" $f [expr {100e3 * sqrt(0.5)}] 1
    lassign [measure::psrr_worst $freqs $bp 1e3 50e6] psrr f
    near "band-pass worst PSRR" $psrr 0 0.01
    near_pct "band-pass worst frequency" $f 100e3 1
}

case psrr_worst_at_either_end {
    lassign [biquad biquad_100k_q1.raw] freqs lp bp
    set edge [expr {-20 * log10(0.1 / sqrt(0.99 ** 2 + 0.01))}]
    lassign [measure::psrr_worst $freqs $bp 1e3 10e3] psrr f
    near "band-pass worst below f0" $psrr $edge 0.01
    near "its frequency" $f 10e3 0
    lassign [measure::psrr_worst $freqs $bp 1e6 20e6] psrr f
    near "band-pass worst above f0" $psrr $edge 0.01
    near "its frequency" $f 1e6 0
}

case psrr_worst_flat_and_range {
    set plot [lindex [raw psrr.raw] 0]
    set freqs [measure::vector $plot frequency]
    near "flat 0.01" [lindex [measure::psrr_worst $freqs [measure::vector $plot v(out_b)] 2e3 5e6] 0] 40.0 0.01
    fails {measure::psrr_worst $freqs [measure::vector $plot v(out_b)] 1e3 1e12} "*not covered*"
    fails {measure::psrr_worst $freqs [measure::vector $plot v(out_b)] 1e6 1e6} "empty PSRR range*"
    fails {measure::psrr_worst $freqs [lrange [measure::vector $plot v(out_b)] 1 end] 2e3 5e6} "*frequencies but*"
}

# DISTORTION

case thd_third_and_fifth {
    set plot [lindex [raw sine_thd.raw] 0]
    set want [expr {10 * log10(10 ** (-40 / 10.0) + 10 ** (-50 / 10.0))}]
    near THD [measure::thd [measure::vector $plot time] [measure::vector $plot v(out)] 10e3] $want 0.2
}

case harmonics_amplitudes {
    set plot [lindex [raw sine_thd.raw] 0]
    set amplitudes [measure::harmonics [measure::vector $plot time] [measure::vector $plot v(out)] 10e3 5]
    near "fundamental" [lindex $amplitudes 0] 0.5 0.001
    near "third, 40 dB down" [lindex $amplitudes 2] 0.005 0.0002
    near "fifth, 50 dB down" [lindex $amplitudes 4] 0.0016 0.0002
}

# THD of 10^(level/2 - 5) dB rises by 10 dB a decade of level, so -40 dBc falls at level 10.
case level_for_interpolates {
    set levels {1 3 10 30 100}
    set values [lmap level $levels {expr {10 * log10($level) - 50}}]
    near_pct "level for -40" [measure::level_for $levels $values -40] 10 0.01
    near_pct "level for -45" [measure::level_for $levels $values -45] [expr {sqrt(10)}] 0.01
    near "never reached" [string length [measure::level_for $levels $values -10]] 0 0
    fails {measure::level_for $levels $values -60} "*already reached*"
    fails {measure::level_for {3 1 10} {-60 -50 -40} -45} "*rising*"
    fails {measure::level_for {1 3} {-60} -45} "*levels but*"
}

case window_from_start {
    lassign [measure::window {0 1e-6 2e-6 3e-6} {5 6 7 8} 2e-6] times values
    near "first time" [lindex $times 0] 2e-6 0
    near "values kept" [llength $values] 2 0
    near "last value" [lindex $values end] 8 0
    fails {measure::window {0 1e-6} {5 6} 3e-6} "record ends before*"
    fails {measure::window {0 1e-6} {5} 0} "*times but*"
}

case thd_pure_sine {
    set plot [lindex [raw sine_pure.raw] 0]
    below THD [measure::thd [measure::vector $plot time] [measure::vector $plot v(out)] 10e3] -80
}

case thd_ngspice_rc {
    set plot [lindex [raw rc_lowpass.raw] 1]
    below THD [measure::thd [measure::vector $plot time] [measure::vector $plot v(out)] 10e3] -80
}

case thd_short_record {
    set plot [lindex [raw sine_thd.raw] 0]
    set times [lrange [measure::vector $plot time] 0 300]
    set values [lrange [measure::vector $plot v(out)] 0 300]
    fails {measure::thd $times $values 10e3} "record holds 1.5 periods*"
}

case thd_zero_fundamental {
    set times {}
    set values {}
    for {set k 0} {$k <= 400} {incr k} {
        lappend times [expr {$k * 1e-6}]
        lappend values 1.65
    }
    fails {measure::thd $times $values 10e3} "no fundamental*"
}

# FIGURES

case lowest_both_orders {
    near "lowest {3 5}" [measure::lowest {3 5}] 3 0
    near "lowest {5 3}" [measure::lowest {5 3}] 3 0
}

case highest_both_orders {
    near "highest {3 5}" [measure::highest {3 5}] 5 0
    near "highest {5 3}" [measure::highest {5 3}] 5 0
}

case worst_rejects_bad_lists {
    fails {measure::lowest {}} "no values"
    fails {measure::highest {}} "no values"
    fails {measure::lowest {3 abc}} "\"abc\" is not a number"
    fails {measure::highest {3 NaN}} "\"NaN\" is not a number"
}

case abs_error_pct_both_sides {
    near "88k against 100k" [measure::abs_error_pct 88e3 100e3] 12.0 1e-9
    near "112k against 100k" [measure::abs_error_pct 112e3 100e3] 12.0 1e-9
}

case figure_format {
    set script "source [list [file join $::root tools measure.tcl]]; measure::figure f0_hz 100123.456789"
    set printed [exec [info nameofexecutable] << $script]
    if {$printed ne "f0_hz = 100123"} {
        error "printed \"$printed\""
    }
}

# MIM AREA
source [file join $root tools mim.tcl]

proc mim_top {names} {
    return [mim::areas [mim::subcircuits [lmap name $names {file join $::cases_dir $name}]] top]
}

case mim_two_levels {
    set areas [mim_top mim_levels.spice]
    near "devices" [llength $areas] 5 0
    near "total" [expr [join $areas +]] 2050 1e-6
    near "largest" [tcl::mathfunc::max {*}$areas] 900 1e-6
}

case mim_rejects_bad_netlists {
    fails {mim_top mim_garbled.spice} {*"10x" is not a number*}
    fails {mim_top mim_no_width.spice} "*cap_cmim has no w*"
    fails {mim_top mim_unknown.spice} "*mystery_cap is neither*"
    fails {mim_top mim_open.spice} "*has no .ends*"
    fails {mim_top absent.spice} "*no such file*"
    fails {mim::areas [mim::subcircuits [list [file join $::cases_dir mim_levels.spice]]] cicbiquad} "no subcircuit cicbiquad"
}

# LAYOUT RULES
set rules_dir [file join $root build tests rules]
file delete -force $rules_dir
file mkdir $rules_dir
set rule_names {lu_b_violations m1_wide_space_violations m2_5_wide_space_violations
    m_10um_space_violations tm2_wide_space_violations}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Runs tools/rules.tcl on cases by name, optionally with a search path and an
# extracted netlist of its own. Returns whether it failed, what it printed and
# its error output.
proc rules {cells {path {}} {netlist {}}} {
    set command [list env -u SIGNOFF_NETLIST SIGNOFF_DIR=$::rules_dir]
    if {$path ne ""} {
        lappend command PATH=$path
    }
    if {$netlist ne ""} {
        lappend command SIGNOFF_NETLIST=$netlist
    }
    lappend command [info nameofexecutable] [file join $::root tools rules.tcl]
    foreach cell $cells {
        lappend command [file join $::gds_dir $cell.gds]
    }
    set out [file join $::rules_dir stdout]
    set err [file join $::rules_dir stderr]
    set failed [catch {exec {*}$command > $out 2> $err}]
    return [list $failed [slurp $out] [slurp $err]]
}

proc rules_fail {cells pattern {path {}} {netlist {}}} {
    lassign [rules $cells $path $netlist] failed printed message
    if {!$failed} {
        error "rules.tcl passed on $cells"
    }
    if {$printed ne ""} {
        error "rules.tcl printed \"[lindex [split $printed \n] 0]\" as it failed"
    }
    if {![string match -nocase $pattern [string trim $message]]} {
        error "wrong error \"[string trim $message]\""
    }
}

# A stand-in for KLayout, a shell script given its own folder for the search path
proc fake_klayout {name script} {
    set folder [file join $::rules_dir $name]
    file mkdir $folder
    set handle [open [file join $folder klayout] w]
    puts $handle "#!/bin/sh"
    puts $handle {for arg; do case $arg in report=*) report=${arg#report=};; esac; done}
    puts $handle $script
    close $handle
    file attributes [file join $folder klayout] -permissions 0755
    return $folder:/usr/bin:/bin
}

# Counts in the order of rule_names, for every case that measures
set rule_cases {
    lu_far {1 0 0 0 0}
    lu_nwell {0 0 0 0 0}
    lu_partial {1 0 0 0 0}
    lu_false_ties {2 0 0 0 0}
    lu_at_20um {0 0 0 0 0}
    lu_past_20um {1 0 0 0 0}
    lu_diagonal {1 0 0 0 0}
    m1_wide {0 2 0 0 0}
    m3_wide {0 0 1 0 0}
    m2_5_each {0 0 4 0 0}
    m_10um {0 0 0 2 0}
    tm2_wide {0 0 0 0 1}
    m1_at_0p22 {0 0 0 0 0}
    m3_at_0p24 {0 0 0 0 0}
    m2_at_0p6 {0 0 0 0 0}
    tm2_at_5um {0 0 0 0 0}
    narrow_minimum {0 0 0 0 0}
    thresholds {0 0 0 0 0}
    past_thresholds {0 2 1 2 2}
    clean {0 0 0 0 0}
}

# One run over every case that measures, shared by the cases below, failure and all
proc rule_figures {} {
    if {![info exists ::rule_figures]} {
        set ::rule_figures [list [catch {read_rule_figures} value] $value]
    }
    lassign $::rule_figures failed value
    if {$failed} {
        error $value
    }
    return $value
}

proc read_rule_figures {} {
    lassign [rules [dict keys $::rule_cases]] failed printed message
    if {$failed} {
        error "rules.tcl failed: [string trim $message]"
    }
    set figures [dict create]
    foreach line [split [string trim $printed] \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value] || [dict exists $figures $name]} {
            error "rules.tcl printed \"$line\""
        }
        dict set figures $name $value
    }
    return $figures
}

proc expect_rules {prefix counts} {
    foreach name $::rule_names count $counts {
        set figure $prefix$name
        if {![dict exists [rule_figures] $figure]} {
            error "no figure $figure"
        }
        if {[dict get [rule_figures] $figure] != $count} {
            error "$figure = [dict get [rule_figures] $figure], expected $count"
        }
    }
}

dict for {cell counts} $rule_cases {
    case rules_$cell [list expect_rules ${cell}_ $counts]
}

case rules_totals {
    set totals {0 0 0 0 0}
    dict for {cell counts} $::rule_cases {
        set totals [lmap total $totals count $counts {expr {$total + $count}}]
    }
    if {$totals ne {6 4 6 4 3}} {
        error "the case table adds up to $totals"
    }
    expect_rules "" $totals
    set want [expr {([dict size $::rule_cases] + 1) * [llength $::rule_names]}]
    if {[dict size [rule_figures]] != $want} {
        error "[dict size [rule_figures]] figures, expected $want"
    }
}

case rules_missing_file {
    if {[file exists [file join $::gds_dir missing.gds]]} {
        error "missing.gds exists"
    }
    rules_fail missing "rules: no readable GDS *missing.gds"
}

case rules_empty_file {
    rules_fail empty "rules: empty GDS *empty.gds"
}

case rules_truncated {
    rules_fail truncated "rules: KLayout failed on *truncated.gds: *Unexpected end-of-file*"
}

case rules_not_gds {
    rules_fail not_gds "rules: KLayout failed on *not_gds.gds: *unknown format*"
}

case rules_two_top_cells {
    rules_fail first_top "rules: KLayout failed on *first_top.gds: *multiple top cells*"
}

case rules_no_measured_layers {
    rules_fail no_measured_layers "rules: KLayout failed on *: *no Activ, Metal1 to Metal5 or TopMetal2 shapes*"
}

case rules_bad_among_good {
    rules_fail {clean lu_far truncated} "rules: KLayout failed on *truncated.gds*"
}

case rules_same_cell_twice {
    rules_fail {clean clean} "rules: two files for clean*"
}

proc write_netlist {name text} {
    set path [file join $::rules_dir $name.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

case rules_netlist_holds_cells {
    set netlist [write_netlist holds "* cells\n.subckt CLEAN a b\n.ends\n.subckt lu_far a\n.ends\n"]
    lassign [rules {clean lu_far} {} $netlist] failed printed message
    if {$failed} {
        error "rules.tcl failed: [string trim $message]"
    }
    if {![string match "*\nlu_b_violations = 1\n*" $printed]} {
        error "printed \"[string trim $printed]\""
    }
}

case rules_netlist_lacks_cell {
    set netlist [write_netlist lacks "* cells\n.subckt clean a b\n.ends\n* .subckt lu_far a\n"]
    rules_fail {clean lu_far} "rules: *lu_far.gds is no cell of the netlist *lacks.spice" {} $netlist
}

case rules_netlist_missing {
    rules_fail clean "rules: no readable netlist *absent.spice" {} [file join $::rules_dir absent.spice]
}

case rules_klayout_missing {
    set folder [file join $::rules_dir no_klayout]
    file mkdir $folder
    rules_fail clean "rules: KLayout failed on *: couldn't execute \"klayout\"*" $folder
}

case rules_klayout_crash {
    rules_fail clean "rules: KLayout failed on *: child killed: segmentation violation*" \
        [fake_klayout crash {kill -SEGV $$}]
}

case rules_klayout_error_exit {
    rules_fail clean "rules: KLayout failed on *: ERROR: deck raised*" \
        [fake_klayout error_exit {echo "ERROR: deck raised" >&2; exit 1}]
}

case rules_report_absent {
    rules_fail clean "rules: no report *clean.rules.txt, from KLayout on *" [fake_klayout absent {exit 0}]
}

case rules_report_garbled {
    set script {printf 'lu_b_violations = 0\nm1_wide_space_violations = none\n' > "$report"}
    rules_fail clean "rules: unparsed line \"m1_wide_space_violations = none\"*" [fake_klayout garbled $script]
}

case rules_report_short {
    set script {printf 'lu_b_violations = 0\nm1_wide_space_violations = 0\nm2_5_wide_space_violations = 0\nm_10um_space_violations = 0\n' > "$report"}
    rules_fail clean "rules: *lacks tm2_wide_space_violations*" [fake_klayout short $script]
}

case rules_report_doubled {
    set script {printf 'lu_b_violations = 0\nlu_b_violations = 0\n' > "$report"}
    rules_fail clean "rules: unexpected lu_b_violations in *" [fake_klayout doubled $script]
}

# RUN

set misses [dict create]
if {[catch {open [file join $root tests misses.txt]} handle]} {
    puts stderr "tests/misses.txt: $handle"
    exit 1
}
foreach line [split [read $handle] \n] {
    if {[regexp {^\s*(\S+)\s*(.*)$} $line -> name reason]} {
        dict set misses $name $reason
    }
}
close $handle

set passed 0
set failed 0
set unlisted 0
foreach {name body} $cases {
    if {![catch {apply [list {} $body]} message]} {
        puts "pass $name"
        incr passed
        if {[dict exists $misses $name]} {
            puts stderr "note: $name passes but is listed in tests/misses.txt"
        }
    } elseif {[dict exists $misses $name]} {
        puts "miss $name"
        puts stderr "$name: $message"
        incr failed
    } else {
        puts "FAIL $name: [lindex [split $message \n] 0]"
        incr failed
        incr unlisted
    }
}
foreach name [dict keys $misses] {
    if {$name ni [dict keys $cases]} {
        puts stderr "note: tests/misses.txt lists $name, which is no case"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0}]
