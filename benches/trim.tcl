source [file join [file dirname [info script]] .. tools measure.tcl]
source [file join [file dirname [info script]] .. tools spiceinit.tcl]

set root [pwd]
set dir $::env(SIGNOFF_DIR)
set target 1e5

# SIMULATION
# The search runs at 27 C and 3.3 V on the corner's process, so the corner's own temperature
# and supply lines are replaced in a copy of the header.
proc header {nominal} {
    set in [open $::env(SIGNOFF_HEADER)]
    set text [read $in]
    close $in
    if {!$nominal} {
        return $text
    }
    set lines {}
    foreach line [split $text \n] {
        switch -regexp -- $line {
            {^\.temp } {lappend lines ".temp 27"}
            {^\.param vdd=} {lappend lines ".param vdd=3.3"}
            {^\.param vmid=} {lappend lines ".param vmid=1.65"}
            {^\.param vddl=} {lappend lines ".param vddl=1.2"}
            default {lappend lines $line}
        }
    }
    return [join $lines \n]
}

proc simulate {name nominal codes} {
    set deck [file join $::dir $name.sp]
    set out [open $deck w]
    puts $out "trim search, low-pass f0 at each code"
    puts $out [header $nominal]
    puts $out ".include $::env(SIGNOFF_NETLIST)"
    puts $out ".include [file join $::root benches harness.spice]"
    puts $out {
.param bit2=0 bit1=0 bit0=1
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vmid vmid 0 {vmid}
Vsig sig 0 dc {vmid} ac 1
Rsig sig in 1k
Vtable table 0 {table_code}
.options rshunt=1e12 klu
.control
set filetype=ascii
save out
let logic = @vddl[dc]
let table_code = @vtable[dc]
echo "table_code = $&table_code"}
    foreach code $codes {
        foreach bit {3 2 1 0} {
            puts $out "alter @vtrim$bit\[dc\] = [expr {($code >> $bit) & 1}]*logic"
        }
        puts $out "ac dec 100 20k 500k"
        puts $out "write ${name}_$code.raw v(out)"
    }
    puts $out ".endc\n.end"
    close $out

    set log [file join $::dir $name.log]
    if {[catch {exec ngspice -b $deck -o $log 2>@1} message]} {
        puts stderr "ngspice failed in $name: $message"
        exit 1
    }
    set f0 {}
    foreach code $codes {
        set plot [lindex [measure::read_raw [file join $::dir ${name}_$code.raw]] end]
        dict set f0 $code [measure::f0 [measure::vector $plot frequency] [measure::vector $plot v(out)]]
    }
    set in [open $log]
    set text [read $in]
    close $in
    if {![regexp {table_code = ([0-9.eE+-]+)} $text -> table]} {
        puts stderr "no table code in $log"
        exit 1
    }
    return [list $f0 [expr {round($table)}]]
}

cd $dir
spiceinit $dir

# SEARCH AT 27 C AND 3.3 V
set codes {}
for {set code 0} {$code < 16} {incr code} {
    lappend codes $code
}
lassign [simulate search 1 $codes] f0 table
set chosen 0
set best Inf
set step 0
foreach code $codes {
    set error [measure::abs_error_pct [dict get $f0 $code] $target]
    measure::figure f0_code${code}_khz [expr {[dict get $f0 $code] / 1e3}]
    if {$error < $best} {
        set best $error
        set chosen $code
    }
    if {$code > 0} {
        set ratio [expr {[dict get $f0 [expr {$code - 1}]] / [dict get $f0 $code]}]
        set step [expr {max($step, 100 * abs($ratio - 1))}]
    }
}
measure::figure max_step_pct $step
measure::figure code $chosen
measure::figure search_err_pct $best

# HELD AT THE CORNER
lassign [simulate held 0 [lsort -unique [list $chosen 8]]] held table
measure::figure f0_khz [expr {[dict get $held $chosen] / 1e3}]
measure::figure f0_err_pct [measure::abs_error_pct [dict get $held $chosen] $target]
measure::figure f0_untrimmed_err_pct [measure::abs_error_pct [dict get $held 8] $target]
measure::figure table_code $table
measure::figure table_matches [expr {$table == $chosen}]
