source [file join [file dirname [info script]] .. tools measure.tcl]
source [file join [file dirname [info script]] .. tools spiceinit.tcl]
source [file join [file dirname [info script]] .. tools decks.tcl]

set root [pwd]
set dir $::env(SIGNOFF_DIR)
set pi [expr {acos(-1.0)}]
set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

# Every value is echoed as "name = re" or "name = re,im", and a missing one stops the bench.
proc value {log name} {
    if {![regexp -line "^$name = ($::number)(?:,($::number))?\\s*$" $log -> re im]} {
        puts stderr "no $name in the log"
        exit 1
    }
    return [list [expr {double($re)}] [expr {$im eq "" ? 0.0 : double($im)}]]
}

proc real_value {log name} {
    return [lindex [value $log $name] 0]
}

# COMPLEX ARITHMETIC
proc divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc magnitude {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

# A single pole with the block's own excess phase at 100 kHz, against its gain at 1 kHz. The filter's
# f0, Q and all-pass depend on the phase in its band, where the fit is exact.
proc pole_tau {low band} {
    lassign [divide $band $low] re im
    set tau [expr {-$im / ($re * 2 * $::pi * 1e5)}]
    return [expr {max($tau, 0.0)}]
}

# Capacitance from a port's current for a unit AC drive at 100 kHz.
proc capacitance {current} {
    return [expr {[lindex $current 1] / (2 * $::pi * 1e5)}]
}

# A DC term and a coupling term on the slope, k0 + s kc, whose magnitudes meet the block's
# own at 10 kHz and 1 MHz. Their signs are those of the 10 kHz real part and the 1 MHz imaginary part.
proc supply_fit {at_10k at_1m} {
    set w1 [expr {2 * $::pi * 1e4}]
    set w2 [expr {2 * $::pi * 1e6}]
    set m1 [magnitude $at_10k]
    set m2 [magnitude $at_1m]
    set k0_squared [expr {($w2 * $w2 * $m1 * $m1 - $w1 * $w1 * $m2 * $m2) / ($w2 * $w2 - $w1 * $w1)}]
    set kc_squared [expr {($m2 * $m2 - $m1 * $m1) / ($w2 * $w2 - $w1 * $w1)}]
    if {$kc_squared <= 0 || $k0_squared <= 0} {
        set kc_squared [expr {max($kc_squared, 0.0)}]
        set k0_squared [expr {$kc_squared > 0 ? 0.0 : $m1 * $m1}]
    }
    set k0 [expr {sqrt($k0_squared) * ([lindex $at_10k 0] < 0 ? -1 : 1)}]
    set kc [expr {sqrt($kc_squared) * ([lindex $at_1m 1] < 0 ? -1 : 1)}]
    return [list $k0 $kc]
}

# Every echo of a complex AC value, at the four points of "ac dec 1 1k 1meg".
proc echo_ac {names} {
    set lines {}
    foreach name $names {
        lassign $name label expression
        foreach point {0 1 2 3} frequency {1k 10k 100k 1m} {
            lappend lines "let tmp = $expression"
            lappend lines "let re = real(tmp\[$point\])"
            lappend lines "let im = imag(tmp\[$point\])"
            lappend lines "echo \"${label}_$frequency = \$&re,\$&im\""
        }
    }
    return [join $lines \n]
}

proc corner_param {name} {
    if {![regexp -line "^\\.param $name=($::number)" [read_file $::env(SIGNOFF_HEADER)] -> value]} {
        puts stderr "no $name in the corner header"
        exit 1
    }
    return $value
}

cd $dir
spiceinit $dir

# WHOLE FILTER
# The transistors at the table code, through the 1 kohm source into 10 pF, as the modes and psrr benches.
set body "
.include [file join $root benches harness.spice]
"
append body {
.param bit2=0 bit1=0 bit0=1
Vdd vdd 0 dc {vdd} ac 0
Vddl vddl 0 {vddl}
Vmid vmid 0 {vmid}
Vsig sig 0 dc {vmid} ac 1
Rsig sig in 1k
.options rshunt=1e12 klu
.control
set num_threads=1
set filetype=ascii
save out
let logic = @vddl[dc]

ac dec 100 20k 500k
write filter_lp.raw v(out)

alter @vsel0[dc] = 0
alter @vsel2[dc] = logic
ac dec 50 10k 1meg
write filter_bp.raw v(out)

alter @vsel1[dc] = logic
alter @vsel0[dc] = logic
ac dec 40 1k 1meg
write filter_ap.raw v(out)

alter @vsel2[dc] = 0
alter @vsel1[dc] = 0
alter @vsig[acmag] = 0
alter @vdd[acmag] = 1
ac dec 40 1k 2meg
write filter_psrr.raw v(out)
.endc
}
set filter [launch filter "model check: whole filter on transistors" $body]
set vdd [corner_param vdd]
set vmid [corner_param vmid]

# NETWORK OF THE FILTER
# The capacitor and wire-load instances are read from the filter's own netlist, so a unit left out
# there moves the model.
set filter_text [read_file [file join $root spice filter.spice]]
set section ""
set capacitors {}
set resistors {}
foreach line [split $filter_text \n] {
    if {[regexp {^\* ([A-Z ]+)$} $line -> heading]} {
        set section $heading
        continue
    }
    if {![regexp {^X} $line]} {
        continue
    }
    set line [lindex [split $line ";"] 0]
    switch -- $section {
        CAPACITORS - {WIRE LOADS} { lappend capacitors $line }
        RESISTORS { lappend resistors $line }
    }
}
if {![llength $capacitors] || ![llength $resistors]} {
    puts stderr "no capacitors or resistors found in spice/filter.spice"
    exit 1
}

# PASSIVES AND GATES
# rtrim and rtrims at every code on the trim rail and drivers of the filter, each network capacitor
# instance alone, and the insel on-resistance at mid-signal.
set body {
.include ROOT/spice/trim.spice
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vmid vmid 0 {vmid}
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Xtrim vdd vddl 0 trim3 trim2 trim1 trim0 vddt t3 t2 t1 t0 tb3 tb2 tb1 tb0 trim

* RESISTOR CELLS
Va a 0 {vmid+0.05}
Vb b 0 {vmid-0.05}
Xr vddt 0 a b t3 t2 t1 t0 tb3 tb2 tb1 tb0 rtrim
Vas as 0 {vmid+0.05}
Vbs bs 0 {vmid-0.05}
Xrs vddt 0 as bs t3 t2 t1 t0 tb3 tb2 tb1 tb0 rtrims

* INPUT GATES
Vsig sig vmid 0
Von selon 0 {vddl}
Xsel vdd vddl 0 selon sig vmid vsel insel
Isel vsel 0 10u
Xdes vdd vddl 0 0 vmid sig vdes insel
Ides vdes 0 10u

* CAPACITORS
}
set body [string map [list ROOT $root] $body]
set index 0
foreach line $capacitors {
    set fields [regexp -all -inline {\S+} $line]
    set name [lindex $fields 0]
    append body "Vc$index cp$index 0 dc 0 ac 1\n"
    append body "Xcap$index cp$index 0 [join [lrange $fields 3 end] { }]\n"
    incr index
}
append body {
.control
set num_threads=1
let logic = @vddl[dc]
op
let ron_in = (v(vmid) - v(vsel))/10u
let ron_mid = (v(vmid) - v(vdes))/10u
echo "ron_in = $&ron_in"
echo "ron_mid = $&ron_mid"
}
for {set code 0} {$code < 16} {incr code} {
    foreach bit {3 2 1 0} {
        append body "alter @vtrim$bit\[dc\] = [expr {($code >> $bit) & 1}]*logic\n"
    }
    append body "op\n"
    append body "let r = 0.1/abs(i(va))\necho \"rtrim_$code = \$&r\"\n"
    append body "let r = 0.1/abs(i(vas))\necho \"rtrims_$code = \$&r\"\n"
}
append body "ac lin 1 100k 100k\n"
for {set i 0} {$i < $index} {incr i} {
    append body "let c = -imag(i(vc$i))/(2*pi*100k)\necho \"cap_$i = \$&c\"\n"
}
append body ".endc\n"
set log [simulate passives "model parameters: passives and gates" $body]

set rtrim {}
set rtrims {}
for {set code 0} {$code < 16} {incr code} {
    lappend rtrim [real_value $log rtrim_$code]
    lappend rtrims [real_value $log rtrims_$code]
}
set ron_in [real_value $log ron_in]
set ron_mid [real_value $log ron_mid]

# Capacitance summed by node pair, vss as 0.
set by_nodes {}
set index 0
foreach line $capacitors {
    set fields [regexp -all -inline {\S+} $line]
    set pair [lsort [lmap node [lrange $fields 1 2] {expr {$node eq "vss" ? 0 : $node}}]]
    set sum [expr {[dict exists $by_nodes $pair] ? [dict get $by_nodes $pair] : 0.0}]
    dict set by_nodes $pair [expr {$sum + [real_value $log cap_$index]}]
    incr index
}
proc network_cap {a b} {
    set pair [lsort [list $a $b]]
    if {![dict exists $::by_nodes $pair]} {
        return 0.0
    }
    return [dict get $::by_nodes $pair]
}

# TRIM CODE
# The whole-filter benches read their code from the trim table at the corner.
set log [simulate table "model parameters: trim table" "
.include [file join $root benches trim_table.spice]
Vtable table 0 {table_code}
Rtable table 0 1k
.control
set num_threads=1
op
let table_code = v(table)
echo \"table_code = \$&table_code\"
.endc"]
set code [expr {round([real_value $log table_code])}]
set ru [lindex $rtrim $code]
set rs [lindex $rtrims $code]
set c1 [network_cap w zc]
set c2 [network_cap yp c2b]
set cv [network_cap v2 0]
set cn [network_cap ym cn]

# CONVEYOR AND OUTPUT BUFFER
# The conveyor is biased by the bias cell. Instance a carries the filter's loads at the code (low-pass,
# so V1 and V2 sit on vmid through a gate). Instance b is bare, with the y- follower's input split off
# from w, so each y port's capacitance is read alone. Instance c is the output buffer with its pin load.
set uvc_text [read_file [file join $root spice uvc.spice]]
set split [regsub -line {^\.subckt uvc } $uvc_text {.subckt uvc_split wm } uvc_text]
incr split [regsub -line {^(Xfm \S+ \S+ )w } $uvc_text {\1wm } uvc_text]
set uvc_text [regsub -all -line {^\.ends$} $uvc_text {.ends uvc_split}]
if {$split != 2} {
    puts stderr "the y- follower's input could not be split off in spice/uvc.spice"
    exit 1
}
set out [open [file join $dir uvc_split.spice] w]
puts $out $uvc_text
close $out

set body "
.include [file join $root spice uvc.spice]
.include [file join $dir uvc_split.spice]
.param ru=$ru rs=$rs c1=$c1 c2=$c2 cv=$cv cn=$cn ron_mid=$ron_mid
"
append body {
Vdd vdd 0 dc {vdd} ac 0
Vmid vmid 0 {vmid}
Xbias vdd 0 ibfp ibfm ibcd ibzb ibzi ibob bias
Xbias2 vdd 0 ibfp2 ibfm2 ibcd2 ibzb2 ibzi2 ibob2 bias

* INSTANCE A
Vwa wa 0 dc {vmid} ac 0
Vxa xas 0 dc {vmid} ac 0
Vxam xas xa 0
Xa vdd 0 vmid wa ypa yma xa zpa zna ibfp ibfm ibcd ibzb ibzi uvc
C2a ypa c2ba {c2}
Rs2a c2ba v2a {rs}
Cva v2a 0 {cv}
Rv2a v2a vmid {ron_mid}
Rba yma vmid {2*ru}
Cna yma cna {cn}
Rna cna 0 {2*rs}
C1a zna wa {c1}

* INSTANCE B
Vwb wb 0 dc {vmid} ac 0
Vwmb wmb 0 dc {vmid} ac 0
Vxb xbs 0 dc {vmid} ac 0
Vxbm xbs xb 0
Iypb 0 ypb dc 0 ac 0
Iymb 0 ymb dc 0 ac 0
Xb wmb vdd 0 vmid wb ypb ymb xb zpb znb ibfp2 ibfm2 ibcd2 ibzb2 ibzi2 uvc_split
Rznb znb vmid 1meg

* INSTANCE C
Vwc wc 0 dc {vmid} ac 0
Xc vdd 0 wc outc ibob outbuf
Cloadc outc 0 10p

.options rshunt=1e12 klu
.control
set num_threads=1

* W DRIVEN
alter @vwa[acmag] = 1
alter @vwb[acmag] = 1
alter @vwc[acmag] = 1
ac dec 1 1k 1meg
}
append body [echo_ac {{yp v(ypa)} {ym v(yma)} {iwb -i(vwb)} {ixb_yp i(vxbm)} {out v(outc)} {iwc -i(vwc)}}]
append body {
alter @vwa[acmag] = 0
alter @vwb[acmag] = 0
alter @vwc[acmag] = 0

* X AND THE SPLIT Y- INPUT DRIVEN
alter @vxa[acmag] = 1
alter @vwmb[acmag] = 1
ac dec 1 1k 1meg
}
append body [echo_ac {{zn v(zna)} {ixa i(vxam)} {iwmb -i(vwmb)} {ixb_ym i(vxbm)}}]
append body {
alter @vxa[acmag] = 0
alter @vwmb[acmag] = 0

* Y PORT CURRENTS
alter @iypb[acmag] = 1
ac dec 1 1k 1meg
}
append body [echo_ac {{ix_yp i(vxbm)}}]
append body {
alter @iypb[acmag] = 0
alter @iymb[acmag] = 1
ac dec 1 1k 1meg
}
append body [echo_ac {{ix_ym i(vxbm)}}]
append body {
alter @iymb[acmag] = 0

* SUPPLY
alter @vdd[acmag] = 1
ac dec 1 1k 1meg
}
append body [echo_ac {{psr_yp v(ypa)} {psr_ym v(yma)} {psr_zn v(zna)} {psr_x -i(vxbm)} {psr_out v(outc)}}]
append body "\n.endc\n"
set log [simulate conveyor "model parameters: conveyor and output buffer" $body]

foreach name {yp ym zn out ix_yp ix_ym} {
    set low($name) [value $log ${name}_1k]
    set band($name) [value $log ${name}_100k]
}
set gain_yp [lindex $low(yp) 0]
set gain_ym [lindex $low(ym) 0]
set gain_z [expr {-[lindex $low(zn) 0]}]
set gain_out [lindex $low(out) 0]
set gain_iyp [lindex $low(ix_yp) 0]
set gain_iym [lindex $low(ix_ym) 0]
set tau_yp [pole_tau $low(yp) $band(yp)]
set tau_ym [pole_tau $low(ym) $band(ym)]
set tau_out [pole_tau $low(out) $band(out)]

# The copies' delay is folded into the z path, which follows them in the loop.
set tau_copy [expr {([pole_tau $low(ix_yp) $band(ix_yp)] + [pole_tau $low(ix_ym) $band(ix_ym)]) / 2}]
set tau_z [expr {[pole_tau $low(zn) $band(zn)] + $tau_copy}]

set g_x [lindex [value $log ixa_1k] 0]
set cx_port [capacitance [value $log ixa_100k]]
set cw_port [expr {[capacitance [value $log iwb_100k]] + [capacitance [value $log iwmb_100k]]}]
set cw_outbuf [capacitance [value $log iwc_100k]]
set cyp_port [expr {-[capacitance [value $log ixb_yp_100k]] / ($gain_iyp * $gain_yp)}]
set cym_port [expr {-[capacitance [value $log ixb_ym_100k]] / ($gain_iym * $gain_ym)}]

set psr {}
foreach name {yp ym zn out x} {
    dict set psr $name [supply_fit [value $log psr_${name}_10k] [value $log psr_${name}_1m]]
}

# SUPPLY INTO THE NETWORK
# The trim rail and the resistor strings as the filter wires them, with every node that a conveyor
# port or an input gate holds tied to its level. The currents into x and w are read, and the current
# into y- is added to x, because the conveyor copies it there.
set body "
.include [file join $root spice trim.spice]
.include [file join $root benches trim_table.spice]
"
append body {
Vdd vdd 0 dc {vdd} ac 1
Vddl vddl 0 {vddl}
Vtrim3 trim3 0 {vddl*floor(code/8)}
Vtrim2 trim2 0 {vddl*(floor(code/4) - 2*floor(code/8))}
Vtrim1 trim1 0 {vddl*(floor(code/2) - 2*floor(code/4))}
Vtrim0 trim0 0 {vddl*(code - 2*floor(code/2))}
Xtrim vdd vddl 0 trim3 trim2 trim1 trim0 n_vddt n_t3 n_t2 n_t1 n_t0 n_tb3 n_tb2 n_tb1 n_tb0 trim
Vw n_w 0 {vmid}
Vx n_x 0 {vmid}
Vym n_ym 0 {vmid}
Vv1 n_v1 0 {vmid}
Vv2 n_v2 0 {vmid}
Vv3 n_v3 0 {vmid}
Vc2b n_c2b 0 {vmid}
Vcn n_cn 0 0
}
foreach line $resistors {
    set fields [regexp -all -inline {\S+} $line]
    set nodes [lmap node [lrange $fields 1 end-1] {expr {$node eq "vss" ? 0 : "n_$node"}}]
    append body "[lindex $fields 0] [join $nodes { }] [lindex $fields end]\n"
}
append body {
.options rshunt=1e12 klu
.control
set num_threads=1
ac dec 1 1k 1meg
}
append body [echo_ac {{net_x i(vx)} {net_w i(vw)} {net_ym i(vym)}}]
append body {
alter @vdd[acmag] = 0

* STRINGS
* Each input node is driven alone for the delay to the near ends, and each near end for its capacitance.
alter @vv1[acmag] = 1
ac dec 1 1k 1meg
}
append body [echo_ac {{v1_to_x i(vx)} {v1_to_ym i(vym)}}]
append body {
alter @vv1[acmag] = 0
alter @vv3[acmag] = 1
ac dec 1 1k 1meg
}
append body [echo_ac {{v3_to_x i(vx)} {v3_to_w i(vw)}}]
append body {
alter @vv3[acmag] = 0
alter @vx[acmag] = 1
alter @vw[acmag] = 1
alter @vym[acmag] = 1
ac dec 1 1k 1meg
}
append body [echo_ac {{x_end -i(vx)} {w_end -i(vw)} {ym_end -i(vym)}}]
append body "\n.endc\n"
set log [simulate network "model parameters: supply into the network" $body]

set net_x_10k [value $log net_x_10k]
set net_ym_10k [value $log net_ym_10k]
set net_x_1m [value $log net_x_1m]
set net_ym_1m [value $log net_ym_1m]
dict set psr net_x [supply_fit \
    [list [expr {[lindex $net_x_10k 0] + [lindex $net_ym_10k 0]}] [expr {[lindex $net_x_10k 1] + [lindex $net_ym_10k 1]}]] \
    [list [expr {[lindex $net_x_1m 0] + [lindex $net_ym_1m 0]}] [expr {[lindex $net_x_1m 1] + [lindex $net_ym_1m 1]}]]]
dict set psr net_w [supply_fit [value $log net_w_10k] [value $log net_w_1m]]

# The strings' delays to the near ends, and their capacitance there.
foreach {name path} {r1 v3_to_w r2 v1_to_x rb v1_to_ym rc v3_to_x} {
    set admittance [value $log ${path}_100k]
    set string_tau($name) [expr {max(0.0, -[lindex $admittance 1] / ([lindex $admittance 0] * 2 * $pi * 1e5))}]
}
set string_cx [capacitance [value $log x_end_100k]]
set string_cw [capacitance [value $log w_end_100k]]
set string_cym [capacitance [value $log ym_end_100k]]

collect filter $filter

proc response {name} {
    set plot [lindex [measure::read_raw [file join $::dir filter_$name.raw]] end]
    return [list [measure::vector $plot frequency] [measure::vector $plot v(out)]]
}
if {[catch {
    lassign [response lp] freqs values
    set f0 [measure::f0 $freqs $values]
    lassign [response bp] freqs values
    set q [measure::q $freqs $values]
    lassign [response ap] freqs values
    set ripple [measure::ripple $freqs $values 1e3 5e5]
    lassign [response psrr] freqs values
    set psrr_10k [measure::psrr $freqs $values 1e4]
    set psrr_1m [measure::psrr $freqs $values 1e6]
} message]} {
    puts stderr "whole filter: $message"
    exit 1
}

# MODEL PARAMETERS
set cx [expr {[network_cap x 0] + $cx_port + $string_cx}]
set cw [expr {[network_cap w 0] + $cw_port + $cw_outbuf + $string_cw}]
set cyp [expr {[network_cap yp 0] + $cyp_port}]
set cym [expr {[network_cap ym 0] + $cym_port + $string_cym}]
set parameters {}
for {set i 0} {$i < 16} {incr i} {
    lappend parameters rtrim_$i [lindex $rtrim $i] rtrims_$i [lindex $rtrims $i]
}
lappend parameters c1 $c1 c2 $c2 cv $cv cx $cx cn $cn cw $cw cyp $cyp cym $cym
lappend parameters tau_r1 $string_tau(r1) tau_r2 $string_tau(r2) tau_rb $string_tau(rb) tau_rc $string_tau(rc)
lappend parameters r_source 1e3 r_on_in $ron_in r_on_mid $ron_mid
lappend parameters gain_yp $gain_yp tau_yp $tau_yp gain_ym $gain_ym tau_ym $tau_ym
lappend parameters gain_iyp $gain_iyp gain_iym $gain_iym g_x $g_x gain_z $gain_z tau_z $tau_z
lappend parameters gain_out $gain_out tau_out $tau_out vdd_ref $vdd
foreach {name key} {yp yp ym ym zn zn out out x x net_x net_x net_w net_w} {
    lassign [dict get $psr $key] dc slope
    lappend parameters psr_${name}_dc $dc psr_${name}_s $slope
}
set out [open [file join $dir model_params.svh] w]
set lines {}
foreach {name value} $parameters {
    lappend lines "    .$name\([format %.9g $value]\)"
}
puts $out [join $lines ",\n"]
close $out

# MODEL
set model_source [file join $root model cicbiquad_model.sv]
set testbench [file join $root model model_tb.sv]
if {[catch {exec iverilog -g2012 -DMODEL_PARAMS -I $dir -o [file join $dir model_tb.vvp] $model_source $testbench 2>@1} message]} {
    puts stderr "iverilog failed: $message"
    exit 1
}
# The all-pass points are shared by three processes beside the one for the other figures.
set parts {main ap0 ap1 ap2}
foreach part $parts {
    set runs($part) [open "|vvp -n [file join $dir model_tb.vvp] +vdd=$vdd +vmid=$vmid +code=$code +part=$part >& [file join $dir model_tb_$part.log]" w]
}
set log ""
set highest {}
set lowest {}
foreach part $parts {
    if {[catch {close $runs($part)} message]} {
        puts stderr "vvp failed in part $part: $message"
        exit 1
    }
    set text [read_file [file join $dir model_tb_$part.log]]
    append log $text
    if {$part ne "main"} {
        if {![regexp -line "^ap_highest_model_db = ($number)$" $text -> part_high]
                || ![regexp -line "^ap_lowest_model_db = ($number)$" $text -> part_low]} {
            puts stderr "no all-pass levels from part $part"
            exit 1
        }
        lappend highest $part_high
        lappend lowest $part_low
    }
}
append log "ap_ripple_model_db = [expr {[tcl::mathfunc::max {*}$highest] - [tcl::mathfunc::min {*}$lowest]}]\n"
foreach name {f0_model_khz q_model ap_ripple_model_db psrr_10k_model_db psrr_1m_model_db} {
    if {![regexp -line "^$name = ($number)$" $log -> figure]} {
        puts stderr "no $name from the model testbench"
        exit 1
    }
    set model($name) $figure
}

# FIGURES
measure::figure f0_err_pct [measure::abs_error_pct [expr {$model(f0_model_khz) * 1e3}] $f0]
measure::figure f0_khz [expr {$f0 / 1e3}]
measure::figure f0_model_khz $model(f0_model_khz)
measure::figure f0_model_err_pct [measure::abs_error_pct [expr {$model(f0_model_khz) * 1e3}] 1e5]
measure::figure q $q
measure::figure q_model $model(q_model)
measure::figure ap_ripple_db $ripple
measure::figure ap_ripple_model_db $model(ap_ripple_model_db)
measure::figure psrr_10k_db $psrr_10k
measure::figure psrr_10k_model_db $model(psrr_10k_model_db)
measure::figure psrr_1m_db $psrr_1m
measure::figure psrr_1m_model_db $model(psrr_1m_model_db)
measure::figure code $code
measure::figure ru_kohm [expr {$ru / 1e3}]
measure::figure rs_kohm [expr {$rs / 1e3}]
measure::figure ron_in_ohm $ron_in
measure::figure ron_mid_ohm $ron_mid
foreach {name value} [list c1 $c1 c2 $c2 cv $cv cn $cn cx_total $cx cx_port $cx_port cx_strings $string_cx cw $cw cyp $cyp cym $cym] {
    measure::figure ${name}_pf [expr {$value * 1e12}]
}
foreach {name value} [list gain_yp $gain_yp gain_ym $gain_ym gain_iyp $gain_iyp gain_iym $gain_iym gain_z $gain_z gain_out $gain_out] {
    measure::figure $name $value
}
foreach {name value} [list yp $tau_yp ym $tau_ym z $tau_z out $tau_out] {
    measure::figure pole_${name}_mhz [expr {$value > 0 ? 1e-6 / (2 * $pi * $value) : 1e6}]
}
foreach name {r1 r2 rb rc} {
    measure::figure string_${name}_ns [expr {$string_tau($name) * 1e9}]
}
measure::figure g_x_us [expr {$g_x * 1e6}]
