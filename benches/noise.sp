whole filter output noise, low-pass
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
Vsig sig 0 dc {vmid} ac 1
Rsig sig in 1k

* KLU gives wrong .noise results, so the sparse solver is named.
.options rshunt=1e12 sparse

.control
set num_threads=1
set filetype=ascii

* A summary point count of 1 keeps every device's own noise.
noise v(out) vsig dec 20 10 1meg 1
setplot noise2
print onoise_total inoise_total
* The kit's devices repeat noise source names, which a raw file cannot hold, so the integrals go out as text.
print all > noise_total.txt
setplot noise1
write noise_density.raw onoise_spectrum
.endc
.end
