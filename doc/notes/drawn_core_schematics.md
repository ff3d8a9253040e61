# Drawn schematics of the conveyor core

The four core cells (uvc_follower, uvc_cdiff, zbuf, zinv) are now drawn in xschem. Each schematic shows the devices in their usual places: the bias on the left, then the signal path, with vdd at the top and vss at the bottom. The devices are the kit's sg13g2_pr symbols (sg13_hv_nmos, sg13_hv_pmos, rppd, cap_cmim). Each one carries the w, l, ng (and b for rppd) of its old device list and keeps its instance name. The reason for each size is written beside the device. Ports are ipin, opin or iopin, and the pin order of each .sym is unchanged. The device lists xschem/src/{uvc_follower,uvc_cdiff,zbuf,zinv}.spice are removed. The other seven cells were typed out from device lists at the time, and are drawn since (design note on the drawn leaf schematics).

## Old and new netlists

The old netlists are those that `make netlist` built from the typed-out schematics at commit 0d31651, before this change. Each was compared with its new netlist in two ways:

- `netgen -batch lvs "old/CELL.spice CELL" "new/CELL.spice CELL" $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl CELL.log`. The kit's setup checks w and l, but it ignores ng, as, ad, ps and pd.
- A text diff of the sorted instance lines, with as/ad/ps/pd and the new `m=1` removed. This also covers the names, the node names, ng and b.

| cell | devices | nets | netgen | instance lines |
|---|---|---|---|---|
| uvc_follower | 36 | 22 | match uniquely (36/36 devices, 22/22 nets) | identical |
| uvc_cdiff | 41 | 33 | match uniquely (41/41, 33/33) | identical |
| zbuf | 17 | 14 | match uniquely (17/17, 14/14) | identical |
| zinv | 25 | 22 | match uniquely (19/19 devices, 16/16 nets after netgen merges each ladder of four rppd units into one) | identical |

The .subckt lines are unchanged. No net appears only once, so no wire ends short of a pin.

Two things differ, and both are intended:

- **as, ad, ps, pd.** The old MOS lines passed them, taken from the old device lists. The new lines pass none, so the kit's MOS subcircuit computes them from w and ng, with its finger correction. For ng = 1 the kit's values are the same as the old ones (for example, as = w x 0.34u and ps = 2(w + 0.34u)). So uvc_follower and uvc_cdiff, which have only ng = 1 devices, simulate exactly as before. Only the multi-finger loads in zbuf and zinv change: MP0 (16u, ng=4) and MP8 (32u, ng=8). Their old values were those of a single finger. The kit's values are smaller, for example MP8's ad goes from 10.88p to 6.08p and its pd from 64.68u to 35.04u.
- **m=1.** The kit's MOS symbols write m=1. The old lines had no m, and the kit's default is also 1.

Internal nets keep their old names (nb, tail, d1, f1, pa, na, sp1 and so on) through lab_wire labels, so probes and notes still find them.

## Benches before and after

These are nominal runs at typ, one bench at a time, `signoff sim signoff/cicbiquad.toml BENCH --corner typ` (modes with `--samples 0`), each after `make netlist`.

| bench | figure | before | after |
|---|---|---|---|
| loop_follower | pm_deg | 75.284 | 75.284 |
| loop_zbuf | pm_deg | 96.532 | 96.578 |
| loop_zinv | pm_deg | 67.715 | 67.737 |
| port | ix_yp_ua / ix_ym_ua | 0.99413 / -0.98369 | 0.99413 / -0.98369 |
| psrr_follower | psrr_1m_db | 62.474 | 62.474 |
| psrr_zbuf | psrr_1m_db | 78.713 | 78.945 |
| psrr_zinv | psrr_1m_db | 68.033 | 68.272 |
| modes | bp_q / ap_ripple_db / f0_khz | 0.98862 / 0.15877 / 98.085 | 0.98862 / 0.15877 / 98.085 |

The only shifts are in zbuf and zinv. They come from the smaller junction areas of MP0 and MP8: +0.05 and +0.02 degrees of phase margin, and +0.23 and +0.24 dB of supply rejection at 1 MHz. The followers and the current difference did not change at any printed digit, as the ng = 1 argument above predicts.


## Drawing notes

- In the kit's rppd and cap_cmim symbols, the value text is an `expr_eng(...)` or `tcleval(...)` expression. The xschem 3.4.7 on this machine shows it unevaluated, as a long line of text. This affects only the display, not the netlists.
- Where a MOS bulk is its source, a short wire joins B to S. Where the bulk goes to a supply and the source does not, a stub ends in a vdd or vss label.
- In uvc_cdiff, pa and na cross once, between the y- copy columns. pa runs from the PMOS diode MP5 to MN4C, and na runs from MP4C to the NMOS diode MN5. Each diode sits beside the mirror output it drives, and each copy sits beside the y- stage it copies, so the two nets cannot both avoid the other.
