# Static rail capacitors

The trim rail vddt and the bias lines of bias, zbuf, zinv and uvc_follower are now held by sg13_hv gate capacitance instead of cap_cmim. The trim rail had one 10 pF cap_cmim of 81.6 um square (6659 um2), which broke the kit's MIM.g rule of at most 5625 um2 per device. The filter's MIM also counts against the kit's MIM.gR recommendation of 174800 um2 per chip, most of which must stay free for the rest of the chip.

A line bypassed to vdd (a PMOS gate line) gets a PMOS whose source, drain and well are on vdd. A line bypassed to vss gets an NMOS with source, drain and bulk on vss. Each gate capacitor has at least the nominal capacitance of the MIM it replaces, at its line's own voltage and at every corner. Every cap_cmim left in the filter is within MIM.g, and the largest is a network unit of 3327 um2.

## What moved

| cell | device | line, bypassed to | before (cap_cmim) | after | gate area (um2) |
|---|---|---|---|---|---|
| trim | Xc | vddt, vss | 81.6 x 81.6 um | NMOS w=170u l=14u ng=17 | 2380 |
| bias | CP, now MCP | vbp, vdd | 18 x 18 um | PMOS w=25u l=5u ng=5 | 125 |
| zbuf, zinv | CB1, now MCB1 | vbp, vdd | 26 x 26 um | PMOS w=55u l=5u ng=11 | 275 |
| zbuf, zinv | CB2, now MCB2 | ib, vss | 26 x 26 um | NMOS w=55u l=5u ng=11 | 275 |
| uvc_follower | CB0, now MCB0 | ib, vss | 18 x 18 um | NMOS w=25u l=5u ng=5 | 125 |
| uvc_follower | CB2, now MCB2 | pb, vdd | 18 x 18 um | PMOS w=25u l=5u ng=5 | 125 |
| uvc_follower | CB4, now MCB4 | pcas, vdd | 12 x 12 um | PMOS w=15u l=5u ng=3 | 75 |
| uvc_follower | CB6, now MCB6 | ncas, vss | 12 x 12 um | NMOS w=15u l=5u ng=3 | 75 |
| uvc_follower | CRN, now MCRN | vbn, vss | 12 x 12 um | NMOS w=15u l=5u ng=3 | 75 |

In the core the gate capacitors are 5 x 5 um fingers, drawn by proc gate_caps in layout/core.tcl as one PMOS row and one NMOS row above each cell's MIM row. Short fingers keep the channel resistance of the plate low where a bias line sits only a few hundred mV above threshold. The trim level is not drawn, and its capacitor uses 10 x 14 um fingers.

These capacitors stay MIM:

- the follower's CGP on gpr (25 um) and CRP on vbp (12 um)
- the bias cell's start-up sense capacitor CY on sy, which is a state node and not a bias line
- the compensation capacitors CC of zbuf and zinv and the network's C1, C2, Cx, Cn and Cv
- the bypass capacitors of uvc_cdiff and outbuf, which are not changed here

gpr and vbp in the follower are not static. The gain-limiting load ML runs from gp to gpr, and vbp hangs from gpr through the diode MRP2. A one-off copy of the loop_follower deck with w driven (typ, schematics) put gpr at -7.4 dB and vbp at -4.9 dB of gp at 100 kHz, the same with MIM and with gate capacitors. In the same run ib, pb, ncas, pcas and vbn stayed below -68 dB of gp at 100 kHz and below -48 dB at 1 MHz.

## Gate capacitance

Each gate capacitor was simulated alone in ngspice, AC at 100 kHz, with its gate at its line's voltage. The runs used the kit's mos_tt, mos_ss and mos_ff models at 27, -40 and 105 C. The line voltages come from an operating point of the whole filter on the schematics (benches/dut.spice in low-pass) at 3.3, 3.0 and 3.6 V with the matching passive corners. The MIM column is the nominal cap_cmim of the kit (1.5 fF/um2 and 0.04 fF/um of edge). All runs were made on ee6b329.

