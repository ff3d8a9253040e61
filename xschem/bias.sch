v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier with six cascoded 5 uA outputs} -440 -1000 0 0 0.5 0.5 {layer=4}
T {MN2, four units of MN1, runs at a lower Vgs, and R1 to R4 take the difference, which sets 5 uA in each branch. The cascodes hold both mirror drains at the same Vsd,} -440 -940 0 0 0.25 0.25 {}
T {so the current follows the supply only weakly. MPD and MNC make the cascode line vpc. Every output is a cascoded copy of MPB.} -440 -910 0 0 0.25 0.25 {}
T {While the core is dead, vbn is low, MU pulls st high and MS injects into vbn. Once the core conducts, MK pulls st low and MQ charges sy to vdd, which turns MU off.} -440 -880 0 0 0.25 0.25 {}
T {START-UP} -440 -780 0 0 0.4 0.4 {layer=4}
T {CASCODE BIAS} 300 -780 0 0 0.4 0.4 {layer=4}
T {CORE} 700 -780 0 0 0.4 0.4 {layer=4}
T {OUTPUTS} 1920 -780 0 0 0.4 0.4 {layer=4}
T {WIRE LOADS} 1920 0 0 0 0.4 0.4 {layer=4}
T {sy starts low
at power-up} -305 -40 0 0 0.18 0.18 {layer=8}
T {charges sy to vdd,
then no current} -172 -486 0 0 0.18 0.18 {layer=8}
T {holds sy low
while dead} -228 -66 0 1 0.18 0.18 {layer=8}
T {weak pull-up} 28 -486 0 0 0.18 0.18 {layer=8}
T {core-on sense,
beats MU} -28 -66 0 1 0.18 0.18 {layer=8}
T {injects into
the dead core} 228 -66 0 0 0.18 0.18 {layer=8}
T {weak diode, mirror
Vsd near 0.6 V} 428 -486 0 0 0.18 0.18 {layer=8}
T {half-unit sink,
2.5 uA} 372 -66 0 1 0.18 0.18 {layer=8}
T {mirror, Vov
near 0.25 V} 692 -486 0 1 0.18 0.18 {layer=8}
T {cascode} 748 -366 0 0 0.18 0.18 {layer=8}
T {unit diode, long
for Vds match} 748 -66 0 0 0.18 0.18 {layer=8}
T {holds PMOS Vsg at
ripple frequencies,
0.50 to 0.54 pF} 825 -600 0 1 0.18 0.18 {layer=8}
T {mirror} 988 -486 0 0 0.18 0.18 {layer=8}
T {cascode,
wide-swing diode} 932 -366 0 1 0.18 0.18 {layer=8}
T {K = 4, unit 1 of 4} 988 -66 0 0 0.18 0.18 {layer=8}
T {unit 2 of 4} 1228 -66 0 0 0.18 0.18 {layer=8}
T {unit 3 of 4} 1468 -66 0 0 0.18 0.18 {layer=8}
T {unit 4 of 4} 1708 -66 0 0 0.18 0.18 {layer=8}
T {sets gm,
9.55 kohm unit} 930 20 0 1 0.18 0.18 {layer=8}
T {9.55 kohm unit} 930 120 0 1 0.18 0.18 {layer=8}
T {9.55 kohm unit} 930 220 0 1 0.18 0.18 {layer=8}
T {9.55 kohm unit} 930 320 0 1 0.18 0.18 {layer=8}
T {5 uA copy} 2028 -486 0 0 0.18 0.18 {layer=8}
T {output cascode} 2028 -366 0 0 0.18 0.18 {layer=8}
T {5 uA copy} 2268 -486 0 0 0.18 0.18 {layer=8}
T {output cascode} 2268 -366 0 0 0.18 0.18 {layer=8}
T {5 uA copy} 2508 -486 0 0 0.18 0.18 {layer=8}
T {output cascode} 2508 -366 0 0 0.18 0.18 {layer=8}
T {5 uA copy} 2748 -486 0 0 0.18 0.18 {layer=8}
T {output cascode} 2748 -366 0 0 0.18 0.18 {layer=8}
T {5 uA copy} 2988 -486 0 0 0.18 0.18 {layer=8}
T {output cascode} 2988 -366 0 0 0.18 0.18 {layer=8}
T {5 uA copy} 3228 -486 0 0 0.18 0.18 {layer=8}
T {output cascode} 3228 -366 0 0 0.18 0.18 {layer=8}
T {wire load} 2015 220 0 0 0.18 0.18 {layer=8}
T {wire load} 2175 220 0 0 0.18 0.18 {layer=8}
T {wire load} 2335 220 0 0 0.18 0.18 {layer=8}
N -200 -300 -260 -300 {}
N -260 -300 -320 -300 {}
N -320 -300 -320 -130 {}
N -320 -70 -320 400 {}
N -200 -640 -200 -550 {}
N -200 -550 -200 -520 {}
N -200 -490 -200 -400 {}
N -200 -400 -200 -300 {}
N -200 -300 -200 -130 {}
N -240 -520 -280 -520 {}
N -200 -100 -200 -70 {}
N -200 -70 -200 400 {}
N 0 -640 0 -550 {}
N 0 -550 0 -520 {}
N 0 -490 0 -300 {}
N 0 -300 0 -200 {}
N 0 -200 0 -130 {}
N -200 -400 -60 -400 {}
N -60 -400 -60 -520 {}
N -60 -520 -40 -520 {}
N 0 -300 -60 -300 {}
N -60 -300 -120 -300 {}
N -120 -300 -120 -100 {}
N -120 -100 -160 -100 {}
N 0 -100 0 -70 {}
N 0 -70 0 400 {}
N 40 -100 80 -100 {}
N 0 -200 140 -200 {}
N 140 -200 140 -100 {}
N 140 -100 160 -100 {}
N 200 -130 200 -180 {}
N 200 -70 200 -20 {}
N 200 -100 260 -100 {}
N 400 -640 400 -550 {}
N 400 -550 400 -520 {}
N 360 -520 340 -520 {}
N 340 -520 340 -460 {}
N 340 -460 400 -460 {}
N 400 -490 400 -460 {}
N 400 -460 400 -400 {}
N 400 -400 400 -130 {}
N 400 -400 480 -400 {}
N 480 -400 680 -400 {}
N 400 -100 400 -70 {}
N 400 -70 400 400 {}
N 440 -100 660 -100 {}
N 660 -100 680 -100 {}
N 720 -640 720 -550 {}
N 720 -550 720 -520 {}
N 720 -490 720 -460 {}
N 720 -460 720 -430 {}
N 720 -400 780 -400 {}
N 720 -370 720 -300 {}
N 720 -300 720 -200 {}
N 720 -200 720 -130 {}
N 720 -100 720 -70 {}
N 720 -70 720 400 {}
N 660 -100 660 -200 {}
N 660 -200 720 -200 {}
N 840 -620 840 -640 {}
N 760 -520 840 -520 {}
N 840 -520 920 -520 {}
N 840 -560 840 -520 {}
N 840 -520 840 -300 {}
N 840 -300 900 -300 {}
N 900 -300 960 -300 {}
N 960 -640 960 -550 {}
N 960 -550 960 -520 {}
N 960 -490 960 -460 {}
N 960 -460 960 -430 {}
N 960 -400 900 -400 {}
N 1000 -400 1040 -400 {}
N 960 -370 960 -300 {}
N 960 -300 960 -160 {}
N 960 -160 960 -130 {}
N 920 -100 880 -100 {}
N 960 -100 1020 -100 {}
N 1160 -100 1120 -100 {}
N 1200 -100 1260 -100 {}
N 1200 -160 1200 -130 {}
N 1200 -70 1200 -40 {}
N 1400 -100 1360 -100 {}
N 1440 -100 1500 -100 {}
N 1440 -160 1440 -130 {}
N 1440 -70 1440 -40 {}
N 1640 -100 1600 -100 {}
N 1680 -100 1740 -100 {}
N 1680 -160 1680 -130 {}
N 1680 -70 1680 -40 {}
N 960 -160 1200 -160 {}
N 1200 -160 1440 -160 {}
N 1440 -160 1680 -160 {}
N 960 -70 960 -40 {}
N 960 -40 960 0 {}
N 960 -40 1080 -40 {}
N 1080 -40 1200 -40 {}
N 1200 -40 1440 -40 {}
N 1440 -40 1680 -40 {}
N 960 60 960 80 {}
N 960 80 960 100 {}
N 960 160 960 180 {}
N 960 180 960 200 {}
N 960 260 960 280 {}
N 960 280 960 300 {}
N 960 360 960 400 {}
N 2000 -640 2000 -550 {}
N 2000 -550 2000 -520 {}
N 1960 -520 1920 -520 {}
N 2000 -490 2000 -460 {}
N 2000 -460 2000 -430 {}
N 1960 -400 1920 -400 {}
N 2000 -400 2060 -400 {}
N 2000 -370 2000 -120 {}
N 2000 -120 3400 -120 {}
N 2240 -640 2240 -550 {}
N 2240 -550 2240 -520 {}
N 2200 -520 2160 -520 {}
N 2240 -490 2240 -460 {}
N 2240 -460 2240 -430 {}
N 2200 -400 2160 -400 {}
N 2240 -400 2300 -400 {}
N 2240 -370 2240 -160 {}
N 2240 -160 3400 -160 {}
N 2480 -640 2480 -550 {}
N 2480 -550 2480 -520 {}
N 2440 -520 2400 -520 {}
N 2480 -490 2480 -460 {}
N 2480 -460 2480 -430 {}
N 2440 -400 2400 -400 {}
N 2480 -400 2540 -400 {}
N 2480 -370 2480 -200 {}
N 2480 -200 3400 -200 {}
N 2720 -640 2720 -550 {}
N 2720 -550 2720 -520 {}
N 2680 -520 2640 -520 {}
N 2720 -490 2720 -460 {}
N 2720 -460 2720 -430 {}
N 2680 -400 2640 -400 {}
N 2720 -400 2780 -400 {}
N 2720 -370 2720 -240 {}
N 2720 -240 3400 -240 {}
N 2960 -640 2960 -550 {}
N 2960 -550 2960 -520 {}
N 2920 -520 2880 -520 {}
N 2960 -490 2960 -460 {}
N 2960 -460 2960 -430 {}
N 2920 -400 2880 -400 {}
N 2960 -400 3020 -400 {}
N 2960 -370 2960 -280 {}
N 2960 -280 3400 -280 {}
N 3200 -640 3200 -550 {}
N 3200 -550 3200 -520 {}
N 3160 -520 3120 -520 {}
N 3200 -490 3200 -460 {}
N 3200 -460 3200 -430 {}
N 3160 -400 3120 -400 {}
N 3200 -400 3260 -400 {}
N 3200 -370 3200 -320 {}
N 3200 -320 3400 -320 {}
N 2000 100 2000 130 {}
N 2000 190 2000 400 {}
N 2160 100 2160 130 {}
N 2160 190 2160 400 {}
N 2320 100 2320 130 {}
N 2320 190 2320 400 {}
N -440 -640 -200 -640 {}
N -200 -640 0 -640 {}
N 0 -640 400 -640 {}
N 400 -640 720 -640 {}
N 720 -640 840 -640 {}
N 840 -640 960 -640 {}
N 960 -640 2000 -640 {}
N 2000 -640 2240 -640 {}
N 2240 -640 2480 -640 {}
N 2480 -640 2720 -640 {}
N 2720 -640 2960 -640 {}
N 2960 -640 3200 -640 {}
N -440 400 -320 400 {}
N -320 400 -200 400 {}
N -200 400 0 400 {}
N 0 400 400 400 {}
N 400 400 720 400 {}
N 720 400 960 400 {}
N 960 400 2000 400 {}
N 2000 400 2160 400 {}
N 2160 400 2320 400 {}
N 810 -600 840 -600 {}
N 840 -600 870 -600 {}
N 840 -620 840 -600 {}
C {iopin.sym} -440 -640 0 1 {name=p1 lab=vdd}
C {iopin.sym} -440 400 0 1 {name=p2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -320 -100 0 0 {name=CY
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X
}
C {lab_wire.sym} -260 -300 0 0 {name=l1 sig_type=std_logic lab=sy}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 -520 0 0 {name=MQ
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -280 -520 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 -100 0 1 {name=MR
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -520 0 0 {name=MU
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_wire.sym} -60 -300 0 0 {name=l3 sig_type=std_logic lab=st}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -100 0 1 {name=MK
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 -100 0 1 {name=l4 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -100 0 0 {name=MS
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 200 -180 1 0 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 200 -20 3 0 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 260 -100 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -520 0 0 {name=MPD
l=6u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_wire.sym} 480 -400 0 0 {name=l8 sig_type=std_logic lab=vpc}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -100 0 1 {name=MNC
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -520 0 1 {name=MPA
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_wire.sym} 720 -460 1 0 {name=l9 sig_type=std_logic lab=pa}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -400 0 0 {name=MPCA
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -400 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 720 -300 1 0 {name=l11 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=MN1
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -580 3 0 {name=MCP
l=5u
w=25u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_wire.sym} 900 -300 0 0 {name=l12 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -520 0 0 {name=MPB
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_wire.sym} 960 -460 1 0 {name=l13 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -400 0 1 {name=MPCB
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 900 -400 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 -400 0 1 {name=l15 sig_type=std_logic lab=vpc}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -100 0 0 {name=MN2A
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 -100 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 -100 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -100 0 0 {name=MN2B
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -100 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1260 -100 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 -100 0 0 {name=MN2C
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 -100 0 0 {name=l20 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1500 -100 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 -100 0 0 {name=MN2D
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1600 -100 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1740 -100 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1080 -40 0 0 {name=l24 sig_type=std_logic lab=ns}
C {sg13g2_pr/rppd.sym} 960 30 0 0 {name=R1
w=1u
l=36.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 960 130 0 0 {name=R2
w=1u
l=36.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 960 230 0 0 {name=R3
w=1u
l=36.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 960 330 0 0 {name=R4
w=1u
l=36.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_wire.sym} 960 80 1 0 {name=l25 sig_type=std_logic lab=nr1}
C {lab_wire.sym} 960 180 1 0 {name=l26 sig_type=std_logic lab=nr2}
C {lab_wire.sym} 960 280 1 0 {name=l27 sig_type=std_logic lab=nr3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 -520 0 0 {name=MP1
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -520 0 0 {name=l28 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 2000 -460 1 0 {name=l29 sig_type=std_logic lab=p1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 -400 0 0 {name=MPC1
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -400 0 0 {name=l30 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 2060 -400 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {opin.sym} 3400 -120 0 0 {name=p3 lab=ib1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 -520 0 0 {name=MP2
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2160 -520 0 0 {name=l32 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 2240 -460 1 0 {name=l33 sig_type=std_logic lab=p2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 -400 0 0 {name=MPC2
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2160 -400 0 0 {name=l34 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 2300 -400 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {opin.sym} 3400 -160 0 0 {name=p4 lab=ib2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 -520 0 0 {name=MP3
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2400 -520 0 0 {name=l36 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 2480 -460 1 0 {name=l37 sig_type=std_logic lab=p3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 -400 0 0 {name=MPC3
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2400 -400 0 0 {name=l38 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 2540 -400 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {opin.sym} 3400 -200 0 0 {name=p5 lab=ib3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -520 0 0 {name=MP4
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2640 -520 0 0 {name=l40 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 2720 -460 1 0 {name=l41 sig_type=std_logic lab=p4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -400 0 0 {name=MPC4
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2640 -400 0 0 {name=l42 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 2780 -400 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {opin.sym} 3400 -240 0 0 {name=p6 lab=ib4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 -520 0 0 {name=MP5
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2880 -520 0 0 {name=l44 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 2960 -460 1 0 {name=l45 sig_type=std_logic lab=p5}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 -400 0 0 {name=MPC5
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2880 -400 0 0 {name=l46 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 3020 -400 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {opin.sym} 3400 -280 0 0 {name=p7 lab=ib5}
C {sg13g2_pr/sg13_hv_pmos.sym} 3180 -520 0 0 {name=MP6
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3120 -520 0 0 {name=l48 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 3200 -460 1 0 {name=l49 sig_type=std_logic lab=p6}
C {sg13g2_pr/sg13_hv_pmos.sym} 3180 -400 0 0 {name=MPC6
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3120 -400 0 0 {name=l50 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 3260 -400 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {opin.sym} 3400 -320 0 0 {name=p8 lab=ib6}
C {sg13g2_pr/cap_cpara.sym} 2000 160 0 0 {name=CW1
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 2000 100 1 0 {name=l52 sig_type=std_logic lab=vbp}
C {sg13g2_pr/cap_cpara.sym} 2160 160 0 0 {name=CW2
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 2160 100 1 0 {name=l53 sig_type=std_logic lab=vbn}
C {sg13g2_pr/cap_cpara.sym} 2320 160 0 0 {name=CW3
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 2320 100 1 0 {name=l54 sig_type=std_logic lab=vpc}
