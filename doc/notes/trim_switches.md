# Trim switches, the all-pass and the supply

The first cut met the all-pass row only at the trim code that the table chose. Its x node saw the switched ends of two rtrim cells, and Rn and the C2 series resistor were fixed rppd, so their ratio to Ru moved with the code. Its supply rejection at 1 MHz was 31 dB at typ, flat from 100 kHz to 10 MHz, because the trim switch gates and the PMOS wells sat on vdd and coupled it into every resistor string. We fixed both in the network, and the modes bench now prints the all-pass at codes 0, 4, 8, 12 and 15, and the psrr bench at codes 0, 15 and the table's.

## All-pass over codes

Each step was run with the modes bench (`signoff sim signoff/cicbiquad.toml modes --corner typ --samples 0`), unless the table says otherwise. Ripple is the worst of the five codes.

| step | change | worst ripple | code 0 | code 8 |
|---|---|---|---|---|
| 0 | first cut | 1.49 dB | 1.49 dB | 0.16 dB |
| 1 | Xr2b and Xrcb turned, x sees only base strings | 0.67 dB | 0.67 dB | 0.05 dB |
| 2 | Rn and the C2 series resistor as switched rtrims cells, Rn between y- and Cn | 1.97 dB | 1.97 dB | 1.82 dB |
| 3 | as 2, Rn moved to the ground side of Cn | 0.35 dB | 0.35 dB | 0.05 dB |

Step 2 failed because every capacitance along Rn adds to Cn at f0, where the Cn branch is almost purely capacitive, and the trim gates on Rn put several hundred fF there. With Rn switched and the C2 resistor fixed the ripple was 1.82 dB, with the reverse 0.31 dB. A series RC passes the same current in either order, so in step 3 Cn's top plate faces y- and Rn runs from its bottom plate to vss. The gates' capacitance now only shunts part of Rn, which is megaohms at f0. Plain scaled rppd in place of the switched cells gave 0.35 dB at code 0 (table forced to 0), the same as step 3, so the gates cost nothing there.

## Loop margin at the end codes

Tracking makes Rn and the C2 resistor small at code 0, so both paths fade later and the conveyor loop loses margin. At ss_3v0_105 with fast passives, code 0 gave 9.0 dB in LP and BP against 14.4 dB at the table's code 12 (`signoff sim signoff/crossings.toml loop_uvc --corner ss_3v0_105_bcs --at code_override=0`). We raised the cells' unit from Ru/36 to Ru/27.

| unit r | gm_db, ss_3v0_105_bcs, code 0 | all-pass at ff_3v6_-40_wcs, code 0 | the same, table code 4 |
|---|---|---|---|
| Rs/36 (217 ohm) | 9.0 dB | 0.66 dB | 0.33 dB |
| Rs/30 (261 ohm) | 10.9 dB | 0.77 dB | 0.43 dB |
| Rs/27 (293 ohm) | 12.0 dB | 0.85 dB | 0.51 dB |
| Rs/24 (330 ohm), core extracted, Cx 3.6 pF | 12.0 dB | 0.77 dB | 0.46 dB |

We first kept Rs/27, because the loop must be stable at any code that can be written, while code 0 is never chosen with slow passives. The review of the change then restored the core's wire loads and ran 20 mismatch samples at code 0 with fast passives and slow hot MOS. Five of them fell below 10 dB (9.73 dB worst). On the extracted core with Cx at 3.6 pF the nominal margin there was 10.6 dB and 5 of 20 samples were below 10 dB (9.59 dB worst). We raised the unit to Rs/24. The nominal margin is then 12.0 dB and the 20 samples give 11.0 to 12.6 dB, while the all-pass over codes with slow passives stays at 0.77 dB nominal and at most 0.88 dB over 20 samples (`signoff sim` of loop_uvc at ss_3v0_105_bcs, code 0, and of ap_codes at ff_3v6_-40_wcs, through a scratch copy of signoff/crossings.toml that gives the gm_uvc_codes and ap_flat_codes rows 20 samples at those crossings). CI judges those two rows nominal, because 20 samples of them would add about a third to its run time. At code 8 Rn is 13.5 kohm and the C2 resistor 6.8 kohm.

The first three lines of the table ran on the schematic without wire loads and with Cx at 3.8 pF.

## rtrims

rtrims is a base resistor and four binary segments, each bypassed by a transmission gate of 24 um NMOS and 48 um PMOS (about 113 ohm at typ). The gates' Ron is of the order of the smallest segment, so each segment is drawn one Ron above its share and the base four below. The bypassed gates then bring the string back to (12.5 + code) r at typ. Ron moves by about a factor of two over the corners, which moves Rn by up to 10% at code 0 and by nothing at code 15. That is well inside what the fade frequency can take.

## Trim rail

trimdrv and every switch well run from vddt, a rail filtered from vdd by 250 kohm of rppd and 10 pF, now NMOS gate capacitance (design note on static rail capacitors). Its corner is 64 kHz, so the trim path is 24 dB down at 1 MHz. A 500 kohm filter (32 kHz) gave 57.0 dB at typ but left the trim lines about 21 us to settle after a 10 us ramp, longer than the bias takes. With 250 kohm they settle in 13.9 us at typ (bench startup, row trim_settle, and bench tran, row trim_settle_tran).
