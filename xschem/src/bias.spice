.subckt bias vdd vss ib1 ib2 ib3 ib4 ib5 ib6
* CORE
XMN1 vbn vbn vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit diode, long for Vds match
XMN2A vbp vbn ns vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; K = 4, unit 1 of 4
XMN2B vbp vbn ns vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit 2 of 4
XMN2C vbp vbn ns vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit 3 of 4
XMN2D vbp vbn ns vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit 4 of 4
XR1 ns nr1 vss rppd w=1u l=36.6u ; sets gm, 9.55 kohm unit
XR2 nr1 nr2 vss rppd w=1u l=36.6u ; 9.55 kohm unit
XR3 nr2 nr3 vss rppd w=1u l=36.6u ; 9.55 kohm unit
XR4 nr3 vss vss rppd w=1u l=36.6u ; 9.55 kohm unit
XMPA pa vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; mirror, Vov near 0.25 V
XMPCA vbn vpc pa vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; cascode
XMPB pb vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; mirror
XMPCB vbp vpc pb vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; cascode, wide-swing diode
XCP vbp vdd cap_cmim w=18u l=18u ; holds PMOS Vsg at ripple frequencies

* CASCODE BIAS
XMNC vpc vbn vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half-unit sink, 2.5 uA
XMPD vpc vpc vdd vdd sg13_hv_pmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak diode, mirror Vsd near 0.6 V

* START-UP
XMS vbp st vbn vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; injects into dead core
XMK st vbn vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; core-on sense, beats MU
XMU st sy vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up
XMR sy st vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds sy low while dead
XMQ sy vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; charges sy to vdd, then no current
XCY sy vss cap_cmim w=6u l=6u ; sy starts low at power-up

* OUTPUTS
XMP1 p1 vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 5 uA copy
XMPC1 ib1 vpc p1 vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; output cascode
XMP2 p2 vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 5 uA copy
XMPC2 ib2 vpc p2 vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; output cascode
XMP3 p3 vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 5 uA copy
XMPC3 ib3 vpc p3 vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; output cascode
XMP4 p4 vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 5 uA copy
XMPC4 ib4 vpc p4 vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; output cascode
XMP5 p5 vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 5 uA copy
XMPC5 ib5 vpc p5 vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; output cascode
XMP6 p6 vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 5 uA copy
XMPC6 ib6 vpc p6 vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; output cascode

* WIRE LOADS
XCW1 vbp vss cparasitic c=20f ; wire load
XCW2 vbn vss cparasitic c=10f ; wire load
XCW3 vpc vss cparasitic c=20f ; wire load
.ends
