psrr_follower
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/uvc_follower.spice
.include ../build/netlist/uvc_cdiff.spice

.param vdd=3.3
.param vmid=1.65

* SUPPLIES AND BIAS
Vdd vdd 0 dc {vdd} ac 1
Vmid vmid 0 {vmid}
Vw w 0 dc {vmid} ac 0
Iibp vdd ibp 5u
Iibm vdd ibm 5u
Iibc vdd ibc 5u

* CELLS
Xfp vdd 0 w yp gpp gnp ibp uvc_follower
Xfm vdd 0 w ym gpm gnm ibm uvc_follower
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

.control
set num_threads=1
save yp ym

ac dec 20 1k 100meg
let rejp = -db(v(yp))
let rejm = -db(v(ym))
meas ac psrr_yp_10k_db find rejp at=10k
meas ac psrr_ym_10k_db find rejm at=10k
meas ac psrr_yp_1m_db find rejp at=1meg
meas ac psrr_ym_1m_db find rejm at=1meg

* worse of the two outputs
let psrr_10k = psrr_yp_10k_db
if psrr_ym_10k_db < psrr_10k
  let psrr_10k = psrr_ym_10k_db
end
let psrr_1m = psrr_yp_1m_db
if psrr_ym_1m_db < psrr_1m
  let psrr_1m = psrr_ym_1m_db
end
echo "psrr_10k_db = $&psrr_10k"
echo "psrr_1m_db = $&psrr_1m"
.endc
.end
