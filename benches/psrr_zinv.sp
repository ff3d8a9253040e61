psrr_zinv
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/zinv.spice

.param vdd=3.3
.param vmid=1.65

* SUPPLIES AND BIAS
Vdd vdd 0 dc {vdd} ac 1
Vmid vmid 0 {vmid}
Iib vdd ib 5u

* CELL
Xdut vdd 0 vmid zn vmid sum fb ib zinv
XRF sum fb 0 rppd w=0.5u l=1u b=0

* LOAD
* C1 into the high-impedance w node, taken to an AC ground, plus wiring
CL zn 0 10p
XCL zn 0 cparasitic C=50f

.control
set num_threads=1
save zn vdd#branch
op
let idd_ua = -i(vdd)*1e6
echo "idd_ua = $&idd_ua"

ac dec 20 1k 100meg
let rej = -db(v(zn))
meas ac psrr_10k_db find rej at=10k
meas ac psrr_1m_db find rej at=1meg
.endc
.end
