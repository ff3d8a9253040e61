loop_follower
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/uvc_follower.spice
.include ../build/netlist/uvc_cdiff.spice

.param vdd=3.3
.param vmid=1.65

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vmid vmid 0 {vmid}
Vw w 0 dc {vmid} ac 0
Iibp vdd ibp 5u
Iibm vdd ibm 5u
Iibc vdd ibc 5u

* CELLS
Xfp vdd 0 w ypin gpp gnp ibp uvc_follower
Xfm vdd 0 w ymin gpm gnm ibm uvc_follower
Xcd vdd 0 gpp gnp gpm gnm yp ym x ibc uvc_cdiff
Vx x 0 {vmid}

* Y+ LOAD
* C2 and its series resistor to the V2 node, which Cv and the 1 kohm source hold (code 8)
XC2a yp c2b cap_cmim w=57.68u l=57.68u
XC2b yp c2b cap_cmim w=57.68u l=57.68u
XRs2 c2b v2 0 rppd w=2u l=45.9u b=0
XCva v2 0 cap_cmim w=57.68u l=57.68u
XCvb v2 0 cap_cmim w=57.68u l=57.68u
Rs v2 vmid 1k

* Y- LOAD
* Rb to the V1 node, and Cn with Rn on its ground side (code 8)
XRb ym vmid 0 rppd w=1u l=1230u b=0
XCn ym cn cap_cmim w=57.68u l=57.68u
XRn cn 0 0 rppd w=2u l=92u b=0

* LOOP PROBES
Vpp yp ypin dc 0 ac 0
Ipp 0 yp dc 0 ac 0
Vpm ym ymin dc 0 ac 0
Ipm 0 ym dc 0 ac 0

.control
set num_threads=1
save yp ym vpp#branch vpm#branch

alter @vpp[acmag] = 1
ac dec 40 10k 1g
let vv = v(yp)
let iv = i(vpp)
alter @vpp[acmag] = 0
alter @ipp[acmag] = 1
ac dec 40 10k 1g
let tp = -1/(1 - 1/(2*(ac1.iv*v(yp) - ac1.vv*i(vpp)) + ac1.vv + i(vpp)))
let tpdb = db(tp)
let tpph = 180/pi*cph(tp)
meas ac ugfp when tpdb=0
meas ac php find tpph at=ugfp
let pm_yp_deg = 180 + php
let ugf_yp_mhz = ugfp/1e6
alter @ipp[acmag] = 0

alter @vpm[acmag] = 1
ac dec 40 10k 1g
let vv = v(ym)
let iv = i(vpm)
alter @vpm[acmag] = 0
alter @ipm[acmag] = 1
ac dec 40 10k 1g
let tm = -1/(1 - 1/(2*(ac3.iv*v(ym) - ac3.vv*i(vpm)) + ac3.vv + i(vpm)))
let tmdb = db(tm)
let tmph = 180/pi*cph(tm)
meas ac ugfm when tmdb=0
meas ac phm find tmph at=ugfm
let pm_ym_deg = 180 + phm
let ugf_ym_mhz = ugfm/1e6
alter @ipm[acmag] = 0

alter @vw[acmag] = 1
ac dec 40 10k 1g
let gpdb = db(v(yp))
meas ac bwp when gpdb=-3
let bw_yp_mhz = bwp/1e6

let pm_deg = ac2.pm_yp_deg
if ac4.pm_ym_deg < pm_deg
  let pm_deg = ac4.pm_ym_deg
end
echo "pm_yp_deg = $&ac2.pm_yp_deg"
echo "pm_ym_deg = $&ac4.pm_ym_deg"
echo "ugf_yp_mhz = $&ac2.ugf_yp_mhz"
echo "ugf_ym_mhz = $&ac4.ugf_ym_mhz"
echo "bw_yp_mhz = $&bw_yp_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
