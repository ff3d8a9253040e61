# Large-signal distortion at f0

uvc_cdiff now keeps its x-side copies out of triode over the whole swing of a 1 Vpp band-pass or high-pass tone and a 0.7 Vpp all-pass tone at 100 kHz. Three changes do it:

- Each cascode that faces x (MP2C, MN2C, MP6C, MN6C) has its gate on its own copy's gate. The pair is a self-cascode, so the copy's drain follows its source down as the degeneration drop grows, and the copy keeps about 0.1 to 0.18 V while the cascode takes the rest.
- The y+ output pair and its copy (RP1, RN1, RP2, RN2) have 60 kohm instead of 150 kohm. Every other source keeps 150 kohm, because the noise budget does not allow more.
- The y- copies (MP4, MN4) drain straight into the mirror diodes. Their cascodes are gone.

The thd_f0 bench (benches/thd_f0.sp, benches/thd_f0.tcl) measures the whole filter with a 100 kHz tone through the 1 kohm source into 10 pF, BP and HP at 1 Vpp and AP at 0.7 Vpp. It settles for 30 us (2Q/w0 is 3.2 us) and reads ten whole periods on a 0.1 us grid. One deck runs the three modes with `alter`. At typ it took 72 s of CPU with the extracted core and 46 s on the schematic.

## Headroom and noise

At the x peak the copy that sources x has vdd - (vmid + 0.75 V) for its degeneration drop, its own Vsd and its cascode's Vsd. That is 0.9 V at 3.3 V and 0.75 V at 3.0 V.

The drop is (Iq + I) Rd, where I is the copy's signal current. The follower's class-AB replica (RRP with MRP1, 150 kohm at 1.5 uA) fixes the gate voltage of the output pair, so Iq Rd stays near 0.2 V whatever Rd is: a smaller Rd raises Iq in proportion. Only I Rd scales with Rd. The y+ pair carries the largest I where x peaks. With 150 kohm it reached 6.0 uA in HP at typ, so the drop was 0.2 + 0.7 = 0.9 V and nothing was left for the copy (scratch run of the thd_f0 deck at typ with the x cascodes shorted: 0.11 V on MP2).

Each degenerated device puts about sqrt(4kT/Rd) into x, 0.33 pA/rtHz at 150 kohm and 0.52 pA/rtHz at 60 kohm. x turns current noise into output noise at about 61 uVrms per pA/rtHz. Twelve devices reach x: the y+ and y- output pairs (through the follower loop, which moves the gates that the copies share), their copies, and the four devices of the inverting mirrors. On the first cut each gave about 19 uVrms (16.5 from its resistor, 8 to 11 from the MOS), 65 uVrms in all. The rest of the filter gives 87.6 uVrms, so uvc_cdiff may have 82 uVrms before the 120 uVrms limit.

| choice | drop at the HP peak, 0.2 V + 4.7 uA Rd | uvc_cdiff noise | output noise |
|---|---|---|---|
| 150 kohm everywhere (first cut) | 0.91 V | 65 uVrms | 109 uVrms |
| 75 kohm everywhere, estimate | 0.55 V | 88 uVrms | 124 uVrms |
| 75 kohm on the y+ pair and copy | 0.55 V | 74 uVrms | 114 uVrms |
| 60 kohm on the y+ pair and copy (built) | 0.48 V | 78 uVrms | 117.5 uVrms |
| 50 kohm on the y+ pair and copy | 0.44 V | 81 uVrms | 119.4 uVrms |

More quiescent current alone only adds to Iq Rd. Less degeneration on all twelve devices breaks the noise row, and the mirror outputs do not need it: in HP and AP they peak away from the x peak and kept 0.6 V at typ (attempt 2). So only the y+ group is lowered. The noise figures are from the noise bench at typ (the 75 and 50 kohm rows on the schematic, the others extracted).

## Results

Extracted core, nominal runs of `signoff sim signoff/cicbiquad.toml BENCH --corner CORNER --samples 0` on commit 6b2c2a3 (before) and 639bb19 (after). thd_f0 at the crossings used a scratch copy of signoff/crossings.toml with the thd_f0 bench added, and gm_uvc at codes 0 and 15 `signoff sim signoff/crossings.toml loop_uvc --at code_override=N`.

