# Core layout

The conveyor core (uvc_follower, uvc_cdiff, zbuf and zinv) is drawn by layout/core.tcl in Magic with the kit's own devices (sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim). `make layout` writes each cell's GDS under build/layout, then layout/finish.py adds the rppd EXTBlock that Magic leaves out and draws doc/uvc_core.png. The GDS and the extraction stay under build/.

## Floorplan

Every cell is one column, built from the bottom up:

- the capacitors along the bottom edge, first the cap_cmim row (bottom plate on the rail it bypasses to), then the gate capacitors of the static lines in a PMOS and an NMOS row (proc gate_caps);
- the rppd rows (the degeneration resistors, or zinv's Rin and Rf);
- one row of transistors after another, NMOS rows below, PMOS rows above.

A row holds one kind of device on one line. Source and drain contacts drop on Metal2 to Metal3 tracks below the row, gates rise to tracks above it, and a tie strip runs under the lower tracks. NMOS rows have a substrate tie, and each PMOS row sits in its own NWell with a well tie on its source net. Metal4 risers at the left of the cell join the tracks of each net, and every port is labelled on its riser in Metal4. In uvc_follower the signal nets (f1, f2, d1, gp, gn) keep to four neighbouring rows with their risers just beside them, because their wiring capacitance costs loop speed.

Tracks are 1.2 um apart. A run at 0.8 um was also DRC clean and matched. It made the core 8% smaller but gave 1.5 degrees less follower margin at typ, so we keep 1.2 um.

## Matching

| cell | group | arrangement |
|---|---|---|
| uvc_follower | input pair M1, M2 | dummy, M1 M2 M2 M1, dummy, on a shared tail |
| uvc_follower | folded loads MF1, MF2 | MF1 MF2 MF2 MF1 between vdd contacts |
| uvc_follower | NMOS mirror MN1, MN2 and cascodes | each pair split around the other, dummies at both ends |
| uvc_cdiff | each class-AB device and its copy (MP1 and MP2, MN1 and MN2, MP3 and MP4, MN3 and MN4) | stage, copy, copy, stage, dummies at both ends |
| uvc_cdiff | y- mirrors (MP5 and MP6, MN5 and MN6) | diode, copy, copy, diode, dummies at both ends |
| uvc_cdiff | copy cascodes into x | MP2C and MP6C share their x drain, as do MN2C and MN6C |
| uvc_cdiff | degeneration rppd, 288 um each | eight 36 um units, each device's resistor interleaved unit by unit with that of its copy |
| zbuf | input pair (fb, x) | fb x x fb on a shared tail, dummies at both ends |
| zinv | input pair (fb, vmid) | fb fb vmid vmid vmid vmid fb fb, dummies at both ends |
| zinv | Rin and Rf, 388 um each | eight 48.5 um units each, in one common-centroid row |

The resistor units of one resistor are joined in series by short straps, alternately below and above the row.

## DRC and LVS

We ran `signoff run signoff/uvc_core.toml -j 2`. The kit's KLayout deck finds no error in the four cells, and LVS matches every cell (uvc_follower 36 devices, uvc_cdiff 41, zbuf 17, zinv 25). uvc_cdiff was clean and matched on its first complete run. The script carries the workarounds that the kit needs:

- Magic writes rppd without the EXTBlock layer (111/0) that the kit expects, so finish.py covers each resistor body and its heads with it.
- Resistors are placed with `bar 0`, because the contact bar breaks CntB.h1.
- Magic's unnamed start-up cell made `writeall` fail on it. It is deleted first.

The rules bench (tools/rules.tcl on the four GDS) first failed under signoff for two reasons. A command bench must name its cells, and its command must read the extracted netlist or its figures are refused. The bench now lists the four cells, and rules.tcl refuses a GDS that is no cell of `$SIGNOFF_NETLIST`, so the counts are those of the circuit that is simulated. Its LU.b count is live on the drawn cells: with the substrate tie strips removed from zinv it reports 21 violations.

## Planted fault

tests/faults/cdiff_copy_drain.patch drops the drain of MP4, the y- pull-up copy, to pa instead of na. The two nets cross between the y- copy columns, so this is an easy slip. LVS of uvc_cdiff catches it in about 8 s, reporting na and pa unmatched. Until the self-cascoded copies (design note on large-signal distortion) the slip was on MP4C, the cascode that fed na, which is no longer drawn.

## Results

All figures below are on the extracted cells (parasitics C only), from `signoff run signoff/uvc_core.toml -j 2`. The schematic column comes from `signoff sim signoff/uvc_core.toml BENCH --corner CORNER --schematic`.

| row | limit | typ | ss_3v0_-40 | ff_3v6_105 | schematic, typ / ss / ff |
|---|---|---|---|---|---|
| pm_follower | at least 50 deg | 84.7 | 75.6 | 89.9 | 76.6 / 64.4 / 86.6 |
| pm_zbuf | at least 50 deg | 95.9 | 96.7 | 94.7 | 96.6 / 97.9 / 95.0 |
| pm_zinv | at least 50 deg | 68.4 | 68.7 | 64.7 | 67.7 / 67.3 / 65.5 |

The LU.b and four wide-line spacing rows are zero. They are measured once, at typ, because no corner bears on them.

| cell | area (um2) | wiring capacitance (fF) |
|---|---|---|
| uvc_follower | 19015 | 560 |
| uvc_cdiff | 24405 | 1077 |
| zbuf | 11175 | 217 |
| zinv | 18455 | 396 |

These figures predate the gate capacitors. The areas and margins since then are in the design note on static rail capacitors.

The follower margin rises after extraction because the wiring on gp and gn slows the loop. The y- loop's unity-gain frequency falls from 22.5 MHz to 15.0 MHz at typ, and the y+ closed-loop bandwidth from 4.6 MHz to 4.2 MHz.

## x node

The extracted wiring on x is 17.9 fF in uvc_cdiff (4.0 fF of it to the rails and 2.8 fF to y-) and 4.8 fF in zbuf, where most of it couples to nodes that follow x. zinv does not touch x. An AC run at typ drove x from a source with both followers, uvc_cdiff and zbuf biased and loaded as in the loop benches. It saw 18.9 fF at 100 kHz on the extracted cells and 7.9 fF on the schematics. The deck was a one-off and is not kept in the project. Against Cu of 5 pF the layout adds 0.2%, far below the 1.2 pF offset that Cx carries for the all-pass, so the extracted core moves that offset by very little.

## Figure

doc/uvc_core.png shows the four cells side by side (uvc_follower, uvc_cdiff, zbuf, zinv) and is written by `make layout`.
