.subckt insel vdd vddl vss sel in vmid v
* LEVEL SHIFT
XLS vdd vddl vss sel selh selhb lshift

* INPUT GATE
XMNI in selh v vss sg13_hv_nmos w=24u l=0.45u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; Ron 300 ohm at ss, low side
XMPI in selhb v vdd sg13_hv_pmos w=60u l=0.4u ng=10 as=20.4p ad=20.4p ps=120.68u pd=120.68u ; Ron 300 ohm at ss, high side

* MID GATE
XMNM vmid selhb v vss sg13_hv_nmos w=24u l=0.45u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; same as input gate
XMPM vmid selh v vdd sg13_hv_pmos w=60u l=0.4u ng=10 as=20.4p ad=20.4p ps=120.68u pd=120.68u ; same as input gate

* WIRE LOADS
XCW1 v vss cparasitic c=10f ; wire load
.ends
