source [file join [file dirname [info script]] .. tools measure.tcl]
source [file join [file dirname [info script]] .. tools spiceinit.tcl]
source [file join [file dirname [info script]] .. tools decks.tcl]

set root [pwd]
set dir $::env(SIGNOFF_DIR)
set frequency 1e5
set start 30e-6
set stop 130e-6
set levels {0.1 0.2 0.35 0.5 0.7 1.0 1.4 2.0}
set modes {lp {0 0 1} hp {0 1 0} bp {1 0 0} notch {0 1 1} ap {1 1 1}}

cd $dir
spiceinit $dir

# LEVEL SWEEPS
# One deck a mode, side by side. Each level is a tone at f0 through the 1 kohm source into
# 10 pF, settled for 30 us (2Q/w0 is 3.2 us), then ten periods on a 0.1 us grid.
set runs {}
foreach {mode bits} $modes {
    lassign $bits bit2 bit1 bit0
    set body ".include [file join $root benches harness.spice]
.param bit2=$bit2 bit1=$bit1 bit0=$bit0
"
    append body {Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vmid vmid 0 {vmid}
Vsig sig vmid dc 0 sin(0 0.05 100k)
Rsig sig in 1k
.options rshunt=1e12 method=gear reltol=1e-4 trtol=1 klu
.control
set num_threads=1
set filetype=ascii
save out
}
    set index 0
    foreach level $levels {
        append body "alter @vsig\[sin\] = \[ 0 [expr {$level / 2.0}] 100k \]\n"
        append body "tran 0.1u [expr {$stop * 1e6}]u 0 0.1u\n"
        append body "linearize v(out)\nwrite swing_${mode}_$index.raw v(out)\n"
        incr index
    }
    append body ".endc\n"
    dict set runs $mode [launch swing_$mode "level sweep at f0, $mode" $body]
}

# THD AND COMPRESSION
# A level whose transient stops (far past the swing the bias cell's sense node can step
# through) ends its mode's sweep there. It is printed as a failure and counted.
set table [open [file join $dir swing.txt] w]
puts $table [format "%-6s %10s %10s %10s %10s" mode in_vpp out_vpp thd_dbc gain_db]
set failed 0
foreach {mode bits} $modes {
    catch {close [dict get $runs $mode]}
    set thd {}
    set gains {}
    set outs {}
    set swept {}
    set index 0
    foreach level $levels {
        set raw [file join $dir swing_${mode}_$index.raw]
        if {[catch {
            set plot [lindex [measure::read_raw $raw] end]
            if {[lindex [measure::vector $plot time] end] < $stop * (1 - 1e-6)} {
                error "stopped at [lindex [measure::vector $plot time] end] s"
            }
            lassign [measure::window [measure::vector $plot time] [measure::vector $plot v(out)] $start] times values
            set amplitudes [measure::harmonics $times $values $frequency]
            set level_thd [measure::thd $times $values $frequency]
        } message]} {
            puts $table "$mode: the run at $level Vpp failed ($message, swing_$mode.log), so the sweep ends there"
            incr failed
            break
        }
        set out [expr {2 * [lindex $amplitudes 0]}]
        lappend thd $level_thd
        lappend outs $out
        lappend gains [expr {20 * log10($out / $level)}]
        puts $table [format "%-6s %10.3f %10.4f %10.2f %10.3f" $mode $level $out [lindex $thd end] [lindex $gains end]]
        lappend swept $level
        incr index
    }
    if {[llength $swept] < 2} {
        continue
    }

    # The notch's own fundamental at f0 is its residual, more than 20 dB below the input, and
    # THD is taken against it.
    if {[lindex $thd 0] >= -40} {
        puts $table "$mode: above -40 dBc already at [lindex $swept 0] Vpp"
    } elseif {[set level [measure::level_for $swept $thd -40]] eq ""} {
        puts $table "$mode: -40 dBc not reached up to [lindex $swept end] Vpp"
    } else {
        measure::figure ${mode}_level_40dbc_vpp $level
    }
    set loss [lmap gain $gains {expr {[lindex $gains 0] - $gain}}]
    set level [measure::level_for $swept $loss 1.0]
    if {$level eq ""} {
        puts $table "$mode: gain within 1 dB of its value at [lindex $swept 0] Vpp up to [lindex $swept end] Vpp"
    } else {
        measure::figure ${mode}_p1db_in_vpp $level
        set i 1
        while {[lindex $swept $i] < $level} {
            incr i
        }
        measure::figure ${mode}_p1db_out_vpp [measure::interpolate [expr {log([lindex $swept $i-1])}] \
            [lindex $outs $i-1] [expr {log([lindex $swept $i])}] [lindex $outs $i] [expr {log($level)}]]
    }
}
close $table
measure::figure failed_levels $failed
