#!/usr/bin/env tclsh
# Types a leaf cell's device list out as an xschem schematic and box symbol beside it
# (xschem/CELL.sch, xschem/CELL.sym). Every device keeps its sizes and the comment that gives their reason.

proc read_cell {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text

    set cell ""
    set ports {}
    set devices {}
    set label ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string index $line 0] eq "*"} {
            set label [string trim [string range $line 1 end]]
            continue
        }
        set comment ""
        set cut [string first ";" $line]
        if {$cut >= 0} {
            set comment [string trim [string range $line [expr {$cut + 1}] end]]
            set line [string trim [string range $line 0 [expr {$cut - 1}]]]
        }
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                set cell [lindex $words 1]
                set ports [lrange $words 2 end]
            }
            .ends {}
            x* {
                set nodes {}
                set params {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] > 0} {
                        lassign [split $word =] key value
                        lappend params [string tolower $key] $value
                    } else {
                        lappend nodes $word
                    }
                }
                set model [lindex $nodes end]
                lappend devices [list [lindex $words 0] [lrange $nodes 0 end-1] $model $params $comment $label]
                set label ""
            }
            default {
                error "$path: cannot type out '$line'"
            }
        }
    }
    if {$cell eq ""} {error "$path: no .subckt"}
    return [list $cell $ports $devices]
}

# SYMBOLS AND PIN PLACES
# Pin offsets are those of the symbols' B boxes, in the order the symbol lists its pins.
proc symbol_of {model params} {
    global cell_ports folder
    switch -- $model {
        sg13_hv_nmos - sg13_lv_nmos {return [list nfet.sym {{20 -30} {-20 0} {20 30} {20 0}} 1]}
        sg13_hv_pmos - sg13_lv_pmos {return [list pfet.sym {{20 30} {-20 0} {20 -30} {20 0}} 1]}
        rppd {return [list sg13g2_pr/rppd.sym {{0 -30} {0 30}} 0]}
        cap_cmim {return [list sg13g2_pr/cap_cmim.sym {{0 -30} {0 30}} 0]}
        cparasitic {return [list sg13g2_pr/cap_cpara.sym {{0 -30} {0 30}} 0]}
    }
    if {![info exists cell_ports($model)]} {
        set source [file join $folder src $model.spice]
        if {![file exists $source]} {error "no symbol for $model"}
        set cell_ports($model) [lindex [read_cell $source] 1]
    }
    set places {}
    set row 0
    foreach port $cell_ports($model) {
        lappend places [list -80 [expr {20 * $row}]]
        incr row
    }
    return [list $model.sym $places 2]
}

proc attributes {name model nodes params} {
    set plain [string range $name 1 end]
    switch -- $model {
        sg13_hv_nmos - sg13_lv_nmos - sg13_hv_pmos - sg13_lv_pmos {
            if {![dict exists $params ng]} {dict set params ng 1}
            foreach key {w l ng as ad ps pd} {
                if {![dict exists $params $key]} {error "$name has no $key"}
            }
            return "name=$plain model=$model spiceprefix=X [join [lmap key {w l ng as ad ps pd} {set _ "$key=[dict get $params $key]"}]]"
        }
        rppd {
            set bends [expr {[dict exists $params b] ? [dict get $params b] : 0}]
            return "name=$plain model=rppd spiceprefix=X w=[dict get $params w] l=[dict get $params l] b=$bends m=1 body=[lindex $nodes 2]"
        }
        cap_cmim {return "name=$plain model=cap_cmim spiceprefix=X w=[dict get $params w] l=[dict get $params l] m=1"}
        cparasitic {return "name=$plain model=cparasitic spiceprefix=X C=[dict get $params c]"}
    }
    return "name=$name"
}

proc write_symbol {cell ports folder} {
    set height [expr {20 * [llength $ports]}]
    set handle [open [file join $folder $cell.sym] w]
    puts $handle "v {xschem version=3.4.5 file_version=1.2}\nG {}"
    puts $handle "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
    puts $handle "V {}\nS {}\nE {}"
    puts $handle "L 4 -60 -20 60 -20 {}\nL 4 60 -20 60 $height {}\nL 4 60 $height -60 $height {}\nL 4 -60 $height -60 -20 {}"
    set row 0
    foreach port $ports {
        set y [expr {20 * $row}]
        puts $handle "L 4 -80 $y -60 $y {}"
        puts $handle "B 5 -82.5 [expr {$y - 2.5}] -77.5 [expr {$y + 2.5}] {name=$port dir=inout}"
        puts $handle "T {$port} -55 [expr {$y - 6}] 0 0 0.2 0.2 {}"
        incr row
    }
    puts $handle "T {@symname} -55 [expr {$height + 5}] 0 0 0.25 0.25 {}\nT {@name} -55 -40 0 0 0.2 0.2 {}"
    close $handle
}

proc write_schematic {cell ports devices source folder} {
    set handle [open [file join $folder $cell.sch] w]
    puts $handle "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
    puts $handle "T {Generated by tools/mksch.tcl from $source, which is the source to edit.} -400 -260 0 0 0.3 0.3 {}"

    set row 0
    foreach port $ports {
        puts $handle "C {iopin.sym} -400 [expr {40 * $row}] 0 0 {name=p[expr {$row + 1}] lab=$port}"
        incr row
    }

    set index 0
    set columns 4
    set label_count 0
    foreach device $devices {
        lassign $device name nodes model params comment label
        lassign [symbol_of $model $params] symbol places kind
        set x [expr {($index % $columns) * 420}]
        set y [expr {($index / $columns) * 260}]
        if {$label ne ""} {
            puts $handle "T {[string toupper $label]} [expr {$x - 60}] [expr {$y - 110}] 0 0 0.3 0.3 {layer=4}"
        }
        puts $handle "C {$symbol} $x $y 0 0 {[attributes $name $model $nodes $params]}"
        foreach place $places node [lrange $nodes 0 [expr {[llength $places] - 1}]] {
            lassign $place dx dy
            incr label_count
            puts $handle "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 [expr {$dx < 0 ? 0 : 1}] {name=l$label_count lab=$node}"
        }
        if {$comment ne ""} {
            puts $handle "T {$comment} [expr {$x - 60}] [expr {$y + 55}] 0 0 0.18 0.18 {}"
        }
        incr index
    }
    close $handle
}

set folder [file dirname [file dirname [file normalize [lindex $argv 0]]]]
set cells {}
foreach path $argv {
    set cell [read_cell $path]
    set cell_ports([lindex $cell 0]) [lindex $cell 1]
    lappend cells [list $path {*}$cell]
}
foreach entry $cells {
    lassign $entry path cell ports devices
    write_symbol $cell $ports $folder
    write_schematic $cell $ports $devices "xschem/src/[file tail $path]" $folder
}
