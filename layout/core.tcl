set out [file normalize build/layout]
file mkdir $out
cd $out

# PRIMITIVES
proc f {x} { format %.3f $x }

proc rect {layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}

proc pad {layer x y h} {
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# Vias from metal a up to metal b, with pads of minimum area.
proc stack {x y a b} {
    for {set k $a} {$k < $b} {incr k} {
        pad m$k $x $y 0.2
        pad m[expr {$k+1}] $x $y 0.2
        pad via$k $x $y 0.1
    }
}

proc place {device params x y} {
    set cell [magic::gencell_makecell sg13g2::$device {*}$params]
    getcell $cell child 0 0 parent [f $x]um [f $y]um
}

proc port_label {net x y} {
    box values [f $x]um [f $y]um [f $x]um [f $y]um
    label $net c m4
    port make
}

# TRACKS AND RISERS
# A track is a metal3 strap of one net at one height, a riser a metal4 line at
# the left of the cell that joins every track of its net.  Nets of a few
# neighbouring rows may have a riser of their own over the rows, and a net
# with no riser is a local strap.
proc track {net y x} {
    global tracks
    set key [list $net [f $y]]
    if {[dict exists $tracks $key]} {
        lassign [dict get $tracks $key] x1 x2
        dict set tracks $key [list [expr {min($x1,$x)}] [expr {max($x2,$x)}]]
    } else {
        dict set tracks $key [list $x $x]
    }
}

proc riser_x {net nets local} {
    if {[dict exists $local $net]} {return [dict get $local $net]}
    return [expr {0.8 * [lsearch -exact $nets $net]}]
}

proc risers {nets ports local} {
    global tracks
    set heights {}
    dict for {key span} $tracks {
        lassign $key net y
        lassign $span x1 x2
        if {$net in $nets || [dict exists $local $net]} {
            set xr [riser_x $net $nets $local]
            set x1 [expr {min($x1, $xr)}]
            set x2 [expr {max($x2, $xr)}]
            stack $xr $y 3 4
            dict lappend heights $net $y
        }
        rect m3 [expr {$x1-0.2}] [expr {$y-0.2}] [expr {$x2+0.2}] [expr {$y+0.2}]
    }
    dict for {net ys} $heights {
        set xr [riser_x $net $nets $local]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.8}]
        rect m4 [expr {$xr-0.2}] $y1 [expr {$xr+0.2}] [expr {[tcl::mathfunc::max {*}$ys]+0.2}]
        if {$net in $ports} {port_label $net $xr [expr {$y1+0.3}]}
    }
    set tracks {}
}

# Metal2 drop from a terminal to the track of its net.
proc drop {net x y1 y2} {
    rect m2 [expr {$x-0.1}] [expr {min($y1,$y2)}] [expr {$x+0.1}] [expr {max($y1,$y2)}]
    stack $x $y2 2 3
    track $net $y2 $x
}

