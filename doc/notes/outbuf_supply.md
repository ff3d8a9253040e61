# outbuf supply rejection

outbuf is a two-stage follower from w to the output pin: a PMOS pair with NMOS cascodes and a cascode mirror, an NMOS driver with a PMOS current load, and CC from out into the source of the output-side cascode (Ahuja compensation). The budget of the cicbiquad architecture (section Budgets) holds the whole filter's rejection from vdd to out at 30 dB or more from 1 kHz to 50 MHz at every corner, aiming at 40 dB, in low-pass and all-pass. The signed-off filter dipped to 24.8 dB at 28 MHz in every mode, and out stood 5.7 dB above w there, so the dip was outbuf's.

## Cause

The Miller capacitor was not the path, because CC already ended on the cascode source. The loop was. Above the Ahuja zero, gmc/(2 pi CC) at about 8 MHz, the loop gain of this follower flattens at roughly gm1/gmc until the second-stage poles near 25 to 30 MHz. With the cascode at gmc = 54 uS and the pair at gm1 = 47.5 uS that level was -1.2 dB, so the loop stayed within 2.5 dB of unity from 8 to 27 MHz while its phase fell. The phase margin read at the first crossing (97 degrees) hid it.

| figure at typ, commit 1a2cb95 | value |
|---|---|
| loop gain at 26.6 MHz | -2.5 dB at -144 degrees |
| closed-loop peaking, -20 log\|1 + T\| | 6.2 dB at 29.9 MHz |
| gain margin | 9.6 dB |
| closed-loop output impedance at 28 MHz | 2.4 kohm (the 10 pF alone is 570 ohm) |
| w to out | +2.4 dB at 27.5 MHz |
| outbuf's own rejection, worst 1 kHz to 50 MHz | 31.3 dB at 28.8 MHz |

Every supply current that reaches out or the tail node is therefore raised by the output impedance peak. The tail was the most sensitive node. In a scratch copy of psrr_outbuf, 20 fF from tail to vdd took the band worst from 48 dB to 28 dB and 20 fF from out to vdd to 44 dB, on an outbuf whose peak was already cut. Common-mode current from the tail does not cancel in an Ahuja stage at high frequency, because the mirror's half leaves c through CC rather than through the cascode.

## Fix

- The cascodes MN5 and MN6 go from 4u/1u to 32u/0.5u (ng 4). gmc rises to 121 uS, 2.6 times the pair's 46 uS, so the loop gain falls to about -8 dB above the zero.
- Every PMOS on vdd is made short and narrow (MPB 1u/1u, MP0 4u/1u, MP8 12u/1u), which keeps the 1:4:12 ratio and cuts their width, and with it their drain junctions on vdd, to a quarter. The tail keeps 0.35 V of headroom at ss_3v0_-40, against 0.40 V before. MN7 goes to 10u/1u to lift node a to 0.84 V, which gives MN6 0.17 V of headroom at ff_3v6_105.
- The cascode gates and the PMOS-line copy MNB3/MNB4 move to a line cas, filtered from ib by RF (rppd, 312 kohm) and MCB2 (2 pF) at about 250 kHz. The bias cell's output current carries supply ripple, and the cascode gates passed it through c and CC to out.
- CB1 and CB2 become gate capacitance (MCB1, sg13_hv_pmos 48u/5u, 1.0 pF to vdd, and MCB2, sg13_hv_nmos 96u/5u, 2.0 pF to vss). Both sit at the gate-source voltage of their line's diode, so they stay in inversion at every corner. This frees 1352 um2 of MIM. CC stays MIM at 26 um square.

## Attempts

Each row is one pair of runs of scratch copies of psrr_outbuf and loop_outbuf with the sizes as parameters, at typ. Band is outbuf's own worst rejection from 1 kHz to 50 MHz.

