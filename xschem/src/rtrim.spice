.subckt rtrim vdd vss a b t3 t2 t1 t0 tb3 tb2 tb1 tb0
* BASE STRING
XRB1 a r1 vss rppd w=1u l=14.77u ; R0, unit Rs/2
XRB2 r1 r2 vss rppd w=1u l=14.77u ; R0, unit Rs/2
XRB3 r2 r3 vss rppd w=1u l=14.77u ; R0, unit Rs/2
XRB4 r3 r4 vss rppd w=1u l=14.77u ; R0, unit Rs/2
XRB5 r4 r5 vss rppd w=1u l=14.77u ; R0, unit Rs/2
XRB6 r5 r6 vss rppd w=1u l=14.77u ; R0, unit Rs/2
XRB7 r6 r7 vss rppd w=1u l=14.77u ; R0, unit Rs/2
XRB8 r7 r8 vss rppd w=1u l=14.77u ; R0, unit Rs/2
XRB9 r8 r9 vss rppd w=1u l=14.77u ; R0, unit Rs/2
XRB10 r9 r10 vss rppd w=1u l=14.77u ; R0, unit Rs/2
XRB11 r10 r11 vss rppd w=1u l=14.77u ; R0, unit Rs/2
XRB12 r11 r12 vss rppd w=1u l=14.77u ; R0, unit Rs/2
XRB13 r12 r13 vss rppd w=1u l=14.77u ; R0, unit Rs/2
XRB14 r13 r14 vss rppd w=1u l=14.77u ; R0, unit Rs/2
XRB15 r14 r15 vss rppd w=1u l=14.77u ; R0, unit Rs/2
XRB16 r15 r16 vss rppd w=1u l=14.77u ; R0, unit Rs/2
XRB17 r16 r17 vss rppd w=1u l=14.77u ; R0, unit Rs/2
XRB18 r17 r18 vss rppd w=1u l=14.77u ; R0, unit Rs/2
XRB19 r18 r19 vss rppd w=1u l=14.77u ; R0, unit Rs/2
XRB20 r19 r20 vss rppd w=1u l=14.77u ; R0, unit Rs/2
XRB21 r20 r21 vss rppd w=1u l=14.77u ; R0, unit Rs/2
XRB22 r21 r22 vss rppd w=1u l=14.77u ; R0, unit Rs/2
XRB23 r22 r23 vss rppd w=1u l=14.77u ; R0, unit Rs/2
XRB24 r23 r24 vss rppd w=1u l=14.77u ; R0, unit Rs/2
XRB25 r24 n0 vss rppd w=1u l=14.77u ; R0, unit Rs/2

* SEGMENT 0
XRS0U1 n0 s0u1 vss rppd w=1u l=14.77u ; 1 Rs, unit Rs/2
XRS0U2 s0u1 n1 vss rppd w=1u l=14.77u ; 1 Rs, unit Rs/2
XMN0 n0 tb0 n1 vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; bypass, Ron near 1/10 Rs
XMP0 n0 t0 n1 vdd sg13_hv_pmos w=12u l=0.4u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; bypass, twice NMOS width

* SEGMENT 1
XRS1U1 n1 s1u1 vss rppd w=1u l=14.77u ; 2 Rs, unit Rs/2
XRS1U2 s1u1 s1u2 vss rppd w=1u l=14.77u ; 2 Rs, unit Rs/2
XRS1U3 s1u2 s1u3 vss rppd w=1u l=14.77u ; 2 Rs, unit Rs/2
XRS1U4 s1u3 n2 vss rppd w=1u l=14.77u ; 2 Rs, unit Rs/2
XMN1 n1 tb1 n2 vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; bypass, Ron near 1/10 Rs
XMP1 n1 t1 n2 vdd sg13_hv_pmos w=12u l=0.4u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; bypass, twice NMOS width

* SEGMENT 2
XRS2U1 n2 s2u1 vss rppd w=1u l=14.77u ; 4 Rs, unit Rs/2
XRS2U2 s2u1 s2u2 vss rppd w=1u l=14.77u ; 4 Rs, unit Rs/2
XRS2U3 s2u2 s2u3 vss rppd w=1u l=14.77u ; 4 Rs, unit Rs/2
XRS2U4 s2u3 s2u4 vss rppd w=1u l=14.77u ; 4 Rs, unit Rs/2
XRS2U5 s2u4 s2u5 vss rppd w=1u l=14.77u ; 4 Rs, unit Rs/2
XRS2U6 s2u5 s2u6 vss rppd w=1u l=14.77u ; 4 Rs, unit Rs/2
XRS2U7 s2u6 s2u7 vss rppd w=1u l=14.77u ; 4 Rs, unit Rs/2
XRS2U8 s2u7 n3 vss rppd w=1u l=14.77u ; 4 Rs, unit Rs/2
XMN2 n2 tb2 n3 vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; bypass, Ron near 1/10 Rs
XMP2 n2 t2 n3 vdd sg13_hv_pmos w=12u l=0.4u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; bypass, twice NMOS width

* SEGMENT 3
XRS3U1 n3 s3u1 vss rppd w=1u l=14.77u ; 8 Rs, unit Rs/2
XRS3U2 s3u1 s3u2 vss rppd w=1u l=14.77u ; 8 Rs, unit Rs/2
XRS3U3 s3u2 s3u3 vss rppd w=1u l=14.77u ; 8 Rs, unit Rs/2
XRS3U4 s3u3 s3u4 vss rppd w=1u l=14.77u ; 8 Rs, unit Rs/2
XRS3U5 s3u4 s3u5 vss rppd w=1u l=14.77u ; 8 Rs, unit Rs/2
XRS3U6 s3u5 s3u6 vss rppd w=1u l=14.77u ; 8 Rs, unit Rs/2
XRS3U7 s3u6 s3u7 vss rppd w=1u l=14.77u ; 8 Rs, unit Rs/2
XRS3U8 s3u7 s3u8 vss rppd w=1u l=14.77u ; 8 Rs, unit Rs/2
XRS3U9 s3u8 s3u9 vss rppd w=1u l=14.77u ; 8 Rs, unit Rs/2
XRS3U10 s3u9 s3u10 vss rppd w=1u l=14.77u ; 8 Rs, unit Rs/2
XRS3U11 s3u10 s3u11 vss rppd w=1u l=14.77u ; 8 Rs, unit Rs/2
XRS3U12 s3u11 s3u12 vss rppd w=1u l=14.77u ; 8 Rs, unit Rs/2
XRS3U13 s3u12 s3u13 vss rppd w=1u l=14.77u ; 8 Rs, unit Rs/2
XRS3U14 s3u13 s3u14 vss rppd w=1u l=14.77u ; 8 Rs, unit Rs/2
XRS3U15 s3u14 s3u15 vss rppd w=1u l=14.77u ; 8 Rs, unit Rs/2
XRS3U16 s3u15 b vss rppd w=1u l=14.77u ; 8 Rs, unit Rs/2
XMN3 n3 tb3 b vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; bypass, Ron near 1/10 Rs
XMP3 n3 t3 b vdd sg13_hv_pmos w=12u l=0.4u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; bypass, twice NMOS width

* WIRE LOADS
XCW1 n0 vss cparasitic c=5f ; wire load
XCW2 n1 vss cparasitic c=5f ; wire load
XCW3 n2 vss cparasitic c=5f ; wire load
XCW4 n3 vss cparasitic c=5f ; wire load
.ends