| line | line voltage (V), typ / ss / ff | fF/um2, typ / ss / ff | capacitance (fF), typ / ss / ff | MIM replaced (fF) |
|---|---|---|---|---|
| trim vddt | 3.30 / 3.00 / 3.60 | 4.40 / 4.25 / 4.57 | 10476 / 10109 / 10868 | 10001 |
| bias vbp | 0.94 / 1.00 / 0.90 | 4.13 / 4.00 / 4.30 | 516 / 500 / 538 | 489 |
| zbuf, zinv vbp | 0.94 / 0.99 / 0.90 | 4.13 / 4.00 / 4.30 | 1135 / 1099 / 1182 | 1018 |
| zbuf, zinv ib | 1.09 / 1.09 / 1.14 | 4.20 / 4.08 / 4.36 | 1155 / 1121 / 1199 | 1018 |
| follower ib | 0.92 / 0.95 / 0.91 | 4.08 / 3.98 / 4.23 | 511 / 497 / 529 | 489 |
| follower pb | 1.01 / 1.05 / 1.00 | 4.21 / 4.08 / 4.39 | 527 / 510 / 548 | 489 |
| follower ncas | 0.91 / 0.91 / 0.93 | 4.08 / 3.93 / 4.25 | 306 / 295 / 319 | 218 |
| follower pcas | 1.16 / 1.15 / 1.21 | 4.32 / 4.17 / 4.49 | 324 / 313 / 337 | 218 |
| follower vbn | 2.01 / 2.07 / 2.00 | 4.41 / 4.28 / 4.56 | 331 / 321 / 342 | 218 |

PMOS line voltages are from vdd and NMOS ones from vss. The density is lowest at ss_3v0_-40, where the lines sit nearest threshold, so the sizes were set there. Note that the MIM moves by 10% with the kit's capacitor corners, which the gate capacitors do not follow. At ss_3v0_-40 the slow MIM would have been up to 9% larger than the gate capacitors on the trim rail, the bias cell's vbp, the z buffers' vbp and the follower's ib and pb (11.0 against 10.1 pF on the trim rail).

## MIM area

The area is the sum of w times l over every cap_cmim in cicbiquad's hierarchy, read from the netlists. The MIM layer of the four core GDS files gives the same figures.

| cell | instances | before (um2) | after (um2) |
|---|---|---|---|
| filter network | 1 | 25684 | 25684 |
| trim | 1 | 6659 | 0 |
| outbuf | 1 | 2028 | 2028 |
| uvc_follower | 2 | 1849 each | 769 each |
| zinv | 1 | 1752 | 400 |
| zbuf | 1 | 1577 | 225 |
| uvc_cdiff | 1 | 936 | 936 |
| bias | 1 | 360 | 36 |
| total | | 42694 | 30847 |

These are the figures of this change alone (commit ee6b329). With outbuf's bypasses as gate capacitance (design note on outbuf's supply rejection) and uvc_cdiff left with no capacitor once its cascode-line generator went (design note on large-signal distortion), the mim bench reads 28559 um2 in 16 devices, the largest 3327 um2 (`signoff sim signoff/cicbiquad.toml mim --corner typ`, commit 8d10290).

The gate capacitors take 4555 um2 of gate, which counts against no MIM budget. The drawn cells shrank, because gate capacitance is about three times as dense as MIM. uvc_follower went from 19015 to 16889 um2, zbuf from 11175 to 9549 um2 and zinv from 18455 to 14829 um2.

## Results

The figures below come from `signoff sim signoff/cicbiquad.toml BENCH --corner CORNER --samples 0` with the core extracted, before on 1a2cb95 and after on ee6b329.

