loop_zbuf
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/zbuf.spice

.param vdd=3.3
.param vmid=1.65

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vmid vmid 0 {vmid}
Iib vdd ib 5u

* CELL
Xdut vdd 0 x zp fb ib zbuf
Vx x 0 {vmid}

* LOAD
* zinv input resistor to its virtual ground, plus wiring
XRL1 zp rl1 0 rppd w=0.5u l=48u b=0
XRL2 rl1 rl2 0 rppd w=0.5u l=48u b=0
XRL3 rl2 rl3 0 rppd w=0.5u l=48u b=0
XRL4 rl3 vmid 0 rppd w=0.5u l=48u b=0
XCL zp 0 cparasitic C=50f

* LOOP PROBE
* The gate stopper that closes the loop in the conveyor, with the probe in series.
Vi zp pr dc 0 ac 0
Ii 0 zp dc 0 ac 0
XRP pr fb 0 rppd w=0.5u l=1u b=0

.control
set num_threads=1
save zp vi#branch

alter @vi[acmag] = 1
alter @ii[acmag] = 0
ac dec 40 1k 1g
let vv = v(zp)
let iv = i(vi)

alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 40 1k 1g
let vi2 = v(zp)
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
