v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {uvc_cdiff: the y-port output stages and the current difference into x} -160 -1120 0 0 0.5 0.5 {layer=4}
T {Each y port has a degenerated class-AB output pair driven by its follower (gpp, gnp for y+; gpm, gnm for y-). Self-cascoded copies of the y+ pair} -160 -1060 0 0 0.25 0.25 {}
T {put the y+ port current into x; copies of the y- pair, turned over by the two degenerated mirrors (na, pa), take the y- port current out of x.} -160 -1030 0 0 0.25 0.25 {}
T {The y+ pair and its copy have 60 kohm (0.5u x 115.2u) so the copy keeps its headroom at the x peak; the rest keep 150 kohm (0.5u x 288u) for noise. ib ends in the diode MB0 alone.} -160 -1000 0 0 0.25 0.25 {}
T {Each cascode facing x has its gate on its own copy's gate, so the copy's drain follows its source drop. The output pairs take their bias from the followers' class-AB replicas.} -160 -970 0 0 0.25 0.25 {}
T {BIAS} -160 -900 0 0 0.4 0.4 {layer=4}
T {Y+ STAGE} 1200 -900 0 0 0.4 0.4 {layer=4}
T {Y+ COPY INTO X} 1660 -900 0 0 0.4 0.4 {layer=4}
T {INVERTING MIRRORS} 2240 -900 0 0 0.4 0.4 {layer=4}
T {Y- COPY, INVERTED} 2860 -900 0 0 0.4 0.4 {layer=4}
T {Y- STAGE} 3320 -900 0 0 0.4 0.4 {layer=4}
T {ends ib, 5 uA} 112 294 0 1 0.18 0.18 {layer=8}
T {60 kohm, headroom
for the x-side copy} 1415 -680 0 0 0.18 0.18 {layer=8}
T {60 kohm, headroom
for the x-side copy} 1415 300 0 0 0.18 0.18 {layer=8}
T {class-AB pull-up,
1.5 uA} 1392 -566 0 1 0.18 0.18 {layer=8}
T {class-AB pull-down,
1.5 uA} 1392 174 0 1 0.18 0.18 {layer=8}
T {matches RP1} 1715 -680 0 0 0.18 0.18 {layer=8}
T {matches RN1} 1715 300 0 0 0.18 0.18 {layer=8}
T {copy of MP1} 1708 -566 0 0 0.18 0.18 {layer=8}
T {self-cascode, W/L 8 times
MP2's, leaves it 0.15 V} 1708 -406 0 0 0.18 0.18 {layer=8}
T {self-cascode, W/L 16 times
MN2's, leaves it 0.15 V} 1708 14 0 0 0.18 0.18 {layer=8}
T {copy of MN1} 1708 174 0 0 0.18 0.18 {layer=8}
T {matches RP5} 2135 -680 0 0 0.18 0.18 {layer=8}
T {matches RN5} 2135 300 0 0 0.18 0.18 {layer=8}
T {sources the y- pull-down
copy into x} 2112 -566 0 1 0.18 0.18 {layer=8}
T {self-cascode, W/L 4 times
MP6's, narrow for the pa pole} 2128 -406 0 0 0.18 0.18 {layer=8}
T {self-cascode, W/L 8 times
MN6's, narrow for the na pole} 2128 14 0 0 0.18 0.18 {layer=8}
T {sinks the y- pull-up
copy from x} 2112 174 0 1 0.18 0.18 {layer=8}
T {degenerated mirror,
low gm} 2535 -680 0 0 0.18 0.18 {layer=8}
T {degenerated mirror,
low gm} 2535 300 0 0 0.18 0.18 {layer=8}
T {PMOS mirror diode} 2528 -566 0 0 0.18 0.18 {layer=8}
T {NMOS mirror diode} 2528 174 0 0 0.18 0.18 {layer=8}
T {matches RP3} 2935 -680 0 0 0.18 0.18 {layer=8}
T {matches RN3} 2935 300 0 0 0.18 0.18 {layer=8}
T {copy of MP3, drain on
the NMOS mirror diode} 2912 -566 0 1 0.18 0.18 {layer=8}
T {copy of MN3, drain on
the PMOS mirror diode} 2912 174 0 1 0.18 0.18 {layer=8}
T {150 kohm degeneration,
low gm} 3235 -680 0 0 0.18 0.18 {layer=8}
T {150 kohm degeneration,
low gm} 3235 300 0 0 0.18 0.18 {layer=8}
T {class-AB pull-up,
1.5 uA} 3228 -566 0 0 0.18 0.18 {layer=8}
T {class-AB pull-down,
1.5 uA} 3228 174 0 0 0.18 0.18 {layer=8}
N -160 -800 60 -800 {}
N -160 180 -60 180 {}
N -160 360 -60 360 {}
N -60 180 120 180 {}
N -60 360 120 360 {}
N 60 -800 320 -800 {}
N 120 180 120 230 {}
N 120 180 220 180 {}
N 120 260 120 290 {}
N 120 290 120 360 {}
N 120 360 320 360 {}
N 160 260 220 260 {}
N 220 180 220 260 {}
N 320 -800 520 -800 {}
N 320 360 520 360 {}
N 520 -800 820 -800 {}
N 520 360 680 360 {}
N 680 360 820 360 {}
N 820 -800 960 -800 {}
N 820 360 1400 360 {}
N 960 -800 1400 -800 {}
N 1240 -240 1400 -240 {}
N 1340 -600 1400 -600 {}
N 1340 140 1400 140 {}
N 1400 -800 1400 -750 {}
N 1400 -800 1700 -800 {}
N 1400 -690 1400 -660 {}
N 1400 -660 1400 -630 {}
N 1400 -570 1400 -240 {}
N 1400 -240 1400 110 {}
N 1400 170 1400 200 {}
N 1400 200 1400 230 {}
N 1400 290 1400 360 {}
N 1400 360 1700 360 {}
N 1440 -600 1550 -600 {}
N 1440 140 1550 140 {}
N 1490 -520 1550 -520 {}
N 1490 60 1550 60 {}
N 1550 -600 1550 -520 {}
N 1550 -600 1640 -600 {}
N 1640 -600 1660 -600 {}
N 1640 -600 1640 -440 {}
N 1640 -440 1660 -440 {}
N 1550 60 1550 140 {}
N 1550 140 1640 140 {}
N 1640 140 1660 140 {}
N 1640 140 1640 -20 {}
N 1640 -20 1660 -20 {}
N 1700 -800 1700 -750 {}
N 1700 -800 2120 -800 {}
N 1700 -690 1700 -660 {}
N 1700 -660 1700 -630 {}
N 1700 -600 1760 -600 {}
N 1700 -570 1700 -520 {}
N 1700 -520 1700 -470 {}
N 1700 -440 1760 -440 {}
N 1700 -410 1700 -230 {}
N 1700 -230 1700 -50 {}
N 1700 -230 1830 -230 {}
N 1700 -20 1760 -20 {}
N 1700 10 1700 60 {}
N 1700 60 1700 110 {}
N 1700 140 1760 140 {}
N 1700 170 1700 200 {}
N 1700 200 1700 230 {}
N 1700 290 1700 360 {}
N 1700 360 2120 360 {}
N 1830 -230 1910 -230 {}
N 1910 -230 1910 -150 {}
N 1910 -230 2120 -230 {}
N 1910 -150 1970 -150 {}
N 2060 -600 2120 -600 {}
N 2060 140 2120 140 {}
N 2120 -800 2120 -750 {}
N 2120 -800 2520 -800 {}
N 2120 -690 2120 -660 {}
N 2120 -660 2120 -630 {}
N 2120 -570 2120 -520 {}
N 2120 -520 2120 -470 {}
N 2120 -440 2180 -440 {}
N 2120 -410 2120 -230 {}
N 2120 -230 2120 -50 {}
N 2120 -20 2180 -20 {}
N 2120 10 2120 60 {}
N 2120 60 2120 110 {}
N 2120 170 2120 200 {}
N 2120 200 2120 230 {}
N 2120 290 2120 360 {}
N 2120 360 2520 360 {}
N 2160 -600 2200 -600 {}
N 2200 -600 2440 -600 {}
N 2200 -600 2200 -500 {}
N 2080 -500 2200 -500 {}
N 2080 -500 2080 -440 {}
N 2160 140 2200 140 {}
N 2200 140 2440 140 {}
N 2200 40 2200 140 {}
N 2080 40 2200 40 {}
N 2080 -20 2080 40 {}
N 2440 -600 2440 -520 {}
N 2440 -600 2480 -600 {}
N 2440 -520 2520 -520 {}
N 2440 60 2440 140 {}
N 2440 60 2520 60 {}
N 2440 140 2480 140 {}
N 2520 -800 2520 -750 {}
N 2520 -800 2920 -800 {}
N 2520 -690 2520 -660 {}
N 2520 -660 2520 -630 {}
N 2520 -600 2580 -600 {}
N 2520 -570 2520 -520 {}
N 2520 -520 2520 -240 {}
N 2520 -240 2580 -240 {}
N 2520 -140 2520 60 {}
N 2520 -140 2720 -140 {}
N 2520 60 2520 110 {}
N 2520 140 2580 140 {}
N 2520 170 2520 200 {}
N 2520 200 2520 230 {}
N 2520 290 2520 360 {}
N 2520 360 2920 360 {}
N 2580 -240 2920 -240 {}
N 2720 -340 2720 -140 {}
N 2720 -340 2780 -340 {}
N 2780 -340 2920 -340 {}
N 2860 -600 2920 -600 {}
N 2860 140 2920 140 {}
N 2920 -800 2920 -750 {}
N 2920 -800 3220 -800 {}
N 2920 -690 2920 -660 {}
N 2920 -660 2920 -630 {}
N 2920 -570 2920 -340 {}
N 2920 -240 2920 110 {}
N 2920 170 2920 200 {}
N 2920 200 2920 230 {}
N 2920 290 2920 360 {}
N 2920 360 3220 360 {}
N 2960 -600 3070 -600 {}
N 2960 140 3070 140 {}
N 3010 -520 3070 -520 {}
N 3010 60 3070 60 {}
N 3070 -600 3070 -520 {}
N 3070 -600 3180 -600 {}
N 3070 60 3070 140 {}
N 3070 140 3180 140 {}
N 3220 -800 3220 -750 {}
N 3220 -800 3560 -800 {}
N 3220 -690 3220 -660 {}
N 3220 -660 3220 -630 {}
N 3220 -600 3280 -600 {}
N 3220 -570 3220 -240 {}
N 3220 -240 3220 110 {}
N 3220 -240 3560 -240 {}
N 3220 140 3280 140 {}
N 3220 170 3220 200 {}
N 3220 200 3220 230 {}
N 3220 290 3220 360 {}
N 3220 360 3560 360 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 260 0 1 {name=MB0
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {ipin.sym} -160 180 0 0 {name=p2 lab=ib}
C {sg13g2_pr/rppd.sym} 1400 -720 0 0 {name=RP1
w=0.5u
l=115.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1400 260 0 0 {name=RN1
w=0.5u
l=115.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -600 0 1 {name=MP1
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 140 0 1 {name=MN1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} 1400 -660 3 0 {name=l6 sig_type=std_logic lab=sp1}
C {lab_wire.sym} 1400 200 3 0 {name=l7 sig_type=std_logic lab=sn1}
C {iopin.sym} 1240 -240 0 1 {name=p8 lab=yp}
C {sg13g2_pr/rppd.sym} 1700 -720 0 0 {name=RP2
w=0.5u
l=115.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1700 260 0 0 {name=RN2
w=0.5u
l=115.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -600 0 0 {name=MP2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -440 0 0 {name=MP2C
l=0.5u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -20 0 0 {name=MN2C
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 140 0 0 {name=MN2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} 1700 -660 3 0 {name=l11 sig_type=std_logic lab=sp2}
C {lab_wire.sym} 1700 200 3 0 {name=l12 sig_type=std_logic lab=sn2}
C {lab_wire.sym} 1700 -520 3 0 {name=l13 sig_type=std_logic lab=cp2}
C {lab_wire.sym} 1700 60 3 0 {name=l14 sig_type=std_logic lab=cn2}
C {ipin.sym} 1490 -520 0 0 {name=p15 lab=gpp}
C {ipin.sym} 1490 60 0 0 {name=p16 lab=gnp}
C {sg13g2_pr/rppd.sym} 2120 -720 0 0 {name=RP6
w=0.5u
l=288u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2120 260 0 0 {name=RN6
w=0.5u
l=288u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 -600 0 1 {name=MP6
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -440 0 0 {name=MP6C
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -20 0 0 {name=MN6C
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 140 0 1 {name=MN6
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} 2120 -660 3 0 {name=l19 sig_type=std_logic lab=sp6}
C {lab_wire.sym} 2120 200 3 0 {name=l20 sig_type=std_logic lab=sn6}
C {lab_wire.sym} 2120 -520 3 0 {name=l21 sig_type=std_logic lab=cp6}
C {lab_wire.sym} 2120 60 3 0 {name=l22 sig_type=std_logic lab=cn6}
C {opin.sym} 1970 -150 0 0 {name=p23 lab=x}
C {lab_wire.sym} 1830 -230 0 0 {name=l24 sig_type=std_logic lab=x}
C {sg13g2_pr/rppd.sym} 2520 -720 0 0 {name=RP5
w=0.5u
l=288u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2520 260 0 0 {name=RN5
w=0.5u
l=288u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -600 0 0 {name=MP5
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 140 0 0 {name=MN5
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} 2520 -660 3 0 {name=l25 sig_type=std_logic lab=sp5}
C {lab_wire.sym} 2520 200 3 0 {name=l26 sig_type=std_logic lab=sn5}
C {sg13g2_pr/rppd.sym} 2920 -720 0 0 {name=RP4
w=0.5u
l=288u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2920 260 0 0 {name=RN4
w=0.5u
l=288u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 -600 0 1 {name=MP4
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 140 0 1 {name=MN4
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} 2920 -660 3 0 {name=l29 sig_type=std_logic lab=sp4}
C {lab_wire.sym} 2920 200 3 0 {name=l30 sig_type=std_logic lab=sn4}
C {lab_wire.sym} 2580 -240 0 0 {name=l33 sig_type=std_logic lab=pa}
C {lab_wire.sym} 2780 -340 0 0 {name=l34 sig_type=std_logic lab=na}
C {sg13g2_pr/rppd.sym} 3220 -720 0 0 {name=RP3
w=0.5u
l=288u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 3220 260 0 0 {name=RN3
w=0.5u
l=288u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -600 0 0 {name=MP3
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 140 0 0 {name=MN3
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} 3220 -660 3 0 {name=l35 sig_type=std_logic lab=sp3}
C {lab_wire.sym} 3220 200 3 0 {name=l36 sig_type=std_logic lab=sn3}
C {iopin.sym} 3560 -240 0 0 {name=p37 lab=ym}
C {ipin.sym} 3010 -520 0 0 {name=p38 lab=gpm}
C {ipin.sym} 3010 60 0 0 {name=p39 lab=gnm}
C {lab_pin.sym} 1340 -600 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 -600 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 -440 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 -600 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 -440 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -600 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2860 -600 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 -600 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 140 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 140 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 -20 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 140 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 -20 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 140 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2860 140 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3280 140 0 1 {name=l57 sig_type=std_logic lab=vss}
C {iopin.sym} -160 -800 0 1 {name=p58 lab=vdd}
C {iopin.sym} -160 360 0 1 {name=p59 lab=vss}