proc read_file {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Writes a deck with the corner's header and cells and starts ngspice on it. Decks that need
# nothing from each other run side by side, one thread each.
proc launch {name title body} {
    set deck [file join $::dir $name.sp]
    set out [open $deck w]
    puts $out $title
    puts $out ".include $::env(SIGNOFF_HEADER)"
    puts $out ".include $::env(SIGNOFF_NETLIST)"
    puts $out $body
    puts $out ".end"
    close $out
    set log [file join $::dir $name.log]
    return [open "|ngspice -b $deck -o $log >& [file join $::dir $name.out]" w]
}

# Waits for a launched deck and returns its log.
proc collect {name run} {
    if {[catch {close $run} message]} {
        puts stderr "ngspice failed in $name: $message"
        exit 1
    }
    set text [read_file [file join $::dir $name.log]]
    if {[regexp -line {^Error.*$} $text line]} {
        puts stderr "ngspice in $name: $line"
        exit 1
    }
    return $text
}

proc simulate {name title body} {
    return [collect $name [launch $name $title $body]]
}
