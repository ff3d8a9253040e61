.subckt trim vdd vddl vss trim3 trim2 trim1 trim0 vddt t3 t2 t1 t0 tb3 tb2 tb1 tb0
* TRIM RAIL
* The code is static, so its drivers and the switch wells run from vdd filtered near 60 kHz.
* Their gates and wells would otherwise couple vdd into every resistor string. The corner
* is kept that high so that the trim lines settle with the bias after a 10 us supply ramp.
Xr1 vdd r1 vss rppd w=0.5u l=96u b=0 ; 50 kohm of 250
Xr2 r1 r2 vss rppd w=0.5u l=96u b=0 ; 50 kohm of 250
Xr3 r2 r3 vss rppd w=0.5u l=96u b=0 ; 50 kohm of 250
Xr4 r3 r4 vss rppd w=0.5u l=96u b=0 ; 50 kohm of 250
Xr5 r4 vddt vss rppd w=0.5u l=96u b=0 ; 50 kohm of 250
* The capacitor is NMOS gate, in strong inversion over the rail's 3.0 to 3.6 V, since one
* cap_cmim of 10 pF breaks the kit's MIM.g limit of 5625 um2 per device.
Xc vss vddt vss vss sg13_hv_nmos w=170u l=14u ng=17 ; 10.5 pF at 3.3 V, 10.1 to 10.9 pF over corners

* LEVEL SHIFTERS
Xd vddt vddl vss trim3 trim2 trim1 trim0 t3 t2 t1 t0 tb3 tb2 tb1 tb0 trimdrv
.ends
