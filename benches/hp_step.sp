high-pass step of the whole filter
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include dut.spice

.param vdd=3.3 vmid=1.65 vddl=1.2
.param bit2=0 bit1=1 bit0=0
.param step=50m

* SUPPLIES
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vmid vmid 0 {vmid}

* SOURCE
* A 50 mV step with a 10 ns edge at 2 us, small enough to keep every block linear.
Vsig sig 0 dc {vmid} pwl(0 {vmid} 2u {vmid} 2.01u {vmid+step})
Rsig sig in 1k

.options method=gear reltol=1e-4 klu

.control
set num_threads=1
set filetype=ascii
save out xdut.w sig
tran 5n 6u 0 5n
write hp_step.raw v(out) v(xdut.w) v(sig)
.endc
.end
