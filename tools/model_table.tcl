if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tools/model_table.tcl COMMAND_LOG"
    exit 1
}
set in [open [lindex $argv 0]]
set text [read $in]
close $in

set figures {}
foreach line [split $text \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        dict set figures $name $value
    }
}

puts [format "%-22s %12s %12s" figure transistors model]
foreach {label name unit} {
    "low-pass f0" f0 khz
    "band-pass Q" q ""
    "all-pass ripple" ap_ripple db
    "PSRR at 10 kHz" psrr_10k db
    "PSRR at 1 MHz" psrr_1m db
} {
    set suffix [expr {$unit eq "" ? "" : "_$unit"}]
    foreach key [list $name$suffix ${name}_model$suffix] {
        if {![dict exists $figures $key]} {
            puts stderr "no $key in [lindex $argv 0]"
            exit 1
        }
    }
    set shown [expr {$unit eq "" ? $label : "$label, [string map {khz kHz db dB} $unit]"}]
    puts [format "%-22s %12.4g %12.4g" $shown [dict get $figures $name$suffix] [dict get $figures ${name}_model$suffix]]
}
puts [format "%-22s %25.3f" "f0 difference, %" [dict get $figures f0_err_pct]]
