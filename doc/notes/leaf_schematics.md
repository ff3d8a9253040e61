# Drawn schematics of the leaf cells

The seven leaf cells outside the conveyor core (lshift, bias, outbuf, insel, rtrim, rtrims and trimdrv) are now drawn in xschem, as the core was (design note on the drawn core schematics). Each device is the kit's sg13g2_pr symbol (sg13_hv_nmos, sg13_hv_pmos, sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim, cap_cpara), keeps its instance name and its w, l, ng (and b for rppd), and has the reason for its size beside it. The bias is on the left and the signal path runs left to right, with vdd at the top and vss at the bottom. Internal nets keep their old names through labels. insel and trimdrv place lshift as a subcircuit, as before.

The two trim strings are regular, so xschem/rtrim.tcl types out xschem/rtrim.sch and xschem/rtrims.sch, and the first text of each says so. The base string fills rows of five units from a. The segments follow it on its last row, each under its bypass gate, with the wire load of each segment node hanging from it. `make schematics` reruns the script.

The device lists in xschem/src, tools/mksch.tcl and the private nfet and pfet symbols that passed as, ad, ps and pd are removed. Every .sym is redrawn with vdd at the top, vss at the bottom, inputs on the left and outputs on the right. The pin order of each is unchanged, so the .subckt lines and the instances in spice/ are the same as before.

Some nets reach their devices through labels rather than wires:

- bias. The six output copies take vbp and vpc through gate labels, as do the four MN2 units with vbn and MPCB with vpc. A gate line across a row of columns would otherwise cross every column. The start-up injector MS reaches vbp and vbn through labels too.
- insel and the two strings. The gates of each transmission gate take their drive (selh and selhb, tN and tbN) through labels.
- Every bulk that is not tied to its source ends in a vdd or vss label, as in the core. In bias and outbuf the estimated wire loads stand in a group of their own, each between a labelled net and vss.

## Old and new netlists

The old netlists are those that `make netlist` built at commit b44197c, before this change. The new ones were built by `rm -rf build/netlist && make netlist`. Each pair was compared as for the core:

- `netgen -batch lvs "old/CELL.spice CELL" "new/CELL.spice CELL" $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl CELL.log`. The kit's setup checks w and l, ignores ng, as, ad, ps and pd, and leaves out the cparasitic wire loads. It also merges series rppd units and parallel devices.
- A text diff of the sorted instance lines, with as/ad/ps/pd and `m=1` removed. This also covers the wire loads, the names, the node names, ng and b.

| cell | instance lines | netgen devices, nets | netgen | instance lines compared |
|---|---|---|---|---|
| lshift | 10 | 10, 9 | match uniquely | identical |
| bias | 37 | 28, 22 (MN2A to MN2D merged, R1 to R4 merged, 3 wire loads left out) | match uniquely | identical |
| outbuf | 22 | 18, 14 (4 wire loads left out) | match uniquely | identical |
| insel | 6, and lshift's 10 | 5, 9, and lshift 10, 9 (1 wire load left out) | match uniquely | identical |
| rtrim | 67 | 13, 16 (55 rppd units merged into 5, 4 wire loads left out) | match uniquely | identical |
| rtrims | 17 | 13, 16 (4 wire loads left out) | match uniquely | identical |
| trimdrv | 4, and lshift's 10 | 4, 15, and lshift 10, 9 | match uniquely | identical |

The .subckt lines are unchanged.

As in the core, the new MOS lines pass no as, ad, ps or pd, so the kit's subcircuit computes them from w and ng. For ng = 1 its values are the old ones. These devices have ng > 1, and their old values were those of a single finger:

| devices | w, ng | as, ad old | as, ad new | ps, pd old | ps, pd new |
|---|---|---|---|---|---|
| insel MNI, MNM | 24u, 4 | 8.16p | 6.36p, 4.56p | 48.68u | 38.12u, 25.52u |
| insel MPI, MPM | 60u, 10 | 20.4p | 13.2p, 11.4p | 120.68u | 76.4u, 63.8u |
| outbuf MP0 | 16u, 4 | 5.44p | 4.24p, 3.04p | 32.68u | 26.12u, 17.52u |
| outbuf MP8 | 48u, 12 | 16.32p | 10.3p, 9.12p | 96.68u | 61.16u, 52.56u |
| rtrim MP0 to MP3 | 12u, 2 | 4.08p | 4.08p, 2.28p | 24.68u | 25.36u, 12.76u |
| rtrims MN0 to MN3 | 24u, 4 | 8.16p | 6.36p, 4.56p | 48.68u | 38.12u, 25.52u |
| rtrims MP0 to MP3 | 48u, 8 | 16.32p | 10.9p, 9.12p | 96.68u | 63.64u, 51.04u |

