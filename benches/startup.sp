bias start-up on a supply ramp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/bias.spice
.param vdd=3.3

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

* CONDUCTING STATE
* Forced for the operating point only, so that FINAL does not come from the ramp.
.nodeset v(xb.vbn)=1.0 v(xb.vbp)={vdd-1.0} v(xb.vpc)={vdd-1.5}

.options reltol=1e-4 method=gear
.control
set num_threads=1
save i(Vdd) i(Vm1) i(Vm2) i(Vm3) i(Vm4) i(Vm5) i(Vm6)
op
let ib_on = i(Vm1)
set final = "$&ib_on"
let ib_on_ua = ib_on*1e6
echo "ib_on_ua = $&ib_on_ua"

tran 20n 60u 0 50n
let ib = i(Vm1)
let err = abs(ib - $final)/$final
let outside = err gt 0.05
let settle_us = vecmax(time*outside)*1e6
let n = length(ib) - 1
let ib_end_ua = ib[n]*1e6
let iout = i(Vm1) + i(Vm2) + i(Vm3) + i(Vm4) + i(Vm5) + i(Vm6)
let idd_bias_ua = (-i(Vdd)[n] - iout[n])*1e6
echo "ib_end_ua = $&ib_end_ua"
echo "settle_us = $&settle_us"
echo "idd_bias_ua = $&idd_bias_ua"
.endc
.end