# ROW OF TRANSISTORS
# Each segment is one diffusion, {w l c0 g0 c1 g1 ... cn}, a contact net before
# and after each gate.  Contacts drop to tracks below the row, gates rise to
# tracks above it, and a tie strip runs under the tracks.  A PMOS row sits in
# one well, tied to its own net.  Returns the top of the row.
proc row {type x ybase tie segments} {
    set wmax 0
    set sd {}
    set gates {}
    foreach seg $segments {
        set wmax [expr {max($wmax, [lindex $seg 0])}]
        foreach {c g} [lrange $seg 2 end] {
            if {$c ni $sd} {lappend sd $c}
            if {$g ne "" && $g ni $gates} {lappend gates $g}
        }
    }
    set ytie [expr {$ybase + 0.5}]
    set y [expr {$ytie + 1.3 + 1.2 * ([llength $sd] - 1) + 0.9 + $wmax / 2.0}]
    set ytop [expr {$y + $wmax / 2.0 + 0.22 + 0.9 + 1.2 * ([llength $gates] - 1)}]

    set xs $x
    foreach seg $segments {
        set w [lindex $seg 0]
        set l [lindex $seg 1]
        set pitch [expr {$l + 0.38}]
        set nets [lrange $seg 2 end]
        set nf [expr {[llength $nets] / 2}]
        place $type [list w $w l $l nf $nf guard 0 topc 1 botc 0] \
            [expr {$xs + $nf * $pitch / 2.0}] $y
        set i 0
        foreach {c g} $nets {
            set xc [expr {$xs + $i * $pitch}]
            drop $c $xc [expr {$y - $w/2.0 + 0.2}] \
                [expr {$y - $wmax/2.0 - 0.9 - 1.2 * [lsearch $sd $c]}]
            if {$g ne ""} {
                drop $g [expr {$xc + $pitch/2.0}] [expr {$y + $w/2.0 + 0.22}] \
                    [expr {$y + $wmax/2.0 + 0.22 + 0.9 + 1.2 * [lsearch $gates $g]}]
            }
            incr i
        }
        set xs [expr {$xs + $nf * $pitch + 0.8}]
    }

    # TIE AND WELL
    set x1 [expr {$x - 1.0}]
    set x2 [expr {$xs + 0.2}]
    set kind [expr {$type eq "sg13_hv_pmos" ? "n" : "p"}]
    rect hv${kind}sd $x1 [expr {$ytie-0.5}] $x2 [expr {$ytie+0.5}]
    rect hv${kind}sc [expr {$x1+0.2}] [expr {$ytie-0.3}] [expr {$x2-0.2}] [expr {$ytie+0.3}]
    rect m1 [expr {$x1+0.15}] [expr {$ytie-0.35}] [expr {$x2-0.15}] [expr {$ytie+0.35}]
    stack [expr {$x1+0.5}] $ytie 1 3
    track $tie $ytie [expr {$x1+0.5}]
    if {$kind eq "n"} {
        rect nwell [expr {$x1-0.7}] [expr {$ytie-1.2}] [expr {$x2+0.7}] [expr {$y+$wmax/2.0+0.7}]
    }
    return $ytop
}

# GATE CAPACITORS
# A row of MOS gate capacitors {line fingers} on a static rail, each line one
# diffusion of 5 x 5 um fingers whose source, drain and bulk (tie or well) are
# the rail.  The fingers are kept short because the channel is the plate's
# resistance, and the bias lines sit only a few hundred mV above threshold.
proc gate_caps {type x ybase rail caps {w 5} {l 5}} {
    set segments {}
    foreach cap $caps {
        lassign $cap line fingers
        set segment [list $w $l $rail]
        for {set i 0} {$i < $fingers} {incr i} {
            lappend segment $line $rail
        }
        lappend segments $segment
    }
    return [row $type $x $ybase $rail $segments]
}

# CAPACITORS
# A row of MIM capacitors {top bottom size}.  The bottom plate (metal5) is
# reached at its left edge and the top plate through a metal6 tab at its right.
proc mims {x ybase caps} {
    set k 0
    set ytop $ybase
    foreach cap $caps {
        lassign $cap top bottom size
        set h [expr {$size / 2.0}]
        set xc [expr {$x + $h + 0.6}]
        set yc [expr {$ybase + $h + 0.6}]
        place cap_cmim [list w $size l $size] $xc $yc
        set yb [expr {$ybase + 1.0 + 1.6 * $k}]
        set yt [expr {$yb + 0.8}]
        stack [expr {$x + 0.4}] $yb 3 5
        track $bottom $yb [expr {$x + 0.4}]
        set xv [expr {$xc + $h + 2.0}]
        rect m6 $xc [expr {$yt-1.0}] [expr {$xv+1.0}] [expr {$yt+1.0}]
        rect m5 [expr {$xv-0.31}] [expr {$yt-0.31}] [expr {$xv+1.2}] [expr {$yt+0.31}]
        rect via5 [expr {$xv-0.31}] [expr {$yt-0.31}] [expr {$xv+0.31}] [expr {$yt+0.31}]
        stack [expr {$xv+0.9}] $yt 3 5
        track $top $yt [expr {$xv+0.9}]
        set x [expr {$xv + 3.5}]
        set ytop [expr {max($ytop, $ybase + $size + 1.2)}]
        incr k
    }
    return $ytop
}

