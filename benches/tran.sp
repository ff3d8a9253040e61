whole filter from a supply ramp, low-pass gain at 10 kHz
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include dut.spice

.param vdd=3.3 vmid=1.65 vddl=1.2
.param bit2=0 bit1=0 bit0=1

* SUPPLIES
* Every supply ramps from zero over 10 us, so the bias must start by itself.
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vddl vddl 0 dc {vddl} pwl(0 0 10u {vddl})
Vmid vmid 0 dc {vmid} pwl(0 0 10u {vmid})

* SOURCE
* The sine rides on vmid, so its offset ramps with the supplies.
Vsig sig vmid dc 0 sin(0 0.1 10k)
Rsig sig in 1k

* A tight truncation tolerance carries the bias start-up at cold fast MOS, where the default stalls near 6.9 us.
.options rshunt=1e12 method=gear reltol=1e-4 trtol=1 klu

.control
set num_threads=1
set filetype=ascii
save out sig in vdd xdut.xf.t3 xdut.xf.t2 xdut.xf.t1 xdut.xf.t0 xdut.xf.tb3 xdut.xf.tb2 xdut.xf.tb1 xdut.xf.tb0

* Pin levels ramp with vddl.
alter @vsel2[pwl] = [ 0 0 10u $&@vsel2[dc] ]
alter @vsel1[pwl] = [ 0 0 10u $&@vsel1[dc] ]
alter @vsel0[pwl] = [ 0 0 10u $&@vsel0[dc] ]
alter @vtrim3[pwl] = [ 0 0 10u $&@vtrim3[dc] ]
alter @vtrim2[pwl] = [ 0 0 10u $&@vtrim2[dc] ]
alter @vtrim1[pwl] = [ 0 0 10u $&@vtrim1[dc] ]
alter @vtrim0[pwl] = [ 0 0 10u $&@vtrim0[dc] ]

tran 0.1u 700u 0 0.1u uic
write tran.raw v(out) v(sig) v(in)

* TRIM LINES
* Settled when every line is within 5% of vdd of its final level.
let n = length(time) - 1
let band = 0.05*v(vdd)[n]
let late = abs(v(xdut.xf.t3) - v(xdut.xf.t3)[n]) gt band
let late = late or (abs(v(xdut.xf.t2) - v(xdut.xf.t2)[n]) gt band)
let late = late or (abs(v(xdut.xf.t1) - v(xdut.xf.t1)[n]) gt band)
let late = late or (abs(v(xdut.xf.t0) - v(xdut.xf.t0)[n]) gt band)
let late = late or (abs(v(xdut.xf.tb3) - v(xdut.xf.tb3)[n]) gt band)
let late = late or (abs(v(xdut.xf.tb2) - v(xdut.xf.tb2)[n]) gt band)
let late = late or (abs(v(xdut.xf.tb1) - v(xdut.xf.tb1)[n]) gt band)
let late = late or (abs(v(xdut.xf.tb0) - v(xdut.xf.tb0)[n]) gt band)
let trim_settle_us = vecmax(time*late)*1e6
echo "trim_settle_us = $&trim_settle_us"
.endc
.end
