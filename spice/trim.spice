.subckt trim vdd vddl vss trim3 trim2 trim1 trim0 vddt t3 t2 t1 t0 tb3 tb2 tb1 tb0
* TRIM RAIL
* The code is static, so its drivers and the switch wells run from vdd filtered at 64 kHz.
* Their gates and wells would otherwise couple vdd into every resistor string. The corner
* is kept that high so that the trim lines settle with the bias after a 10 us supply ramp.
Xr1 vdd r1 vss rppd w=0.5u l=96u b=0 ; 50 kohm of 250
Xr2 r1 r2 vss rppd w=0.5u l=96u b=0 ; 50 kohm of 250
Xr3 r2 r3 vss rppd w=0.5u l=96u b=0 ; 50 kohm of 250
Xr4 r3 r4 vss rppd w=0.5u l=96u b=0 ; 50 kohm of 250
Xr5 r4 vddt vss rppd w=0.5u l=96u b=0 ; 50 kohm of 250
Xc vddt vss cap_cmim w=81.6u l=81.6u ; 10 pF, bottom plate on vss

* LEVEL SHIFTERS
Xd vddt vddl vss trim3 trim2 trim1 trim0 t3 t2 t1 t0 tb3 tb2 tb1 tb0 trimdrv
.ends
