port currents of the bare conveyor
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/uvc_follower.spice
.include ../build/netlist/uvc_cdiff.spice
.include ../build/netlist/zbuf.spice
.include ../build/netlist/zinv.spice
.include ../spice/uvc.spice

.param vdd=3.3 vmid=1.65 vddl=1.2

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vmid vmid 0 {vmid}
Vw w 0 {vmid}
Ibfp vdd ibfp 5u
Ibfm vdd ibfm 5u
Ibcd vdd ibcd 5u
Ibzb vdd ibzb 5u
Ibzi vdd ibzi 5u

* PORTS
* x is held at vmid and its source reads the port current. A positive i(Vx) flows from the source into port x.
Xdut vdd 0 vmid w yp ym x zp zn ibfp ibfm ibcd ibzb ibzi uvc
Vx xs 0 {vmid}
Vxm xs x 0
Iyp 0 yp dc 0 ac 1u
Iym 0 ym dc 0 ac 0
Rzn zn vmid 1meg

.control
set num_threads=1
save vxm#branch yp ym

ac lin 1 1k 1k
let ix_yp_ua = real(i(vxm))*1e6
alter @iyp[acmag] = 0
alter @iym[acmag] = 1u
ac lin 1 1k 1k
let ix_ym_ua = real(i(vxm))*1e6

echo "ix_yp_ua = $&ac1.ix_yp_ua"
echo "ix_ym_ua = $&ix_ym_ua"

alter @iyp[acmag] = 1u
alter @iym[acmag] = 0
ac lin 1 100k 100k
let ix_yp_100k = mag(i(vxm))*1e6
let ph_yp_100k = 180/pi*cph(i(vxm))
echo "ix_yp_100k_ua = $&ix_yp_100k"
echo "ix_yp_100k_deg = $&ph_yp_100k"
.endc
.end
