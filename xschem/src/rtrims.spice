.subckt rtrims vdd vss a b t3 t2 t1 t0 tb3 tb2 tb1 tb0
* BASE
XRB a n0 vss rppd w=2u l=28.03u ; 12.5 r less four gate Ron, r = Rs/24 (330 ohm)

* SEGMENTS
* Each segment is drawn one typical gate Ron (113 ohm) above its share, and the base four below,
* so the bypassed gates' Ron keeps the string at (12.5 + code) r.
XRS0 n0 n1 vss rppd w=2u l=3.15u ; r plus gate Ron
XMN0 n0 tb0 n1 vss sg13_hv_nmos w=24u l=0.45u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; bypass, Ron near r/2
XMP0 n0 t0 n1 vdd sg13_hv_pmos w=48u l=0.4u ng=8 as=16.32p ad=16.32p ps=96.68u pd=96.68u ; bypass, twice NMOS width
XRS1 n1 n2 vss rppd w=2u l=5.69u ; 2 r plus gate Ron
XMN1 n1 tb1 n2 vss sg13_hv_nmos w=24u l=0.45u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; bypass
XMP1 n1 t1 n2 vdd sg13_hv_pmos w=48u l=0.4u ng=8 as=16.32p ad=16.32p ps=96.68u pd=96.68u ; bypass
XRS2 n2 n3 vss rppd w=2u l=10.77u ; 4 r plus gate Ron
XMN2 n2 tb2 n3 vss sg13_hv_nmos w=24u l=0.45u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; bypass
XMP2 n2 t2 n3 vdd sg13_hv_pmos w=48u l=0.4u ng=8 as=16.32p ad=16.32p ps=96.68u pd=96.68u ; bypass
XRS3 n3 b vss rppd w=2u l=20.95u ; 8 r plus gate Ron
XMN3 n3 tb3 b vss sg13_hv_nmos w=24u l=0.45u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; bypass
XMP3 n3 t3 b vdd sg13_hv_pmos w=48u l=0.4u ng=8 as=16.32p ad=16.32p ps=96.68u pd=96.68u ; bypass

* WIRE LOADS
XCW1 n0 vss cparasitic c=5f ; wire load
XCW2 n1 vss cparasitic c=5f ; wire load
XCW3 n2 vss cparasitic c=5f ; wire load
XCW4 n3 vss cparasitic c=5f ; wire load
.ends
