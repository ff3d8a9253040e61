v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {uvc_follower: the class-AB voltage follower of one y port} -160 -1020 0 0 0.5 0.5 {layer=4}
T {Folded-cascode amplifier with class-AB control (Monticelli). The NMOS pair compares w with y; the output branch drives the gates gp and gn of the y-port} -160 -960 0 0 0.25 0.25 {}
T {output devices, which sit in uvc_cdiff, so the loop w -> gp, gn -> y closes through that cell. MFP and MFN float between gp and gn and hold their rest} -160 -930 0 0 0.25 0.25 {}
T {voltages from the replica stacks; ML loads gp and limits the gain. ib takes 5 uA.} -160 -900 0 0 0.25 0.25 {}
T {BIAS} -160 -800 0 0 0.4 0.4 {layer=4}
T {CLASS-AB REPLICAS} 1100 -800 0 0 0.4 0.4 {layer=4}
T {INPUT PAIR AND FOLDED CASCODE} 2200 -800 0 0 0.4 0.4 {layer=4}
T {CLASS-AB CONTROL} 3000 -800 0 0 0.4 0.4 {layer=4}
T {ib diode, 5 uA} 112 174 0 1 0.18 0.18 {layer=8}
T {2 uA into
the pb diode} 328 174 0 0 0.18 0.18 {layer=8}
T {pb diode} 312 -586 0 1 0.18 0.18 {layer=8}
T {1.5 uA into
the ncas diode} 528 -586 0 0 0.18 0.18 {layer=8}
T {weak diode, mirror
Vds near 0.3 V} 512 174 0 1 0.18 0.18 {layer=8}
T {weak diode, fold
Vsd near 0.4 V} 812 -586 0 1 0.18 0.18 {layer=8}
T {1.5 uA out of
the pcas diode} 828 174 0 0 0.18 0.18 {layer=8}
T {holds the NMOS
lines to vss,
0.50 to 0.53 pF} -45 215 0 0 0.18 0.18 {layer=8}
T {holds the PMOS
lines to vdd,
0.51 to 0.55 pF} 75 -525 0 0 0.18 0.18 {layer=8}
T {cascode gate
bypass,
0.30 to 0.32 pF} 695 215 0 0 0.18 0.18 {layer=8}
T {cascode gate
bypass,
0.31 to 0.34 pF} 975 -525 0 0 0.18 0.18 {layer=8}
T {replica of the pull-up,
sets gp at rest} 1428 -466 0 0 0.18 0.18 {layer=8}
T {replica of MFP
at 1.5x its current} 1428 -326 0 0 0.18 0.18 {layer=8}
T {1.5 uA, replica
current = output Iq} 1428 174 0 0 0.18 0.18 {layer=8}
T {replica of the output
degeneration} 1435 -560 0 0 0.18 0.18 {layer=8}
T {AC ground for
the gain-limiting
load} 1275 -525 0 0 0.18 0.18 {layer=8}
T {class-AB
line
bypass} 1175 -525 0 0 0.18 0.18 {layer=8}
T {1.5 uA, replica
current = output Iq} 1928 -586 0 0 0.18 0.18 {layer=8}
T {replica of MFN
at 1.5x its current} 1928 -66 0 0 0.18 0.18 {layer=8}
T {replica of
the pull-down} 1928 74 0 0 0.18 0.18 {layer=8}
T {replica of the output degeneration} 1935 195 0 0 0.18 0.18 {layer=8}
T {class-AB
line
bypass,
0.32 to 0.34 pF} 1755 35 0 0 0.18 0.18 {layer=8}
T {8 uA fold source} 2312 -586 0 1 0.18 0.18 {layer=8}
T {8 uA fold source} 2928 -586 0 0 0.18 0.18 {layer=8}
T {mirror-side cascode} 2328 -406 0 0 0.18 0.18 {layer=8}
T {output-side cascode} 2928 -406 0 0 0.18 0.18 {layer=8}
T {mirror cascode} 2328 -6 0 0 0.18 0.18 {layer=8}
T {output cascode} 2928 -6 0 0 0.18 0.18 {layer=8}
T {wide-swing
mirror, 2 uA} 2312 174 0 1 0.18 0.18 {layer=8}
T {wide-swing
mirror, 2 uA} 2928 174 0 0 0.18 0.18 {layer=8}
T {weak inversion
for gm} 2488 -266 0 0 0.18 0.18 {layer=8}
T {weak inversion
for gm} 2712 -266 0 1 0.18 0.18 {layer=8}
T {12 uA tail} 2628 -96 0 0 0.18 0.18 {layer=8}
T {floating source, 1 uA} 2928 -226 0 0 0.18 0.18 {layer=8}
T {floating source, 1 uA} 3172 -226 0 1 0.18 0.18 {layer=8}
T {triode load, sets the
amplifier gain and pole} 3428 -396 0 0 0.18 0.18 {layer=8}
N -160 -700 60 -700 {}
N -160 60 -60 60 {}
N -160 240 -60 240 {}
N -60 60 -60 150 {}
N -60 60 120 60 {}
N -60 210 -60 240 {}
N -60 240 120 240 {}
N 60 -700 60 -590 {}
N 60 -700 320 -700 {}
N 60 -530 60 -500 {}
N 60 -500 260 -500 {}
N 120 60 120 110 {}
N 120 60 220 60 {}
N 120 140 120 170 {}
N 120 170 120 240 {}
N 120 240 320 240 {}
N 160 140 220 140 {}
N 220 60 220 140 {}
N 220 140 280 140 {}
N 260 -500 320 -500 {}
N 320 -700 320 -650 {}
N 320 -700 520 -700 {}
N 320 -650 320 -620 {}
N 320 -590 320 -560 {}
N 320 -560 320 -500 {}
N 320 -560 420 -560 {}
N 320 -500 320 110 {}
N 320 140 320 170 {}
N 320 170 320 240 {}
N 320 240 520 240 {}
N 360 -620 420 -620 {}
N 420 -620 420 -560 {}
N 420 -620 480 -620 {}
N 520 -700 520 -650 {}
N 520 -700 820 -700 {}
N 520 -650 520 -620 {}
N 520 -590 520 80 {}
N 520 80 520 110 {}
N 520 80 600 80 {}
N 520 140 520 170 {}
N 520 170 520 240 {}
N 520 240 680 240 {}
N 560 140 600 140 {}
N 600 80 600 140 {}
N 600 80 680 80 {}
N 680 80 680 150 {}
N 680 210 680 240 {}
N 680 240 820 240 {}
N 820 -700 820 -650 {}
N 820 -700 960 -700 {}
N 820 -650 820 -620 {}
N 820 -590 820 -560 {}
N 820 -560 820 -500 {}
N 820 -560 900 -560 {}
N 820 -500 820 110 {}
N 820 -500 880 -500 {}
N 820 140 820 170 {}
N 820 170 820 240 {}
N 820 240 1420 240 {}
N 860 -620 900 -620 {}
N 880 -500 960 -500 {}
N 900 -620 900 -560 {}
N 960 -700 960 -590 {}
N 960 -700 1160 -700 {}
N 960 -530 960 -500 {}
N 1160 -700 1160 -590 {}
N 1160 -700 1260 -700 {}
N 1160 -530 1160 -300 {}
N 1160 -300 1360 -300 {}
N 1260 -700 1260 -590 {}
N 1260 -700 1420 -700 {}
N 1260 -530 1260 -440 {}
N 1260 -440 1300 -440 {}
N 1300 -440 1360 -440 {}
N 1360 -500 1360 -440 {}
N 1360 -500 1380 -500 {}
N 1360 -440 1420 -440 {}
N 1360 -360 1360 -300 {}
N 1360 -360 1380 -360 {}
N 1360 -300 1420 -300 {}
N 1420 -700 1420 -650 {}
N 1420 -700 1920 -700 {}
N 1420 -590 1420 -560 {}
N 1420 -560 1420 -530 {}
N 1420 -500 1480 -500 {}
N 1420 -470 1420 -440 {}
N 1420 -440 1420 -390 {}
N 1420 -360 1480 -360 {}
N 1420 -330 1420 -300 {}
N 1420 -300 1420 0 {}
N 1420 0 1420 110 {}
N 1420 140 1420 170 {}
N 1420 170 1420 240 {}
N 1420 240 1740 240 {}
N 1740 -250 1740 -30 {}
N 1740 -250 1920 -250 {}
N 1740 30 1740 240 {}
N 1740 240 1920 240 {}
N 1860 -160 1860 -100 {}
N 1860 -160 1920 -160 {}
N 1860 -100 1880 -100 {}
N 1860 -20 1860 40 {}
N 1860 -20 1920 -20 {}
N 1860 40 1880 40 {}
N 1920 -700 1920 -650 {}
N 1920 -700 2320 -700 {}
N 1920 -650 1920 -620 {}
N 1920 -590 1920 -400 {}
N 1920 -400 1920 -250 {}
N 1920 -250 1920 -160 {}
N 1920 -160 1920 -130 {}
N 1920 -100 1980 -100 {}
N 1920 -70 1920 -20 {}
N 1920 -20 1920 10 {}
N 1920 40 1980 40 {}
N 1920 70 1920 95 {}
N 1920 95 1920 120 {}
N 1920 180 1920 240 {}
N 1920 240 2320 240 {}
N 2320 -700 2320 -650 {}
N 2320 -700 2920 -700 {}
N 2320 -650 2320 -620 {}
N 2320 -590 2320 -530 {}
N 2320 -530 2320 -470 {}
N 2320 -530 2360 -530 {}
N 2320 -440 2380 -440 {}
N 2320 -410 2320 -120 {}
N 2320 -120 2320 -70 {}
N 2320 -120 2360 -120 {}
N 2320 -40 2380 -40 {}
N 2320 -10 2320 50 {}
N 2320 50 2320 110 {}
N 2320 140 2320 170 {}
N 2320 170 2320 240 {}
N 2320 240 2920 240 {}
N 2360 -620 2600 -620 {}
N 2360 -530 2480 -530 {}
N 2360 -120 2420 -120 {}
N 2360 140 2420 140 {}
N 2420 -300 2440 -300 {}
N 2420 -120 2420 140 {}
N 2420 140 2880 140 {}
N 2480 -530 2480 -330 {}
N 2480 -300 2540 -300 {}
N 2480 -270 2480 -210 {}
N 2480 -210 2520 -210 {}
N 2520 -210 2620 -210 {}
N 2600 -620 2880 -620 {}
N 2620 -210 2620 -160 {}
N 2620 -210 2720 -210 {}
N 2620 -130 2620 -100 {}
N 2620 -100 2620 -50 {}
N 2660 -300 2720 -300 {}
N 2720 -530 2720 -330 {}
N 2720 -530 2840 -530 {}
N 2720 -270 2720 -210 {}
N 2760 -300 2780 -300 {}
N 2840 -530 2920 -530 {}
N 2920 -700 2920 -650 {}
N 2920 -700 3700 -700 {}
N 2920 -650 2920 -620 {}
N 2920 -590 2920 -530 {}
N 2920 -530 2920 -470 {}
N 2920 -440 2980 -440 {}
N 2920 -410 2920 -340 {}
N 2920 -340 2920 -290 {}
N 2920 -340 3180 -340 {}
N 2920 -260 2980 -260 {}
N 2920 -230 2920 -180 {}
N 2920 -180 2920 -70 {}
N 2920 -180 3180 -180 {}
N 2920 -40 2980 -40 {}
N 2920 -10 2920 50 {}
N 2920 50 2920 110 {}
N 2920 140 2920 170 {}
N 2920 170 2920 240 {}
N 2920 240 3700 240 {}
N 3120 -260 3180 -260 {}
N 3180 -340 3180 -290 {}
N 3180 -340 3420 -340 {}
N 3180 -230 3180 -180 {}
N 3180 -180 3700 -180 {}
N 3420 -490 3420 -460 {}
N 3420 -490 3460 -490 {}
N 3420 -430 3480 -430 {}
N 3420 -400 3420 -340 {}
N 3420 -340 3700 -340 {}
N -90 190 -60 190 {}
N -60 190 -30 190 {}
N -60 190 -60 210 {}
N 30 -570 60 -570 {}
N 60 -570 90 -570 {}
N 60 -590 60 -570 {}
N 650 190 680 190 {}
N 680 190 710 190 {}
N 680 190 680 210 {}
N 930 -570 960 -570 {}
N 960 -570 990 -570 {}
N 960 -590 960 -570 {}
N 1710 10 1740 10 {}
N 1740 10 1770 10 {}
N 1740 10 1740 30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 140 0 1 {name=MB0
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 140 0 0 {name=MB1
l=4u
w=1.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -620 0 1 {name=MB2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -620 0 0 {name=MB5
l=2u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 140 0 1 {name=MB6
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -620 0 1 {name=MB4
l=1.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 140 0 0 {name=MB3
l=4u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 170 1 0 {name=MCB0
l=5u
w=25u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -550 3 0 {name=MCB2
l=5u
w=25u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 170 1 0 {name=MCB6
l=5u
w=15u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -550 3 0 {name=MCB4
l=5u
w=15u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 140 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_wire.sym} 260 -500 0 0 {name=l2 sig_type=std_logic lab=pb}
C {lab_wire.sym} 600 80 1 0 {name=l3 sig_type=std_logic lab=ncas}
C {lab_wire.sym} 880 -500 0 0 {name=l4 sig_type=std_logic lab=pcas}
C {sg13g2_pr/rppd.sym} 1420 -620 0 0 {name=RRP
w=0.5u
l=288u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -500 0 0 {name=MRP1
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -360 0 0 {name=MRP2
l=1u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 140 0 0 {name=MB7
l=4u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1260 -560 2 1 {name=CGP
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1160 -560 2 1 {name=CRP
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1380 140 0 0 {name=l5 sig_type=std_logic lab=ib}
C {lab_wire.sym} 1420 -560 3 0 {name=l6 sig_type=std_logic lab=rps}
C {lab_wire.sym} 1300 -440 0 0 {name=l7 sig_type=std_logic lab=gpr}
C {lab_wire.sym} 1420 0 3 0 {name=l8 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -620 0 0 {name=MB8
l=2u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -100 0 0 {name=MRN2
l=1u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 40 0 0 {name=MRN1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1920 150 0 0 {name=RRN
w=0.5u
l=288u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 -10 1 0 {name=MCRN
l=5u
w=15u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1880 -620 0 0 {name=l9 sig_type=std_logic lab=pb}
C {lab_wire.sym} 1920 -400 3 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 1920 -20 3 0 {name=l11 sig_type=std_logic lab=gnr}
C {lab_wire.sym} 1920 95 3 0 {name=l12 sig_type=std_logic lab=rns}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 -620 0 1 {name=MF2
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -620 0 0 {name=MF1
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -440 0 0 {name=MC2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -440 0 0 {name=MC1
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -40 0 0 {name=MNC1
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -40 0 0 {name=MNC2
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 140 0 1 {name=MN1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 140 0 0 {name=MN2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 -300 0 0 {name=M2
l=1u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 -300 0 1 {name=M1
l=1u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -130 0 0 {name=MT
l=4u
w=9.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 -50 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -130 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2280 -440 0 0 {name=l15 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2880 -440 0 0 {name=l16 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2280 -40 0 0 {name=l17 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2880 -40 0 0 {name=l18 sig_type=std_logic lab=ncas}
C {lab_wire.sym} 2600 -620 0 0 {name=l19 sig_type=std_logic lab=pb}
C {lab_wire.sym} 2360 -530 0 0 {name=l20 sig_type=std_logic lab=f2}
C {lab_wire.sym} 2840 -530 0 1 {name=l21 sig_type=std_logic lab=f1}
C {lab_wire.sym} 2360 -120 0 0 {name=l22 sig_type=std_logic lab=d1}
C {lab_wire.sym} 2520 -210 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_wire.sym} 2320 50 3 0 {name=l24 sig_type=std_logic lab=s1}
C {lab_wire.sym} 2920 50 3 0 {name=l25 sig_type=std_logic lab=s2}
C {ipin.sym} 2420 -300 0 0 {name=p26 lab=y}
C {ipin.sym} 2780 -300 0 1 {name=p27 lab=w}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -260 0 0 {name=MFP
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -260 0 1 {name=MFN
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -430 0 0 {name=ML
l=7u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3460 -490 0 1 {name=l28 sig_type=std_logic lab=gpr}
C {lab_pin.sym} 3380 -430 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 -260 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3220 -260 0 1 {name=l31 sig_type=std_logic lab=vbn}
C {opin.sym} 3700 -340 0 0 {name=p32 lab=gp}
C {opin.sym} 3700 -180 0 0 {name=p33 lab=gn}
C {lab_pin.sym} 1480 -500 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -360 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -440 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -440 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -260 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3480 -430 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -100 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 40 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 -40 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 -40 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 -300 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 -300 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 -260 0 0 {name=l46 sig_type=std_logic lab=vss}
C {iopin.sym} -160 -700 0 1 {name=p47 lab=vdd}
C {iopin.sym} -160 240 0 1 {name=p48 lab=vss}
C {ipin.sym} -160 60 0 0 {name=p49 lab=ib}
