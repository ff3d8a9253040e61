v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trimdrv: the four trim bits onto the 3.3 V trim lines} -300 -520 0 0 0.5 0.5 {layer=4}
T {One level shifter for each bit. tN follows trimN and tbN is its complement, both swinging from vss to vdd, and together they drive the} -300 -460 0 0 0.25 0.25 {}
T {bypass gates of every rtrim and rtrims cell in the filter.} -300 -430 0 0 0.25 0.25 {}
T {LEVEL SHIFTERS} -300 -320 0 0 0.4 0.4 {layer=4}
T {bit 3} 10 110 0 0 0.18 0.18 {layer=8}
T {bit 2} 570 110 0 0 0.18 0.18 {layer=8}
T {bit 1} 1130 110 0 0 0.18 0.18 {layer=8}
T {bit 0} 1690 110 0 0 0.18 0.18 {layer=8}
N -300 -200 40 -200 {}
N 40 -200 600 -200 {}
N 600 -200 1160 -200 {}
N 1160 -200 1720 -200 {}
N -300 -140 -20 -140 {}
N -20 -140 540 -140 {}
N 540 -140 1100 -140 {}
N 1100 -140 1660 -140 {}
N -300 200 0 200 {}
N 0 200 560 200 {}
N 560 200 1120 200 {}
N 1120 200 1680 200 {}
N 40 -200 40 -60 {}
N -20 -140 -20 -60 {}
N 0 80 0 200 {}
N -200 0 -100 0 {}
N 100 0 200 0 {}
N 100 20 140 20 {}
N 140 20 140 60 {}
N 140 60 200 60 {}
N 600 -200 600 -60 {}
N 540 -140 540 -60 {}
N 560 80 560 200 {}
N 360 0 460 0 {}
N 660 0 760 0 {}
N 660 20 700 20 {}
N 700 20 700 60 {}
N 700 60 760 60 {}
N 1160 -200 1160 -60 {}
N 1100 -140 1100 -60 {}
N 1120 80 1120 200 {}
N 920 0 1020 0 {}
N 1220 0 1320 0 {}
N 1220 20 1260 20 {}
N 1260 20 1260 60 {}
N 1260 60 1320 60 {}
N 1720 -200 1720 -60 {}
N 1660 -140 1660 -60 {}
N 1680 80 1680 200 {}
N 1480 0 1580 0 {}
N 1780 0 1880 0 {}
N 1780 20 1820 20 {}
N 1820 20 1820 60 {}
N 1820 60 1880 60 {}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -140 0 1 {name=p2 lab=vddl}
C {iopin.sym} -300 200 0 1 {name=p3 lab=vss}
C {lshift.sym} 0 0 0 0 {name=XLS3}
C {ipin.sym} -200 0 0 0 {name=p4 lab=trim3}
C {opin.sym} 200 0 0 0 {name=p5 lab=t3}
C {opin.sym} 200 60 0 0 {name=p6 lab=tb3}
C {lshift.sym} 560 0 0 0 {name=XLS2}
C {ipin.sym} 360 0 0 0 {name=p7 lab=trim2}
C {opin.sym} 760 0 0 0 {name=p8 lab=t2}
C {opin.sym} 760 60 0 0 {name=p9 lab=tb2}
C {lshift.sym} 1120 0 0 0 {name=XLS1}
C {ipin.sym} 920 0 0 0 {name=p10 lab=trim1}
C {opin.sym} 1320 0 0 0 {name=p11 lab=t1}
C {opin.sym} 1320 60 0 0 {name=p12 lab=tb1}
C {lshift.sym} 1680 0 0 0 {name=XLS0}
C {ipin.sym} 1480 0 0 0 {name=p13 lab=trim0}
C {opin.sym} 1880 0 0 0 {name=p14 lab=t0}
C {opin.sym} 1880 60 0 0 {name=p15 lab=tb0}
