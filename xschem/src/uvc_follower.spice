.subckt uvc_follower vdd vss w y gp gn ib
* BIAS
XMB0 ib ib vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; ib diode, 5 uA
XCB0 ib vss cap_cmim w=18u l=18u ; holds NMOS lines to vss
XMB1 pb ib vss vss sg13_hv_nmos w=1.6u l=4u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; 2 uA into pb diode
XMB2 pb pb vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pb diode
XCB2 pb vdd cap_cmim w=18u l=18u ; holds PMOS lines to vdd
XMB3 pcas ib vss vss sg13_hv_nmos w=1.2u l=4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 1.5 uA out of pcas diode
XMB4 pcas pcas vdd vdd sg13_hv_pmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak diode, fold Vsd near 0.4 V
XCB4 pcas vdd cap_cmim w=12u l=12u ; cascode gate bypass
XMB5 ncas pb vdd vdd sg13_hv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5 uA into ncas diode
XMB6 ncas ncas vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak diode, mirror Vds near 0.3 V
XCB6 ncas vss cap_cmim w=12u l=12u ; cascode gate bypass

* CLASS-AB REPLICAS
XMB7 vbp ib vss vss sg13_hv_nmos w=1.2u l=4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 1.5 uA, replica current = output Iq
XRRP vdd rps vss rppd w=0.5u l=288u ; replica of output degeneration
XMRP1 gpr gpr rps vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; replica of pull-up, sets gp at rest
XMRP2 vbp vbp gpr vdd sg13_hv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; replica of XMFP at 1.5x current
XCRP vbp vdd cap_cmim w=12u l=12u ; class-AB line bypass
XCGP gpr vdd cap_cmim w=25u l=25u ; AC ground for gain-limiting load
XMB8 vbn pb vdd vdd sg13_hv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5 uA, replica current = output Iq
XRRN rns vss vss rppd w=0.5u l=288u ; replica of output degeneration
XMRN1 gnr gnr rns vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; replica of pull-down
XMRN2 vbn vbn gnr vss sg13_hv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; replica of XMFN at 1.5x current
XCRN vbn vss cap_cmim w=12u l=12u ; class-AB line bypass

* INPUT PAIR
XMT tail ib vss vss sg13_hv_nmos w=9.6u l=4u ng=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u ; 12 uA tail
XM1 f1 w tail vss sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; weak inversion for gm
XM2 f2 y tail vss sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; weak inversion for gm

* FOLDED CASCODE
XMF1 f1 pb vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 8 uA fold source
XMF2 f2 pb vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 8 uA fold source
XMC1 gp pcas f1 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; output-side cascode
XMC2 d1 pcas f2 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror-side cascode
XMNC1 d1 ncas s1 vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror cascode
XMNC2 gn ncas s2 vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; output cascode
XMN1 s1 d1 vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; wide-swing mirror, 2 uA
XMN2 s2 d1 vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; wide-swing mirror, 2 uA

* CLASS-AB CONTROL
XMFP gn vbp gp vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; floating source, 1 uA
XMFN gp vbn gn vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; floating source, 1 uA
XML gp vss gpr vdd sg13_hv_pmos w=0.5u l=7u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; triode load, sets amplifier gain and pole
.ends
