psrr_outbuf
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/outbuf.spice

.param vdd=3.3
.param vmid=1.65

* SUPPLIES AND BIAS
Vdd vdd 0 dc {vdd} ac 1
Vmid vmid 0 {vmid}
Iib vdd ib 5u

* CELL
Xdut vdd 0 vmid out ib outbuf

* LOAD
* chip output pin
CL out 0 10p

.control
set num_threads=1
save out vdd#branch
op
let idd_ua = -i(vdd)*1e6
echo "idd_ua = $&idd_ua"

ac dec 50 1k 100meg
let rej = -db(v(out))
meas ac psrr_10k_db find rej at=10k
meas ac psrr_1m_db find rej at=1meg

* WORST OVER THE BAND
meas ac psrr_band_db min rej from=1k to=50meg
meas ac psrr_band_hz min_at rej from=1k to=50meg
let psrr_band_mhz = psrr_band_hz/1e6
echo "psrr_band_mhz = $&psrr_band_mhz"
.endc
.end