| bench | figure | typ, before / after | ss_3v0_-40, before / after | ff_3v6_105, before / after |
|---|---|---|---|---|
| startup | settle_us | 6.28 / 6.40 | 7.48 / 7.89 | 5.13 / 5.19 |
| startup | trim_settle_us | 14.58 / 14.77 | 15.92 / 15.12 | 13.42 / 14.37 |
| psrr | psrr_10k_db | 67.19 / 67.21 | 72.77 / 72.73 | 66.89 / 66.95 |
| psrr | psrr_1m_db | 54.27 / 54.50 | 55.57 / 54.94 | 54.32 / 55.63 |
| psrr | vddt_drop_mv | 0.25 / 0.25 | 0.23 / 0.23 | 2.44 / 2.44 |
| loop_follower | pm_deg | 84.66 / 84.69 | 75.60 / 75.62 | 89.85 / 89.91 |
| loop_zbuf | pm_deg | 95.95 / 95.49 | 96.68 / 96.27 | 94.68 / 94.18 |
| loop_zinv | pm_deg | 68.42 / 68.01 | 68.73 / 68.35 | 64.67 / 64.28 |
| psrr_follower | psrr_10k_db | 66.49 / 66.49 | 63.20 / 63.20 | 68.86 / 68.86 |
| psrr_follower | psrr_1m_db | 63.68 / 60.74 | 60.34 / 59.45 | 60.75 / 58.07 |
| psrr_zbuf | psrr_10k_db | 114.82 / 120.01 | 114.66 / 118.31 | 113.48 / 118.86 |
| psrr_zbuf | psrr_1m_db | 68.65 / 71.13 | 69.81 / 72.14 | 67.12 / 69.85 |
| psrr_zinv | psrr_10k_db | 102.44 / 105.68 | 102.70 / 105.77 | 101.30 / 104.28 |
| psrr_zinv | psrr_1m_db | 56.41 / 58.08 | 57.29 / 58.91 | 55.21 / 57.03 |

`signoff run signoff/uvc_core.toml` on ee6b329 ends in SIGNOFF PASS. DRC is clean, LVS matches every cell (uvc_follower 36 devices, uvc_cdiff 41, zbuf 17, zinv 25), and the LU.b and four wide-line rows are zero.

The phase margins move by at most 0.5 degree. vddt_drop_mv is unchanged, so the trim capacitor's gate leakage does not show. The trim lines settle later at ff_3v6_105, because the gate capacitor has 10.9 pF there where the fast MIM had 9.0 pF. They settle earlier at ss_3v0_-40, where the MIM was the larger one.

The follower's PSRR at 1 MHz falls by up to 2.9 dB. It is still 58 dB at its worst, against the 36 dB of row psrr_1m_follower. The gate capacitors are not the cause. We ran the psrr_follower deck at typ by hand, in one-off copies that are not kept. On the schematics it reads 62.95 dB before and after. With the follower's extracted wiring capacitance removed, the two layouts read 62.37 and 62.38 dB. With only the wiring capacitance of the static lines (ib, pb, pcas, ncas, vbn) removed, they read 59.33 and 59.09 dB. The loss therefore comes from the static lines' wiring, which raised the old layout's figure by 4.3 dB and raises the new one's by 1.6 dB. The whole filter's PSRR at 1 MHz moves by at most 1.3 dB, and zbuf and zinv gained 1.6 to 5.4 dB.

## Bench failure

tran at ss_3v0_-40 stopped at 5.99 us with "timestep too small" on the bias cell's sy, at the moment the core turns on and MQ starts to charge sy. It ran through before the change. No row reads tran at that corner, because function_typ, trim_settle_tran and tran_quiet are typ rows. The same deck, stopped at 6.5 us, runs through that instant with vbp and vbn moving as the core turns on, so the step control gives up rather than the circuit. The startup bench at that corner settles in 7.89 us. tran and startup of signoff/crossings.toml pass at its four crossed corners, with the trim lines settled by 15.9 us at the latest. The deck was not changed. With KLU, which every whole-filter transient now uses (design note on CI cost), tran at ss_3v0_-40 runs through on commit 8d10290 (lp_gain 0.003 dB, trim lines settled at 15.1 us).

## Not run

- `signoff run` of signoff/cicbiquad.toml and signoff/crossings.toml (of the crossings, only tran and startup at the four crossed corners)
- mismatch samples, since every run used `--samples 0`
- the modes, noise, thd, trim, supply, model and other benches not listed above
- a layout of the trim capacitor, since the trim level is not drawn
