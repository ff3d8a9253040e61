bias and trim line start-up on a supply ramp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/bias.spice
.include ../build/netlist/lshift.spice
.include ../build/netlist/trimdrv.spice
.include ../build/netlist/rtrim.spice
.include ../build/netlist/rtrims.spice
.include ../spice/trim.spice
.param vdd=3.3 vddl=1.2

* SUPPLY
* The DC value serves the operating point, the ramp the transient.
Vdd vdd 0 DC {vdd} PWL(0 0 10u {vdd})

* BIAS AND LOADS
XB vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 bias
Vm1 ib1 d1 0
Vm2 ib2 d2 0
Vm3 ib3 d3 0
Vm4 ib4 d4 0
Vm5 ib5 d5 0
Vm6 ib6 d6 0
XL1 d1 d1 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL2 d2 d2 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL3 d3 d3 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL4 d4 d4 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL5 d5 d5 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL6 d6 d6 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TRIM LINES
* Code 8 ramps in with vddl, so every line has a high and a low twin.
Vddl vddl 0 DC {vddl} PWL(0 0 10u {vddl})
Vt3 trim3 0 DC {vddl} PWL(0 0 10u {vddl})
XT vdd vddl 0 trim3 0 0 0 vddt t3 t2 t1 t0 tb3 tb2 tb1 tb0 trim

* TRIM LOAD
* Every line drives the switch gates of the filter's seven rtrim and three rtrims cells.
* Their strings sit at mid-rail, as the filter's do.
Vmid vmid 0 DC {vdd/2} PWL(0 0 10u {vdd/2})
XR1 vddt 0 vmid vmid t3 t2 t1 t0 tb3 tb2 tb1 tb0 rtrim
XR2 vddt 0 vmid vmid t3 t2 t1 t0 tb3 tb2 tb1 tb0 rtrim
XR3 vddt 0 vmid vmid t3 t2 t1 t0 tb3 tb2 tb1 tb0 rtrim
XR4 vddt 0 vmid vmid t3 t2 t1 t0 tb3 tb2 tb1 tb0 rtrim
XR5 vddt 0 vmid vmid t3 t2 t1 t0 tb3 tb2 tb1 tb0 rtrim
XR6 vddt 0 vmid vmid t3 t2 t1 t0 tb3 tb2 tb1 tb0 rtrim
XR7 vddt 0 vmid vmid t3 t2 t1 t0 tb3 tb2 tb1 tb0 rtrim
XS1 vddt 0 vmid vmid t3 t2 t1 t0 tb3 tb2 tb1 tb0 rtrims
XS2 vddt 0 vmid vmid t3 t2 t1 t0 tb3 tb2 tb1 tb0 rtrims
XS3 vddt 0 vmid vmid t3 t2 t1 t0 tb3 tb2 tb1 tb0 rtrims

* CONDUCTING STATE
* Forced for the operating point only, so that FINAL does not come from the ramp.
.nodeset v(xb.vbn)=1.0 v(xb.vbp)={vdd-1.0} v(xb.vpc)={vdd-1.5}

.options rshunt=1e12 reltol=1e-4 method=gear
.control
set num_threads=1
set filetype=ascii
save vdd vddt i(Vdd) i(Vm1) i(Vm2) i(Vm3) i(Vm4) i(Vm5) i(Vm6) t3 t2 t1 t0 tb3 tb2 tb1 tb0
op
let vddt_drop_mv = (v(vdd) - v(vddt))*1e3
echo "vddt_drop_mv = $&vddt_drop_mv"
let ib_on = i(Vm1)
set final = "$&ib_on"
let lines_on = vector(8)
let lines_on[0] = v(t3)
let lines_on[1] = v(t2)
let lines_on[2] = v(t1)
let lines_on[3] = v(t0)
let lines_on[4] = v(tb3)
let lines_on[5] = v(tb2)
let lines_on[6] = v(tb1)
let lines_on[7] = v(tb0)
let ib_on_ua = ib_on*1e6
echo "ib_on_ua = $&ib_on_ua"

tran 20n 60u 0 50n
write startup.raw v(vdd) i(Vm1)
let ib = i(Vm1)
let err = abs(ib - $final)/$final
let outside = err gt 0.05
let settle_us = vecmax(time*outside)*1e6
let n = length(ib) - 1
let ib_end_ua = ib[n]*1e6
let iout = i(Vm1) + i(Vm2) + i(Vm3) + i(Vm4) + i(Vm5) + i(Vm6)
let idd_bias_ua = (-i(Vdd)[n] - iout[n])*1e6
* Trim lines settled when every line is within 5% of vdd of its conducting-state level.
let band = 0.05*v(vdd)[n]
let late = abs(v(t3) - op1.lines_on[0]) gt band
let late = late or (abs(v(t2) - op1.lines_on[1]) gt band)
let late = late or (abs(v(t1) - op1.lines_on[2]) gt band)
let late = late or (abs(v(t0) - op1.lines_on[3]) gt band)
let late = late or (abs(v(tb3) - op1.lines_on[4]) gt band)
let late = late or (abs(v(tb2) - op1.lines_on[5]) gt band)
let late = late or (abs(v(tb1) - op1.lines_on[6]) gt band)
let late = late or (abs(v(tb0) - op1.lines_on[7]) gt band)
let trim_settle_us = vecmax(time*late)*1e6
echo "trim_settle_us = $&trim_settle_us"
echo "ib_end_ua = $&ib_end_ua"
echo "settle_us = $&settle_us"
echo "idd_bias_ua = $&idd_bias_ua"
.endc
.end
