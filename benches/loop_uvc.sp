loop_uvc
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include dut.spice

.param vdd=3.3 vmid=1.65 vddl=1.2
.param bit2=0 bit1=0 bit0=1

* SUPPLIES
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vmid vmid 0 {vmid}

* SOURCE
Vsig sig 0 dc {vmid} ac 0
Rsig sig in 1k

* LOOP PROBE
* The filter's loop-break resistor from z- to C1 is opened below and this copy carries the loop through the probe.
Vi xdut.xf.zn pr dc 0 ac 0
Ii 0 xdut.xf.zn dc 0 ac 0
XRP pr xdut.xf.zc 0 rppd w=2u l=1u b=0

* A one-teraohm shunt on every node lets the operating point follow a mode change, which
* otherwise stalls in gmin stepping after the select gates move.
.options rshunt=1e12 klu

.control
set num_threads=1
set filetype=ascii
save xdut.xf.zn vi#branch
* Xrz opens by a 1 m length (about 130 Mohm). A tiny m opened it as well nominally, but with mismatch
* r3_cmc reported a length at or below zero and voided the sampled runs.
alter n.xdut.xf.xrz.nr1 l=1
let logic = @vddl[dc]

* LOW-PASS 001
alter @vsel2[dc] = 0*logic
alter @vsel1[dc] = 0*logic
alter @vsel0[dc] = 1*logic
alter @ii[acmag] = 0
alter @vi[acmag] = 1
ac dec 40 1k 3g
let vv = v(xdut.xf.zn)
let iv = i(vi)
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 40 1k 3g
let t = -1/(1 - 1/(2*(ac1.iv*v(xdut.xf.zn) - ac1.vv*i(vi)) + ac1.vv + i(vi)))
write loop_uvc_lp.raw t

* HIGH-PASS 010
alter @vsel2[dc] = 0*logic
alter @vsel1[dc] = 1*logic
alter @vsel0[dc] = 0*logic
alter @ii[acmag] = 0
alter @vi[acmag] = 1
ac dec 40 1k 3g
let vv = v(xdut.xf.zn)
let iv = i(vi)
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 40 1k 3g
let t = -1/(1 - 1/(2*(ac3.iv*v(xdut.xf.zn) - ac3.vv*i(vi)) + ac3.vv + i(vi)))
write loop_uvc_hp.raw t

* BAND-PASS 100
alter @vsel2[dc] = 1*logic
alter @vsel1[dc] = 0*logic
alter @vsel0[dc] = 0*logic
alter @ii[acmag] = 0
alter @vi[acmag] = 1
ac dec 40 1k 3g
let vv = v(xdut.xf.zn)
let iv = i(vi)
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 40 1k 3g
let t = -1/(1 - 1/(2*(ac5.iv*v(xdut.xf.zn) - ac5.vv*i(vi)) + ac5.vv + i(vi)))
write loop_uvc_bp.raw t

* NOTCH 011
alter @vsel2[dc] = 0*logic
alter @vsel1[dc] = 1*logic
alter @vsel0[dc] = 1*logic
alter @ii[acmag] = 0
alter @vi[acmag] = 1
ac dec 40 1k 3g
let vv = v(xdut.xf.zn)
let iv = i(vi)
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 40 1k 3g
let t = -1/(1 - 1/(2*(ac7.iv*v(xdut.xf.zn) - ac7.vv*i(vi)) + ac7.vv + i(vi)))
write loop_uvc_notch.raw t

* ALL-PASS 111
alter @vsel2[dc] = 1*logic
alter @vsel1[dc] = 1*logic
alter @vsel0[dc] = 1*logic
alter @ii[acmag] = 0
alter @vi[acmag] = 1
ac dec 40 1k 3g
let vv = v(xdut.xf.zn)
let iv = i(vi)
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 40 1k 3g
let t = -1/(1 - 1/(2*(ac9.iv*v(xdut.xf.zn) - ac9.vv*i(vi)) + ac9.vv + i(vi)))
write loop_uvc_ap.raw t
.endc
.end