## Benches before and after

Each figure is one nominal run at typ, `signoff sim signoff/cicbiquad.toml BENCH --corner typ --out build/sim/TAG/BENCH` (modes and psrr with `--samples 0`), one bench at a time. Before is with the netlists of commit b44197c, after with the new ones.

| bench | figure | before | after |
|---|---|---|---|
| startup | settle_us | 6.2459 | 6.2772 |
| startup | trim_settle_us | 14.673 | 14.575 |
| startup | ib_on_ua / idd_bias_ua | 4.9962 / 12.469 | 4.9962 / 12.469 |
| insel | ron_max_ohm | 127.47 | 127.47 |
| rtrim | r8_kohm / max_step_pct | 159.75 / 7.4346 | 159.75 / 7.4346 |
| loop_outbuf | pm_deg / ugf_mhz | 96.887 / 8.8355 | 96.902 / 8.8285 |
| psrr_outbuf | psrr_1m_db / psrr_10k_db | 69.289 / 116.18 | 69.499 / 116.18 |
| port | ix_yp_ua / ix_ym_ua | 0.99361 / -0.98124 | 0.99361 / -0.98124 |
| modes | f0_khz / bp_q | 98.125 / 0.99472 | 98.12 / 0.99521 |
| modes | ap_ripple_db / notch_depth_db | 0.17092 / -29.589 | 0.17876 / -29.459 |
| psrr | psrr_1m_db / psrr_10k_db | 53.886 / 66.655 | 54.266 / 67.189 |

The DC figures (insel, rtrim, port, bias current) did not move. Every shift is in a figure that sees the junctions of the multi-finger devices above, and all of them are small. The filter's rejection gains 0.4 dB at 1 MHz and 0.5 dB at 10 kHz, most likely because the PMOS switches, whose wells sit on the supply, now have smaller drain areas. We did not split that gain between insel, rtrim and rtrims. outbuf moves as zbuf did, by +0.2 dB of rejection at 1 MHz and +0.015 degrees of margin.

To confirm that the junction values are the only cause, we took the old netlists, removed as, ad, ps and pd from their ng > 1 lines only, and ran startup, loop_outbuf, psrr_outbuf, modes and psrr again in the same way. They gave the after figures at every printed digit, except that the startup bench's bias_final row read 4.99623 uA instead of 4.99622 uA. That last digit follows the order of the instance lines, which differs between the old and new netlists.

## Start-up fault

tests/faults/startup_gate.patch now edits xschem/bias.sch. It removes the wire from st to the gate of MS and puts an sy label on the gate's wire, so the netlist differs from the good one in that gate alone. Its build is `rm -f build/netlist/bias.spice && make netlist`. `signoff run signoff/cicbiquad.toml --only faults -j 2` passes. The fault is caught by the startup row, whose settling time reads 60 us against at most 20 us at typ. The run took 28 minutes, most of it the clean spec run that the fault check makes alongside.

## Drawing notes

- The kit's rppd symbol shows its value as an unevaluated `expr_eng(...)` line in xschem 3.4.7, about 650 units long. In the trim strings it runs across the rows below. This affects only the display.
- xschem flips a symbol before it rotates it. A transmission gate drawn with D on the left needs `rot 1 flip 1` for the PMOS (gate below, bulk above) and `rot 3 flip 1` for the NMOS (gate above, bulk below). A gate drawn with S on the left would look nearly the same but swap D and S in the netlist. netgen would not see that, because the kit's setup lets source and drain permute, so only the text diff guards against it.
- A net with no label gets an xschem name such as net3, which breaks probes by name and the text diff. So each of the 24 inner nodes of the rtrim base string and every segment node carries a label.
- insel and trimdrv include lshift's subcircuit in their netlists, so the Makefile now rebuilds them when xschem/lshift.sch changes.
