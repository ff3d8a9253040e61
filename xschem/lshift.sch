v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lshift: 1.2 V logic level onto the 3.3 V rail, both polarities} -440 -680 0 0 0.5 0.5 {layer=4}
T {A thin-oxide inverter in the vddl domain gives inb. in and inb drive the NMOS pull-downs of a cross-coupled PMOS latch at vdd, and two inverters} -440 -620 0 0 0.25 0.25 {}
T {buffer the latch nodes, so out follows in and outb is its complement, both swinging from vss to vdd.} -440 -590 0 0 0.25 0.25 {}
T {INPUT INVERTER} -440 -480 0 0 0.4 0.4 {layer=4}
T {LATCH} 40 -480 0 0 0.4 0.4 {layer=4}
T {OUTPUT INVERTERS} 440 -480 0 0 0.4 0.4 {layer=4}
T {twice NMOS width} -192 -186 0 0 0.18 0.18 {layer=8}
T {1.2 V domain,
thin oxide} -192 34 0 0 0.18 0.18 {layer=8}
T {weak, long} 92 -186 0 1 0.18 0.18 {layer=8}
T {gate at 1.08 V
must beat MP1} 108 34 0 0 0.18 0.18 {layer=8}
T {weak, long} 308 -186 0 0 0.18 0.18 {layer=8}
T {gate at 1.08 V
must beat MP2} 308 34 0 0 0.18 0.18 {layer=8}
T {twice NMOS width} 508 -186 0 0 0.18 0.18 {layer=8}
T {drives switch gates} 508 34 0 0 0.18 0.18 {layer=8}
T {twice NMOS width} 708 -186 0 0 0.18 0.18 {layer=8}
T {drives switch gates} 708 34 0 0 0.18 0.18 {layer=8}
N -440 -380 100 -380 {}
N 100 -380 300 -380 {}
N 300 -380 500 -380 {}
N 500 -380 700 -380 {}
N -440 -320 -200 -320 {}
N -440 140 -200 140 {}
N -200 140 100 140 {}
N 100 140 300 140 {}
N 300 140 500 140 {}
N 500 140 700 140 {}
N -200 -320 -200 -250 {}
N -200 -250 -200 -220 {}
N -200 -190 -200 -110 {}
N -200 -110 -200 -60 {}
N -200 -60 -200 -30 {}
N -200 0 -200 30 {}
N -200 30 -200 140 {}
N -240 -220 -240 -110 {}
N -240 -110 -240 0 {}
N -440 -110 -320 -110 {}
N -320 -110 -240 -110 {}
N -320 -110 -320 80 {}
N -320 80 40 80 {}
N 40 80 40 0 {}
N 40 0 60 0 {}
N -200 -60 -120 -60 {}
N -120 -60 240 -60 {}
N 240 -60 240 0 {}
N 240 0 260 0 {}
N 100 -380 100 -250 {}
N 100 -250 100 -220 {}
N 100 -190 100 -110 {}
N 100 -110 100 -30 {}
N 100 0 100 30 {}
N 100 30 100 140 {}
N 300 -380 300 -250 {}
N 300 -250 300 -220 {}
N 300 -190 300 -150 {}
N 300 -150 300 -110 {}
N 300 -110 300 -30 {}
N 300 0 300 30 {}
N 300 30 300 140 {}
N 100 -110 160 -110 {}
N 160 -110 220 -110 {}
N 220 -110 220 -220 {}
N 220 -220 260 -220 {}
N 300 -150 180 -150 {}
N 180 -150 180 -220 {}
N 180 -220 140 -220 {}
N 300 -110 400 -110 {}
N 400 -110 460 -110 {}
N 460 -220 460 -110 {}
N 460 -110 460 0 {}
N 500 -380 500 -250 {}
N 500 -250 500 -220 {}
N 500 -190 500 -110 {}
N 500 -110 500 -30 {}
N 500 0 500 30 {}
N 500 30 500 140 {}
N 500 -110 580 -110 {}
N 580 -110 580 80 {}
N 580 80 840 80 {}
N 620 -110 660 -110 {}
N 660 -220 660 -110 {}
N 660 -110 660 0 {}
N 700 -380 700 -250 {}
N 700 -250 700 -220 {}
N 700 -190 700 -110 {}
N 700 -110 700 -30 {}
N 700 0 700 30 {}
N 700 30 700 140 {}
N 700 -110 840 -110 {}
C {iopin.sym} -440 -380 0 1 {name=p1 lab=vdd}
C {iopin.sym} -440 -320 0 1 {name=p2 lab=vddl}
C {iopin.sym} -440 140 0 1 {name=p3 lab=vss}
C {ipin.sym} -440 -110 0 0 {name=p4 lab=in}
C {opin.sym} 840 -110 0 0 {name=p5 lab=out}
C {opin.sym} 840 80 0 0 {name=p6 lab=outb}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -220 0 0 {name=MPI
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 0 0 0 {name=MNI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -220 0 1 {name=MP1
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 0 0 0 {name=MN1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -220 0 0 {name=MP2
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 0 0 0 {name=MN2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -220 0 0 {name=MP4
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=MN4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -220 0 0 {name=MP3
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 0 0 0 {name=MN3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} -120 -60 0 0 {name=l7 sig_type=std_logic lab=inb}
C {lab_wire.sym} 160 -110 0 0 {name=l8 sig_type=std_logic lab=xb}
C {lab_wire.sym} 400 -110 0 0 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 620 -110 0 0 {name=l10 sig_type=std_logic lab=xb}
