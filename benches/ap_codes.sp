all-pass of the whole filter over trim codes
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include dut.spice

.param vdd=3.3 vmid=1.65 vddl=1.2
.param bit2=1 bit1=1 bit0=1

* SUPPLIES
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vmid vmid 0 {vmid}

* SOURCE
Vsig sig 0 dc {vmid} ac 1
Rsig sig in 1k

* A one-teraohm shunt on every node lets the operating point follow a mode change, which
* otherwise stalls in gmin stepping after the select gates move.
.options rshunt=1e12 klu

.control
set num_threads=1
set filetype=ascii
save out
let logic = @vddl[dc]

alter @vtrim3[dc] = 0*logic
alter @vtrim2[dc] = 0*logic
alter @vtrim1[dc] = 0*logic
alter @vtrim0[dc] = 0*logic
ac dec 40 1k 10meg
write ap_code0.raw v(out)

alter @vtrim3[dc] = 0*logic
alter @vtrim2[dc] = 1*logic
alter @vtrim1[dc] = 0*logic
alter @vtrim0[dc] = 0*logic
ac dec 40 1k 10meg
write ap_code4.raw v(out)

alter @vtrim3[dc] = 1*logic
alter @vtrim2[dc] = 0*logic
alter @vtrim1[dc] = 0*logic
alter @vtrim0[dc] = 0*logic
ac dec 40 1k 10meg
write ap_code8.raw v(out)

alter @vtrim3[dc] = 1*logic
alter @vtrim2[dc] = 1*logic
alter @vtrim1[dc] = 0*logic
alter @vtrim0[dc] = 0*logic
ac dec 40 1k 10meg
write ap_code12.raw v(out)

alter @vtrim3[dc] = 1*logic
alter @vtrim2[dc] = 1*logic
alter @vtrim1[dc] = 1*logic
alter @vtrim0[dc] = 1*logic
ac dec 40 1k 10meg
write ap_code15.raw v(out)
.endc
.end