| figure | before, typ | after, typ | before, ss_3v0_-40 | after, ss_3v0_-40 |
|---|---|---|---|---|
| thd_bp_dbc | -22.6 | -50.5 | -19.6 | -45.8 |
| thd_hp_dbc | -15.3 | -47.3 | -16.8 | -47.6 |
| thd_ap_dbc | -15.9 | -45.8 | -18.1 | -45.1 |
| -40 dBc level, BP | 0.50 Vpp | 1.35 Vpp | 0.29 Vpp | 1.13 Vpp |
| -40 dBc level, HP | 0.42 Vpp | 1.37 Vpp | 0.23 Vpp | 1.23 Vpp |
| -40 dBc level, AP | 0.24 Vpp | 0.92 Vpp | 0.14 Vpp | 0.82 Vpp |
| noise, total (uvc_cdiff) | 109.1 (65.1) uVrms | 117.5 (78.1) uVrms | | |
| supply current | 209.2 uA | 212.2 uA | | |
| port_yp, port_ym | 0.994, -0.981 | 0.982, -0.982 | 0.993, -0.979 | 0.985, -0.985 |
| gm_uvc, worst mode | 28.0 dB | 16.9 dB | 23.2 dB | 15.8 dB |
| pm_follower | 84.7 deg | 76.6 deg | 75.6 deg | 71.7 deg |
| ap_flat | 0.179 dB | 0.235 dB | 0.285 dB | 0.352 dB |
| bp_q | 0.995 | 0.987 | 1.000 | 0.996 |
| psrr_1m, psrr_10k | 54.3, 67.2 dB | 54.2, 70.7 dB | 55.6, 72.8 dB | 55.1, 75.0 dB |
| startup | 6.28 us | 6.28 us | 7.48 us | 7.48 us |

thd_f0 at the other corners after the change (BP, HP, AP): -52.6, -50.0 and -49.4 dBc at ff_3v6_105, -42.9, -50.7 and -47.7 dBc at ss_3v0_105_wcs, -51.0, -56.0 and -51.8 dBc at ss_3v0_105_bcs. Before it was -36.3, -25.8 and -25.1 dBc at ff_3v6_105, -26.0, -23.0 and -22.1 dBc at ss_3v0_105_wcs, -49.0, -29.2 and -26.5 dBc at ss_3v0_105_bcs. The -40 dBc levels come from scratch sweeps of the thd_f0 deck in 0.1 Vpp steps, interpolated.

At ff_3v6_105 after the change gm_uvc is 17.1 dB, pm_follower 79.3 deg, port_yp and port_ym 0.977 and -0.979, bp_q 0.983, ap_flat 0.229 dB, psrr_1m and psrr_10k 54.0 and 71.7 dB.

With 20 mismatch samples (`signoff sim signoff/cicbiquad.toml modes --corner CORNER --samples 20`) ap_flat spans 0.13 to 0.30 dB at typ, 0.23 to 0.42 dB at ss_3v0_-40 and 0.15 to 0.29 dB at ff_3v6_105, and bp_q 0.983 to 0.988, 0.992 to 0.998 and 0.979 to 0.983.

`signoff run signoff/uvc_core.toml -j 2` ends in SIGNOFF PASS: DRC and LVS pass on the four drawn cells, the planted copy-drain fault is caught, and the extracted phase margins are 71.7 deg for the followers (ss_3v0_-40), 94.7 deg for zbuf and 64.7 deg for zinv.

`signoff run signoff/crossings.toml -j 2` passes after the change (33 min wall, 63 min CPU). Its worst figures, against the second cut's in the note on crossed corners:

| row | after | before |
|---|---|---|
| gm_uvc | 15.3 dB, ff_3v0_105_wcs | 17.3 dB |
| gm_uvc_codes | 12.8 dB, ss_3v0_105_bcs code 0 (12.4 dB in the review run on 8d10290) | 12.0 dB |
| ap_flat, 20 samples | 0.39 dB | 0.53 dB |
| ap_flat_codes | 0.56 dB, ff_3v6_-40_wcs | 0.77 dB |
| bp_q, 20 samples | 0.975 to 1.003 | 0.995 to 1.006 |
| psrr_1m, 20 samples | 51.7 dB | 51.9 dB |
| pm_follower | 68.1 deg, ss_3v0_105_bcs | 74.5 deg |
| port_yp, port_ym | 0.974, -0.975 | 0.98 to 0.995 |

