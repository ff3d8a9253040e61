.subckt filter vdd vddl vss vmid in w sel2 sel1 sel0 trim3 trim2 trim1 trim0 ibfp ibfm ibcd ibzb ibzi
* CONVEYOR
Xuvc vdd vss vmid w yp ym x zp zn ibfp ibfm ibcd ibzb ibzi uvc

* INPUT SELECT
Xs1 vdd vddl vss sel2 in vmid v1 insel
Xs2 vdd vddl vss sel1 in vmid v2 insel
Xs3 vdd vddl vss sel0 in vmid v3 insel

* TRIM CODE
Xtrim vdd vddl vss trim3 trim2 trim1 trim0 vddt t3 t2 t1 t0 tb3 tb2 tb1 tb0 trim

* RESISTORS
* Every resistor is one or two rtrim cells on the shared code, so trim scales them all alike.
* Rn and the C2 series resistor are rtrims cells at 1/24 of Ru, so they follow the code too.
* x and w see only unswitched base strings, because switch capacitance there changes with the code.
* Rn sits on the ground side of Cn, where its switch capacitance only shunts part of Rn.
Xr1 vddt vss w v3 t3 t2 t1 t0 tb3 tb2 tb1 tb0 rtrim
Xr2a vddt vss r2m v1 t3 t2 t1 t0 tb3 tb2 tb1 tb0 rtrim
Xr2b vddt vss x r2m t3 t2 t1 t0 tb3 tb2 tb1 tb0 rtrim
Xrba vddt vss rbm v1 t3 t2 t1 t0 tb3 tb2 tb1 tb0 rtrim
Xrbb vddt vss rbm ym t3 t2 t1 t0 tb3 tb2 tb1 tb0 rtrim
Xrca vddt vss rcm v3 t3 t2 t1 t0 tb3 tb2 tb1 tb0 rtrim
Xrcb vddt vss x rcm t3 t2 t1 t0 tb3 tb2 tb1 tb0 rtrim
Xrna vddt vss cn rnm t3 t2 t1 t0 tb3 tb2 tb1 tb0 rtrims
Xrnb vddt vss rnm vss t3 t2 t1 t0 tb3 tb2 tb1 tb0 rtrims
Xr2s vddt vss c2b v2 t3 t2 t1 t0 tb3 tb2 tb1 tb0 rtrims

* LOOP BREAK
* The stability bench opens this resistor and carries the loop from zn to C1 through its probe.
Xrz zn zc vss rppd w=2u l=1u b=0

* CAPACITORS
* Cu is one 57.68 um square of cap_cmim, 5.0 pF with its edge. The bottom plate (MINUS) goes on the low-impedance side.
Xc1a w zc cap_cmim w=57.68u l=57.68u ; C1, unit 1 of 2
Xc1b w zc cap_cmim w=57.68u l=57.68u ; C1, unit 2 of 2
Xc2a yp c2b cap_cmim w=57.68u l=57.68u ; C2, unit 1 of 2
Xc2b yp c2b cap_cmim w=57.68u l=57.68u ; C2, unit 2 of 2
Xcx x vss cap_cmim w=48.94u l=48.94u ; Cx, 3.6 pF, Cu less 1.4 pF, sized on the extracted core over codes and corners
Xcn ym cn cap_cmim w=57.68u l=57.68u ; Cn, one Cu, set by the all-pass with Cx
Xcva v2 vss cap_cmim w=57.68u l=57.68u ; Cv, unit 1 of 2
Xcvb v2 vss cap_cmim w=57.68u l=57.68u ; Cv, unit 2 of 2

* WIRE LOADS
Xcw1 w vss cparasitic C=30f
Xcw2 x vss cparasitic C=40f
Xcw3 yp vss cparasitic C=40f
Xcw4 ym vss cparasitic C=40f
Xcw5 zc vss cparasitic C=30f
Xcw6 v1 vss cparasitic C=30f
Xcw7 v2 vss cparasitic C=30f
Xcw9 c2b vss cparasitic C=20f
Xcw8 v3 vss cparasitic C=30f
.ends
