.subckt zinv vdd vss zp zn vmid sum fb ib

* BIAS
XMNB1 ib ib nb vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; self-cascode reference, sets cascode line
XMNB2 nb ib vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; triode foot, about 0.2 V headroom
XMNB3 vbp ib nc vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half copy for PMOS line
XMNB4 nc ib vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half copy foot
XMPB vbp vbp vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; PMOS line diode, 2.5 uA
XCB1 vbp vdd cap_cmim w=26u l=26u ; PMOS line held to vdd
XCB2 ib vss cap_cmim w=26u l=26u ; cascode line held to vss

* FEEDBACK NETWORK
* Rin and Rf are four 25 kohm units each, drawn in the order of the lines below.
XRI1 zp ri1 vss rppd w=1u l=97u b=0 ; unit, interleaved with its twin
XRF1 zn rf1 vss rppd w=1u l=97u b=0 ; unit, interleaved with its twin
XRF2 rf1 rf2 vss rppd w=1u l=97u b=0 ; unit, interleaved with its twin
XRI2 ri1 ri2 vss rppd w=1u l=97u b=0 ; unit, interleaved with its twin
XRI3 ri2 ri3 vss rppd w=1u l=97u b=0 ; unit, interleaved with its twin
XRF3 rf2 rf3 vss rppd w=1u l=97u b=0 ; unit, interleaved with its twin
XRF4 rf3 sum vss rppd w=1u l=97u b=0 ; unit, interleaved with its twin
XRI4 ri3 sum vss rppd w=1u l=97u b=0 ; unit, interleaved with its twin

* INPUT STAGE
XMP0 tail vbp vdd vdd sg13_hv_pmos w=16u l=2u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; tail, 10 uA
XMP1 d1 fb tail tail sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; inverting input, gm for 20 MHz product
XMP2 a vmid tail tail sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; reference input
XMN3 s1 d1 vss vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; mirror, long for matching
XMN4 c d1 vss vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; mirror, long for matching
XMN5 d1 ib s1 vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode, matches reference
XMN6 a ib c vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode, Ahuja node at source

* OUTPUT STAGE
XMN7 zn a vss vss sg13_hv_nmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; driver, gm for second pole
XMP8 zn vbp vdd vdd sg13_hv_pmos w=32u l=2u ng=8 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; load, 20 uA, long for low gds
XCC c zn cap_cmim w=20u l=20u ; Ahuja capacitor into cascode source
.ends