# RESISTORS
# A row of straight rppd units of one size, in drawing order, each name a
# resistor {name start end}.  The units of a resistor are joined in series,
# alternately below and above, by straps at one of two heights.  Both ends
# rise to tracks above, so each resistor needs an even number of units.
proc resistors {x ybase w l units ends} {
    set pitch [expr {$w + 0.48}]
    set n [llength $units]
    set yc [expr {$ybase + 2.6 + $l / 2.0}]
    set reach [expr {$l / 2.0 + 0.28}]
    place rppd [list w $w l $l nx $n m 1 snake 0 bar 0 guard 0] \
        [expr {$x + ($n - 1) * $pitch / 2.0}] $yc
    set names {}
    foreach name $units {
        if {$name ni $names} {lappend names $name}
    }
    set nets {}
    dict for {name pair} $ends {lappend nets {*}$pair}
    set nets [lsort -unique $nets]
    foreach name $names {
        set level [expr {[lsearch $names $name] % 2}]
        set index [lsearch -all $units $name]
        lassign [dict get $ends $name] start end
        set first [lindex $index 0]
        set last [lindex $index end]
        drop $start [expr {$x + $first * $pitch}] [expr {$yc + $reach}] \
            [expr {$yc + $reach + 2.5 + 0.8 * [lsearch $nets $start]}]
        drop $end [expr {$x + $last * $pitch}] [expr {$yc + $reach}] \
            [expr {$yc + $reach + 2.5 + 0.8 * [lsearch $nets $end]}]
        for {set j 0} {$j < [llength $index] - 1} {incr j} {
            set side [expr {$j % 2 ? 1 : -1}]
            set y2 [expr {$yc + $side * ($reach + 0.9 + 0.8 * $level)}]
            foreach i [lrange $index $j [expr {$j + 1}]] {
                drop $name.$j [expr {$x + $i * $pitch}] [expr {$yc + $side * $reach}] $y2
            }
        }
    }
    return [expr {$yc + $reach + 2.5 + 0.8 * [llength $nets]}]
}

proc finish {cell nets ports {local {}}} {
    risers $nets $ports $local
    save $cell
    gds write $cell
}

# Z BUFFER BIAS AND MIRROR
# zbuf and zinv share their bias column, NMOS mirror and its cascodes row for row.
proc z_bias_rows {x y} {
    set y [row sg13_hv_nmos $x [expr {$y + 2}] vss {
        {4 1 vss vss vss}
        {4 1 ib ib nb}
        {2 4 nb ib vss}
        {2 1 vbp ib nc}
        {1 4 nc ib vss}
        {1 4 vss vss vss}
    }]
    set y [row sg13_hv_nmos $x [expr {$y + 2}] vss {
        {4 2 vss vss vss}
        {4 2 s1 d1 vss d1 c d1 vss d1 s1}
        {4 2 vss vss vss}
    }]
    set y [row sg13_hv_nmos $x [expr {$y + 2}] vss {
        {2 1 vss vss vss}
        {2 1 d1 ib s1}
        {2 1 c ib a ib c}
        {2 1 s1 ib d1}
        {2 1 vss vss vss}
    }]
    return $y
}

set tracks {}

# ZBUF
load zbuf
set x [expr {0.8 * 14 + 2.0}]
set y [mims $x 0 {{c zp 15}}]
set y [gate_caps sg13_hv_pmos $x [expr {$y + 3}] vdd {{vbp 11}}]
set y [gate_caps sg13_hv_nmos $x [expr {$y + 3}] vss {{ib 11}}]
set y [z_bias_rows $x $y]
set y [row sg13_hv_nmos $x [expr {$y + 2}] vss {
    {5 1 vss vss vss}
    {5 1 vss a zp a vss a zp a vss}
    {5 1 vss vss vss}
}]
set y [row sg13_hv_pmos $x [expr {$y + 3}] tail {
    {5 1 tail tail tail}
    {5 1 d1 fb tail x a x tail fb d1}
    {5 1 tail tail tail}
}]
set y [row sg13_hv_pmos $x [expr {$y + 3}] vdd {
    {4 2 vdd vdd vdd}
    {2 2 vdd vbp vbp vbp vdd}
    {4 2 vdd vbp tail vbp vdd vbp tail vbp vdd vbp zp vbp vdd vbp zp vbp vdd vbp zp vbp vdd vbp zp vbp vdd}
    {4 2 vdd vdd vdd}
}]
finish zbuf {vdd vss x zp fb ib nb vbp nc tail d1 a s1 c} {vdd vss x zp fb ib}

