idle supply current of the whole filter
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include dut.spice

.param vdd=3.3 vmid=1.65 vddl=1.2
.param bit2=0 bit1=0 bit0=1

* SUPPLIES
* The current comes from a transient after a 10 us ramp, because a failed operating point
* would silently become a transient one.
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vddl vddl 0 dc {vddl} pwl(0 0 10u {vddl})
Vmid vmid 0 dc {vmid} pwl(0 0 10u {vmid})

* SOURCE
Vsig sig vmid dc 0
Rsig sig in 1k

* The tight truncation tolerance and 0.1 us step carry the bias start-up at cold slow MOS, as in tran.
.options rshunt=1e12 method=gear reltol=1e-4 trtol=1 klu

.control
set num_threads=1
set filetype=ascii
save i(vdd) i(vddl)

* Pin levels ramp with vddl.
alter @vsel2[pwl] = [ 0 0 10u $&@vsel2[dc] ]
alter @vsel1[pwl] = [ 0 0 10u $&@vsel1[dc] ]
alter @vsel0[pwl] = [ 0 0 10u $&@vsel0[dc] ]
alter @vtrim3[pwl] = [ 0 0 10u $&@vtrim3[dc] ]
alter @vtrim2[pwl] = [ 0 0 10u $&@vtrim2[dc] ]
alter @vtrim1[pwl] = [ 0 0 10u $&@vtrim1[dc] ]
alter @vtrim0[pwl] = [ 0 0 10u $&@vtrim0[dc] ]

tran 0.1u 40u 0 0.1u uic
write supply.raw i(vdd) i(vddl)
.endc
.end
