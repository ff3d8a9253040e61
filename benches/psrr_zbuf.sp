psrr_zbuf
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/zbuf.spice

.param vdd=3.3
.param vmid=1.65

* SUPPLIES AND BIAS
Vdd vdd 0 dc {vdd} ac 1
Vmid vmid 0 {vmid}
Iib vdd ib 5u

* CELL
Xdut vdd 0 vmid zp fb ib zbuf
XRF zp fb 0 rppd w=0.5u l=1u b=0

* LOAD
* zinv input resistor to its virtual ground, plus wiring
XRL1 zp rl1 0 rppd w=0.5u l=48u b=0
XRL2 rl1 rl2 0 rppd w=0.5u l=48u b=0
XRL3 rl2 rl3 0 rppd w=0.5u l=48u b=0
XRL4 rl3 vmid 0 rppd w=0.5u l=48u b=0
XCL zp 0 cparasitic C=50f

.control
set num_threads=1
save zp vdd#branch
op
let idd_ua = -i(vdd)*1e6
echo "idd_ua = $&idd_ua"

ac dec 20 1k 100meg
let rej = -db(v(zp))
meas ac psrr_10k_db find rej at=10k
meas ac psrr_1m_db find rej at=1meg
.endc
.end
