package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set deck [file join $root tools rules.drc]
set names {lu_b_violations m1_wide_space_violations m2_5_wide_space_violations m_10um_space_violations
    tm2_wide_space_violations}

proc fail {message} {
    puts stderr "rules: $message"
    exit 1
}

# Each line "name = count", every name once and nothing else
proc read_report {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set counts [dict create]
    foreach line $lines {
        if {![regexp {^([a-z0-9_]+) = (0|[1-9][0-9]*)$} $line -> name count]} {
            error "unparsed line \"$line\" in $path"
        }
        if {$name ni $::names || [dict exists $counts $name]} {
            error "unexpected $name in $path"
        }
        dict set counts $name $count
    }
    foreach name $::names {
        if {![dict exists $counts $name]} {
            error "$path lacks $name"
        }
    }
    return $counts
}

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh tools/rules.tcl GDS..."
    exit 2
}

# Under signoff the reports go to the run's folder
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build rules]
}
file mkdir $work

# EXTRACTED CELLS
# Under signoff every GDS must be a cell of the extracted netlist that the other
# rows simulate, so the counts belong to the circuit that is signed off.
if {[info exists env(SIGNOFF_NETLIST)]} {
    if {[catch {open $env(SIGNOFF_NETLIST)} handle]} {
        fail "no readable netlist $env(SIGNOFF_NETLIST)"
    }
    set extracted {}
    foreach line [split [read $handle] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            lappend extracted [string tolower $name]
        }
    }
    close $handle
}

# MEASURE
# Nothing is printed until every file is measured, so a failure leaves no figures.
set results [dict create]
foreach gds $argv {
    set cell [string tolower [regsub -all {[^A-Za-z0-9]+} [file rootname [file tail $gds]] _]]
    if {[dict exists $results $cell]} {
        fail "two files for $cell: $gds"
    }
    if {[info exists extracted] && $cell ni $extracted} {
        fail "$gds is no cell of the netlist $env(SIGNOFF_NETLIST)"
    }
    if {![file isfile $gds] || ![file readable $gds]} {
        fail "no readable GDS $gds"
    }
    if {[file size $gds] == 0} {
        fail "empty GDS $gds"
    }

    set report [file join $work $cell.rules.txt]
    set log [file join $work $cell.rules.log]
    file delete -force $report
    set command [list klayout -b -r $deck -rd input=[file normalize $gds] -rd report=$report \
        -rd markers=[file join $work $cell.rules.lyrdb]]
    if {[catch {exec {*}$command >& $log} message]} {
        set detail [lindex [split $message \n] 0]
        if {![catch {open $log} handle]} {
            foreach line [split [read $handle] \n] {
                if {[string match ERROR:* $line]} {
                    set detail $line
                    break
                }
            }
            close $handle
        }
        fail "KLayout failed on $gds: $detail (log $log)"
    }
    if {[catch {read_report $report} counts]} {
        fail "$counts, from KLayout on $gds"
    }
    dict set results $cell $counts
}

# FIGURES
foreach name $names {
    set total($name) 0
}
dict for {cell counts} $results {
    foreach name $names {
        puts "${cell}_$name = [dict get $counts $name]"
        incr total($name) [dict get $counts $name]
    }
}
foreach name $names {
    puts "$name = $total($name)"
}
