namespace eval mim {}

# Kit devices that a netlist may instantiate. Only cap_cmim counts, the others are known to hold no MIM.
set mim::devices {cap_cmim sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos rppd rhigh rsil cparasitic}

proc mim::number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        error "\"$text\" is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    return $value
}

# Subcircuits of the files as a dict: name -> list of {instance model params}.
proc mim::subcircuits {paths} {
    set subckts [dict create]
    foreach path $paths {
        set handle [open $path]
        set lines [split [read $handle] \n]
        close $handle
        set current ""
        set number 0
        foreach line $lines {
            incr number
            set line [string trim [lindex [split $line ";"] 0]]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            if {[string index $line 0] eq "+"} {
                error "$path:$number: continuation lines are not read"
            }
            set words [regexp -all -inline {\S+} $line]
            set keyword [string tolower [lindex $words 0]]
            if {$keyword eq ".subckt"} {
                set current [string tolower [lindex $words 1]]
                dict set subckts $current {}
            } elseif {$keyword eq ".ends"} {
                set current ""
            } elseif {$current ne "" && [string match -nocase x* $keyword]} {
                set params [dict create]
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                        dict set params [string tolower $key] $value
                    } else {
                        lappend nodes $word
                    }
                }
                if {![llength $nodes]} {
                    error "$path:$number: instance with no model"
                }
                dict lappend subckts $current [list $keyword [string tolower [lindex $nodes end]] $params]
            }
        }
        if {$current ne ""} {
            error "$path: .subckt $current has no .ends"
        }
    }
    return $subckts
}

# Every cap_cmim below top as a list of areas in um2, one for each device.
proc mim::areas {subckts top} {
    set top [string tolower $top]
    if {![dict exists $subckts $top]} {
        error "no subcircuit $top"
    }
    set areas {}
    foreach instance [dict get $subckts $top] {
        lassign $instance name model params
        if {[dict exists $subckts $model]} {
            lappend areas {*}[areas $subckts $model]
        } elseif {$model eq "cap_cmim"} {
            foreach key {w l} {
                if {![dict exists $params $key]} {
                    error "$top.$name: cap_cmim has no $key"
                }
            }
            set count 1
            if {[dict exists $params m]} {
                set count [number [dict get $params m]]
            }
            set area [expr {[number [dict get $params w]] * [number [dict get $params l]] * 1e12}]
            for {set k 0} {$k < $count} {incr k} {
                lappend areas $area
            }
        } elseif {$model ni $::mim::devices} {
            error "$top.$name: $model is neither a subcircuit nor a kit device"
        }
    }
    return $areas
}
