v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zbuf: copies x onto zp at unity gain} -380 -760 0 0 0.5 0.5 {layer=4}
T {Two-stage op-amp: PMOS pair into a cascoded NMOS mirror, common-source output, Ahuja compensation (CC into the cascode source c).} -380 -700 0 0 0.25 0.25 {}
T {The loop closes outside the cell: zp returns to fb through the gate stopper in spice/uvc.spice, so the loop bench can break it by name.} -380 -670 0 0 0.25 0.25 {}
T {ib takes 5 uA and is itself the NMOS cascode line.} -380 -640 0 0 0.25 0.25 {}
T {BIAS} -380 -540 0 0 0.4 0.4 {layer=4}
T {INPUT STAGE} 540 -540 0 0 0.4 0.4 {layer=4}
T {OUTPUT STAGE} 1200 -540 0 0 0.4 0.4 {layer=4}
T {self-cascode reference,
sets the cascode line} 28 134 0 0 0.18 0.18 {layer=8}
T {triode foot, about
0.2 V of headroom} 28 294 0 0 0.18 0.18 {layer=8}
T {half copy of ib
for the PMOS line} 328 134 0 0 0.18 0.18 {layer=8}
T {foot of the half copy} 328 294 0 0 0.18 0.18 {layer=8}
T {PMOS line diode, 2.5 uA} 328 -326 0 0 0.18 0.18 {layer=8}
T {holds the PMOS
line to vdd,
1.10 to 1.18 pF} 155 -322 0 0 0.18 0.18 {layer=8}
T {holds the cascode
line to vss,
1.12 to 1.20 pF} -285 200 0 0 0.18 0.18 {layer=8}
T {tail, 10 uA} 828 -326 0 0 0.18 0.18 {layer=8}
T {feedback input,
gm for 15 MHz} 628 -146 0 0 0.18 0.18 {layer=8}
T {signal input,
only a gate on x} 1012 -146 0 1 0.18 0.18 {layer=8}
T {cascode, matches
the reference} 628 34 0 0 0.18 0.18 {layer=8}
T {cascode, Ahuja node
at its source} 1012 34 0 1 0.18 0.18 {layer=8}
T {mirror, long
for matching} 612 214 0 1 0.18 0.18 {layer=8}
T {mirror, long
for matching} 1028 214 0 0 0.18 0.18 {layer=8}
T {load, 20 uA,
long for low gds} 1328 -326 0 0 0.18 0.18 {layer=8}
T {driver, gm for
the second pole} 1328 214 0 0 0.18 0.18 {layer=8}
T {Ahuja capacitor into
the cascode source} 1100 150 0 0 0.18 0.18 {layer=8}
N -380 -440 140 -440 {}
N -380 0 -300 0 {}
N -380 340 -300 340 {}
N -300 0 -300 130 {}
N -300 0 -60 0 {}
N -300 190 -300 340 {}
N -300 340 20 340 {}
N -60 0 -60 100 {}
N -60 0 20 0 {}
N -60 100 -60 260 {}
N -60 100 -20 100 {}
N -60 260 -20 260 {}
N 20 0 20 70 {}
N 20 0 240 0 {}
N 20 100 80 100 {}
N 20 130 20 200 {}
N 20 200 20 230 {}
N 20 260 20 290 {}
N 20 290 20 340 {}
N 20 340 320 340 {}
N 140 -440 140 -390 {}
N 140 -440 320 -440 {}
N 140 -330 140 -280 {}
N 140 -280 260 -280 {}
N 240 0 240 100 {}
N 240 100 240 260 {}
N 240 100 280 100 {}
N 240 260 280 260 {}
N 260 -360 260 -280 {}
N 260 -360 280 -360 {}
N 260 -280 320 -280 {}
N 320 -440 320 -390 {}
N 320 -440 820 -440 {}
N 320 -390 320 -360 {}
N 320 -330 320 -280 {}
N 320 -280 320 70 {}
N 320 -280 420 -280 {}
N 320 100 380 100 {}
N 320 130 320 200 {}
N 320 200 320 230 {}
N 320 260 320 290 {}
N 320 290 320 340 {}
N 320 340 620 340 {}
N 420 -280 760 -280 {}
N 540 -180 580 -180 {}
N 620 -260 620 -210 {}
N 620 -260 720 -260 {}
N 620 -210 620 -180 {}
N 620 -150 620 -80 {}
N 620 -80 620 -30 {}
N 620 -80 720 -80 {}
N 620 0 680 0 {}
N 620 30 620 100 {}
N 620 100 620 150 {}
N 620 180 620 210 {}
N 620 210 620 340 {}
N 620 340 1020 340 {}
N 660 180 820 180 {}
N 720 -260 820 -260 {}
N 720 -80 820 -80 {}
N 760 -360 760 -280 {}
N 760 -360 780 -360 {}
N 820 -440 820 -390 {}
N 820 -440 1320 -440 {}
N 820 -390 820 -360 {}
N 820 -330 820 -260 {}
N 820 -260 1020 -260 {}
N 820 -80 820 180 {}
N 820 180 980 180 {}
N 960 0 1020 0 {}
N 1020 -260 1020 -210 {}
N 1020 -210 1020 -180 {}
N 1020 -150 1020 -80 {}
N 1020 -80 1020 -30 {}
N 1020 -80 1140 -80 {}
N 1020 30 1020 90 {}
N 1020 90 1020 150 {}
N 1020 90 1080 90 {}
N 1020 180 1020 210 {}
N 1020 210 1020 340 {}
N 1020 340 1320 340 {}
N 1060 -180 1100 -180 {}
N 1080 90 1130 90 {}
N 1140 -80 1240 -80 {}
N 1190 90 1320 90 {}
N 1240 -80 1240 180 {}
N 1240 180 1280 180 {}
N 1320 -440 1320 -390 {}
N 1320 -440 1460 -440 {}
N 1320 -390 1320 -360 {}
N 1320 -330 1320 -40 {}
N 1320 -40 1320 90 {}
N 1320 -40 1460 -40 {}
N 1320 90 1320 150 {}
N 1320 180 1320 210 {}
N 1320 210 1320 340 {}
N 1320 340 1460 340 {}
N 110 -370 140 -370 {}
N 140 -370 170 -370 {}
N 140 -390 140 -370 {}
N -330 170 -300 170 {}
N -300 170 -270 170 {}
N -300 170 -300 190 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MNB1
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MNB2
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MNB3
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 260 0 0 {name=MNB4
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -360 0 0 {name=MPB
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -350 3 0 {name=MCB1
l=5u
w=55u
ng=11
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 150 1 0 {name=MCB2
l=5u
w=55u
ng=11
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -360 0 0 {name=MP0
l=2u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -180 0 0 {name=MP1
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -180 0 1 {name=MP2
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN5
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 1 {name=MN6
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 180 0 1 {name=MN3
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 180 0 0 {name=MN4
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 0 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1060 0 0 1 {name=l2 sig_type=std_logic lab=ib}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -360 0 0 {name=MP8
l=2u
w=32u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 180 0 0 {name=MN7
l=1u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1160 90 3 0 {name=CC
model=cap_cmim
w=15u
l=15u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1280 -360 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 80 100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 100 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 0 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 0 0 0 {name=l7 sig_type=std_logic lab=vss}
C {iopin.sym} -380 -440 0 1 {name=p8 lab=vdd}
C {iopin.sym} -380 340 0 1 {name=p9 lab=vss}
C {ipin.sym} -380 0 0 0 {name=p10 lab=ib}
C {ipin.sym} 540 -180 0 0 {name=p11 lab=fb}
C {ipin.sym} 1100 -180 0 1 {name=p12 lab=x}
C {opin.sym} 1460 -40 0 0 {name=p13 lab=zp}
C {lab_wire.sym} 20 200 1 0 {name=l14 sig_type=std_logic lab=nb}
C {lab_wire.sym} 320 200 1 0 {name=l15 sig_type=std_logic lab=nc}
C {lab_wire.sym} 420 -280 0 0 {name=l16 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 720 -260 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_wire.sym} 720 -80 0 0 {name=l18 sig_type=std_logic lab=d1}
C {lab_wire.sym} 620 100 1 0 {name=l19 sig_type=std_logic lab=s1}
C {lab_wire.sym} 1140 -80 0 0 {name=l20 sig_type=std_logic lab=a}
C {lab_wire.sym} 1080 90 0 0 {name=l21 sig_type=std_logic lab=c}