# ZINV
load zinv
set x [expr {0.8 * 14 + 2.0}]
set y [mims $x 0 {{c zn 20}}]
set y [gate_caps sg13_hv_pmos $x [expr {$y + 3}] vdd {{vbp 11}}]
set y [gate_caps sg13_hv_nmos $x [expr {$y + 3}] vss {{ib 11}}]
set y [resistors $x [expr {$y + 2}] 1 48.5 {
    RI1 RI1 RF1 RF1 RF2 RF2 RI2 RI2 RI3 RI3 RF3 RF3 RF4 RF4 RI4 RI4
} {
    RI1 {zp ri1} RF1 {zn rf1} RF2 {rf1 rf2} RI2 {ri1 ri2}
    RI3 {ri2 ri3} RF3 {rf2 rf3} RF4 {rf3 sum} RI4 {ri3 sum}
}]
set y [z_bias_rows $x $y]
set y [row sg13_hv_nmos $x [expr {$y + 2}] vss {
    {3 0.45 vss vss vss}
    {3 0.45 vss a zn a vss a zn a vss}
    {3 0.45 vss vss vss}
}]
set y [row sg13_hv_pmos $x [expr {$y + 3}] tail {
    {10 1 tail tail tail}
    {10 1 tail fb d1 fb tail vmid a vmid tail vmid a vmid tail fb d1 fb tail}
    {10 1 tail tail tail}
}]
set y [row sg13_hv_pmos $x [expr {$y + 3}] vdd {
    {4 2 vdd vdd vdd}
    {2 2 vdd vbp vbp vbp vdd}
    {4 2 vdd vbp tail vbp vdd vbp tail vbp vdd vbp zn vbp vdd vbp zn vbp vdd vbp zn vbp vdd vbp zn vbp vdd}
    {4 2 vdd vdd vdd}
}]
finish zinv {vdd vss zp zn vmid sum fb ib nb vbp nc tail d1 a s1 c} {vdd vss zp zn vmid sum fb ib}

# UVC_FOLLOWER
# The signal path (f1, f2, d1, gp, gn) keeps to four neighbouring rows and
# risers over them, since its wiring capacitance costs phase margin.
# gpr and vbp carry part of gp's signal through the gain-limiting load, so
# their capacitors stay MIM.  The static lines get gate capacitors.
load uvc_follower
set x [expr {0.8 * 17 + 2.0}]
set y [mims $x 0 {{gpr vdd 25} {vbp vdd 12}}]
set y [gate_caps sg13_hv_pmos $x [expr {$y + 3}] vdd {{pb 5} {pcas 3}}]
set y [gate_caps sg13_hv_nmos $x [expr {$y + 3}] vss {{ib 5} {ncas 3} {vbn 3}}]
set y [resistors $x [expr {$y + 2}] 0.5 36 {
    RRP RRN RRP RRN RRP RRN RRP RRN RRP RRN RRP RRN RRP RRN RRP RRN
} {
    RRP {vdd rps} RRN {rns vss}
}]
set y [row sg13_hv_nmos $x [expr {$y + 2}] vss {
    {4 4 vss vss vss}
    {4 4 ib ib vss}
    {1.6 4 pb ib vss}
    {1.2 4 pcas ib vss ib vbp}
    {4.8 4 vss ib tail ib vss}
    {4.8 4 vss vss vss}
}]
set y [row sg13_hv_nmos $x [expr {$y + 2}] vss {
    {0.5 2 vss vss vss}
    {0.5 2 vss ncas ncas}
    {2 2 rns gnr gnr}
    {1.5 1 gnr vbn vbn}
    {1.5 1 vss vss vss}
}]
set y [row sg13_hv_nmos $x [expr {$y + 2}] vss {
    {10 1 vss vss vss}
    {10 1 f1 w tail y f2 y tail w f1}
    {10 1 vss vss vss}
}]
set y [row sg13_hv_pmos $x [expr {$y + 3}] vdd {
    {4 2 vdd vdd vdd}
    {4 2 f1 pb vdd pb f2 pb vdd pb f1}
    {4 2 vdd vdd vdd}
    {2 2 pb pb vdd}
    {1.5 2 ncas pb vdd pb vbn}
    {1.5 2 vdd vdd vdd}
}]
set y [row sg13_hv_pmos $x [expr {$y + 2}] vdd {
    {2 1 vdd vdd vdd}
    {2 1 f1 pcas gp}
    {2 1 f2 pcas d1 pcas f2}
    {2 1 gp pcas f1}
    {2 1 vdd vdd vdd}
    {2 1 gn vbp gp}
    {0.5 7 gp vss gpr}
    {4 1 rps gpr gpr}
    {3 1 gpr vbp vbp}
    {0.5 1.5 vdd pcas pcas}
    {0.5 1.5 vdd vdd vdd}
}]
set y [row sg13_hv_nmos $x [expr {$y + 3}] vss {
    {1 2 vss vss vss}
    {1 2 s1 d1 vss d1 s2 d1 vss d1 s1}
    {1 2 vss vss vss}
    {1 1 vss vss vss}
    {1 1 s1 ncas d1}
    {1 1 s2 ncas gn ncas s2}
    {1 1 d1 ncas s1}
    {1 1 gp vbn gn}
    {1 1 vss vss vss}
}]
finish uvc_follower {vdd vss w y ib pb pcas ncas vbp vbn rps rns gpr gnr tail s1 s2} \
    {vdd vss w y gp gn ib} [dict create f1 [expr {$x+1}] f2 [expr {$x+2}] \
    d1 [expr {$x+3}] gp [expr {$x+4}] gn [expr {$x+5}]]

