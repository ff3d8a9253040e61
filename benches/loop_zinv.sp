loop_zinv
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/zinv.spice

.param vdd=3.3
.param vmid=1.65

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vmid vmid 0 {vmid}
Iib vdd ib 5u

* CELL
* zbuf drives zp from a low impedance, so zp sits at vmid here
Xdut vdd 0 vmid zn vmid sum fb ib zinv

* LOAD
* C1 into the high-impedance w node, taken to an AC ground, plus wiring
CL zn 0 10p
XCL zn 0 cparasitic C=50f

* LOOP PROBE
* The gate stopper that closes the loop in the conveyor, with the probe in series.
Vi sum pr dc 0 ac 0
Ii 0 sum dc 0 ac 0
XRP pr fb 0 rppd w=0.5u l=1u b=0

.control
set num_threads=1
save sum vi#branch

alter @vi[acmag] = 1
alter @ii[acmag] = 0
ac dec 40 1k 1g
let vv = v(sum)
let iv = i(vi)

alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 40 1k 1g
let vi2 = v(sum)
let ii2 = i(vi)

let t = -1/(1 - 1/(2*(ac1.iv*vi2 - ac1.vv*ii2) + ac1.vv + ii2))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phase find tph at=ugf
let pm_deg = 180 + phase
let ugf_mhz = ugf/1e6
let dc_db = tdb[0]
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_dc_db = $&dc_db"
.endc
.end
