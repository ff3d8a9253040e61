v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {insel: one filter input, switched between in and vmid} -440 -660 0 0 0.5 0.5 {layer=4}
T {sel high closes the input gate and v follows in. sel low closes the mid gate and returns v to vmid. Both gates are transmission gates} -440 -600 0 0 0.25 0.25 {}
T {driven at 3.3 V from the level shifter, so the on-resistance holds over the whole swing about vmid.} -440 -570 0 0 0.25 0.25 {}
T {LEVEL SHIFT} -440 -460 0 0 0.4 0.4 {layer=4}
T {INPUT GATE} 60 -460 0 0 0.4 0.4 {layer=4}
T {MID GATE} 40 240 0 0 0.4 0.4 {layer=4}
T {Ron 300 ohm at ss,
high side} 380 -250 0 0 0.18 0.18 {layer=8}
T {Ron 300 ohm at ss,
low side} 380 10 0 0 0.18 0.18 {layer=8}
T {same as the
input gate} 380 330 0 0 0.18 0.18 {layer=8}
T {same as the
input gate} 380 590 0 0 0.18 0.18 {layer=8}
T {wire load} 495 290 0 0 0.18 0.18 {layer=8}
N -440 -340 -120 -340 {}
N -120 -340 240 -340 {}
N -120 -340 -120 80 {}
N -440 -280 -180 -280 {}
N -180 -280 -180 80 {}
N -440 140 -260 140 {}
N -160 220 -160 700 {}
N -440 700 -160 700 {}
N -160 700 240 700 {}
N 240 700 480 700 {}
N -60 140 -20 140 {}
N -60 160 -20 160 {}
N 240 -340 240 -220 {}
N 240 -180 240 -160 {}
N 240 0 240 -20 {}
N 240 40 240 120 {}
N 240 340 240 260 {}
N 240 380 240 400 {}
N 240 560 240 540 {}
N 240 600 240 700 {}
N 100 -90 210 -90 {}
N 210 -220 210 -90 {}
N 210 -90 210 40 {}
N 100 470 210 470 {}
N 210 340 210 470 {}
N 210 470 210 600 {}
N 270 -220 270 -90 {}
N 270 -90 270 40 {}
N 270 340 270 470 {}
N 270 470 270 600 {}
N 270 -90 360 -90 {}
N 360 -90 360 190 {}
N 360 190 360 470 {}
N 360 470 270 470 {}
N 360 190 480 190 {}
N 480 190 600 190 {}
N 480 190 480 230 {}
N 480 290 480 700 {}
C {iopin.sym} -440 -340 0 1 {name=p1 lab=vdd}
C {iopin.sym} -440 -280 0 1 {name=p2 lab=vddl}
C {iopin.sym} -440 700 0 1 {name=p3 lab=vss}
C {ipin.sym} -440 140 0 0 {name=p4 lab=sel}
C {ipin.sym} 100 -90 0 0 {name=p5 lab=in}
C {ipin.sym} 100 470 0 0 {name=p6 lab=vmid}
C {opin.sym} 600 190 0 0 {name=p7 lab=v}
C {lshift.sym} -160 140 0 0 {name=XLS}
C {lab_pin.sym} -20 140 0 1 {name=l8 sig_type=std_logic lab=selh}
C {lab_pin.sym} -20 160 0 1 {name=l9 sig_type=std_logic lab=selhb}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -200 1 1 {name=MPI
l=0.4u
w=60u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 20 3 1 {name=MNI
l=0.45u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 360 1 1 {name=MPM
l=0.4u
w=60u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 580 3 1 {name=MNM
l=0.45u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 480 260 0 0 {name=CW1
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 240 -160 3 0 {name=l10 sig_type=std_logic lab=selhb}
C {lab_pin.sym} 240 -20 1 0 {name=l11 sig_type=std_logic lab=selh}
C {lab_pin.sym} 240 120 3 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 260 1 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 400 3 0 {name=l14 sig_type=std_logic lab=selh}
C {lab_pin.sym} 240 540 1 0 {name=l15 sig_type=std_logic lab=selhb}
