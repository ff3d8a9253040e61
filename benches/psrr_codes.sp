supply rejection of the whole filter over trim codes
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
.options rshunt=1e12 klu

.control
set num_threads=1
set filetype=ascii
save out
let logic = @vddl[dc]

* TABLE CODE
ac dec 40 1k 10meg
write psrr_code_table.raw v(out)

* END CODES
alter @vtrim3[dc] = 0
alter @vtrim2[dc] = 0
alter @vtrim1[dc] = 0
alter @vtrim0[dc] = 0
ac dec 40 1k 10meg
write psrr_code_0.raw v(out)

alter @vtrim3[dc] = logic
alter @vtrim2[dc] = logic
alter @vtrim1[dc] = logic
alter @vtrim0[dc] = logic
ac dec 40 1k 10meg
write psrr_code_15.raw v(out)
.endc
.end