# UVC_CDIFF
load uvc_cdiff
set x [expr {0.8 * 28 + 2.0}]
set y [resistors $x 0 0.5 28.8 [concat \
    [lrepeat 4 RP1 RP2] [lrepeat 4 RN1 RN2]] {
    RP1 {vdd sp1} RP2 {vdd sp2} RN1 {sn1 vss} RN2 {sn2 vss}
}]
set y [resistors $x [expr {$y + 2}] 0.5 36 [concat \
    [lrepeat 8 RP3 RP4] [lrepeat 8 RP5 RP6]] {
    RP3 {vdd sp3} RP4 {vdd sp4} RP5 {vdd sp5} RP6 {vdd sp6}
}]
set y [resistors $x [expr {$y + 2}] 0.5 36 [concat \
    [lrepeat 8 RN3 RN4] [lrepeat 8 RN5 RN6]] {
    RN3 {sn3 vss} RN4 {sn4 vss} RN5 {sn5 vss} RN6 {sn6 vss}
}]
set y [row sg13_hv_nmos $x [expr {$y + 2}] vss {
    {4 4 vss vss vss}
    {4 4 ib ib vss}
}]
set y [row sg13_hv_nmos $x [expr {$y + 2}] vss {
    {1 2 vss vss vss}
    {1 2 sn1 gnp yp}
    {1 2 sn2 gnp cn2 gnp sn2}
    {1 2 yp gnp sn1}
    {1 2 sn3 gnm ym}
    {1 2 sn4 gnm pa gnm sn4}
    {1 2 ym gnm sn3}
    {1 2 vss vss vss}
}]
set y [row sg13_hv_nmos $x [expr {$y + 2}] vss {
    {1 2 vss vss vss}
    {1 2 sn5 na na}
    {1 2 sn6 na cn6 na sn6}
    {1 2 na na sn5}
    {1 2 vss vss vss}
    {2 0.5 vss vss vss}
    {2 0.5 cn6 na x gnp cn2 gnp x gnp cn2 gnp x na cn6}
    {2 0.5 vss vss vss}
}]
set y [row sg13_hv_pmos $x [expr {$y + 3}] vdd {
    {2 1 vdd vdd vdd}
    {2 1 sp1 gpp yp}
    {2 1 sp2 gpp cp2 gpp sp2}
    {2 1 yp gpp sp1}
    {2 1 sp3 gpm ym}
    {2 1 sp4 gpm na gpm sp4}
    {2 1 ym gpm sp3}
    {2 1 vdd vdd vdd}
}]
set y [row sg13_hv_pmos $x [expr {$y + 2}] vdd {
    {2 1 vdd vdd vdd}
    {2 1 sp5 pa pa}
    {2 1 sp6 pa cp6 pa sp6}
    {2 1 pa pa sp5}
    {2 1 vdd vdd vdd}
    {4 0.5 vdd vdd vdd}
    {4 0.5 cp6 pa x gpp cp2 gpp x gpp cp2 gpp x pa cp6}
    {4 0.5 vdd vdd vdd}
}]
finish uvc_cdiff {vdd vss gpp gnp gpm gnm yp ym x ib sp1 sp2 sp3 sp4 sp5 sp6
    sn1 sn2 sn3 sn4 sn5 sn6 cp2 cp6 cn2 cn6 na pa} {vdd vss gpp gnp gpm gnm yp ym x ib}

# Magic's start-up cell has no name and would stop writeall.
cellname delete (UNNAMED)
writeall force
quit -noprompt