What limits the distortion now:

- At typ in HP and AP the followers do. With ideal copies in place of uvc_cdiff's (x current made of the output pairs' currents by controlled sources) the filter gave -44.8 dBc in HP and -41.4 dBc in AP at typ with the 150 kohm pairs, and y- (still 150 kohm) shows -44 dBc of its own.
- At ss_3v0_105_wcs in BP the mirror outputs do. They carry the y- current at 150 kohm and keep about 0.16 V for MP6 and MP6C together at the x peak.
- Above the -40 dBc levels the y+ copy runs out of headroom in HP and AP, and the mirror output in BP.

## Attempts

Each attempt swapped uvc_cdiff in a copy of a signoff run folder under build/scratch (schematic netlists, wire loads) and ran one mode of the thd_f0 deck, or a whole bench, at the corner named. THD is BP, HP, AP in dBc.

| # | change | result | run |
|---|---|---|---|
| 1 | cascodes at x and into the mirrors as self-cascodes (16/0.5, 8/0.5), 150 kohm | typ -47.4, -36.7, -34.9; ss_3v0_-40 BP -46.9, AP -32.1. HP and AP fail: MP2 0.08 to 0.11 V, MP2C 0.01 V at the x peak | thd_f0 deck, typ and ss_3v0_-40 |
| 2 | no cascodes at x, 150 kohm | typ -48.2, -35.1, -33.3. Same limit | thd_f0 deck, typ |
| 3 | as 1 with the y+ group at 75 kohm | typ HP, AP -47.1, -44.8; ss_3v0_-40 -51.7, -50.7, -48.6; ss_3v0_105_wcs -47.3, -41.9, -38.0. Noise 114.3 uVrms | thd_f0 deck, five corners; noise bench, typ |
| 4 | as 3 without cascodes at x | ss_3v0_105_wcs -45.3, -36.9, -34.0: the copies' output resistance at 105 C | thd_f0 deck |
| 5 | as 1 with the y+ group at 60 and 50 kohm | ss_3v0_105_wcs HP, AP -52.0, -47.8 and -56.3, -55.9; noise 117.0 and 119.4 uVrms; gm_uvc 10.4 dB at ss_3v0_105_bcs code 0 with 60 kohm (12.7 dB before) | thd_f0 deck, noise and loop_uvc benches |
| 6 | 60 kohm, with capacitance on gpp and gnp (20 to 80 fF), across the mirror resistors (0.1 to 0.6 pF), on the copies' inner nodes, or with RC-filtered cascode gates | gm_uvc 1.3 to 14.7 dB at ss_3v0_105_bcs code 0; the filtered gates drop the y+ copy's gain to 0.81 at 4 to 16 MHz | loop_uvc bench |
| 7 | 60 kohm, fixed cascodes into the mirrors on a new two-diode pcas and ncas | gm_uvc 14.4 dB, but ss_3v0_-40 BP -44.4 and ss_3v0_105_wcs BP -41.5: at 3.0 V the copy and its cascode share 0.22 V and no fixed bias serves both corners | thd_f0 deck, loop_uvc bench |
| 8 | 60 kohm, no cascodes into the mirrors | gm_uvc 13.3 dB; worst THD -43.5 (ss_3v0_105_wcs BP); noise 117.6 uVrms | as 7 |
| 9 | as 8 with self-cascodes also on the y+ output pair (16/0.5 and 8/0.5, or 8/0.5 and 4/0.5), or fixed cascodes there | self-cascodes: port_yp 1.000, but gm_uvc 10.8 and 12.7 dB and ss_3v0_105_wcs AP -41.1 and -41.5; fixed: gm_uvc 13.8 dB, ff_3v6_105 AP -43.1, ss_3v0_105_wcs AP -41.5 | as 7 |
| 10 | as 8 with wider y+ devices (8/1, 4/2) or larger NMOS (3/3) | noise 118.1 and 116.4 uVrms, gm_uvc 11.7 and 11.3 dB | noise, loop_uvc |
| 11 | as 8 with narrower self-cascodes: 8/0.5 and 4/0.5 everywhere; 16/0.5 and 8/0.5 on the y+ copy only (built) | gm_uvc 14.4 and 13.4 dB; port_yp at ss_3v0_105_bcs 0.959 and 0.974 | port, loop_uvc, thd_f0 deck |

