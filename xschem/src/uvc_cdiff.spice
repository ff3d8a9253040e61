.subckt uvc_cdiff vdd vss gpp gnp gpm gnm yp ym x ib
* BIAS
XMB0 ib ib vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; ib diode, 5 uA
XCB0 ib vss cap_cmim w=18u l=18u ; holds NMOS lines to vss
XMB1 pb ib vss vss sg13_hv_nmos w=1.6u l=4u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; 2 uA into pb diode
XMB2 pb pb vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pb diode
XCB2 pb vdd cap_cmim w=18u l=18u ; holds PMOS lines to vdd
XMB3 ncas pb vdd vdd sg13_hv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5 uA into ncas diode
XMB4 ncas ncas vss vss sg13_hv_nmos w=0.5u l=14u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak diode, copy Vds near 0.5 V
XCB4 ncas vss cap_cmim w=12u l=12u ; cascode gate bypass
XMB5 pcas ib vss vss sg13_hv_nmos w=1.2u l=4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 1.5 uA out of pcas diode
XMB6 pcas pcas vdd vdd sg13_hv_pmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak diode, copy Vsd near 0.5 V
XCB6 pcas vdd cap_cmim w=12u l=12u ; cascode gate bypass

* Y+ STAGE
XRP1 vdd sp1 vss rppd w=0.5u l=288u ; 150 kohm degeneration, low gm
XMP1 yp gpp sp1 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; class-AB pull-up, 1.5 uA
XRN1 sn1 vss vss rppd w=0.5u l=288u ; 150 kohm degeneration, low gm
XMN1 yp gnp sn1 vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; class-AB pull-down, 1.5 uA

* Y+ COPY INTO X
XRP2 vdd sp2 vss rppd w=0.5u l=288u ; matches XRP1
XMP2 cp2 gpp sp2 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of XMP1
XMP2C x pcas cp2 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode, high x resistance
XRN2 sn2 vss vss rppd w=0.5u l=288u ; matches XRN1
XMN2 cn2 gnp sn2 vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of XMN1
XMN2C x ncas cn2 vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode, high x resistance

* Y- STAGE
XRP3 vdd sp3 vss rppd w=0.5u l=288u ; 150 kohm degeneration, low gm
XMP3 ym gpm sp3 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; class-AB pull-up, 1.5 uA
XRN3 sn3 vss vss rppd w=0.5u l=288u ; 150 kohm degeneration, low gm
XMN3 ym gnm sn3 vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; class-AB pull-down, 1.5 uA

* Y- COPY, INVERTED
XRP4 vdd sp4 vss rppd w=0.5u l=288u ; matches XRP3
XMP4 cp4 gpm sp4 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of XMP3
XMP4C na pcas cp4 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode into NMOS mirror
XRN4 sn4 vss vss rppd w=0.5u l=288u ; matches XRN3
XMN4 cn4 gnm sn4 vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of XMN3
XMN4C pa ncas cn4 vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode into PMOS mirror

* INVERTING MIRRORS
XRN5 sn5 vss vss rppd w=0.5u l=288u ; degenerated mirror, low gm
XMN5 na na sn5 vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; NMOS mirror diode
XRN6 sn6 vss vss rppd w=0.5u l=288u ; matches XRN5
XMN6 cn6 na sn6 vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sinks the y- pull-up copy from x
XMN6C x ncas cn6 vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode, high x resistance
XRP5 vdd sp5 vss rppd w=0.5u l=288u ; degenerated mirror, low gm
XMP5 pa pa sp5 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; PMOS mirror diode
XRP6 vdd sp6 vss rppd w=0.5u l=288u ; matches XRP5
XMP6 cp6 pa sp6 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sources the y- pull-down copy into x
XMP6C x pcas cp6 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode, high x resistance
.ends
