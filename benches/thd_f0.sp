whole filter distortion at f0, band-pass and high-pass at 1 Vpp, all-pass at 0.7 Vpp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include dut.spice

.param vdd=3.3 vmid=1.65 vddl=1.2
.param bit2=1 bit1=0 bit0=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vmid vmid 0 {vmid}

* SOURCE
Vsig sig vmid dc 0 sin(0 0.5 100k)
Rsig sig in 1k

.options rshunt=1e12 method=gear reltol=1e-4 trtol=1 klu

.control
set num_threads=1
set filetype=ascii
save out
let logic = @vddl[dc]

* A Q = 1 section settles with 2Q/w0 = 3.2 us, so 30 us leave the start below -80 dB.
* Ten periods follow on a 0.1 us grid.
tran 0.1u 130u 0 0.1u
linearize v(out)
write thd_f0_bp.raw v(out)

alter @vsel2[dc] = 0*logic
alter @vsel1[dc] = 1*logic
tran 0.1u 130u 0 0.1u
linearize v(out)
write thd_f0_hp.raw v(out)

alter @vsel2[dc] = 1*logic
alter @vsel0[dc] = 1*logic
alter @vsig[sin] = [ 0 0.35 100k ]
tran 0.1u 130u 0 0.1u
linearize v(out)
write thd_f0_ap.raw v(out)
.endc
.end
