.subckt zbuf vdd vss x zp fb ib

* BIAS
XMNB1 ib ib nb vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; self-cascode reference, sets cascode line
XMNB2 nb ib vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; triode foot, about 0.2 V headroom
XMNB3 vbp ib nc vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half copy for PMOS line
XMNB4 nc ib vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half copy foot
XMPB vbp vbp vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; PMOS line diode, 2.5 uA
XCB1 vbp vdd cap_cmim w=26u l=26u ; PMOS line held to vdd
XCB2 ib vss cap_cmim w=26u l=26u ; cascode line held to vss

* INPUT STAGE
XMP0 tail vbp vdd vdd sg13_hv_pmos w=16u l=2u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; tail, 10 uA
XMP1 d1 fb tail tail sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; feedback input, sets gm for 15 MHz
XMP2 a x tail tail sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; signal input, gate only on x
XMN3 s1 d1 vss vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; mirror, long for matching
XMN4 c d1 vss vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; mirror, long for matching
XMN5 d1 ib s1 vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode, matches reference
XMN6 a ib c vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode, Ahuja node at source

* OUTPUT STAGE
XMN7 zp a vss vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; driver, gm for second pole
XMP8 zp vbp vdd vdd sg13_hv_pmos w=32u l=2u ng=8 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; load, 20 uA, long for low gds
XCC c zp cap_cmim w=15u l=15u ; Ahuja capacitor into cascode source
.ends