| attempt | change from the signed-off outbuf | band | pm, gain margin | outcome |
|---|---|---|---|---|
| 0 | none | 31.3 dB at 28.8 MHz | 96.9 deg, 9.6 dB | |
| 1 | cascodes 8u/1u, 16u/1u | 34.5, 37.5 dB | 92.9, 89.5 deg | helps, too little |
| 2 | cascodes 16u/0.5u, 32u/0.5u | 41.9, 44.1 dB | 85.9, 83.3 deg | kept |
| 3 | 16u/0.5u cascodes, 4u and 10u of rppd in series with CC | 40.5, 38.7 dB | 91.5, 99.5 deg | worse, dropped |
| 4 | pair 4u/2u, cascodes 16u/0.5u | 42.2 dB | 88.2 deg, ugf 3.7 MHz | too slow, more noise, dropped |
| 5 | cascodes 16u/0.5u, CC 20u or 30u square | 44.1, 40.5 dB | 66.3, 91.1 deg | no gain, dropped |
| 6 | 16u/0.5u cascodes, PMOS halved at L = 2u | 48.3 dB | 86.0 deg | tail headroom 0.34 V at ss |
| 7 | 32u/0.5u cascodes, PMOS quartered at L = 1u, MN7 10u | 55.3 dB at 33 MHz | 84.0 deg, 19.1 dB | kept |
| 8 | as 7, cascodes in 4 fingers, MIM bypass replaced by gate capacitance | 54.9 dB at 36 MHz | 85.1 deg, 19.5 dB | kept |
| 9 | as 8, cascode and PMOS lines behind RF and MCB2 | 52.8 dB at 36 MHz | 85.4 deg, 18.9 dB | kept |

Gate capacitance in place of the MIM bypass changed nothing (55.3 dB both ways with single-finger cascodes).

Attempt 8 in the whole filter (scratch psrr deck below) gave 39.3 dB at typ in low-pass, but the rejection at 1 MHz fell from 54.3 dB to 51.7 dB, with out 10 dB above w. Feeding outbuf from its own copy of the bias cell showed why. The bias line alone reached out at -39.7 dB at 5.9 MHz and -54.5 dB at 1 MHz, through the cascode gates. The transimpedance from ib to out was 72.9 dBohm at 1 MHz and fell to 59.8 dBohm behind the RC filter (attempt 9). Attempt 9 reads 2.1 dB lower on its own bench because a part of the cascode gate's ripple had cancelled the MP8 path near 36 MHz, while in the filter the bias line then contributes -61.5 dB at most at typ.