The loop margin was the hard part. A 60 kohm pair makes the y+ follower several times faster (closed-loop bandwidth 4.9 MHz at 150 kohm, 28.7 MHz at 60 kohm, loop_follower on the schematic at typ). The C2 path then keeps its weight up to 16 MHz, while the Cn path lags by the mirror's pole (about 21 degrees at 8 MHz), and (C2 - Cn)/Cx no longer cancels where the loop reaches -180 degrees. Taking the gate load of the mirror-side self-cascodes off gpm and gnm, and narrowing the self-cascodes on na and pa, brought the margin back above the first cut's.

The inverting mirrors' poles are near 26 MHz (PMOS, pa) and 35 MHz (NMOS, na), from their phase at 16 MHz at typ on the schematic. Before they were near 31 and 40 MHz, so the 40 MHz of the block budget was already missed.

## Level sweep

`make swing CORNER=...` sweeps the input level at f0 from 0.1 to 2.0 Vpp in every mode (eight levels) and prints THD, the output level and the gain at each, the level at which THD reaches -40 dBc and the 1 dB compression point. The figures below come from `make swing CORNER=typ` and `make swing CORNER=ss_3v0_-40` on commit cbbfa44, with the table read again by the bench's own script after its failure handling was added (the raw files were not simulated again).

| mode | -40 dBc, typ | -40 dBc, ss_3v0_-40 | 1 dB compression in (out), typ | 1 dB compression in (out), ss_3v0_-40 |
|---|---|---|---|---|
| low-pass | 1.61 Vpp | 1.51 Vpp | above 2.0 Vpp | above 2.0 Vpp |
| high-pass | 1.27 Vpp | 1.14 Vpp | 1.61 (1.44) Vpp | 1.45 (1.26) Vpp |
| band-pass | 1.28 Vpp | 1.14 Vpp | 1.83 (1.64) Vpp | 1.49 (1.34) Vpp |
| all-pass | 0.80 Vpp | 0.76 Vpp | 1.14 (1.05) Vpp | 1.00 (0.93) Vpp |
| notch | 0.21 Vpp | 0.29 Vpp | above 2.0 Vpp | above 2.0 Vpp |

- THD stays within a few dB of its 1 Vpp value up to the -40 dBc level and then rises by 10 to 15 dB within the next step, so the levels are the edge of the copies' headroom rather than a slow rise.
- The notch's fundamental at f0 is its residual, 22 to 29 dB below the input, and its THD is taken against that residual. Its -40 dBc level is therefore not a swing limit.
- The all-pass run at 2.0 Vpp at typ failed with "timestep too small" on the bias cell's sense node sy, where x would swing over 4 V, and the sweep ends at 1.4 Vpp there. The 2.0 Vpp low-pass run at ss_3v0_-40 had failed the same way before the bench took a truncation tolerance of 1 (design note on bench failures).
- The review of this change found all-pass at -39.73 dBc at ff_3v6_-40_wcs and band-pass at -39.89 dBc at code 0 at ss_3v0_105_wcs (review table). Neither corner is swept here.

## Bias of the cell

Once the copies self-cascode, pcas and ncas bias no device, so their generator (MB1 to MB6) and its capacitors CB0, CB2, CB4 and CB6 are gone from the schematic and the layout. The output pairs take their quiescent current from the followers' class-AB replicas. ib now ends in the diode MB0, which holds the bias cell's output branch in saturation. The cell holds no MIM, its drawn area fell from 27781 to 12318 um2, and the filter draws 205.0 uA at typ (supply bench, commit 8d10290).

Not run for this change: the main configuration as a whole, its mismatch samples other than those of the modes bench, the noise and supply benches away from typ, and the mode change, hp_step, ap_codes, psrr_codes, trim, model and tran benches at the sign-off corners.
