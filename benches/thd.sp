whole filter distortion, low-pass, 1 Vpp at 10 kHz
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
Vsig sig vmid dc 0 sin(0 0.5 10k)
Rsig sig in 1k

.options rshunt=1e12 method=gear reltol=1e-4 klu

.control
set num_threads=1
set filetype=ascii
save out

* Two periods settle, then ten periods are kept on a 0.1 us grid.
tran 0.1u 1.2m 0 0.1u
linearize v(out)
write thd.raw v(out)
.endc
.end