A larger CC (32 um square, ugf 4.9 MHz, as in the architecture's block table) after attempt 9 gave 38.3 dB at 35 MHz in low-pass against 38.2 dB, so CC was left at 26 um.

## Results

The block figures come from `signoff sim signoff/cicbiquad.toml BENCH --corner CORNER --samples 0` with BENCH psrr_outbuf and loop_outbuf, on commit 1a2cb95 (before) and ce051ff (after). The whole-filter band figures come from a scratch copy of the psrr deck swept to 50 MHz at 40 points a decade in low-pass and all-pass, run the same way with the core extracted. Its 10 kHz and 1 MHz values equal the psrr bench's, which was run on ce051ff.

| figure | typ | ss_3v0_-40 | ff_3v6_105 |
|---|---|---|---|
| whole filter, low-pass, worst 1 kHz to 50 MHz | 24.8 at 28.0 to 38.1 dB at 31.5 MHz | 23.8 at 26.5 to 38.3 dB at 29.7 MHz | 26.6 at 29.7 to 37.6 dB at 23.6 MHz |
| whole filter, all-pass, worst 1 kHz to 50 MHz | 24.9 at 28.0 to 38.2 dB at 31.5 MHz | 23.8 at 26.5 to 38.4 dB at 31.5 MHz | 26.8 at 29.7 to 37.9 dB at 26.5 MHz |
| low-pass at f0 | 40.2 to 40.3 dB | 44.0 to 44.1 dB | 39.7 to 39.7 dB |
| psrr_1m | 54.3 to 60.1 dB | 55.6 to 65.5 dB | 54.3 to 58.8 dB |
| psrr_10k | 67.2 to 67.1 dB | 72.8 to 72.7 dB | 66.9 to 66.8 dB |
| outbuf's own worst, 1 kHz to 50 MHz | 31.3 at 28.8 to 52.8 dB at 36.3 MHz | 30.2 at 31.6 to 51.7 dB at 41.7 MHz | 32.7 at 25.1 to 53.5 dB at 30.2 MHz |
| psrr_1m_outbuf | 69.5 to 80.6 dB | 70.0 to 78.7 dB | 68.2 to 79.8 dB |
| pm_outbuf | 96.9 to 85.4 deg | 99.2 to 86.3 deg | 93.3 to 83.4 deg |
| outbuf current | 47.5 to 45.4 uA | 47.8 to 45.2 uA | 47.5 to 45.7 uA |
| ap_ripple_db (modes) | 0.179 to 0.177 dB | 0.285 to 0.282 dB | 0.187 to 0.187 dB |

At typ the noise bench gives 109.3 uVrms (109.1 before, outbuf's part 52.1 against 51.4 uVrms), the supply bench 207.0 uA (209.2), THD -58.7 dBc and the tran bench a residual of 0.017 mVpp, all on ce051ff. Mismatch samples were not run.

The crossings of signoff/crossings.toml, the same benches through a scratch configuration that includes it:

| crossing | outbuf's own worst | pm_outbuf | whole filter, low-pass and all-pass worst |
|---|---|---|---|
| ss_3v0_105, fast passives | 31.5 to 50.5 dB | 94.2 to 83.7 deg | 25.5 to 36.2 dB, 25.6 to 36.3 dB |
| ss_3v0_105, slow passives | 30.9 to 49.9 dB | 99.0 to 87.7 deg | 24.9 to 38.0 dB, 24.9 to 38.0 dB |
| ff_3v0_105, slow passives | 31.7 to 51.4 dB | 98.4 to 87.5 deg | 25.6 to 38.4 dB, 25.7 to 38.5 dB |
| ff_3v6_-40, slow passives | 31.1 to 54.1 dB | 98.7 to 86.2 deg | 24.3 to 38.5 dB, 24.3 to 38.5 dB |

## What now limits the band

A scratch deck fed insel, outbuf, and a second bias cell that biases outbuf alone from supplies of their own, one AC run each, so that each one's part of out adds up to the whole. On ce051ff outbuf's own supply gives at most -51.9 dB and its bias line -60.4 dB at any of the three corners. The worst over the band (37.6 to 38.4 dB, at 24 to 31 MHz) is now the supply content of w itself, which is -31 dB at 30 MHz and -29 dB at 47 MHz. outbuf passes it at -8 dB at 30 MHz and -17 dB at 50 MHz. That path lies in the conveyor, not in outbuf, and the 40 dB aim is not met until it is found.

## insel

insel's PMOS wells and its level shifter sit on vdd. With insel alone on a supply of its own, the same scratch deck gives:

| figure | typ | ss_3v0_-40 | ff_3v6_105 |
|---|---|---|---|
| v3 from insel's supply (low-pass) | -26.9 dB at 47 MHz | -27.1 dB at 47 MHz | -26.9 dB at 47 MHz |
| out from insel's supply, low-pass | -74.4 dB | -73.7 dB | -73.5 dB |
| out from insel's supply, all-pass | -44.4 dB at 3.5 MHz | -44.6 dB at 3.1 MHz | -43.2 dB at 4.4 MHz |
| all-pass worst, insel on vdd and on a quiet supply | 38.2 and 38.2 dB | 38.4 and 38.3 dB | 38.0 and 37.7 dB |
| all-pass at 1 MHz, insel on vdd and on a quiet supply | 50.1 and 60.8 dB | 51.3 and 66.0 dB | 49.8 and 59.4 dB |

In low-pass, v3 reaches out only through the low-pass response, so insel does not show. In all-pass the V2 and V1 paths carry insel's ripple to out, and insel sets the rejection from about 1 to 5 MHz. It does not set the worst over the band at any corner, and a quiet supply would move that worst by 0.3 dB at most (at ff_3v6_105 it would even fall, from 38.0 to 37.7 dB). insel therefore stays on vdd. Once the path through w is mended, insel is the next limit in all-pass, at about 43 dB.
