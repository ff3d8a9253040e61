supply rejection of the whole filter
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include dut.spice

.param vdd=3.3 vmid=1.65 vddl=1.2
.param bit2=0 bit1=0 bit0=1

* SUPPLIES
* Ripple on vdd alone, vddl and vmid stay clean.
Vdd vdd 0 dc {vdd} ac 1
Vddl vddl 0 {vddl}
Vmid vmid 0 {vmid}

* SOURCE
Vsig sig 0 dc {vmid} ac 0
Rsig sig in 1k

* A one-teraohm shunt on every node lets the operating point settle, as in the modes bench.
* KLU solves this deck faster than the default sparse solver, and it has no .noise.
.options rshunt=1e12 klu

.control
set num_threads=1
set filetype=ascii
save out vdd xdut.w xdut.xf.x xdut.xf.yp xdut.xf.ym xdut.xf.zp xdut.xf.zn xdut.xf.vddt
let logic = @vddl[dc]

* LOW-PASS
ac dec 40 1k 50meg
write psrr.raw v(out) v(xdut.w) v(xdut.xf.x) v(xdut.xf.yp) v(xdut.xf.ym) v(xdut.xf.zp) v(xdut.xf.zn) v(xdut.xf.vddt)

* ALL-PASS
alter @vsel2[dc] = 1*logic
alter @vsel1[dc] = 1*logic
alter @vsel0[dc] = 1*logic
ac dec 40 1k 50meg
write psrr_ap.raw v(out)
.endc
.end
